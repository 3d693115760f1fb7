"""SPICE netlist from a Yosys JSON netlist."""

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

DEFAULT_POWER = "VDD"
DEFAULT_GROUND = "VSS"
DEFAULT_BUFFER = "sg13g2_buf_1"
DEFAULT_TIEHI = "sg13g2_tiehi"
DEFAULT_TIELO = "sg13g2_tielo"


class NetlistError(Exception):
    """A netlist that cannot be written as it stands."""


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell file {path}: {error.strerror}")

    # Join continuation lines first
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            pins.append(field)
        cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt lines in cell file {path}")
    return cells


def read_module(path, top):
    """Return the module named top from a Yosys JSON file."""
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} holds no Yosys modules")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        names = ", ".join(sorted(design["modules"])) or "none"
        raise NetlistError(f"module {top} not in {path} (modules: {names})")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' table")
    return module


def spice_name(name):
    """Make a Yosys name safe as a SPICE node or instance name."""
    name = re.sub(r"\[(\d+)\]$", r"_\1", name.lstrip("\\$"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name) or "n"


def port_bit_names(name, port):
    """Yield (bit, flattened name) for each bit of a port, LSB first."""
    bits = port.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"port {name} has no bits")
    indexed = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if len(bits) == 1 and indexed:
        yield bits[0], spice_name(indexed.group(1)) + indexed.group(2)
        return
    if len(bits) == 1:
        yield bits[0], spice_name(name)
        return
    offset = int(port.get("offset", 0))
    for position, bit in enumerate(bits):
        index = len(bits) - 1 - position if port.get("upto") else position
        yield bit, f"{spice_name(name)}{offset + index}"


