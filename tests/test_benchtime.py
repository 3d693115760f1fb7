"""Tests of the bench time table"""

import os

import pytest

from seacap import benchtime


def make_run(spec, bench, where, seconds):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    start = 1_700_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_samples_add_up_under_their_corner(tmp_path):
    make_run(tmp_path, "offset", "tt_sample_1", 120)
    make_run(tmp_path, "offset", "tt_sample_2", 60)
    make_run(tmp_path, "trim", "ss_cold", 600)
    times = benchtime.bench_times(tmp_path)
    assert times[("offset", "tt")] == [180, 2]
    assert times[("trim", "ss_cold")] == [600, 1]


def test_table_puts_the_costliest_bench_first(tmp_path):
    make_run(tmp_path, "stability", "tt", 6)
    make_run(tmp_path, "trim", "tt", 1800)
    make_run(tmp_path, "trim", "ff_hot", 1200)
    text = benchtime.table(benchtime.bench_times(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "| Bench | tt | ff_hot | all corners |"
    assert lines[2] == "| trim | 30.0 | 20.0 | 50.0 |"
    assert lines[-1].endswith("| 50.1 |")


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(benchtime.BenchTimeError):
        benchtime.bench_times(tmp_path)


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "trim", "tt", 10)
    (tmp_path / "trim" / "tt" / "run.log").unlink()
    with pytest.raises(benchtime.BenchTimeError):
        benchtime.bench_times(tmp_path)
