"""Tests of the sequencer bench runner"""

import pathlib

import pytest

from seacap import sequencer

CASES = pathlib.Path(__file__).parent / "cases" / "sequencer"


def test_figure_reads_its_own_line():
    text = "COUNT  5 done at 2621.1 us\n2500 checks\nfailures = 12\nunknown_outputs = 3\n"
    assert sequencer.figure(text, "failures") == 12
    assert sequencer.figure(text, "unknown_outputs") == 3


def test_a_missing_figure_fails():
    with pytest.raises(sequencer.SequencerError, match="no line"):
        sequencer.figure("2500 checks\nunknown_outputs = 0\n", "failures")


def test_a_figure_printed_twice_fails():
    with pytest.raises(sequencer.SequencerError, match="2 times"):
        sequencer.figure("failures = 0\nfailures = 4\n", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_a_garbled_figure_fails(value):
    with pytest.raises(sequencer.SequencerError):
        sequencer.figure(f"failures = {value}\n", "failures")


def test_a_bench_runs_and_prints_its_figure(tmp_path):
    text = sequencer.simulate("counts", [CASES / "counts.sv"], tmp_path)
    assert sequencer.figure(text, "failures") == 2
    assert (tmp_path / "counts.log").is_file()


def test_a_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="iverilog exited"):
        sequencer.simulate("broken", [CASES / "broken.sv"], tmp_path)


def test_a_bench_that_stops_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="vvp exited"):
        sequencer.simulate("stops", [CASES / "stops.sv"], tmp_path)


def test_a_missing_gate_netlist_fails(tmp_path, capsys):
    routed = tmp_path / "6_final.v"
    routed.write_text("module seacap_seq; endmodule\n")
    assert sequencer.main(["--out", str(tmp_path), "--json", str(tmp_path / "none.json"), "--routed", str(routed)]) == 1
    assert "none.json is missing; run make seq" in capsys.readouterr().err


def test_a_missing_routed_netlist_fails(tmp_path, capsys):
    assert sequencer.main(["--out", str(tmp_path), "--routed", str(tmp_path / "6_final.v")]) == 1
    err = capsys.readouterr().err
    assert "6_final.v is missing; run make seq" in err
    assert "failures" not in err