class Writer:
    """Build the subcircuit of one module from its JSON cells."""

    def __init__(self, module, top, cell_pins, options):
        self.module = module
        self.top = top
        self.cell_pins = cell_pins
        self.power = options.power
        self.ground = options.ground
        self.buffer = options.buffer
        self.tiehi = options.tiehi
        self.tielo = options.tielo
        self.net_of_bit = {}
        self.used_names = {self.power, self.ground}
        self.ports = []
        self.instances = []
        self.drivers = {}
        self.loads = []
        self.tie_nets = {}

    def unique(self, name):
        candidate = name
        suffix = 1
        while candidate in self.used_names:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.used_names.add(candidate)
        return candidate

    def add_driver(self, net, what):
        if net in self.drivers:
            raise NetlistError(f"net {net} is driven by both {self.drivers[net]} and {what}")
        self.drivers[net] = what

    def kit_pins(self, cell_type, where):
        if cell_type not in self.cell_pins:
            raise NetlistError(f"{where}: cell {cell_type} is not in the cell file")
        return self.cell_pins[cell_type]

    def signal_pins(self, cell_type, where):
        pins = self.kit_pins(cell_type, where)
        return [pin for pin in pins if pin not in (self.power, self.ground)]

    def add_instance(self, cell_type, pin_nets, where):
        pins = self.kit_pins(cell_type, where)
        nets = []
        for pin in pins:
            if pin == self.power:
                nets.append(self.power)
            elif pin == self.ground:
                nets.append(self.ground)
            else:
                nets.append(pin_nets[pin])
        self.instances.append((cell_type, nets))

    def tie_net(self, value, where):
        """Return the net of a tie cell for constant value, adding it once."""
        if value not in ("0", "1"):
            raise NetlistError(f"{where}: undefined bit '{value}' (set undefined bits before mapping)")
        if value not in self.tie_nets:
            cell_type = self.tiehi if value == "1" else self.tielo
            pins = self.signal_pins(cell_type, f"tie cell for constant {value}")
            if len(pins) != 1:
                raise NetlistError(f"tie cell {cell_type} has {len(pins)} signal pins, expected 1")
            net = self.unique("tie_hi" if value == "1" else "tie_lo")
            self.add_instance(cell_type, {pins[0]: net}, "tie cell")
            self.add_driver(net, f"tie cell {cell_type}")
            self.tie_nets[value] = net
        return self.tie_nets[value]

    def buffer_into(self, source, target, where):
        pins = self.signal_pins(self.buffer, "alias buffer")
        inputs = [pin for pin in pins if pin.startswith("A")]
        outputs = [pin for pin in pins if pin not in inputs]
        if len(inputs) != 1 or len(outputs) != 1:
            raise NetlistError(f"buffer {self.buffer} must have one input A and one output")
        self.add_instance(self.buffer, {inputs[0]: source, outputs[0]: target}, where)
        self.add_driver(target, f"alias buffer for {where}")
        self.loads.append((source, f"alias buffer for {where}"))

    def build(self):
        self.name_ports()
        self.name_internal_nets()
        self.place_cells()
        self.check_drivers()

    def name_ports(self):
        aliases = []
        for name, port in self.module["ports"].items():
            direction = port.get("direction")
            if direction not in ("input", "output"):
                raise NetlistError(f"port {name} has direction {direction!r}, expected input or output")
            for bit, flat in port_bit_names(name, port):
                if flat in self.used_names:
                    raise NetlistError(f"port bit {name} flattens to {flat}, which is already taken")
                self.used_names.add(flat)
                self.ports.append((flat, direction))
                if isinstance(bit, str):
                    if direction == "input":
                        raise NetlistError(f"input port {flat} is tied to constant {bit}")
                    aliases.append((bit, flat))
                elif bit in self.net_of_bit:
                    if direction == "input":
                        raise NetlistError(f"input port {flat} shares its net with port {self.net_of_bit[bit]}")
                    aliases.append((bit, flat))
                else:
                    self.net_of_bit[bit] = flat
                if direction == "input":
                    self.add_driver(flat, f"input port {flat}")

        # Drive constant and aliased output ports through kit cells
        for bit, flat in aliases:
            if isinstance(bit, str):
                value = bit
                if value not in ("0", "1"):
                    raise NetlistError(f"output port {flat} is undefined ('{value}')")
                cell_type = self.tiehi if value == "1" else self.tielo
                pins = self.signal_pins(cell_type, f"tie cell for port {flat}")
                self.add_instance(cell_type, {pins[0]: flat}, f"port {flat}")
                self.add_driver(flat, f"tie cell {cell_type}")
            else:
                self.buffer_into(self.net_of_bit[bit], flat, f"port {flat}")

    def name_internal_nets(self):
        # Prefer public names and fall back to the bit number
        names = self.module.get("netnames", {})
        ranked = sorted(names.items(), key=lambda item: (item[0].startswith("$"), item[0]))
        for name, net in ranked:
            if name.startswith("$"):
                continue
            bits = net.get("bits", [])
            for position, bit in enumerate(bits):
                if isinstance(bit, str) or bit in self.net_of_bit:
                    continue
                label = spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{position}"
                self.net_of_bit[bit] = self.unique(label)

    def net(self, bit, where):
        if isinstance(bit, str):
            return self.tie_net(bit, where)
        if bit not in self.net_of_bit:
            self.net_of_bit[bit] = self.unique(f"net{bit}")
        return self.net_of_bit[bit]

    def place_cells(self):
        for cell_name, cell in self.module["cells"].items():
            cell_type = cell.get("type")
            where = f"cell {cell_name} ({cell_type})"
            pins = self.signal_pins(cell_type, where)
            connections = cell.get("connections", {})
            directions = cell.get("port_directions", {})
            if not isinstance(connections, dict):
                raise NetlistError(f"{where}: connections are not a table")
            for pin in connections:
                if pin not in pins:
                    raise NetlistError(f"{where}: pin {pin} is not on the .subckt line of {cell_type} ({' '.join(self.cell_pins[cell_type])})")

            pin_nets = {}
            for pin in pins:
                direction = directions.get(pin)
                if pin not in connections:
                    if direction != "output":
                        raise NetlistError(f"{where}: pin {pin} is not connected")
                    pin_nets[pin] = self.unique(f"nc_{spice_name(cell_name)}_{pin}")
                    continue
                bits = connections[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"{where}: pin {pin} connects {bits!r}, expected one bit")
                if direction == "output" and isinstance(bits[0], str):
                    raise NetlistError(f"{where}: output pin {pin} drives constant {bits[0]}")
                net = self.net(bits[0], f"{where} pin {pin}")
                pin_nets[pin] = net
                if direction == "output":
                    self.add_driver(net, f"{where} pin {pin}")
                elif direction == "input":
                    self.loads.append((net, f"{where} pin {pin}"))
                else:
                    raise NetlistError(f"{where}: pin {pin} has no direction in the netlist")
            self.add_instance(cell_type, pin_nets, where)

    def check_drivers(self):
        for flat, direction in self.ports:
            if direction == "output" and flat not in self.drivers:
                raise NetlistError(f"output port {flat} is not driven")
        for net, where in self.loads:
            if net not in self.drivers:
                raise NetlistError(f"net {net} at {where} is not driven")

    def text(self, source):
        port_names = [flat for flat, _ in self.ports] + [self.power, self.ground]
        lines = [f"* {self.top} standard-cell netlist from {Path(source).name}"]
        lines.append(f".subckt {self.top} " + " ".join(port_names))
        for index, (cell_type, nets) in enumerate(self.instances):
            lines.append(f"X{index} " + " ".join(nets) + f" {cell_type}")
        lines.append(f".ends {self.top}")
        return "\n".join(lines) + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m seacap.spice_from_yosys",
        description="Write a SPICE subcircuit from a Yosys JSON netlist mapped to standard cells.",
    )
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("--cells", required=True, help="SPICE file with the cells' .subckt lines")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--power", default=DEFAULT_POWER, help="supply pin and net name")
    parser.add_argument("--ground", default=DEFAULT_GROUND, help="ground pin and net name")
    parser.add_argument("--buffer", default=DEFAULT_BUFFER, help="buffer cell for aliased ports")
    parser.add_argument("--tiehi", default=DEFAULT_TIEHI, help="tie-high cell for constant 1")
    parser.add_argument("--tielo", default=DEFAULT_TIELO, help="tie-low cell for constant 0")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse_arguments(argv)
    try:
        cell_pins = read_cell_pins(options.cells)
        print(f"read {len(cell_pins)} cells from {options.cells}")
        module = read_module(options.json, options.top)
        print(f"read module {options.top} from {options.json}: "
              f"{len(module['ports'])} ports, {len(module['cells'])} cells")

        writer = Writer(module, options.top, cell_pins, options)
        try:
            writer.build()
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"malformed netlist in {options.json}: {error!r}")
        text = writer.text(options.json)

        output = Path(options.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except NetlistError as error:
        print(f"spice_from_yosys: error: {error}", file=sys.stderr)
        return 1

    counts = Counter(cell_type for cell_type, _ in writer.instances)
    summary = ", ".join(f"{count} {cell_type}" for cell_type, count in sorted(counts.items()))
    print(f"wrote {output}: {len(writer.instances)} instances ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
