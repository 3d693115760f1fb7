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


def core_record(sensitivity, bend=0.0):
    """OUTCA of a charge amplifier: VCM in PH1, VCM plus the dC of that PH2 times the sensitivity in PH2."""
    time = np.arange(0, 70.9e-6, 5e-9)
    steps = [0.5e-6 + conversion * PERIOD + 0.1e-6 for conversion in range(1, 9)]
    imbalance = LEVELS[np.searchsorted(steps, time, side="right")]
    transfer = VCM + sensitivity * imbalance + bend * (imbalance / 350) ** 2
    output = np.where(clock(time) > 0.6, VCM, transfer)
    return time, {"clk": clock(time), "outca": output, "dcff": imbalance}


def write_record(path, time, vectors):
    columns = []
    for name in post.COLUMNS["core"]:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def test_core_line_has_no_nonlinearity():
    assert post.core(*core_record(0.71e-3))["nonlinearity_pct"] == pytest.approx(0, abs=1e-6)


def test_core_nonlinearity_of_a_bow():
    # a bow of 1 mV at full scale leaves residuals from -0.4 to 0.6 mV against 248.5 mV
    figures = post.core(*core_record(0.71e-3, bend=1e-3))
    x = LEVELS / 350
    worst = np.max(np.abs(x**2 - np.mean(x**2))) * 1e-3
    assert figures["nonlinearity_pct"] == pytest.approx(worst / (0.71e-3 * 350) * 100, rel=1e-3)


def test_core_bow_of_either_sign():
    up = post.core(*core_record(0.71e-3, bend=1e-3))["nonlinearity_pct"]
    down = post.core(*core_record(-0.71e-3, bend=-2e-3))["nonlinearity_pct"]
    assert down == pytest.approx(2 * up, rel=1e-3)


def test_core_reads_at_the_end_of_ph2():
    # read at the end of PH1 the output sits at VCM, so there is no line to fit
    time, vectors = core_record(0.71e-3)
    vectors["clk"] = 1.2 - vectors["clk"]
    with pytest.raises(post.measure.MeasurementError, match="does not follow"):
        post.core(time, vectors)


def test_core_short_of_full_scale_fails():
    time, vectors = core_record(0.71e-3)
    keep = time < 55e-6
    with pytest.raises(post.measure.MeasurementError):
        post.core(time[keep], {name: vector[keep] for name, vector in vectors.items()})


def test_main_prints_the_core_figure(tmp_path, capsys):
    write_record(tmp_path / "core.txt", *core_record(0.71e-3, bend=1e-3))
    assert post.main(["core", "--dir", str(tmp_path)]) == 0
    assert "nonlinearity_pct = 0.2347" in capsys.readouterr().out


def test_main_fails_on_a_missing_core_record(tmp_path):
    assert post.main(["core", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_core_record(tmp_path):
    (tmp_path / "core.txt").write_text("0 0 0 0.55 0 0\n1e-9 1.2 1e-9 bad 1e-9 0\n")
    assert post.main(["core", "--dir", str(tmp_path)]) == 1
