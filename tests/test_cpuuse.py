"""Tests of the CPU time watcher and table"""

import csv
import os
import pathlib
import signal
import subprocess
import sys
import time

import pytest

from seacap import cpuuse

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cpuuse"
SIGNOFF = "/ci/build/signoff"

UNNAMED = "CPU-minutes of ngspice on a host that the watcher files do not name\n\n"

TABLE = UNNAMED + """\
| Configuration | Bench | tt | ss_cold | ff_hot | fs_hot | sf_cold | all corners |
|---|---|---|---|---|---|---|---|
| seacap | noise | 6.0 (2 runs) |  |  |  |  | 6.0 |
| seacap | offset | 1.5 (2 runs) | 2.0 |  |  |  | 3.5 |
| seacap | supply |  |  |  | 4.0 | 3.0 | 7.0 |
| seacap | trim | 10.0 | 15.0 | 20.0 |  |  | 45.0 |
| seacap | all benches | 17.5 | 17.0 | 20.0 | 4.0 | 3.0 | 61.5 |
| seacap_ca | trim | 12.0 |  |  |  |  | 12.0 |
| seacap_ca | all benches | 12.0 | 0.0 | 0.0 | 0.0 | 0.0 | 12.0 |
| other ngspice |  |  |  |  |  |  | 1.5 |
| all |  | 29.5 | 17.0 | 20.0 | 4.0 | 3.0 | 75.0 |"""


def stat_line(pid, name, utime, stime, start):
    """A /proc/PID/stat line with fields 3 to 52."""
    fields = ["S"] + ["0"] * 49
    fields[14 - 3], fields[15 - 3], fields[22 - 3] = str(utime), str(stime), str(start)
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


def fake_proc(folder, pid, name, ticks, cwd):
    entry = folder / str(pid)
    entry.mkdir(parents=True, exist_ok=True)
    (entry / "comm").write_text(name + "\n")
    (entry / "stat").write_text(stat_line(pid, name, ticks, 0, 5000))
    if not (entry / "cwd").is_symlink():
        (entry / "cwd").symlink_to(cwd)


def process_seconds(pid):
    with open(f"/proc/{pid}/stat") as stream:
        _, _, ticks = cpuuse.parse_stat(stream.read())
    return ticks / cpuuse.TICK


def test_stat_name_with_spaces_and_parentheses():
    print("cpuuse: stat line of 'ng (spice) x) y'", flush=True)
    line = stat_line(4242, "ng (spice) x) y", 150, 50, 987654)
    assert cpuuse.parse_stat(line) == ("ng (spice) x) y", 987654, 200)


@pytest.mark.parametrize("line", [
    "4242 ngspice S 1 2 3\n",
    "4242 (ngspice) S 1 2 3\n",
    stat_line(4242, "ngspice", "x1", 50, 987654),
    "",
])
def test_a_garbled_stat_line_fails(line):
    print(f"cpuuse: garbled stat line {line[:30]!r}", flush=True)
    with pytest.raises(cpuuse.CpuUseError):
        cpuuse.parse_stat(line)


@pytest.mark.parametrize("first, second", [(300, 200), (200, 300)])
def test_scan_keeps_the_largest_ticks(tmp_path, first, second):
    print(f"cpuuse: scans of {first} then {second} ticks", flush=True)
    proc = tmp_path / "proc"
    fake_proc(proc, 100, "ngspice", first, tmp_path / "run")
    fake_proc(proc, 101, "python3", 900, tmp_path)
    (proc / "102").mkdir()
    (proc / "net").mkdir()
    seen = {}
    cpuuse.scan("ngspice", seen, proc=proc)
    fake_proc(proc, 100, "ngspice", second, tmp_path / "run")
    cpuuse.scan("ngspice", seen, proc=proc)
    assert seen == {(100, 5000): [str(tmp_path / "run"), 300]}


