"""Transfer curve of the whole circuit"""

import argparse
import os
import pathlib
import queue
import re
import subprocess
import sys
import threading
import time as clock

import numpy as np

from . import measure, ngspice, plots, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "seacap.toml"
BENCH = ROOT / "benches" / "transfer.sp"

# CPU time of ngspice for each simulated microsecond, from a run of this bench at tt on a loaded machine
CPU_SECONDS_PER_US = 10.0

# seconds between progress lines
PROGRESS_S = 30


def stop_time_us(deck):
    """The length of the deck's transient in us."""
    match = re.search(r"(?im)^\s*tran\s+\S+\s+([0-9.]+)u\b", pathlib.Path(deck).read_text())
    if not match:
        raise RuntimeError(f"{deck} has no tran line with a stop time in us")
    return float(match[1])


def descendants(parent):
    """Process ids below a process, read from /proc."""
    children = {}
    for stat in pathlib.Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        fields = text[text.rindex(")") + 2:].split()
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, waiting = [], [parent]
    while waiting:
        below = children.get(waiting.pop(), [])
        found += below
        waiting += below
    return found


# signoff starts ngspice with norefvalue set, and the deck writes its record only once the transient ends, so
# nothing shows how far the run has got. The CPU time of ngspice at a known rate stands in for it.
def ngspice_cpu_seconds(parent):
    """User and system CPU seconds of the ngspice runs below a process, or None while none runs."""
    total, seen = 0.0, False
    for pid in descendants(parent):
        try:
            text = pathlib.Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            continue
        if "(ngspice)" not in text:
            continue
        fields = text[text.rindex(")") + 2:].split()
        total += (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        seen = True
    return total if seen else None


def simulate(corner, length_us):
    """Run the transfer bench under signoff sim, echoing its output and printing progress every PROGRESS_S."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "transfer", "--corner", corner]
    print(f"curve: {' '.join(command)}", flush=True)
    expected_cpu = CPU_SECONDS_PER_US * length_us
    print(f"curve: {length_us:g} us of transient, about {expected_cpu / 60:.0f} CPU-minutes of ngspice", flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise RuntimeError("signoff is not on PATH") from None

    # echo signoff's lines from a thread so that progress can be printed between them
    lines = queue.Queue()
    reader = threading.Thread(target=lambda: [lines.put(line) for line in process.stdout] + [lines.put(None)], daemon=True)
    reader.start()
    wall_started = clock.time()
    started = clock.monotonic()
    next_report = started + PROGRESS_S
    while True:
        try:
            line = lines.get(timeout=max(0.1, next_report - clock.monotonic()))
        except queue.Empty:
            line = ""
        if line is None:
            break
        if line:
            print(f"  {line.rstrip()}", flush=True)
        if clock.monotonic() >= next_report:
            next_report += PROGRESS_S
            elapsed = (clock.monotonic() - started) / 60
            cpu = ngspice_cpu_seconds(process.pid)
            if cpu is None:
                print(f"curve: {elapsed:.1f} min, ngspice not running", flush=True)
            else:
                print(f"curve: {elapsed:.1f} min, ngspice {cpu / 60:.1f} of about {expected_cpu / 60:.0f} CPU-minutes, "
                      f"an estimated {min(cpu / CPU_SECONDS_PER_US, length_us):.0f} of {length_us:g} us", flush=True)
    code = process.wait()
    minutes = (clock.monotonic() - started) / 60
    if code != 0:
        raise RuntimeError(f"signoff sim exited with {code} after {minutes:.1f} min")
    print(f"curve: signoff sim done in {minutes:.1f} min", flush=True)
    return wall_started


def run_label(corner):
    """The run as the plot names it: the bench, the corner and the commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"make curve, signoff sim of the transfer bench at {corner}"
    return f"make curve, signoff sim of the transfer bench at {corner}, commit {commit}" + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--png", default="doc/plots/transfer_tt.png", help="plot to write")
    parser.add_argument("--run", help="run label in the plot's title (default: the bench, corner and commit)")
    parser.add_argument("--plot-only", action="store_true", help="plot the last signoff sim run without running it")
    options = parser.parse_args(argv)
    folder = ROOT / "build" / "signoff" / f"{CONFIG.stem}.sim.transfer"
    record = folder / "spec" / "transfer" / options.corner / "transfer.txt"

    # run the bench, then check that the record is this run's own
    label = options.run or run_label(options.corner)
    try:
        if not options.plot_only:
            started = simulate(options.corner, stop_time_us(BENCH))
            if not record.is_file() or record.stat().st_mtime < started:
                raise RuntimeError(f"{record} was not written by this run")
        curves = plots.transfer(folder, options.png, label, [options.corner])
    except (RuntimeError, plots.PlotError, ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"curve: failed: {error}", file=sys.stderr)
        return 1

    # print the table
    _, x, y, slope, intercept, residual = curves[0]
    print(f"\n{'dC (fF)':>9} {'OUT (mV)':>10} {'fit (mV)':>10} {'residual (%FS)':>15}")
    for level, value, deviation in zip(x, y, residual):
        print(f"{level:9.1f} {value * 1e3:10.2f} {(slope * level + intercept) * 1e3:10.2f} {deviation:15.4f}")
    print(f"\nsensitivity = {slope * 1e3:.4f} mV/fF")
    print(f"nonlinearity = {np.max(np.abs(residual)):.4f} % of full scale")
    print(f"intercept = {intercept * 1e3:.2f} mV")
    print(f"curve: wrote {options.png} from {record.parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
