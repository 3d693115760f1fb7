"""Tests of the waveform measurements"""

import numpy as np
import pytest

from seacap import measure


def square(time, period, high=1.2, start=0.0):
    """A clock that is high in the first half of each period from start."""
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < period / 2), high, 0.0)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 101)
    signal = time * 2
    assert measure.crossings(time, signal, 0.5, +1) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.5, -1).size == 0


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 3.9e-6, 3901)
    clock = square(time, 2e-6)
    rising = measure.crossings(time, clock, 0.6, +1)
    falling = measure.crossings(time, clock, 0.6, -1)
    assert rising == pytest.approx([2e-6], abs=1e-9)
    assert falling == pytest.approx([1e-6, 3e-6], abs=1e-9)


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1], [0, 1, 2], 0.5, 1)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([1, 0], [0, 1], 0.5, 1)


def test_held_samples_read_before_the_falling_edge():
    time = np.linspace(0, 4e-6, 40001)
    clock = square(time, 2e-6)
    output = time * 1e6
    moments, values = measure.held_samples(time, clock, output, 0.6, 20e-9)
    assert moments == pytest.approx([0.98e-6, 2.98e-6], abs=1e-9)
    assert values == pytest.approx([0.98, 2.98], abs=1e-3)


def test_value_outside_the_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.value_at([0, 1], [0, 1], [1.5])


def test_fit_line_gives_the_slope():
    x = np.linspace(-350, 350, 9)
    slope, intercept = measure.fit_line(x, 0.55 + 0.71e-3 * x)
    assert slope == pytest.approx(0.71e-3, rel=1e-9)
    assert intercept == pytest.approx(0.55, rel=1e-9)


def test_fit_line_needs_two_x_values():
    with pytest.raises(measure.MeasurementError):
        measure.fit_line([1, 1], [0, 1])


@pytest.mark.parametrize("bump", [1e-3, -1e-3])
def test_nonlinearity_of_one_bump_either_way(bump):
    # A bump d at x = 0 alone moves the symmetric fit up by d/9, so the worst residual is 8d/9.
    x = np.linspace(-350, 350, 9)
    y = 0.55 + 0.71e-3 * x
    y[4] += bump
    expected = (8 / 9) * abs(bump) / (0.71e-3 * 350) * 100
    assert measure.nonlinearity_pct(x, y, 350) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("low, high, expected", [(0.2, -0.05, 0.05 / 0.875 * 100), (-0.05, 0.2, 0.05 / 1.125 * 100)])
def test_nonlinearity_of_unequal_ends_in_both_orders(low, high, expected):
    # On x = -1, 0, 1 with errors a and b at the ends, the fit has slope 1 + (b - a)/2 and the
    # residuals are (a + b)/6, -(a + b)/3 and (a + b)/6.
    x = np.array([-1.0, 0.0, 1.0])
    y = x + np.array([low, 0.0, high])
    assert measure.nonlinearity_pct(x, y, 1.0) == pytest.approx(expected, rel=1e-9)


def test_straight_line_has_no_nonlinearity():
    x = np.linspace(-350, 350, 9)
    assert measure.nonlinearity_pct(x, 0.55 + 0.71e-3 * x, 350) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_from_either_side(sign):
    moments = np.arange(20) * 1e-6
    values = 0.8 + sign * 0.1 * np.exp(-np.arange(20) / 2.0)
    # 0.1 * exp(-n/2) falls below 2 mV after n = 7.82, so sample 8 is the first in the band
    assert measure.settling_time(moments, values, 2e-3) == pytest.approx(8e-6)


def test_settling_picks_the_last_excursion():
    moments = np.arange(10) * 1e-6
    values = np.full(10, 0.8)
    values[2] = 0.9
    values[5] = 0.7
    assert measure.settling_time(moments, values, 2e-3) == pytest.approx(6e-6)
    values[2], values[5] = 0.7, 0.9
    assert measure.settling_time(moments, values, 2e-3) == pytest.approx(6e-6)


def test_unsettled_record_fails():
    moments = np.arange(10) * 1e-6
    values = np.linspace(0, 1, 10)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(moments, values, 2e-3)


def test_last_of_each_level():
    levels = measure.last_of_each_level([-1, -1, 0, 0, 1, 1, 0], [1, 2, 3, 4, 5, 6, 7])
    assert levels == [(-1, 2.0), (0, 4.0), (1, 6.0), (0, 7.0)]
