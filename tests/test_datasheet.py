"""Tests of the datasheet results table"""

import pathlib
import shutil

import pytest

from seacap import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
LABEL = "test run"


def config():
    return datasheet.configuration(CASES / "demo.toml", root=ROOT)


def rows(folder=CASES / "run"):
    """{row: table line} of the test case."""
    corners, lines, reasons, _ = datasheet.table([(config(), folder, LABEL)], datasheet.read_pending(CASES / "pending"))
    assert corners == ["tt", "ss_cold", "ff_hot"]
    return {line[0].split(" ")[0].rstrip(","): line for line in lines}, {name: (status, reason) for name, status, reason in reasons}


def copy_case(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def test_worst_under_a_maximum_is_the_largest():
    print("datasheet: worst of 0.1 and 0.3 under a maximum, both orders", flush=True)
    assert datasheet.worst([0.1, 0.3], maximum=20) == 0.3
    assert datasheet.worst([0.3, 0.1], maximum=20) == 0.3


def test_worst_over_a_minimum_is_the_smallest():
    assert datasheet.worst([65.9, 70.5], minimum=60) == 65.9
    assert datasheet.worst([70.5, 65.9], minimum=60) == 65.9


def test_worst_between_two_bounds_is_the_nearest_to_either():
    # 0.74 lies 0.0055 from the top, 0.70 lies 0.0255 from the bottom
    assert datasheet.worst([0.70, 0.74], 0.6745, 0.7455) == 0.74
    assert datasheet.worst([0.74, 0.70], 0.6745, 0.7455) == 0.74
    assert datasheet.worst([0.68, 0.72], 0.6745, 0.7455) == 0.68
    assert datasheet.worst([0.72, 0.68], 0.6745, 0.7455) == 0.68


def test_worst_past_a_bound_wins():
    assert datasheet.worst([0.7455, 0.80], 0.6745, 0.7455) == 0.80
    assert datasheet.worst([0.80, 0.7455], 0.6745, 0.7455) == 0.80


def test_worst_needs_values_and_a_bound():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([1.0])


def test_table_figures_of_the_case():
    lines, _ = rows()
    print("datasheet: figures of the test case", flush=True)
    assert lines["gain"][2:5] == ["0.7049", "0.7400", "0.6800"]
    assert lines["gain"][1] == "0.6745 to 0.7455"
    assert lines["offset"][2:5] == ["0.3200", "", ""]
    assert lines["offset"][1] == "at most 20 at tt"
    assert lines["leak"][2:5] == ["0.2400 / 11.00", "0.04100 / 2.200", "1.600 / 65.00"]
    assert lines["leak"][0] == "leak (nA), at -20 / 85 °C"
    assert lines["margin"][2:5] == ["70.50", "58.00", "65.90"]
    assert lines["ready"][1] == "exactly 6"
    assert lines["ready"][2:5] == ["6", "6", "6"]


def test_offset_picks_the_upper_3sigma_in_either_order(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    text = values.read_text().splitlines()
    first, second = [index for index, line in enumerate(text) if line.startswith("offset,")]
    text[first], text[second] = text[second], text[first]
    values.write_text("\n".join(text) + "\n")
    lines, _ = rows(folder)
    assert lines["offset"][2] == "0.3200"


def test_table_sources_and_run():
    lines, _ = rows()
    assert lines["gain"][5:7] == ["extracted core", "demo"]
    assert lines["margin"][5] == "extracted core, S/H on its schematic"
    assert "estimate" in lines["noise"][5]


def test_status_of_each_row():
    lines, reasons = rows()
    assert lines["gain"][-1] == "met"
    assert lines["ready"][-1] == "met"
    assert lines["margin"][-1] == "open"
    assert reasons["margin"] == ("open", "unmet at ss_cold: the PH1 margin is 2 degrees short")
    assert lines["noise"][-1] == "not measured"
    assert lines["noise"][2:5] == ["no figure"] * 3
    assert reasons["noise"] == ("not measured", "not built: the noise bench does not exist yet")


def test_stretch_row_takes_the_reason_of_its_bench():
    lines, reasons = rows()
    assert lines["noise_stretch"][-1] == "stretch, not measured"
    assert reasons["noise_stretch"][1] == "not built: the noise bench does not exist yet"


def test_unmet_row_without_pending_is_printed_unmet(tmp_path):
    folder = copy_case(tmp_path)
    (tmp_path / "pending").write_text("")
    corners, lines, reasons, _ = datasheet.table([(config(), folder, LABEL)], datasheet.read_pending(tmp_path / "pending"))
    margin = next(line for line in lines if line[0].startswith("margin"))
    assert margin[-1] == "unmet"
    assert ("margin", "unmet", "58 deg (at least 60) at ss_cold") in reasons


def test_missing_folder_is_not_in_this_run(tmp_path):
    print("datasheet: a configuration without a run folder", flush=True)
    lines, _ = rows(tmp_path / "none")
    for line in lines.values():
        assert line[-1] == "not in this run"
        assert line[2:5] == ["", "", ""]


def test_row_missing_from_the_report_is_not_a_pass(tmp_path):
    folder = copy_case(tmp_path)
    report = folder / "report.json"
    report.write_text(report.read_text().replace('"name": "gain"', '"name": "other"'))
    lines, _ = rows(folder)
    assert lines["gain"][-1] == "not in this run"


def test_missing_values_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        rows(folder)


@pytest.mark.parametrize("old, new, complaint", [
    ("70.5", "seventy", "not a number"),
    ("margin,tt,", "margin,hot,", "known corner"),
    ("row,where,value", "name,place,figure", "columns"),
])
def test_garbled_values_fail(tmp_path, old, new, complaint):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=complaint):
        rows(folder)


def test_garbled_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").write_text('{"verdict": "PASS", "checks": {')
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        rows(folder)


def test_missing_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        rows(folder)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="not TOML"):
        datasheet.configuration(tmp_path / "bad.toml", root=ROOT)


