"""Tests of the sign-off run plots"""

import os
import subprocess

import numpy as np
import pytest

from seacap import curve, measure, plots, post
from test_post import NOMINAL_WEIGHTS, transfer_record, trim_record, wakeup_record, write_record

LEVELS = np.linspace(-350, 350, 9)


def bowed(sensitivity, bend):
    """Nine levels of a readout with a bow of `bend` volts at full scale."""
    return LEVELS, 0.55 + sensitivity * LEVELS + bend * (LEVELS / 350) ** 2


def run_folder(tmp_path, bench, corner, time, vectors, columns, vdd=1.2):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    write_record(folder / f"{bench}.txt", time, vectors, columns)
    (folder / "run.sp").write_text(f"* {bench} at {corner}\n.param vdd={vdd}\n.end\n")
    return folder


def test_residual_of_a_bow():
    # x^2 over nine levels from -1 to 1 has a mean of 3.75 / 9, so the ends lie 0.5833 and the middle 0.4167 of the
    # bow from the line, over a full scale of 0.71 mV/fF * 350 fF
    print("plots: residual of a 1 mV bow", flush=True)
    x, y = bowed(0.71e-3, 1e-3)
    residual = plots.residual_pct(x, y, 350)
    full_scale = 0.71e-3 * 350
    assert residual[0] == pytest.approx((1 - 3.75 / 9) * 1e-3 / full_scale * 100, rel=1e-6)
    assert residual[-1] == pytest.approx(residual[0], rel=1e-6)
    assert residual[4] == pytest.approx(-3.75 / 9 * 1e-3 / full_scale * 100, rel=1e-6)


def test_residual_keeps_its_sign_for_a_negative_slope():
    # plates swapped: the line falls, and the bow still lies above it at the ends
    x, y = bowed(-0.71e-3, 1e-3)
    residual = plots.residual_pct(x, y, 350)
    assert residual[0] > 0 and residual[4] < 0
    assert residual[0] == pytest.approx((1 - 3.75 / 9) * 1e-3 / (0.71e-3 * 350) * 100, rel=1e-6)


def test_residual_matches_the_nonlinearity_row():
    x, y = bowed(0.64e-3, -0.4e-3)
    assert np.max(np.abs(plots.residual_pct(x, y, 350))) == pytest.approx(measure.nonlinearity_pct(x, y, 350), rel=1e-9)


def test_residual_of_a_flat_or_short_record_fails():
    with pytest.raises(measure.MeasurementError):
        plots.residual_pct(LEVELS, np.full(9, 0.55), 350)
    with pytest.raises(measure.MeasurementError):
        plots.residual_pct([0.0], [0.55], 350)
    with pytest.raises(measure.MeasurementError):
        plots.residual_pct(LEVELS, LEVELS[:5], 350)


def cancelled(weights, sign_of_trim=1):
    """The imbalance that each single-bit code cancels, from the bit weights in fF."""
    codes = {}
    for bit, weight in enumerate(weights):
        codes[1 << bit] = sign_of_trim * weight
        codes[-(1 << bit)] = -sign_of_trim * weight
    return codes


def test_carry_steps_of_equal_units():
    steps = plots.carry_steps(cancelled(NOMINAL_WEIGHTS))
    assert steps[1] == pytest.approx([1.07] * 7)
    assert steps[-1] == pytest.approx([1.07] * 7)


def test_carry_step_of_a_heavy_bit():
    # bit 6 is 2 % heavy, so the carry from 63 to 64 is 1.07 + 0.02 * 68.48 fF
    weights = list(NOMINAL_WEIGHTS)
    weights[6] *= 1.02
    steps = plots.carry_steps(cancelled(weights))
    assert steps[1][6] == pytest.approx(1.07 + 0.02 * 68.48)
    assert steps[-1][:6] == pytest.approx([1.07] * 6)


def test_carry_steps_of_a_swapped_sign_are_negative():
    steps = plots.carry_steps(cancelled(NOMINAL_WEIGHTS, sign_of_trim=-1))
    assert steps[1] == pytest.approx([-1.07] * 7)
    assert steps[-1] == pytest.approx([-1.07] * 7)


def test_carry_steps_without_a_code_fail():
    codes = cancelled(NOMINAL_WEIGHTS)
    del codes[-16]
    with pytest.raises(measure.MeasurementError, match="-16"):
        plots.carry_steps(codes)


