"""CPU time of ngspice runs"""

import argparse
import collections
import csv
import math
import os
import pathlib
import re
import signal
import sys
import time

FIELDS = ["pid", "start_ticks", "folder", "cpu_seconds"]
HOST_PREFIX = "# host: "
CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")
TICK = os.sysconf("SC_CLK_TCK")
SAVE_SECONDS = 60


class CpuUseError(RuntimeError):
    """A stat line or a watcher file that cannot be read."""


class Stopped(Exception):
    """SIGTERM or SIGINT reached the watcher."""


def parse_stat(line):
    """Command name, start ticks and utime + stime ticks of a /proc/PID/stat line."""
    # split at the last ')' because a command name may hold spaces and parentheses
    head, _, tail = line.rpartition(")")
    pid, _, name = head.partition(" (")
    fields = tail.split()
    try:
        int(pid)
        return name, int(fields[19]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError):
        raise CpuUseError(f"cannot parse the stat line {line.strip()[:100]!r}") from None


def scan(name, seen, proc="/proc"):
    """Keep in seen the largest CPU ticks and the folder of every process called name."""
    # the kernel cuts command names to 15 characters
    name = name[:15]
    for pid in os.listdir(proc):
        if not pid.isdigit():
            continue
        try:
            with open(f"{proc}/{pid}/comm") as stream:
                if stream.read().rstrip("\n") != name:
                    continue
            with open(f"{proc}/{pid}/stat") as stream:
                line = stream.read()
        except (FileNotFoundError, ProcessLookupError):
            continue
        command, start, ticks = parse_stat(line)
        if command != name:
            continue
        key = (int(pid), start)
        if key not in seen:
            try:
                folder = os.readlink(f"{proc}/{pid}/cwd")
            except PermissionError:
                folder = "(no access)"
            except (FileNotFoundError, ProcessLookupError):
                continue
            seen[key] = [folder, ticks]
        seen[key][1] = max(seen[key][1], ticks)


def host(cpuinfo="/proc/cpuinfo", cores=None):
    """The processor's model name and the core count, as 'AMD EPYC, 8 cores'."""
    try:
        with open(cpuinfo) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CpuUseError(f"cannot read {cpuinfo}: {error.strerror}") from None
    names = [line.partition(":")[2].strip() for line in lines if line.partition(":")[0].strip() == "model name"]
    if not names or not names[0]:
        raise CpuUseError(f"{cpuinfo} names no processor (no 'model name' line)")
    return f"{names[0]}, {cores or len(os.sched_getaffinity(0))} cores"


def save(path, seen, machine):
    # write a side file and rename it, so a reader never sees half a file
    part = f"{path}.part"
    with open(part, "w", newline="") as stream:
        stream.write(f"{HOST_PREFIX}{machine}\n")
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for (pid, start), (folder, ticks) in sorted(seen.items()):
            writer.writerow([pid, start, folder, f"{ticks / TICK:.2f}"])
    os.replace(part, path)
    print(f"cpuuse: wrote {len(seen)} processes to {path}", flush=True)


def watch(path, interval, name):
    def stop(number, frame):
        raise Stopped

    seen = {}
    machine = host()
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    print(f"cpuuse: watching {name} processes every {interval} s on {machine}", flush=True)
    try:
        save(path, seen, machine)
        saved = time.monotonic()
        while True:
            scan(name, seen)
            if time.monotonic() - saved >= SAVE_SECONDS:
                save(path, seen, machine)
                saved = time.monotonic()
            time.sleep(interval)
    except Stopped:
        pass

    # ignore a second signal so the last scan and write can finish
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    scan(name, seen)
    save(path, seen, machine)


