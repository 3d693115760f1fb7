"""Tests of the whole-circuit bench figures"""

import numpy as np
import pytest

from seacap import measure, ngspice, post, trimdeck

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


def transfer_record(sensitivity, bend=0.0, ready_edge=8):
    """Nine dC levels after PD release at 1 us, with READY rising 5 ns after the given CLK rise."""
    time = np.arange(0, 192.2e-6, 5e-9)
    steps = [0.5e-6 + (6 + 2 * level) * PERIOD + 0.1e-6 for level in range(1, 9)]
    imbalance = schedule(time, steps, np.linspace(-350, 350, 9))
    output = held_output(time, imbalance, sensitivity, bend)
    pd = np.where(time < 1e-6, 1.2, 0.0)
    ready = np.where(time >= 0.5e-6 + ready_edge * PERIOD + 5e-9, 1.2, 0.0)
    return time, {"clk": clock(time), "out": output, "dcff": imbalance, "pd": pd, "ready": ready}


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


def test_transfer_counts_ready_at_the_programmed_count():
    print("post: transfer READY at the 8th CLK rise", flush=True)
    assert post.transfer(*transfer_record(0.71e-3))["ready_clocks"] == 8


def test_transfer_reports_a_reversed_count_bus():
    # COUNT = 8 read backwards is 1, which the sequencer takes as 6
    print("post: transfer READY at the 6th CLK rise", flush=True)
    assert post.transfer(*transfer_record(0.71e-3, ready_edge=6))["ready_clocks"] == 6
    assert post.transfer(*transfer_record(0.71e-3, ready_edge=9))["ready_clocks"] == 9


def test_transfer_ready_that_never_rises_fails():
    time, vectors = transfer_record(0.71e-3)
    vectors["ready"] = np.zeros(time.size)
    with pytest.raises(measure.MeasurementError):
        post.transfer(time, vectors)


def test_transfer_ready_high_at_release_fails():
    time, vectors = transfer_record(0.71e-3)
    vectors["ready"] = 1.2 - vectors["ready"]
    with pytest.raises(measure.MeasurementError):
        post.transfer(time, vectors)


def test_transfer_without_a_release_fails():
    time, vectors = transfer_record(0.71e-3)
    vectors["pd"] = np.zeros(time.size)
    with pytest.raises(measure.MeasurementError):
        post.transfer(time, vectors)


def wakeup_record(tau, ready_edge=6):
    """A wake-up from PD release at 1 us, the output settling from 40 us, READY rising 5 ns after the given CLK rise."""
    time = np.arange(0, 121.8e-6, 5e-9)
    release = 1e-6
    pd = np.where(time < release, 1.2, 0.0)
    start = 40e-6
    settled = VCM + 0.2485
    envelope = np.where(time < start, VCM, settled - (settled - VCM) * np.exp(-(time - start) / tau))
    rise = 0.5e-6 + ready_edge * PERIOD + 5e-9
    ready = np.where(time >= rise, 1.2, 0.0)
    return time, {"clk": clock(time), "out": envelope, "pd": pd, "ready": ready}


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


def test_ready_counts_clock_rises_after_release():
    # CLK rises at 0.5 us + k periods; the rises after PD release at 1 us are k = 1 to 6
    time, vectors = wakeup_record(2e-6, ready_edge=6)
    figures = post.wakeup(time, vectors)
    assert figures["ready_clocks"] == 6
    assert figures["ready_falls"] == 0
    assert figures["unsettled_after_ready"] == 0


def test_ready_one_clock_early_or_late():
    assert post.wakeup(*wakeup_record(2e-6, ready_edge=5))["ready_clocks"] == 5
    assert post.wakeup(*wakeup_record(2e-6, ready_edge=8))["ready_clocks"] == 8


