"""Tests of the trim bench stimulus"""

import pathlib
import re

from seacap import trimdeck

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_sources_are_the_generated_ones():
    print("trimdeck: comparing benches/trim_sources.sp with the generator", flush=True)
    assert (ROOT / "benches" / "trim_sources.sp").read_text() == trimdeck.deck()


def test_bench_runs_past_the_last_read():
    deck = (ROOT / "benches" / "trim.sp").read_text()
    stop = float(re.search(r"^tran 10n ([0-9.]+)u 0 \d+n$", deck, re.M).group(1)) * 1e-6
    assert stop >= trimdeck.stop_time()
    assert stop - trimdeck.stop_time() < 1e-6


def test_codes_hold_every_bit_and_full_scale():
    codes = {code for _, code in trimdeck.levels()}
    for sign in (1, -1):
        for bit in range(7):
            assert sign * (1 << bit) in codes
        assert sign * 127 in codes
    assert (trimdeck.SENSITIVITY_FF, 0) in trimdeck.levels()


def test_levels_change_in_ph1_once_a_period():
    moments = trimdeck.change_times()
    for moment in moments:
        phase = (moment - trimdeck.FIRST_RISE_S) % trimdeck.PERIOD_S
        assert 0 < phase < trimdeck.PERIOD_S / 2
    assert all(abs(later - earlier - trimdeck.PERIOD_S) < 1e-12 for earlier, later in zip(moments, moments[1:]))


def test_pwl_of_a_logic_line():
    # bit 0 is high at codes 1, 3, 7, ... and low at 2, 4, 8, ...: its first ramps are at the first code change
    lines = trimdeck.source("VTRIM0", "trim0", [0, 1, 0], "{vdd}")
    text = " ".join(lines)
    first, second = trimdeck.change_times()[1:3]
    assert f"{first * 1e6:.4f}u 0 {(first + trimdeck.RAMP_S) * 1e6:.4f}u {{vdd}}" in text
    assert f"{second * 1e6:.4f}u {{vdd}} {(second + trimdeck.RAMP_S) * 1e6:.4f}u 0" in text