def test_scan_stops_on_a_garbled_stat_line(tmp_path):
    print("cpuuse: scan of a garbled stat file", flush=True)
    fake_proc(tmp_path, 100, "ngspice", 300, tmp_path)
    (tmp_path / "100" / "stat").write_text("100 (ngspice) S 1\n")
    with pytest.raises(cpuuse.CpuUseError):
        cpuuse.scan("ngspice", {}, proc=tmp_path)


def test_watch_records_the_cpu_of_a_busy_child(tmp_path):
    out = tmp_path / "cpu.csv"
    work = tmp_path / "run"
    work.mkdir()
    watcher = subprocess.Popen(
        [sys.executable, "-m", "seacap.cpuuse", "watch", "--out", str(out), "--interval", "0.2", "--name", "yes"],
        cwd=ROOT, stdout=subprocess.PIPE, text=True)
    first = watcher.stdout.readline()
    assert "watching" in first

    # run the child for about 1 s of its own CPU
    child = subprocess.Popen(["yes"], cwd=work, stdout=subprocess.DEVNULL)
    deadline = time.monotonic() + 20
    while process_seconds(child.pid) < 1.0:
        assert time.monotonic() < deadline, "yes got less than 1 s of CPU in 20 s"
        time.sleep(0.1)

    # freeze the child so the watcher's last scan sees its final CPU time
    os.kill(child.pid, signal.SIGSTOP)
    watcher.send_signal(signal.SIGTERM)
    output, _ = watcher.communicate(timeout=20)
    child.kill()
    _, _, usage = os.wait4(child.pid, 0)
    child.returncode = -signal.SIGKILL
    real = usage.ru_utime + usage.ru_stime
    print(f"cpuuse: yes used {real:.2f} s of CPU", flush=True)
    print(output, end="", flush=True)
    assert watcher.returncode == 0

    machine = cpuuse.host()
    assert first.rstrip().endswith(f"on {machine}")
    with open(out, newline="") as stream:
        assert stream.readline() == f"# host: {machine}\n"
        rows = [row for row in csv.DictReader(stream) if int(row["pid"]) == child.pid]
    assert len(rows) == 1
    assert os.path.realpath(rows[0]["folder"]) == os.path.realpath(work)
    assert float(rows[0]["cpu_seconds"]) == pytest.approx(real, rel=0.3)


def test_table_of_two_signoffs():
    print("cpuuse: table of the seacap and seacap_ca cases", flush=True)
    runs, machine = cpuuse.read_runs([CASES / "runs.csv", CASES / "runs_ca.csv"])
    assert machine is None
    assert cpuuse.table(runs, SIGNOFF, machine) == TABLE


def test_table_does_not_depend_on_the_row_order(tmp_path):
    print("cpuuse: table of the cases with rows and files reversed", flush=True)
    for name in ["runs.csv", "runs_ca.csv"]:
        header, *rows = (CASES / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join([header] + rows[::-1]) + "\n")
    runs, machine = cpuuse.read_runs([tmp_path / "runs_ca.csv", tmp_path / "runs.csv"])
    assert cpuuse.table(runs, SIGNOFF, machine) == TABLE


