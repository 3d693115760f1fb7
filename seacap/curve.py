"""Transfer curve of the whole circuit"""

import argparse
import os
import pathlib
import re
import sys
import time as clock

import numpy as np

from . import measure, ngspice, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLATES = {"vp": 1.0, "vn": 0.1}


def hand_deck(bench, corner, netlists):
    """A bench deck made runnable by ngspice alone: models, corner parameters and the sequencer's cells first."""
    settings = ngspice.CORNERS[corner]
    lines = bench.read_text().splitlines()
    title, body = lines[0], lines[1:]

    # make the bench's own includes absolute
    def absolute(match):
        return f"{match[1]} {(bench.parent / match[2]).resolve()}"

    body = [re.sub(r"(?i)^(\.include)\s+(\S+)", absolute, line) for line in body]
    cells = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    header = [title, *ngspice.model_lines(corner), f".include {cells}", *(f".include {path.resolve()}" for path in netlists),
              f".param vdd={settings['vdd']}", *(f".param {name}={value}" for name, value in PLATES.items()),
              ".option method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15"]
    return "\n".join(header + body) + "\n"


def plot(x, y, slope, intercept, path, corner):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(x, y * 1e3, "o-", color="tab:blue")
    upper.set_ylabel("held OUT (mV)")
    upper.set_title(f"Seacap transfer, whole circuit, schematic, {corner}")
    upper.grid(True)
    lower.plot(x, (y - (slope * x + intercept)) * 1e3, "o-", color="tab:red")
    lower.set_xlabel("dC = CT - CB (fF)")
    lower.set_ylabel("residual (mV)")
    lower.grid(True)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--out", default="build/curve", help="run folder")
    parser.add_argument("--png", default="doc/plots/transfer_tt.png", help="plot to write")
    options = parser.parse_args(argv)

    # assemble and run the transfer bench
    netlist = ROOT / "build" / "seq" / "seacap_seq.sp"
    if not netlist.is_file():
        print(f"curve: {netlist} is missing: run make first", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.out) / options.corner
    deck = hand_deck(ROOT / "benches" / "transfer.sp", options.corner, [netlist])
    print(f"curve: running the transfer bench at {options.corner} in {folder}", flush=True)
    started = clock.process_time()
    try:
        ngspice.run(deck, folder, "transfer", minutes=30)
        time, vectors = ngspice.read_wrdata(folder / "transfer.txt", post.COLUMNS["transfer"])
        x, y = post.transfer_levels(time, vectors)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"curve: failed: {error}", file=sys.stderr)
        return 1
    print(f"curve: ngspice done ({os.times().children_user + clock.process_time() - started:.0f} s of CPU)", flush=True)

    # print the table
    slope, intercept = measure.fit_line(x, y)
    print(f"\n{'dC (fF)':>9} {'OUT (mV)':>10} {'fit (mV)':>10} {'residual (mV)':>14}")
    for level, value in zip(x, y):
        fitted = slope * level + intercept
        print(f"{level:9.1f} {value * 1e3:10.2f} {fitted * 1e3:10.2f} {(value - fitted) * 1e3:14.3f}")
    print(f"\nsensitivity = {slope * 1e3:.4f} mV/fF")
    print(f"nonlinearity = {measure.nonlinearity_pct(x, y, post.FULL_SCALE_FF):.4f} % of full scale")
    print(f"intercept = {intercept * 1e3:.2f} mV")

    plot(x, y, slope, intercept, pathlib.Path(options.png), options.corner)
    print(f"curve: wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