def test_ready_before_the_output_settles_counts_the_unsettled_reads():
    # a tail of 10 us from 40 us is 2 mV off until about 88 us; READY at the 6th rise (47.4 us) marks reads at
    # 51.2, 59.0, 66.8, 74.7 and 82.5 us valid that are not
    time, vectors = wakeup_record(10e-6, ready_edge=6)
    reads = 0.5e-6 + np.arange(200) * PERIOD + PERIOD / 2 - 20e-9
    tail = 0.2485 * np.exp(-(reads - 40e-6) / 10e-6)
    expected = int(np.sum((reads > 0.5e-6 + 6 * PERIOD) & (reads < 121.8e-6) & (tail > 2e-3)))
    figures = post.wakeup(time, vectors)
    assert figures["unsettled_after_ready"] == expected
    assert expected == 5


def test_ready_that_falls_again_is_counted():
    time, vectors = wakeup_record(2e-6)
    vectors["ready"] = np.where((time > 60e-6) & (time < 61e-6), 0.0, vectors["ready"])
    assert post.wakeup(time, vectors)["ready_falls"] == 1


def test_ready_high_at_release_fails():
    # a clamp of the wrong polarity
    time, vectors = wakeup_record(2e-6)
    vectors["ready"] = 1.2 - vectors["ready"]
    with pytest.raises(measure.MeasurementError):
        post.wakeup(time, vectors)


def test_ready_that_never_rises_fails():
    time, vectors = wakeup_record(2e-6)
    vectors["ready"] = np.zeros(time.size)
    with pytest.raises(measure.MeasurementError):
        post.wakeup(time, vectors)


NOMINAL_WEIGHTS = [1.07 * 2**bit for bit in range(7)]


def trim_record(weights=NOMINAL_WEIGHTS, sign_of_trim=1, codes=None):
    """The trim bench's levels, with the imbalance that each magnitude bit cancels given in fF."""
    time = np.arange(0, trimdeck.stop_time() + 1e-7, 5e-9)
    plan = trimdeck.levels()
    if codes is not None:
        plan = [(dc, code) for (dc, _), code in zip(plan, codes)]
    moments = trimdeck.change_times()
    imbalance = schedule(time, moments, [0] + [dc for dc, _ in plan])
    code = schedule(time, moments, [0] + [code for _, code in plan])
    magnitude = np.abs(code)
    vectors = {"clk": clock(time), "dcff": imbalance, "trim_sign": np.where(code < 0, 1.2, 0.0)}
    cancelled = np.zeros(time.size)
    for bit in range(7):
        on = (magnitude >> bit) & 1
        vectors[f"trim{bit}"] = np.where(on, 1.2, 0.0)
        cancelled += on * weights[bit]
    equivalent = imbalance + sign_of_trim * np.sign(code) * cancelled
    vectors["out"] = held_output(time, equivalent, 0.71e-3)
    return time, vectors


def test_trim_gives_lsb_and_range():
    figures = post.trim(*trim_record(), vdd=1.2)
    assert figures["lsb_ff"] == pytest.approx(1.07, rel=1e-3)
    assert figures["wrong_sign_steps"] == 0
    assert figures["range_ff"] == pytest.approx(127 * 1.07, rel=1e-3)


def test_trim_lsb_is_the_largest_carry_step():
    # bit 6 is 2 % heavy, so the carry from 63 to 64 is 1.07 + 0.02 * 68.48 fF, on both signs
    weights = list(NOMINAL_WEIGHTS)
    weights[6] *= 1.02
    figures = post.trim(*trim_record(weights), vdd=1.2)
    assert figures["lsb_ff"] == pytest.approx(1.07 + 0.02 * 68.48, rel=1e-3)
    assert figures["wrong_sign_steps"] == 0


def test_trim_a_dead_bit_makes_a_wrong_step():
    # bit 4 never driven: the carry from 15 to 16 goes back by 15 units on each sign, and 31 (15 units)
    # to 32 jumps by 17
    weights = list(NOMINAL_WEIGHTS)
    weights[4] = 0.0
    figures = post.trim(*trim_record(weights), vdd=1.2)
    assert figures["lsb_ff"] == pytest.approx(17 * 1.07, rel=1e-3)
    assert figures["wrong_sign_steps"] == 2