def test_row_of_an_unknown_bench_fails(tmp_path):
    demo = config()
    demo["rows"].append({"name": "mystery", "figure": "mystery.value", "max": 1})
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.table([(demo, CASES / "run", LABEL)], [])


def test_render_names_its_generator_and_run():
    text = datasheet.render([(config(), CASES / "run", LABEL)], datasheet.read_pending(CASES / "pending"), LABEL)
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by seacap/datasheet.py") and LABEL in first
    assert "* **margin** (open): unmet at ss_cold" in text


def test_main_fails_without_the_main_run(tmp_path, capsys):
    out = tmp_path / "results.rst"
    assert datasheet.main([str(tmp_path / "none"), "--run", LABEL, "--out", str(out)]) == 1
    assert not out.exists()
    assert "no sign-off run" in capsys.readouterr().err


def test_missed_corners_of_a_stretch_row():
    print("datasheet: stretch row missed at one corner, both orders", flush=True)
    row = {"name": "noise_stretch", "max": -110, "stretch": True}
    found = {"tt": [("tt", -108.4)], "ss_cold": [("ss_cold", -110.3)]}
    assert datasheet.missed_corners(row, found) == ["tt"]
    found = {"ss_cold": [("ss_cold", -110.3)], "tt": [("tt", -108.4)]}
    assert datasheet.missed_corners(row, found) == ["tt"]
    assert datasheet.missed_corners({"name": "range", "min": 94}, {"tt": [("tt", 93.2)], "ff_hot": [("ff_hot", 94.4)]}) == ["tt"]


def test_stretch_row_status_names_the_missed_corners():
    row = {"name": "noise_stretch", "max": -110, "stretch": True}
    assert datasheet.row_status(row, None, True, None, ["tt", "ff_hot"]) == ("stretch, missed at tt, ff_hot", None)
    assert datasheet.row_status(row, None, True, None, []) == ("stretch, met", None)
