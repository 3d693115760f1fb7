"""SPICE netlist of the routed sequencer"""

import argparse
import pathlib
import re
import sys
from collections import Counter

MOSFET_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(RuntimeError):
    """A netlist that is missing, cannot be read or cannot be simulated as it stands."""


def read_lines(path):
    """The lines of a SPICE or CDL file with continuations joined."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def statements(path):
    """(line, fields, lower-case first field) of each line of a file that is not blank or a comment."""
    for line in read_lines(path):
        fields = line.split()
        if fields and not fields[0].startswith("*"):
            yield line, fields, fields[0].lower()


def read_cells(path):
    """{cell: (pins, devices)} from the .subckt blocks of a cell file; devices are element lines."""
    cells = {}
    current = None
    for line, fields, keyword in statements(path):
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"{path}: unexpected line '{line}'")
            pins = [field for field in fields[2:] if "=" not in field]
            current = fields[1]
            cells[current] = (pins, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current][1].append(fields)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def mosfets(devices):
    """Transistors among a cell's element lines."""
    return sum(1 for fields in devices if fields[0][0] in "XxMm" and any(model in fields for model in MOSFET_MODELS))


def node_name(name):
    """A routed name as a plain SPICE name: COUNT[2] and COUNT\\[2\\] become COUNT2."""
    name = name.replace("\\", "")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_routed(path, top):
    """(ports, instances) of the top subcircuit of a write_cdl netlist; instances are (name, nodes, cell)."""
    ports = None
    instances = []
    ended = False
    for line, fields, keyword in statements(path):
        if keyword == ".subckt":
            if ports is not None or len(fields) < 2 or fields[1] != top:
                raise NetlistError(f"{path}: expected one .SUBCKT {top}, found '{line}'")
            ports = fields[2:]
        elif keyword == ".ends":
            if ports is None or ended:
                raise NetlistError(f"{path}: unexpected '{line}'")
            ended = True
        elif ports is None or ended:
            raise NetlistError(f"{path}: line outside .SUBCKT {top}: '{line}'")
        elif keyword[0] != "x" or len(fields) < 3:
            raise NetlistError(f"{path}: '{line}' is not a cell instance (sources and jumpers are not allowed)")
        else:
            instances.append((fields[0], fields[1:-1], fields[-1]))
    if ports is None or not ended:
        raise NetlistError(f"{path} holds no complete .SUBCKT {top}")
    if not instances:
        raise NetlistError(f"{path}: .SUBCKT {top} has no instances")
    return ports, instances


def convert(routed, cells, masters, top, expected_ports):
    """The SPICE text of the routed netlist, with its cell and MOSFET counts."""
    ports, instances = read_routed(routed, top)

    # Check the port order that the top level's positional instance relies on
    ports = [node_name(port) for port in ports]
    if ports != expected_ports:
        raise NetlistError(f"{routed}: ports are {' '.join(ports)}, expected {' '.join(expected_ports)}")

    # Check every cell against the SPICE and CDL cell files
    kept = []
    dropped = Counter()
    used = set()
    plain = {}
    for name, nodes, cell in instances:
        if cell not in cells:
            raise NetlistError(f"{routed}: cell {cell} of {name} is not in the SPICE cell file")
        if cell not in masters:
            raise NetlistError(f"{routed}: cell {cell} of {name} is not in the CDL cell file")
        pins, devices = cells[cell]
        if masters[cell][0] != pins:
            raise NetlistError(f"cell {cell} has pins {' '.join(masters[cell][0])} in the CDL file "
                               f"but {' '.join(pins)} in the SPICE file")
        if len(nodes) != len(pins):
            raise NetlistError(f"{routed}: {name} connects {len(nodes)} nodes to {cell}, which has {len(pins)} pins")

        # Leave out cells without devices, such as fill, which ngspice rejects
        if not devices:
            dropped[cell] += 1
            continue
        for node in nodes:
            plain.setdefault(node_name(node), set()).add(node.replace("\\", ""))
        nodes = [node_name(node) for node in nodes]
        used.update(nodes)
        kept.append((node_name(name), nodes, cell))

    # Check that every port reaches a cell and that no two names collapse into one
    unused = [port for port in ports if port not in used]
    if unused:
        raise NetlistError(f"{routed}: ports {' '.join(unused)} reach no cell")
    merged = sorted(" and ".join(sorted(originals)) for originals in plain.values() if len(originals) > 1)
    if merged:
        raise NetlistError(f"{routed}: nets {', '.join(merged)} become one once made plain")
    names = Counter(name for name, _, _ in kept)
    repeated = [name for name, count in names.items() if count > 1]
    if repeated:
        raise NetlistError(f"{routed}: instance names {' '.join(repeated)} repeat once made plain")

    transistors = sum(mosfets(cells[cell][1]) for _, _, cell in kept)
    lines = [f"* {top} routed netlist, written by seacap.seq_netlist from {pathlib.Path(routed).name}",
             f".subckt {top} {' '.join(ports)}"]
    lines += [f"{name} {' '.join(nodes)} {cell}" for name, nodes, cell in kept]
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(kept), transistors, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("routed", type=pathlib.Path, help="netlist written by OpenROAD's write_cdl")
    parser.add_argument("--cells", required=True, type=pathlib.Path, help="the kit's SPICE cell file")
    parser.add_argument("--masters", required=True, type=pathlib.Path, help="the CDL cell file given to write_cdl")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="expected port order, separated by spaces")
    parser.add_argument("-o", "--output", required=True, type=pathlib.Path)
    options = parser.parse_args(argv)
    try:
        cells = read_cells(options.cells)
        masters = read_cells(options.masters)
        print(f"seq_netlist: {len(cells)} cells in {options.cells}, {len(masters)} in {options.masters}", flush=True)
        text, count, transistors, dropped = convert(options.routed, cells, masters, options.top, options.ports.split())
    except NetlistError as error:
        print(f"seq_netlist: failed: {error}", file=sys.stderr)
        return 1

    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    for cell, number in sorted(dropped.items()):
        print(f"seq_netlist: left out {number} {cell} without devices", flush=True)
    print(f"seq_netlist: wrote {options.output}, {count} cells and {transistors} MOSFETs", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
