"""Tests of the sequencer bench runner"""

import pathlib
import shutil
import subprocess

import pytest

from seacap import sequencer

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequencer"


def test_figure_reads_its_own_line():
    print("sequencer: figures read from their own lines", flush=True)
    text = "COUNT  5 done at 2621.1 us\n2500 checks\nfailures = 12\nunknown_outputs = 3\n"
    assert sequencer.figure(text, "failures") == 12
    assert sequencer.figure(text, "unknown_outputs") == 3


def test_a_missing_figure_fails():
    print("sequencer: a log without its figure", flush=True)
    with pytest.raises(sequencer.SequencerError, match="no line"):
        sequencer.figure("2500 checks\nunknown_outputs = 0\n", "failures")


def test_a_figure_printed_twice_fails():
    print("sequencer: a figure printed twice", flush=True)
    with pytest.raises(sequencer.SequencerError, match="2 times"):
        sequencer.figure("failures = 0\nfailures = 4\n", "failures")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_a_garbled_figure_fails(value):
    print(f"sequencer: garbled figure {value!r}", flush=True)
    with pytest.raises(sequencer.SequencerError):
        sequencer.figure(f"failures = {value}\n", "failures")


def test_a_bench_runs_and_prints_its_figure(tmp_path):
    print("sequencer: a bench that runs", flush=True)
    text = sequencer.simulate("counts", [CASES / "counts.sv"], tmp_path)
    assert sequencer.figure(text, "failures") == 2
    assert (tmp_path / "counts.log").is_file()


def test_a_bench_that_does_not_compile_fails(tmp_path):
    print("sequencer: a bench that does not compile", flush=True)
    with pytest.raises(sequencer.SequencerError, match="iverilog exited"):
        sequencer.simulate("broken", [CASES / "broken.sv"], tmp_path)


def test_a_bench_that_stops_fails(tmp_path):
    print("sequencer: a bench that stops", flush=True)
    with pytest.raises(sequencer.SequencerError, match="vvp exited"):
        sequencer.simulate("stops", [CASES / "stops.sv"], tmp_path)


def test_a_missing_gate_netlist_fails(tmp_path, capsys):
    print("sequencer: a missing gate netlist", flush=True)
    routed = tmp_path / "6_final.v"
    routed.write_text("module seacap_seq; endmodule\n")
    assert sequencer.main(["--out", str(tmp_path), "--json", str(tmp_path / "none.json"), "--routed", str(routed)]) == 1
    assert "none.json is missing; run make seq" in capsys.readouterr().err


def test_a_missing_routed_netlist_fails(tmp_path, capsys):
    print("sequencer: a missing routed netlist", flush=True)
    assert sequencer.main(["--out", str(tmp_path), "--routed", str(tmp_path / "6_final.v")]) == 1
    err = capsys.readouterr().err
    assert "6_final.v is missing; run make seq" in err
    assert "failures" not in err


@pytest.mark.parametrize("fault", [None, "ready_one_clock_early", "ready_not_held"])
def test_the_self_checking_bench_on_the_rtl_and_its_faults(tmp_path, fault):
    # the RTL passes, and each planted fault of the sequencer leaves mismatches
    print(f"sequencer: self-checking bench on the RTL with {fault or 'no fault'}", flush=True)
    rtl = tmp_path / "rtl" / "seacap_seq.sv"
    rtl.parent.mkdir()
    shutil.copy(ROOT / "rtl" / "seacap_seq.sv", rtl)
    if fault:
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / f"{fault}.patch")], cwd=tmp_path, check=True)
        assert rtl.read_text() != (ROOT / "rtl" / "seacap_seq.sv").read_text()
    text = sequencer.simulate("seacap_seq_tb", [ROOT / "benches" / "sequencer" / "seacap_seq_tb.sv", rtl], tmp_path)
    failures = sequencer.figure(text, "failures")
    print(f"sequencer: {failures} failures", flush=True)
    if fault is None:
        assert failures == 0
    else:
        assert failures > 0
    if fault == "ready_not_held":
        assert "after COUNT was raised past the count" in text
