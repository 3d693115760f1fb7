"""Icarus benches of the wake-up sequencer"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

BENCHES = pathlib.Path("benches/sequencer")
RTL = pathlib.Path("rtl/seacap_seq.sv")
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
ROUTED = pathlib.Path("build/seq/orfs/results/ihp-sg13g2/seacap_seq/base/6_final.v")


class SequencerError(RuntimeError):
    """A bench did not compile, did not finish, or printed no figure."""


def figure(text, name):
    """The whole number that a log prints once as 'name = N'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if not found:
        raise SequencerError(f"no line '{name} = N' in the log")
    if len(found) > 1:
        raise SequencerError(f"'{name}' is printed {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise SequencerError(f"'{name} = {found[0]}' is not a whole number")
    return int(found[0])


def run_tool(command, log):
    """Run one tool, keep its output in the log, and fail on a non-zero exit."""
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise SequencerError(f"{command[0]} exited with {done.returncode}, see {log}:\n{tail}")
    return done.stdout


def simulate(name, sources, out, defines=()):
    """Compile a testbench with iverilog and run it with vvp; returns what it printed."""
    program = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), *(f"-D{define}" for define in defines), *map(str, sources)]
    run_tool(command, out / f"{name}.compile.log")
    text = run_tool(["vvp", "-n", str(program)], out / f"{name}.log")
    if "FATAL" in text or "$finish called" not in text:
        raise SequencerError(f"{name} stopped before its end, see {out / name}.log")
    return text


def gate_netlist(json, out):
    """Write the synthesised netlist as Verilog for the kit's cell models."""
    if not json.is_file():
        raise SequencerError(f"{json} is missing; run make seq")
    netlist = out / "seacap_seq_gates.v"
    run_tool(["yosys", "-q", "-p", f"read_json {json}; write_verilog -noattr {netlist}"], out / "gates.log")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/sequencer")))
    parser.add_argument("--json", type=pathlib.Path, default=pathlib.Path("build/seq/seacap_seq.json"))
    parser.add_argument("--routed", type=pathlib.Path, default=ROUTED, help="the flow's routed Verilog")
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    failures, unknowns = 0, 0
    try:
        # Check the kit's cell models, the routed netlist, and write the gate netlist
        missing = [name for name in CELL_MODELS if not (cells / name).is_file()]
        if missing:
            raise SequencerError(f"the kit's cell models {', '.join(missing)} are not in {cells}")
        if not options.routed.is_file():
            raise SequencerError(f"{options.routed} is missing; run make seq")
        netlist = gate_netlist(options.json, options.out)
        models = [cells / name for name in CELL_MODELS]
        views = {"RTL": ([RTL], (), ""),
                 "gates": ([netlist, *models], ["GATES"], "_gates"),
                 "routed netlist": ([options.routed, *models], (), "_routed")}

        # Run both benches on each view
        for view, (design, defines, suffix) in views.items():
            print(f"sequencer: self-checking bench on the {view}", flush=True)
            text = simulate(f"seacap_seq_tb{suffix}", [BENCHES / "seacap_seq_tb.sv", *design], options.out, defines)
            found = figure(text, "failures")
            print(f"sequencer: {found} mismatches against the reference model on the {view}", flush=True)
            failures += found

            print(f"sequencer: reset test on the {view}", flush=True)
            text = simulate(f"seacap_seq_reset_tb{suffix}", [BENCHES / "seacap_seq_reset_tb.sv", *design], options.out, defines)
            found = figure(text, "unknown_outputs")
            print(f"sequencer: {found} unknown outputs on the {view}", flush=True)
            unknowns += found
    except (SequencerError, OSError) as error:
        print(f"sequencer: failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
