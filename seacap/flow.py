"""Figures of the sequencer's OpenROAD flow"""

import argparse
import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

CORNERS = ("slow", "fast")
KINDS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
TIMING_LINE = re.compile(r"^timing: (\S+) (\S+) (\S+)$")

# Longer than any slack that a 7812.5 ns clock allows, as OpenSTA gives for an unconstrained design
LARGEST_SLACK_NS = 1e5


class FlowError(RuntimeError):
    """A report of the flow is missing or cannot be read."""


def route_violations(metrics):
    """Router DRC errors plus nets that break the antenna rule, from the route step's metrics."""
    path = pathlib.Path(metrics)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    missing = [key for key in ROUTE_KEYS if key not in data]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    counts = [data[key] for key in ROUTE_KEYS]
    if not all(isinstance(count, int) and count >= 0 for count in counts):
        raise FlowError(f"{path} gives {counts} for {', '.join(ROUTE_KEYS)}, not counts")
    return sum(counts)


def drc_violations(report):
    """{rule: markers} from the KLayout report database that the flow's DRC target writes."""
    path = pathlib.Path(report)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} has no items of a KLayout report database")
    found = Counter()
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if item.tag != "item" or not rule:
            raise FlowError(f"{path} holds a marker without a rule")
        found[rule] += 1
    return found


def slacks(text):
    """{(corner, kind): ns} from the 'timing:' lines of the timing script, every pair exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("timing:"):
            continue
        match = TIMING_LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in KINDS:
            raise FlowError(f"unreadable timing line: {line.strip()}")
        key = (match[1], match[2])
        if key in found:
            raise FlowError(f"{key[0]} {key[1]} is printed twice")
        try:
            value = float(match[3])
        except ValueError:
            raise FlowError(f"{key[0]} {key[1]} is not a number: {match[3]}") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{key[0]} {key[1]} is {match[3]}, so no path is timed")
        found[key] = value
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def worst(found, kind):
    """The smallest slack of one kind over both corners, with its corner."""
    return min((found[(corner, kind)], corner) for corner in CORNERS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, type=pathlib.Path, help="metrics JSON of the detailed route step")
    parser.add_argument("--timing", required=True, type=pathlib.Path, help="log of flow/timing.tcl")
    parser.add_argument("--drc", required=True, type=pathlib.Path, help="report database of the flow's DRC target")
    options = parser.parse_args(argv)
    try:
        router = route_violations(options.route)
        drc = drc_violations(options.drc)
        if not options.timing.is_file():
            raise FlowError(f"{options.timing} is missing")
        found = slacks(options.timing.read_text())
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1

    violations = router + sum(drc.values())
    print(f"flow: {router} router violations", flush=True)
    print(f"flow: {sum(drc.values())} DRC violations", flush=True)
    for rule, count in sorted(drc.items()):
        print(f"flow: DRC {rule} {count}", flush=True)
    lines = [f"route_violations = {violations}"]
    for kind in KINDS:
        value, corner = worst(found, kind)
        print(f"flow: worst {kind.split('_')[0]} slack {value:.4f} ns at the {corner} corner", flush=True)
        lines.append(f"{kind} = {value:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
