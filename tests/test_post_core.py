"""Tests of the core bench figure"""

import numpy as np
import pytest

from seacap import post

PERIOD = 7.8125e-6
VCM = 0.55
LEVELS = np.linspace(-350, 350, 9)


def clock(time):
    phase = np.mod(time - 0.5e-6, PERIOD)
    return np.where((time >= 0.5e-6) & (phase < PERIOD / 2), 1.2, 0.0)


def core_record(sensitivity, bend=0.0, first_error=0.0, memory=0.0, last=-350.0):
    """OUTCA of a charge amplifier: VCM in PH1, VCM plus the dC of that PH2 times the sensitivity in PH2.

    The first level is held for two conversions, as the bench holds it, and the first of them lies
    first_error off the line. The sweep then steps to last for two conversions, the first of which
    lies memory off the second.
    """
    time = np.arange(0, 94.4e-6, 5e-9)
    steps = [0.5e-6 + conversion * PERIOD + 0.1e-6 for conversion in range(2, 11)]
    imbalance = np.append(LEVELS, last)[np.searchsorted(steps, time, side="right")]
    transfer = VCM + sensitivity * imbalance + bend * (imbalance / 350) ** 2
    transfer = np.where(time < 0.5e-6 + PERIOD + 0.1e-6, transfer + first_error, transfer)
    transfer = np.where((time > steps[-1]) & (time < steps[-1] + PERIOD), transfer + memory, transfer)
    output = np.where(clock(time) > 0.6, VCM, transfer)
    return time, {"clk": clock(time), "outca": output, "dcff": imbalance}


def write_record(path, time, vectors):
    columns = []
    for name in post.COLUMNS["core"]:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def test_core_line_has_no_nonlinearity():
    print("post: core on a straight line", flush=True)
    figures = post.core(*core_record(0.71e-3))
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["residual_minus_350_mv"] == pytest.approx(0, abs=1e-6)


def test_core_nonlinearity_of_a_bow():
    print("post: core with a bow of 1 mV", flush=True)
    # a bow of 1 mV at full scale leaves residuals from -0.4 to 0.6 mV against 248.5 mV
    figures = post.core(*core_record(0.71e-3, bend=1e-3))
    x = LEVELS / 350
    worst = np.max(np.abs(x**2 - np.mean(x**2))) * 1e-3
    assert figures["nonlinearity_pct"] == pytest.approx(worst / (0.71e-3 * 350) * 100, rel=1e-3)


def test_core_bow_of_either_sign():
    print("post: core bows of either sign", flush=True)
    up = post.core(*core_record(0.71e-3, bend=1e-3))["nonlinearity_pct"]
    down = post.core(*core_record(-0.71e-3, bend=-2e-3))["nonlinearity_pct"]
    assert down == pytest.approx(2 * up, rel=1e-3)


def test_core_reads_at_the_end_of_ph2():
    print("post: core read with CLK inverted", flush=True)
    # read at the end of PH1 the output sits at VCM, so there is no line to fit
    time, vectors = core_record(0.71e-3)
    vectors["clk"] = 1.2 - vectors["clk"]
    with pytest.raises(post.measure.MeasurementError, match="does not follow"):
        post.core(time, vectors)


def test_core_short_of_full_scale_fails():
    print("post: core record cut before its last level", flush=True)
    time, vectors = core_record(0.71e-3)
    keep = time < 86e-6
    with pytest.raises(post.measure.MeasurementError):
        post.core(time[keep], {name: vector[keep] for name, vector in vectors.items()})


def test_core_residuals_of_a_bow():
    # x^2 less its mean of 5/12 over nine levels: 7/12 mV at each end, -5/12 mV at the centre
    print("post: core residuals of a bow of 1 mV", flush=True)
    figures = post.core(*core_record(0.71e-3, bend=1e-3))
    x = LEVELS / 350
    expected = x**2 - np.mean(x**2)
    names = [post.residual_name(level) for level in LEVELS]
    assert names[0] == "residual_minus_350_mv" and names[1] == "residual_minus_262p5_mv"
    assert names[4] == "residual_0_mv" and names[8] == "residual_plus_350_mv"
    assert [figures[name] for name in names] == pytest.approx(expected, abs=1e-6)
    assert figures["residual_minus_350_mv"] == pytest.approx(7 / 12, abs=1e-6)
    assert figures["residual_plus_350_mv"] == pytest.approx(7 / 12, abs=1e-6)
    assert figures["residual_0_mv"] == pytest.approx(-5 / 12, abs=1e-6)