def test_table_command_prints_the_table():
    print("cpuuse: table command on the cases", flush=True)
    result = subprocess.run(
        [sys.executable, "-m", "seacap.cpuuse", "table", str(CASES / "runs.csv"), str(CASES / "runs_ca.csv"),
         "--root", SIGNOFF], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == TABLE


CPUINFO = """\
processor\t: 0
vendor_id\t: AuthenticAMD
model name\t: AMD EPYC
flags\t\t: fpu vme de

processor\t: 1
model name\t: AMD EPYC 2
"""


def test_host_names_the_first_processor_and_the_cores(tmp_path):
    print("cpuuse: host from a cpuinfo file", flush=True)
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text(CPUINFO)
    assert cpuuse.host(cpuinfo, cores=8) == "AMD EPYC, 8 cores"
    assert cpuuse.host(cpuinfo).startswith("AMD EPYC, ")


@pytest.mark.parametrize("text", [None, "", "processor\t: 0\nvendor_id\t: AuthenticAMD\n", "model name\t:\n"])
def test_host_fails_without_a_processor_name(tmp_path, text):
    print(f"cpuuse: host from cpuinfo {text!r}", flush=True)
    cpuinfo = tmp_path / "cpuinfo"
    if text is not None:
        cpuinfo.write_text(text)
    with pytest.raises(cpuuse.CpuUseError):
        cpuuse.host(cpuinfo)


def test_table_names_the_host_in_its_heading():
    print("cpuuse: table of a case that names its host", flush=True)
    runs, machine = cpuuse.read_runs([CASES / "runs_host.csv"])
    assert machine == "AMD EPYC, 8 cores"
    lines = cpuuse.table(runs, SIGNOFF, machine).splitlines()
    assert lines[0] == "CPU-minutes of ngspice on AMD EPYC, 8 cores"
    assert lines[1] == ""
    assert lines[2] == "| Configuration | Bench | ss_cold | ff_hot | all corners |"
    assert lines[4] == "| seacap | trim | 15.0 | 20.0 | 35.0 |"


def test_table_command_prints_the_host():
    print("cpuuse: table command on a case that names its host", flush=True)
    result = subprocess.run(
        [sys.executable, "-m", "seacap.cpuuse", "table", str(CASES / "runs_host.csv"), "--root", SIGNOFF],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "CPU-minutes of ngspice on AMD EPYC, 8 cores"


@pytest.mark.parametrize("other", ["same", "unnamed", "other cores"])
def test_files_of_different_hosts_fail(tmp_path, other):
    print(f"cpuuse: two files, the second of the {other} host", flush=True)
    text = (CASES / "runs_host.csv").read_text()
    if other == "unnamed":
        text = text.partition("\n")[2]
    elif other == "other cores":
        text = text.replace("8 cores", "2 cores")
    (tmp_path / "second.csv").write_text(text)
    for order in ([CASES / "runs_host.csv", tmp_path / "second.csv"], [tmp_path / "second.csv", CASES / "runs_host.csv"]):
        if other == "same":
            runs, machine = cpuuse.read_runs(order)
            assert machine == "AMD EPYC, 8 cores" and len(runs) == 4
        else:
            with pytest.raises(cpuuse.CpuUseError, match="different hosts"):
                cpuuse.read_runs(order)


def test_an_empty_host_line_fails(tmp_path):
    print("cpuuse: a file with an empty host line", flush=True)
    path = tmp_path / "cpu.csv"
    path.write_text("# host: \n" + (CASES / "runs.csv").read_text())
    with pytest.raises(cpuuse.CpuUseError, match="empty host line"):
        cpuuse.read_runs([path])


@pytest.mark.parametrize("case", ["missing", "empty", "header only", "garbled", "short row"])
def test_a_bad_file_fails(tmp_path, case):
    print(f"cpuuse: table fails on the {case} file", flush=True)
    path = tmp_path / "cpu.csv"
    if case == "garbled":
        path = CASES / "garbled.csv"
    elif case == "empty":
        path.write_text("")
    elif case == "header only":
        path.write_text("pid,start_ticks,folder,cpu_seconds\n")
    elif case == "short row":
        path.write_text("pid,start_ticks,folder,cpu_seconds\n4101,880100,600.00\n")
    result = subprocess.run(
        [sys.executable, "-m", "seacap.cpuuse", "table", str(CASES / "runs.csv"), str(path), "--root", SIGNOFF],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cpuuse: failed:" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("tt_sample_12", "tt"), ("ff_hot_temp_85", "ff_hot"),
                                          ("ss_cold_pulse_ns_50", "ss_cold"), ("ss_cold_temp_-20_sample_3", "ss_cold"),
                                          ("fs_hot", "fs_hot"), ("ttx", "ttx")])
def test_swept_runs_count_under_their_corner(name, corner):
    assert cpuuse.corner_of(name) == corner
    assert cpuuse.place(f"{SIGNOFF}/seacap/spec/powerdown/{name}", SIGNOFF) == ("seacap", "powerdown", corner)