def test_trim_a_dead_bit_0_fails():
    # code 1 cancels nothing, a step of zero; the carry from 1 to 2 is two units
    weights = list(NOMINAL_WEIGHTS)
    weights[0] = 0.0
    figures = post.trim(*trim_record(weights), vdd=1.2)
    assert figures["wrong_sign_steps"] == 2
    assert figures["lsb_ff"] == pytest.approx(2 * 1.07, rel=1e-3)


def test_trim_swapped_bits_fail():
    # bits 4 and 5 swapped: the carry from 15 to 16 jumps by 17 units, the one from 31 to 32 falls by 31 units
    weights = list(NOMINAL_WEIGHTS)
    weights[4], weights[5] = weights[5], weights[4]
    figures = post.trim(*trim_record(weights), vdd=1.2)
    assert figures["lsb_ff"] == pytest.approx(31 * 1.07, rel=1e-3)
    assert figures["wrong_sign_steps"] == 2


def test_trim_with_a_swapped_sign():
    # every step goes the wrong way, and the range is negative
    figures = post.trim(*trim_record(sign_of_trim=-1), vdd=1.2)
    assert figures["wrong_sign_steps"] == 14
    assert figures["lsb_ff"] == pytest.approx(1.07, rel=1e-3)
    assert figures["range_ff"] == pytest.approx(-127 * 1.07, rel=1e-3)


def test_trim_without_a_carry_code_fails():
    # a bench that skipped code 16 cannot give the carry from 15 to 16
    codes = [0] + [17 if code == 16 else code for code in trimdeck.CODES]
    assert 16 in trimdeck.CODES
    with pytest.raises(measure.MeasurementError):
        post.trim(*trim_record(codes=codes), vdd=1.2)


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
    assert "ready_clocks = 8" in printed


def wakeup_with_hold():
    """The wake-up record with HOLD high for the two clocks after PD release."""
    time, vectors = wakeup_record(2e-6)
    vectors["hold"] = np.where((time > 1e-6) & (time < 0.5e-6 + 2 * PERIOD + 1e-6), 1.2, 0.0)
    return time, vectors


def test_wakeup_record_with_hold(tmp_path, capsys):
    time, vectors = wakeup_with_hold()
    write_record(tmp_path / "wakeup.txt", time, vectors, post.COLUMNS["wakeup"])
    read_time, read = post.read_record(tmp_path / "wakeup.txt", "wakeup")
    assert list(read) == ["clk", "out", "pd", "ready", "hold"]
    assert np.allclose(read["hold"], vectors["hold"]) and np.allclose(read["ready"], vectors["ready"])
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 0
    assert "ready_clocks = 6" in capsys.readouterr().out


def test_wakeup_record_from_before_hold_was_saved(tmp_path, capsys):
    print("post: a wake-up record of four vectors reads without HOLD", flush=True)
    time, vectors = wakeup_with_hold()
    write_record(tmp_path / "wakeup.txt", time, vectors, ["clk", "out", "pd", "ready"])
    _, read = post.read_record(tmp_path / "wakeup.txt", "wakeup")
    assert "hold" not in read
    assert np.allclose(read["ready"], vectors["ready"])
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 0
    assert "ready_clocks = 6" in capsys.readouterr().out


def test_wakeup_record_of_three_vectors_fails(tmp_path):
    time, vectors = wakeup_with_hold()
    write_record(tmp_path / "wakeup.txt", time, vectors, ["clk", "out", "pd"])
    with pytest.raises(ngspice.SimulationError):
        post.read_record(tmp_path / "wakeup.txt", "wakeup")
    assert post.main(["wakeup", "--dir", str(tmp_path)]) == 1


def test_wakeup_record_missing_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        post.read_record(tmp_path / "wakeup.txt", "wakeup")


