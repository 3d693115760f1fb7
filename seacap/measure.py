"""Measurements on sampled waveforms"""

import numpy as np


class MeasurementError(ValueError):
    """The waveform does not hold what the measurement needs."""


def crossings(time, signal, threshold, direction):
    """Times where the signal crosses the threshold, rising (+1) or falling (-1), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")
    above = signal > threshold
    if direction > 0:
        found = np.flatnonzero(~above[:-1] & above[1:])
    elif direction < 0:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasurementError("direction must be +1 or -1")
    start, stop = signal[found], signal[found + 1]
    share = (threshold - start) / (stop - start)
    return time[found] + share * (time[found + 1] - time[found])


def value_at(time, signal, moments):
    """The signal at the given moments, linearly interpolated. Moments outside the record fail."""
    time = np.asarray(time, dtype=float)
    moments = np.atleast_1d(np.asarray(moments, dtype=float))
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasurementError(f"a moment lies outside the record ({time[0]:.3e} to {time[-1]:.3e} s)")
    return np.interp(moments, time, np.asarray(signal, dtype=float))


def held_samples(time, clock, output, threshold, before):
    """The held output read `before` seconds ahead of each falling clock edge (the end of PH1).

    Returns the read moments and the output there. Edges too early to read are left out.
    """
    edges = crossings(time, clock, threshold, -1)
    moments = edges - before
    moments = moments[moments >= time[0]]
    if moments.size == 0:
        raise MeasurementError("the clock has no falling edge to read at")
    return moments, value_at(time, output, moments)


def fit_line(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("a line needs two or more points at different x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def nonlinearity_pct(x, y, full_scale_x):
    """Largest deviation from the least-squares line, in % of the fitted output change over full_scale_x."""
    slope, intercept = fit_line(x, y)
    if slope == 0 or full_scale_x <= 0:
        raise MeasurementError("a flat line or an empty full scale has no nonlinearity")
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)
    return float(np.max(np.abs(residual)) / abs(slope * full_scale_x) * 100)


def settling_time(moments, values, tolerance, least_settled=3):
    """The first moment from which every value stays within tolerance of the last one.

    The last least_settled values must all lie in the band, or the record ends before the output settled.
    """
    moments = np.asarray(moments, dtype=float)
    values = np.asarray(values, dtype=float)
    if moments.size != values.size or moments.size < least_settled:
        raise MeasurementError(f"settling needs at least {least_settled} samples")
    outside = np.abs(values - values[-1]) > tolerance
    if np.any(outside[-least_settled:]):
        raise MeasurementError("the output had not settled by the end of the record")
    last_outside = np.flatnonzero(outside)
    first = last_outside[-1] + 1 if last_outside.size else 0
    return float(moments[first])


def last_of_each_level(keys, values):
    """For each run of equal keys, the key and the value of its last sample, in order of appearance.

    A key that comes back after another one starts a new level.
    """
    keys = [tuple(np.atleast_1d(key)) for key in keys]
    if len(keys) != len(values) or not keys:
        raise MeasurementError("keys and values must be equal, non-empty lists")
    levels = []
    for index, key in enumerate(keys):
        if index + 1 == len(keys) or keys[index + 1] != key:
            levels.append((key if len(key) > 1 else key[0], float(values[index])))
    return levels
