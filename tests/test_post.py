"""Tests of the whole-circuit bench figures"""

import numpy as np
import pytest

from seacap import measure, post

PERIOD = 7.8125e-6
VCM = 0.55


def clock(time):
    phase = np.mod(time - 0.5e-6, PERIOD)
    return np.where((time >= 0.5e-6) & (phase < PERIOD / 2), 1.2, 0.0)


def schedule(time, moments, levels):
    """A stepped waveform: levels[0] until moments[0], then levels[k + 1]."""
    return np.asarray(levels)[np.searchsorted(moments, time, side="right")]


def held_output(time, imbalance, sensitivity, bend=0.0):
    """The held output of a readout: the dC of the PH2 before, times the sensitivity, with a bow at full scale."""
    taken = np.interp(time - 0.75 * PERIOD, time, imbalance)
    return VCM + sensitivity * taken + bend * (taken / 350) ** 2


def transfer_record(sensitivity, bend=0.0):
    time = np.arange(0, 192.2e-6, 5e-9)
    steps = [0.5e-6 + (6 + 2 * level) * PERIOD + 0.1e-6 for level in range(1, 9)]
    imbalance = schedule(time, steps, np.linspace(-350, 350, 9))
    output = held_output(time, imbalance, sensitivity, bend)
    return time, {"clk": clock(time), "out": output, "dcff": imbalance}


def test_transfer_gives_the_sensitivity():
    figures = post.transfer(*transfer_record(0.71e-3))
    assert figures["sensitivity_mv_per_ff"] == pytest.approx(0.71, rel=1e-3)
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=0.01)


def test_transfer_keeps_the_sign():
    # a readout with its plates swapped lowers OUT for a positive dC
    figures = post.transfer(*transfer_record(-0.71e-3))
    assert figures["sensitivity_mv_per_ff"] == pytest.approx(-0.71, rel=1e-3)


def test_transfer_nonlinearity_of_a_bow():
    # a bow of 1 mV at full scale: x^2 over 9 levels fits to a constant, residuals from -0.4 to 0.6 mV
    figures = post.transfer(*transfer_record(0.71e-3, bend=1e-3))
    x = np.linspace(-1, 1, 9)
    worst = np.max(np.abs(x**2 - np.mean(x**2))) * 1e-3
    assert figures["nonlinearity_pct"] == pytest.approx(worst / (0.71e-3 * 350) * 100, rel=1e-3)


def test_transfer_reads_the_sample_of_the_phase_before():
    # a read that took dC at the read moment would pair the first sample of each level with the wrong dC
    time, vectors = transfer_record(0.71e-3)
    moments, held, taken = post.reads(time, vectors)
    step = 0.5e-6 + 8 * PERIOD + 0.1e-6
    first_after = np.flatnonzero(moments > step)[0]
    assert taken[first_after] < step
    assert held[first_after] == pytest.approx(VCM - 0.71e-3 * 350, abs=1e-6)


def test_transfer_cut_short_fails():
    # a run that stopped after seven of nine levels must not give a slope
    time, vectors = transfer_record(0.71e-3)
    keep = time < 150e-6
    with pytest.raises(measure.MeasurementError):
        post.transfer(time[keep], {name: values[keep] for name, values in vectors.items()})


def test_transfer_needs_three_levels():
    time = np.arange(0, 60e-6, 5e-9)
    vectors = {"clk": clock(time), "out": np.full(time.size, VCM), "dcff": np.zeros(time.size)}
    with pytest.raises(measure.MeasurementError):
        post.transfer(time, vectors)


def wakeup_record(tau):
    time = np.arange(0, 121.8e-6, 5e-9)
    release = 1e-6
    pd = np.where(time < release, 1.2, 0.0)
    start = 40e-6
    settled = VCM + 0.2485
    envelope = np.where(time < start, VCM, settled - (settled - VCM) * np.exp(-(time - start) / tau))
    return time, {"clk": clock(time), "out": envelope, "pd": pd}


def test_wakeup_time_of_a_known_tail():
    time, vectors = wakeup_record(10e-6)
    figures = post.wakeup(time, vectors)

    # the first read from which the tail stays under 2 mV
    tail = 0.2485 * np.exp(-(np.arange(200) * PERIOD + 0.5e-6 + PERIOD / 2 - 20e-9 - 40e-6) / 10e-6)
    reads = 0.5e-6 + np.arange(200) * PERIOD + PERIOD / 2 - 20e-9
    expected = reads[(reads > 40e-6) & (tail < 2e-3)][0] - 1e-6
    assert figures["time_us"] == pytest.approx(expected * 1e6, abs=5e-3)


def test_wakeup_needs_one_release():
    time, vectors = wakeup_record(10e-6)
    vectors["pd"] = np.zeros(time.size)
    with pytest.raises(measure.MeasurementError):
        post.wakeup(time, vectors)


def test_wakeup_unsettled_fails():
    time, vectors = wakeup_record(200e-6)
    with pytest.raises(measure.MeasurementError):
        post.wakeup(time, vectors)


def trim_record(unit_ff, sign_of_trim=1):
    time = np.arange(0, 192.2e-6, 5e-9)
    steps = [0.5e-6 + period * PERIOD + 0.1e-6 for period in (9, 12, 15, 18, 21)]
    imbalance = schedule(time, steps, [0, -175, 175, 0, 0, 0])
    code = schedule(time, steps, [0, 0, 0, 1, 127, -127])
    magnitude = np.abs(code)
    vectors = {"clk": clock(time), "dcff": imbalance, "trim_sign": np.where(code < 0, 1.2, 0.0)}
    for bit in range(7):
        vectors[f"trim{bit}"] = np.where((magnitude >> bit) & 1, 1.2, 0.0)
    equivalent = imbalance + sign_of_trim * unit_ff * code
    vectors["out"] = held_output(time, equivalent, 0.71e-3)
    return time, vectors


def test_trim_gives_lsb_and_range():
    figures = post.trim(*trim_record(1.07), vdd=1.2)
    assert figures["lsb_ff"] == pytest.approx(1.07, rel=1e-3)
    assert figures["range_ff"] == pytest.approx(127 * 1.07, rel=1e-3)


def test_trim_with_a_swapped_sign_gives_a_negative_range():
    figures = post.trim(*trim_record(1.07, sign_of_trim=-1), vdd=1.2)
    assert figures["lsb_ff"] < 0
    assert figures["range_ff"] == pytest.approx(-127 * 1.07, rel=1e-3)


def test_trim_code():
    assert post.trim_code(0, [1, 0, 0, 0, 0, 0, 0]) == 1
    assert post.trim_code(1, [1] * 7) == -127
    assert post.trim_code(0, [0, 1, 0, 0, 0, 0, 1]) == 66


def write_record(path, time, vectors, names):
    columns = []
    for name in names:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_figures(tmp_path, capsys):
    time, vectors = transfer_record(0.71e-3)
    write_record(tmp_path / "transfer.txt", time, vectors, post.COLUMNS["transfer"])
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "sensitivity_mv_per_ff = 0.71" in printed


def test_main_fails_on_a_missing_file(tmp_path):
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "transfer.txt").write_text("0 1 0 1 0 1\n1e-9 1 1e-9 nonsense 1e-9 2\n")
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_missing_columns(tmp_path):
    time, vectors = transfer_record(0.71e-3)
    write_record(tmp_path / "transfer.txt", time, vectors, ["clk", "out"])
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1