def test_cancelled_imbalance_of_each_code():
    print("plots: cancelled imbalance of a synthetic trim record", flush=True)
    slope, codes = plots.cancelled_by_code(*trim_record(), vdd=1.2)
    assert slope == pytest.approx(0.71e-3, rel=1e-6)
    assert codes[1] == pytest.approx(1.07, rel=1e-4)
    assert codes[-1] == pytest.approx(-1.07, rel=1e-4)
    assert codes[64] == pytest.approx(64 * 1.07, rel=1e-4)
    assert codes[127] == pytest.approx(127 * 1.07, rel=1e-4)


def test_cancelled_imbalance_of_a_swapped_sign():
    _, codes = plots.cancelled_by_code(*trim_record(sign_of_trim=-1), vdd=1.2)
    assert codes[1] == pytest.approx(-1.07, rel=1e-4)
    assert codes[-127] == pytest.approx(127 * 1.07, rel=1e-4)


def test_cancelled_imbalance_without_a_second_dc_fails():
    time, vectors = trim_record()
    vectors["dcff"] = np.zeros(time.size)
    with pytest.raises(measure.MeasurementError, match="another dC"):
        plots.cancelled_by_code(time, vectors, vdd=1.2)


def test_transfer_plot_of_two_corners(tmp_path):
    print("plots: transfer plot from a two-corner folder", flush=True)
    for corner, sensitivity in (("ss_cold", 0.64e-3), ("tt", 0.71e-3)):
        time, vectors = transfer_record(sensitivity, bend=0.5e-3)
        run_folder(tmp_path, "transfer", corner, time, vectors, post.COLUMNS["transfer"])
    curves = plots.transfer(tmp_path, tmp_path / "transfer.png", "test run")
    assert [curve[0] for curve in curves] == ["tt", "ss_cold"]
    assert curves[0][3] == pytest.approx(0.71e-3, rel=1e-3)
    assert curves[1][3] == pytest.approx(0.64e-3, rel=1e-3)
    assert 0 < (tmp_path / "transfer.png").stat().st_size < 100_000


def test_wakeup_plot_with_and_without_hold(tmp_path):
    time, vectors = wakeup_record(2e-6)
    vectors["hold"] = np.where((time > 1e-6) & (time < 16.6e-6), 1.2, 0.0)
    run_folder(tmp_path / "new", "wakeup", "tt", time, vectors, post.COLUMNS["wakeup"])
    run_folder(tmp_path / "old", "wakeup", "tt", time, vectors, ["clk", "out", "pd", "ready"])
    assert plots.wakeup(tmp_path / "new", tmp_path / "new.png", "test run") is True
    assert plots.wakeup(tmp_path / "old", tmp_path / "old.png", "test run") is False
    assert 0 < (tmp_path / "old.png").stat().st_size < 100_000


def test_trim_plot(tmp_path):
    time, vectors = trim_record()
    run_folder(tmp_path, "trim", "tt", time, vectors, post.COLUMNS["trim"])
    results = plots.trim(tmp_path, tmp_path / "trim.png", "test run")
    assert results[0][0] == "tt"
    assert results[0][2][-1] == pytest.approx([1.07] * 7, rel=1e-3)
    assert 0 < (tmp_path / "trim.png").stat().st_size < 100_000


def test_deck_without_a_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* trim at tt\n.end\n")
    with pytest.raises(plots.PlotError, match="vdd"):
        plots.deck_vdd(tmp_path)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.deck_vdd(tmp_path / "none")


def test_folder_without_the_bench_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no run of the transfer bench"):
        plots.run_folders(tmp_path, "transfer")
    (tmp_path / "spec" / "transfer" / "slow").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run at"):
        plots.run_folders(tmp_path, "transfer")


def test_garbled_record_fails(tmp_path):
    folder = tmp_path / "spec" / "transfer" / "tt"
    folder.mkdir(parents=True)
    (folder / "transfer.txt").write_text("0 1 0 1 0 1 0 1 0 1\n1e-9 1 1e-9 nonsense 1e-9 2 1e-9 0 1e-9 0\n")
    assert plots.main([str(tmp_path), "--run", "test run", "--out", str(tmp_path / "plots")]) == 1


def test_curve_reads_the_length_of_the_transfer_bench(tmp_path):
    print("curve: length of the transfer bench", flush=True)
    assert curve.stop_time_us(curve.BENCH) == pytest.approx(98.275)
    (tmp_path / "deck.sp").write_text("* no transient\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="no tran line"):
        curve.stop_time_us(tmp_path / "deck.sp")


def test_curve_sees_no_ngspice_below_a_process_without_one():
    sleeper = subprocess.Popen(["sleep", "5"])
    try:
        assert curve.ngspice_cpu_seconds(os.getpid()) is None
        assert sleeper.pid in curve.descendants(os.getpid())
    finally:
        sleeper.kill()
        sleeper.wait()
