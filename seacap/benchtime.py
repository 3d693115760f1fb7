"""Time of each bench run in a sign-off folder"""

import argparse
import collections
import pathlib
import re
import sys

SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")


class BenchTimeError(RuntimeError):
    """The folder holds no run that can be timed."""


def run_seconds(folder):
    """Seconds from writing a run's deck to the last change of its log; ngspice runs on one thread."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise BenchTimeError(f"{folder} has no run.sp and run.log")
    return log.stat().st_mtime - deck.stat().st_mtime


def bench_times(spec):
    """Seconds and run count for each bench and corner under a spec folder, mismatch samples added up."""
    times = collections.defaultdict(lambda: [0.0, 0])
    for deck in sorted(pathlib.Path(spec).glob("*/*/run.sp")):
        folder = deck.parent
        match = SAMPLE.match(folder.name)
        corner = match["corner"] if match else folder.name
        entry = times[(folder.parent.name, corner)]
        entry[0] += run_seconds(folder)
        entry[1] += 1
    if not times:
        raise BenchTimeError(f"{spec} holds no bench run")
    return dict(times)


def table(times):
    """A Markdown table of minutes for each bench at each corner, with the total."""
    corners = sorted({corner for _, corner in times}, key=lambda name: (name != "tt", name))
    benches = sorted({bench for bench, _ in times}, key=lambda name: -sum(times.get((name, c), [0])[0] for c in corners))
    lines = ["| Bench | " + " | ".join(corners) + " | all corners |", "|---" * (len(corners) + 2) + "|"]
    for bench in benches:
        cells = []
        for corner in corners:
            seconds, runs = times.get((bench, corner), (0.0, 0))
            cells.append(f"{seconds / 60:.1f}" + (f" ({runs} runs)" if runs > 1 else "") if runs else "")
        total = sum(times.get((bench, corner), [0.0])[0] for corner in corners)
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total / 60:.1f} |")
    everything = sum(seconds for seconds, _ in times.values())
    lines.append("| all benches | " + " | ".join("" for _ in corners) + f" | {everything / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs, such as build/signoff/seacap/spec")
    options = parser.parse_args(argv)
    try:
        for spec in options.spec:
            print(f"benchtime: {spec}", flush=True)
            print(table(bench_times(spec)))
    except BenchTimeError as error:
        print(f"benchtime: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