def read_runs(paths):
    """(folder, seconds) of every process in the watcher files, and the host that they name.

    Files written before the watcher named its host have no host line, and give None. Files of
    different hosts cannot share one table.
    """
    runs = []
    hosts = set()
    for path in paths:
        try:
            with open(path, newline="") as stream:
                text = stream.read()
        except OSError as error:
            raise CpuUseError(f"cannot read {path}: {error.strerror}") from None
        machine = None
        if text.startswith(HOST_PREFIX):
            first, _, text = text.partition("\n")
            machine = first[len(HOST_PREFIX):].strip()
            if not machine:
                raise CpuUseError(f"{path} has an empty host line")
        hosts.add(machine)
        rows = list(csv.reader(text.splitlines()))
        if not rows or rows[0] != FIELDS:
            raise CpuUseError(f"{path} does not begin with the header {','.join(FIELDS)}")
        if len(rows) == 1:
            raise CpuUseError(f"{path} holds no process")
        for number, row in enumerate(rows[1:], 2):
            try:
                pid, start, folder, seconds = row
                int(pid), int(start)
                seconds = float(seconds)
                if not folder or not math.isfinite(seconds) or seconds < 0:
                    raise ValueError
            except ValueError:
                raise CpuUseError(f"{path} line {number} is garbled: {','.join(row)!r}") from None
            runs.append((folder, seconds))
    if len(hosts) > 1:
        named = sorted(machine or "a host not named" for machine in hosts)
        raise CpuUseError(f"the files come from different hosts: {'; '.join(named)}")
    return runs, hosts.pop() if hosts else None


def place(folder, root):
    """(configuration, bench, corner) of a run folder, or None outside the sign-off root."""
    try:
        parts = pathlib.PurePath(folder).relative_to(root).parts
    except ValueError:
        return None
    if len(parts) < 4 or parts[1] != "spec":
        return None
    return parts[0], parts[2], corner_of(parts[3])


def corner_of(name):
    """The corner of a run folder, with mismatch samples and swept values (tt_temp_85) under it."""
    match = SAMPLE.match(name)
    name = match["corner"] if match else name
    for corner in CORNERS:
        if name.startswith(corner + "_"):
            return corner
    return name


def table(runs, root, machine=None):
    """A heading that names the host, then a Markdown table of CPU-minutes by configuration, bench and corner."""
    root = pathlib.Path(root).resolve()
    cells = collections.defaultdict(lambda: [0.0, 0])
    other = 0.0
    for folder, seconds in runs:
        where = place(folder, root)
        if where is None:
            other += seconds
        else:
            cells[where][0] += seconds
            cells[where][1] += 1

    found = {corner for _, _, corner in cells}
    corners = [corner for corner in CORNERS if corner in found] + sorted(found - set(CORNERS))

    def total(config=None, bench=None, corner=None):
        return sum(seconds for (c, b, k), (seconds, _) in cells.items()
                   if config in (None, c) and bench in (None, b) and corner in (None, k))

    def line(*texts):
        return "| " + " | ".join(texts) + " |"

    def minutes(seconds):
        return f"{seconds / 60:.1f}"

    # add a row per bench and a total per configuration
    heading = f"CPU-minutes of ngspice on {machine or 'a host that the watcher files do not name'}"
    lines = [heading, "", line("Configuration", "Bench", *corners, "all corners"), "|---" * (len(corners) + 3) + "|"]
    for config in sorted({c for c, _, _ in cells}):
        for bench in sorted({b for c, b, _ in cells if c == config}):
            texts = []
            for corner in corners:
                seconds, count = cells.get((config, bench, corner), (0.0, 0))
                texts.append("" if not count else minutes(seconds) + (f" ({count} runs)" if count > 1 else ""))
            lines.append(line(config, bench, *texts, minutes(total(config, bench))))
        lines.append(line(config, "all benches", *(minutes(total(config, corner=c)) for c in corners),
                          minutes(total(config))))

    # add the runs outside the root and the grand total
    if other:
        lines.append(line("other ngspice", "", *("" for _ in corners), minutes(other)))
    lines.append(line("all", "", *(minutes(total(corner=c)) for c in corners), minutes(total() + other)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch", help="record the CPU time of running processes until SIGTERM or SIGINT")
    watcher.add_argument("--out", required=True, help="CSV file to write")
    watcher.add_argument("--interval", type=float, default=1.0, help="seconds between scans of /proc")
    watcher.add_argument("--name", default="ngspice", help="command name of the processes to watch")
    tabler = commands.add_parser("table", help="print CPU-minutes by configuration, bench and corner")
    tabler.add_argument("files", nargs="+", help="CSV files written by watch")
    tabler.add_argument("--root", default="build/signoff", help="folder that holds the sign-off outputs")
    options = parser.parse_args(argv)

    try:
        if options.command == "watch":
            watch(options.out, options.interval, options.name)
        else:
            runs, machine = read_runs(options.files)
            print(f"cpuuse: {len(runs)} processes in {len(options.files)} files", file=sys.stderr, flush=True)
            print(table(runs, options.root, machine))
    except (CpuUseError, OSError) as error:
        print(f"cpuuse: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