def test_main_fails_on_a_missing_file(tmp_path):
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "transfer.txt").write_text("0 1 0 1 0 1\n1e-9 1 1e-9 nonsense 1e-9 2\n")
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_transfer_record_without_ready(tmp_path):
    # a bench that saved the old three vectors
    time, vectors = transfer_record(0.71e-3)
    write_record(tmp_path / "transfer.txt", time, vectors, ["clk", "out", "dcff"])
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_ready(tmp_path):
    time, vectors = transfer_record(0.71e-3)
    vectors["ready"] = np.full(time.size, np.nan)
    write_record(tmp_path / "transfer.txt", time, vectors, post.COLUMNS["transfer"])
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_main_fails_on_missing_columns(tmp_path):
    time, vectors = transfer_record(0.71e-3)
    write_record(tmp_path / "transfer.txt", time, vectors, ["clk", "out"])
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


# PD pulses as the bench gives them: CLK first rises 1.001 us after the release at 1 us, READY is due at
# every 6th rise, and each pulse starts 1 us into the PH1 or PH2 of the period in which READY came back
FIRST_RISE = 2.001e-6
PULSES = [(FIRST_RISE + 5 * PERIOD + 1e-6, 20e-9), (FIRST_RISE + 11.5 * PERIOD + 1e-6, 20e-9),
          (FIRST_RISE + 17 * PERIOD + 1e-6, 50e-9), (FIRST_RISE + 23.5 * PERIOD + 1e-6, 50e-9)]
STOP = FIRST_RISE + 29 * PERIOD + 0.5e-6


def pulse_clock(time):
    phase = np.mod(time - FIRST_RISE, PERIOD)
    return np.where((time >= FIRST_RISE) & (phase < PERIOD / 2), 1.2, 0.0)


def clock_rise_after(moment, rises):
    """The moment of the given count of CLK rises after a moment."""
    return FIRST_RISE + (np.floor((moment - FIRST_RISE) / PERIOD) + rises) * PERIOD


def pdpulse_record(ready_clocks=(6, 6, 6, 6), ready_stays=(), hold_missing=(), ready_drops=(), ready_delay=5e-9):
    """A sequencer that resets on each pulse: READY falls 2 ns into it and rises ready_delay after the given CLK
    rise after its end (0: after the end itself, None: not before the next pulse), HOLD rises 3 ns into it and
    falls 5 ns after the 2nd CLK rise after its end. A READY that drops is low from 0.1 to 0.2 us after it came
    back."""
    time = np.arange(0, STOP, 5e-9)
    pd = np.where(time < 1e-6, 1.2, 0.0)
    ready = np.where(time >= clock_rise_after(1e-6, 6) + 5e-9, 1.2, 0.0)
    hold = np.where(time < clock_rise_after(1e-6, 2) + 5e-9, 1.2, 0.0)
    for index, (start, width) in enumerate(PULSES):
        end = start + width
        pd = np.where((time >= start) & (time < end), 1.2, pd)
        if index not in ready_stays:
            clocks = ready_clocks[index]
            if clocks is None:
                back = PULSES[index + 1][0] if index + 1 < len(PULSES) else STOP
            elif clocks == 0:
                back = end + ready_delay
            else:
                back = clock_rise_after(end, clocks) + ready_delay
            ready = np.where((time >= start + 2e-9) & (time < back), 0.0, ready)
            if index in ready_drops:
                ready = np.where((time >= back + 0.1e-6) & (time < back + 0.2e-6), 0.0, ready)
        if index not in hold_missing:
            hold = np.where((time >= start + 3e-9) & (time < clock_rise_after(end, 2) + 5e-9), 1.2, hold)
    return time, {"clk": pulse_clock(time), "pd": pd, "ready": ready, "hold": hold}


def cut(record, stop):
    time, vectors = record
    keep = time < stop
    return time[keep], {name: values[keep] for name, values in vectors.items()}


