"""Tests of the flow's figures"""

import json
import pathlib

import pytest

from seacap import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def timing_text(slow_hold, fast_hold, slow_setup=3904.0, fast_setup=3905.0):
    return (f"timing: slow setup_slack_ns {slow_setup}\ntiming: slow hold_slack_ns {slow_hold}\n"
            f"timing: fast setup_slack_ns {fast_setup}\ntiming: fast hold_slack_ns {fast_hold}\n")


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(CASES / "5_2_route.json") == 3


def test_slacks_of_a_known_log():
    found = flow.slacks((CASES / "timing.log").read_text())
    assert found[("slow", "hold_slack_ns")] == pytest.approx(0.6312)
    assert found[("fast", "setup_slack_ns")] == pytest.approx(3905.362)
    assert flow.worst(found, "hold_slack_ns") == (pytest.approx(0.0972), "fast")
    assert flow.worst(found, "setup_slack_ns") == (pytest.approx(3904.4571), "slow")


@pytest.mark.parametrize("slow, fast, corner", [(-0.2, 0.3, "slow"), (0.3, -0.2, "fast")])
def test_worst_hold_is_picked_in_both_orders(slow, fast, corner):
    found = flow.slacks(timing_text(slow, fast))
    assert flow.worst(found, "hold_slack_ns") == (-0.2, corner)


@pytest.mark.parametrize("slow, fast, corner", [(-1.5, 2.0, "slow"), (2.0, -1.5, "fast")])
def test_worst_setup_is_picked_in_both_orders(slow, fast, corner):
    found = flow.slacks(timing_text(0.1, 0.1, slow, fast))
    assert flow.worst(found, "setup_slack_ns") == (-1.5, corner)


def test_a_missing_corner_fails():
    text = "timing: slow setup_slack_ns 1.0\ntiming: slow hold_slack_ns 0.1\ntiming: fast setup_slack_ns 1.0\n"
    with pytest.raises(flow.FlowError, match="fast hold_slack_ns"):
        flow.slacks(text)


@pytest.mark.parametrize("line", ["timing: fast hold_slack_ns nan", "timing: fast hold_slack_ns 1e30",
                                  "timing: fast hold_slack_ns abc", "timing: typ hold_slack_ns 0.1",
                                  "timing: fast hold_slack_ns"])
def test_a_garbled_slack_fails(line):
    text = timing_text(0.1, 0.1).replace("timing: fast hold_slack_ns 0.1", line)
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_a_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.slacks(timing_text(0.1, 0.1) + "timing: fast hold_slack_ns 0.5\n")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_route_metrics_without_the_count_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__wirelength": 1038}))
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(path)


def test_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_violations(path)


def test_drc_markers_of_a_known_report():
    assert flow.drc_violations(CASES / "6_drc.lyrdb") == {"AFil.g/g1": 1, "M1.j/k": 2}


def test_a_clean_drc_report_gives_none():
    assert sum(flow.drc_violations(CASES / "6_drc_clean.lyrdb").values()) == 0


def test_a_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_violations(tmp_path / "6_drc.lyrdb")


@pytest.mark.parametrize("cut, message", [(" <items>\n", "not a report database"),
                                          (" </items>\n", "not a report database"),
                                          ("   <category>'M1.j/k'</category>\n", "without a rule")])
def test_a_garbled_drc_report_fails(tmp_path, cut, message):
    text = (CASES / "6_drc.lyrdb").read_text()
    assert cut in text
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text.replace(cut, "", 1))
    with pytest.raises(flow.FlowError, match=message):
        flow.drc_violations(path)


def test_a_drc_report_without_items_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text("DRC not supported on this platform\n")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(path)
    path.write_text('<?xml version="1.0"?>\n<report-database>\n <categories/>\n</report-database>\n')
    with pytest.raises(flow.FlowError, match="no items"):
        flow.drc_violations(path)


def main_arguments(drc=CASES / "6_drc.lyrdb", timing=CASES / "timing.log"):
    return ["--route", str(CASES / "5_2_route.json"), "--timing", str(timing), "--drc", str(drc)]


def test_main_adds_router_and_drc_violations(capsys):
    assert flow.main(main_arguments()) == 0
    out = capsys.readouterr().out.splitlines()
    assert "flow: 3 DRC violations" in out
    assert out[-3:] == ["route_violations = 6", "setup_slack_ns = 3904.4571", "hold_slack_ns = 0.0972"]


def test_main_fails_without_the_timing_log(tmp_path):
    assert flow.main(main_arguments(timing=tmp_path / "timing.log")) == 1


def test_main_fails_without_the_drc_report(tmp_path, capsys):
    assert flow.main(main_arguments(drc=tmp_path / "6_drc.lyrdb")) == 1
    assert "6_drc.lyrdb is missing" in capsys.readouterr().err