@pytest.mark.parametrize("sensitivity", [0.71e-3, -0.71e-3])
def test_core_reads_the_second_conversion_of_the_first_level(sensitivity):
    # the first conversion lies 0.17 mV off the line and must not be read
    print(f"post: core with its first conversion 0.17 mV off, {sensitivity * 1e3:+.2f} mV/fF", flush=True)
    figures = post.core(*core_record(sensitivity, first_error=-0.17e-3))
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["residual_minus_350_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("where", [0, 8])
def test_core_residual_of_one_level_off_the_line(where):
    # one level 0.9 mV high, at either end, moves the line by 0.1 mV at the centre of nine levels
    print(f"post: core with level {where + 1} 0.9 mV off the line", flush=True)
    time, vectors = core_record(0.71e-3)
    target = LEVELS[where]
    vectors["outca"] = np.where((vectors["dcff"] == target) & (vectors["clk"] < 0.6), vectors["outca"] + 0.9e-3,
                                vectors["outca"])
    figures = post.core(time, vectors)
    x = LEVELS - LEVELS.mean()
    bump = np.zeros(9)
    bump[where] = 0.9
    fit = bump.mean() + x * np.sum(x * bump) / np.sum(x**2)
    expected = bump - fit
    names = [post.residual_name(level) for level in LEVELS]
    assert [figures[name] for name in names] == pytest.approx(expected, abs=1e-6)
    assert figures[names[where]] == pytest.approx(expected[where], abs=1e-6)
    assert abs(expected[where]) > 0.5


@pytest.mark.parametrize("memory", [0.2e-3, -0.05e-3])
def test_core_reset_memory_of_either_sign(memory):
    print(f"post: core with {memory * 1e3:+.2f} mV left from the sample before", flush=True)
    figures = post.core(*core_record(0.71e-3, memory=memory))
    assert figures["reset_memory_mv"] == pytest.approx(memory * 1e3, abs=1e-6)
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)


def test_core_reset_memory_is_taken_after_the_sweep_alone():
    # a bow moves the sweep's residuals but not the difference of two reads at one level
    print("post: core memory with a bow of 1 mV", flush=True)
    figures = post.core(*core_record(0.71e-3, bend=1e-3, memory=0.1e-3))
    assert figures["reset_memory_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["residual_plus_350_mv"] == pytest.approx(7 / 12, abs=1e-6)


def test_core_without_the_memory_pair_fails():
    print("post: core record that ends without its memory pair", flush=True)
    time, vectors = core_record(0.71e-3, last=350.0)
    with pytest.raises(post.measure.MeasurementError, match="full scale"):
        post.core(time, vectors)
    keep = time < 87e-6
    with pytest.raises(post.measure.MeasurementError, match="full scale"):
        post.core(time[keep], {name: vector[keep] for name, vector in vectors.items()})


def test_core_level_that_comes_back_fails():
    print("post: core with dC = 0 held twice", flush=True)
    time, vectors = core_record(0.71e-3)
    vectors["dcff"] = np.where((time > 40e-6) & (time < 48e-6), 350.0, vectors["dcff"])
    vectors["outca"] = np.where(vectors["clk"] > 0.6, VCM, VCM + 0.71e-3 * vectors["dcff"])
    with pytest.raises(post.measure.MeasurementError, match="twice"):
        post.core(time, vectors)


def test_main_prints_the_core_figure(tmp_path, capsys):
    print("post: core command prints the nonlinearity and the residuals", flush=True)
    write_record(tmp_path / "core.txt", *core_record(0.71e-3, bend=1e-3))
    assert post.main(["core", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "nonlinearity_pct = 0.2347" in printed
    assert "residual_minus_350_mv = 0.583333" in printed
    assert "residual_plus_87p5_mv = -0.354167" in printed
    assert "reset_memory_mv = 0" in printed


def test_main_fails_on_a_missing_core_record(tmp_path):
    print("post: core command on a missing record", flush=True)
    assert post.main(["core", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_core_record(tmp_path):
    print("post: core command on a garbled record", flush=True)
    (tmp_path / "core.txt").write_text("0 0 0 0.55 0 0\n1e-9 1.2 1e-9 bad 1e-9 0\n")
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