def test_pdpulse_correct_resets(capsys):
    print("post: four PD pulses with a correct reset after each", flush=True)
    figures = post.pdpulse(*pdpulse_record())
    printed = capsys.readouterr().out
    assert figures["wrong_outcomes"] == 0
    for phase, width in [("PH1", 20), ("PH2", 20), ("PH1", 50), ("PH2", 50)]:
        assert f"{width:.1f} ns in {phase}" in printed


@pytest.mark.parametrize("index", range(4))
def test_pdpulse_ready_high_through_a_pulse(index):
    print(f"post: READY high through pulse {index + 1}", flush=True)
    assert post.pdpulse(*pdpulse_record(ready_stays=(index,)))["wrong_outcomes"] == 1


@pytest.mark.parametrize("index", range(4))
def test_pdpulse_hold_not_reasserted(index):
    print(f"post: HOLD not re-asserted after pulse {index + 1}", flush=True)
    assert post.pdpulse(*pdpulse_record(hold_missing=(index,)))["wrong_outcomes"] == 1


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("clocks", [0, 1, 5, 7, None])
def test_pdpulse_ready_back_early_late_or_never(index, clocks):
    # every pulse, the last too, is judged for READY's return
    print(f"post: READY back after {clocks} clock rises after pulse {index + 1}", flush=True)
    ready_clocks = [6] * 4
    ready_clocks[index] = clocks
    assert post.pdpulse(*pdpulse_record(ready_clocks=ready_clocks))["wrong_outcomes"] == 1


@pytest.mark.parametrize("index", range(4))
def test_pdpulse_ready_on_the_clock_fall(index):
    # a READY half a period late still follows the 6th rise, but not within the return window
    print(f"post: READY back at the CLK fall after pulse {index + 1}", flush=True)
    time, vectors = pdpulse_record()
    late = pdpulse_record(ready_delay=PERIOD / 2 + 5e-9)[1]["ready"]
    low = (time >= PULSES[index][0]) & (time < (PULSES[index + 1][0] if index < 3 else STOP))
    vectors["ready"] = np.where(low, late, vectors["ready"])
    assert post.pdpulse(time, vectors)["wrong_outcomes"] == 1


@pytest.mark.parametrize("index", range(4))
def test_pdpulse_ready_that_drops_after_coming_back(index):
    print(f"post: READY drops after its return after pulse {index + 1}", flush=True)
    assert post.pdpulse(*pdpulse_record(ready_drops=(index,)))["wrong_outcomes"] == 1


@pytest.mark.parametrize("first, last", [(0, 3), (3, 0)])
def test_pdpulse_unequal_pulses_in_both_orders(first, last):
    # two faults on one pulse and one on another add up wherever they sit
    print(f"post: two faults on pulse {first + 1}, one on pulse {last + 1}", flush=True)
    clocks = [6] * 4
    clocks[last] = 0
    figures = post.pdpulse(*pdpulse_record(ready_clocks=clocks, ready_stays=(first,), hold_missing=(first,)))
    assert figures["wrong_outcomes"] == 3


def test_pdpulse_with_the_clock_inverted_fails():
    # CLK read the wrong way round moves every rise by half a period, so the PH2 pulses swap phase and the
    # 6th rise after the second pulse comes after the third
    print("post: PD pulse record with CLK inverted", flush=True)
    time, vectors = pdpulse_record()
    vectors["clk"] = 1.2 - vectors["clk"]
    with pytest.raises(measure.MeasurementError, match="pulse 2 is not followed"):
        post.pdpulse(time, vectors)


def test_pdpulse_with_ready_and_hold_swapped_fails():
    print("post: PD pulse record with READY and HOLD swapped", flush=True)
    time, vectors = pdpulse_record()
    vectors["ready"], vectors["hold"] = vectors["hold"], vectors["ready"]
    with pytest.raises(measure.MeasurementError, match="READY is not high"):
        post.pdpulse(time, vectors)


def test_pdpulse_needs_ready_before_the_first_pulse():
    print("post: READY low before the first pulse", flush=True)
    time, vectors = pdpulse_record()
    vectors["ready"] = np.where(time < PULSES[0][0] + 1e-6, 0.0, vectors["ready"])
    with pytest.raises(measure.MeasurementError):
        post.pdpulse(time, vectors)


def test_pdpulse_needs_pulses_after_a_release():
    print("post: PD inverted, then PD without pulses", flush=True)
    time, vectors = pdpulse_record()
    vectors["pd"] = 1.2 - vectors["pd"]
    with pytest.raises(measure.MeasurementError):
        post.pdpulse(time, vectors)
    vectors["pd"] = np.where(time < 1e-6, 1.2, 0.0)
    with pytest.raises(measure.MeasurementError):
        post.pdpulse(time, vectors)


def test_pdpulse_needs_both_phases():
    # the first two pulses of the old runs of one width each, without the PH2 pulse
    print("post: PD pulse record with PH1 pulses only", flush=True)
    with pytest.raises(measure.MeasurementError, match="PH1 and PH2, found only PH1"):
        post.pdpulse(*cut(pdpulse_record(), PULSES[1][0] - 0.1e-6))


@pytest.mark.parametrize("stop", [STOP - 0.3e-6, PULSES[3][0] + 1e-6])
def test_pdpulse_record_cut_short_fails(stop):
    # READY's return after the last pulse must be in the record, with 0.3 us after the 6th rise
    print(f"post: PD pulse record cut at {stop * 1e6:.3f} us", flush=True)
    with pytest.raises(measure.MeasurementError, match="pulse 4 is not followed"):
        post.pdpulse(*cut(pdpulse_record(), stop))


def test_pdpulse_pulse_before_the_count_ends_fails():
    # a pulse 4 clock rises after another leaves READY's return unjudged
    print("post: PD pulse 4 clock rises after the one before", flush=True)
    time, vectors = pdpulse_record()
    early = PULSES[1][0] + 4 * PERIOD
    vectors["pd"] = np.where((time >= PULSES[2][0]) & (time < PULSES[2][0] + 50e-9), 0.0, vectors["pd"])
    vectors["pd"] = np.where((time >= early) & (time < early + 50e-9), 1.2, vectors["pd"])
    with pytest.raises(measure.MeasurementError, match="pulse 2 is not followed"):
        post.pdpulse(time, vectors)


def test_pdpulse_garbled_values_fail():
    print("post: PD pulse record with NaN in READY", flush=True)
    time, vectors = pdpulse_record()
    vectors["ready"] = np.where(time > 100e-6, np.nan, vectors["ready"])
    with pytest.raises(measure.MeasurementError, match="not numbers"):
        post.pdpulse(time, vectors)


def test_main_prints_pdpulse(tmp_path, capsys):
    print("post: pdpulse command on a record with one fault", flush=True)
    time, vectors = pdpulse_record(hold_missing=(1,))
    write_record(tmp_path / "pdpulse.txt", time, vectors, post.COLUMNS["pdpulse"])
    assert post.main(["pdpulse", "--dir", str(tmp_path)]) == 0
    assert "wrong_outcomes = 1" in capsys.readouterr().out


def test_main_pdpulse_fails_on_a_missing_or_garbled_file(tmp_path):
    print("post: pdpulse command on a missing, a garbled and a short file", flush=True)
    assert post.main(["pdpulse", "--dir", str(tmp_path)]) == 1
    (tmp_path / "pdpulse.txt").write_text("0 1.2 0 1.2 0 0 0 1.2\n1e-9 1.2 1e-9 garbled 1e-9 0 1e-9 1.2\n")
    assert post.main(["pdpulse", "--dir", str(tmp_path)]) == 1
    time, vectors = pdpulse_record()
    write_record(tmp_path / "pdpulse.txt", time, vectors, ["clk", "pd", "ready"])
    assert post.main(["pdpulse", "--dir", str(tmp_path)]) == 1
