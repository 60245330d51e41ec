"""Transient measurements"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import checks
from .errors import MeasurementError


def _mean_level(t, v, start, stop):
    inside = (t > start) & (t < stop)
    time = np.concatenate(([start], t[inside], [stop]))
    value = np.interp(time, t, v)
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return area / (stop - start)


def _crossings(t, v, level, start, stop):
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times[(times >= start) & (times <= stop)]


def rising_crossings(t, v, level, start=None, stop=None):
    t, v = checks.record(t, v)
    level = checks.finite_number(level, "level")
    start, stop = checks.window(t, start, stop)
    return _crossings(t, v, level, start, stop)


def frequency(t, v, start=None, stop=None, level=None):
    t, v = checks.record(t, v)
    start, stop = checks.window(t, start, stop)
    if level is None:
        level = _mean_level(t, v, start, stop)
    else:
        level = checks.finite_number(level, "level")

    times = _crossings(t, v, level, start, stop)
    if times.size < 3:
        raise MeasurementError(
            f"{times.size} rising crossing(s) of {level:g} in [{start:g}, {stop:g}] s, at least 3 are needed"
        )
    return float((times.size - 1) / (times[-1] - times[0]))


def _periods_window(t, frequency_hz, start, stop, periods=None):
    span = stop - start
    available = math.floor(span * frequency_hz * (1 + 1e-9))
    if periods is None:
        periods = available
    else:
        periods = checks.whole_number(periods, "periods", 1)
        if periods > available:
            raise MeasurementError(
                f"{periods} periods requested, only {available} fit in [{start:g}, {stop:g}] s"
            )
    if periods < 1:
        raise MeasurementError(
            f"[{start:g}, {stop:g}] s holds no whole period at {frequency_hz:g} Hz"
        )
    return periods, max(stop - periods / frequency_hz, t[0])


def _uniform_grid(periods, frequency_hz, first, points_per_period):
    count = periods * points_per_period
    return first + np.arange(count) / (points_per_period * frequency_hz)


def _fundamental(grid, value, frequency_hz):
    omega = 2 * math.pi * frequency_hz * (grid - grid[0])
    basis = np.column_stack((np.cos(omega), np.sin(omega), np.ones_like(omega)))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(cosine, -sine)


def _check_swing(v, label):
    swing = np.ptp(v)
    if swing <= 1e-12 * max(np.max(np.abs(v)), 1e-300):
        raise MeasurementError(f"{label} is constant over the window")


def phase_lead_deg(t, a, b, frequency_hz, start=None, stop=None):
    t, a = checks.record(t, a, value_label="a")
    _, b = checks.record(t, b, value_label="b")
    frequency_hz = checks.positive_number(frequency_hz, "frequency_hz")
    start, stop = checks.window(t, start, stop)
    periods, first = _periods_window(t, frequency_hz, start, stop)

    # Resample onto whole periods at no less than the record's own density
    inside = np.count_nonzero((t >= first) & (t <= stop))
    points_per_period = max(256, math.ceil(inside / periods))
    grid = _uniform_grid(periods, frequency_hz, first, points_per_period)

    phasors = []
    for label, value in (("a", a), ("b", b)):
        resampled = np.interp(grid, t, value)
        _check_swing(resampled, label)
        phasor = _fundamental(grid, resampled, frequency_hz)
        if abs(phasor) <= 1e-9 * np.ptp(resampled):
            raise MeasurementError(f"{label} holds no component at {frequency_hz:g} Hz")
        phasors.append(phasor)

    lead = math.degrees(np.angle(phasors[0] / phasors[1]))
    if lead <= -180.0:
        lead += 360.0
    return lead


def thd_pct(t, v, frequency_hz, harmonics=9, periods=None, start=None):
    t, v = checks.record(t, v)
    frequency_hz = checks.positive_number(frequency_hz, "frequency_hz")
    harmonics = checks.whole_number(harmonics, "harmonics", 2)
    start, stop = checks.window(t, start, None)
    periods, first = _periods_window(t, frequency_hz, start, stop, periods)
    if np.count_nonzero((t >= first) & (t <= stop)) < 8 * periods:
        raise MeasurementError("record holds fewer than 8 samples a period for THD")

    # Resample with a cubic spline, because linear interpolation of a coarse
    # non-uniform record adds distortion near the 0.01 % floor.
    points_per_period = 64 * harmonics
    grid = _uniform_grid(periods, frequency_hz, first, points_per_period)
    lower = max(np.searchsorted(t, first) - 2, 0)
    spline = CubicSpline(t[lower:], v[lower:])
    resampled = spline(grid)
    _check_swing(resampled, "v")
    spectrum = np.fft.rfft(resampled)

    fundamental = abs(spectrum[periods])
    if 2 * fundamental / grid.size <= 1e-9 * np.ptp(resampled):
        raise MeasurementError(f"v holds no component at {frequency_hz:g} Hz")
    distortion = np.abs(spectrum[periods * np.arange(2, harmonics + 1)])
    return float(100.0 * math.sqrt(np.sum(distortion**2)) / fundamental)


def startup_time(t, v, t_enable, low, high):
    t, v = checks.record(t, v)
    t_enable = checks.finite_number(t_enable, "t_enable")
    low = checks.finite_number(low, "low")
    high = checks.finite_number(high, "high")
    if low >= high:
        raise MeasurementError(f"low ({low:g}) must be below high ({high:g})")
    start, stop = checks.window(t, t_enable, None)

    # Find the first low sample after enable
    after = np.nonzero((t >= start) & (v < low))[0]
    if after.size == 0:
        raise MeasurementError(f"output never falls below {low:g} after enable")
    first_low = t[after[0]]

    # Find the next rising crossing of high
    rising = _crossings(t, v, high, first_low, stop)
    if rising.size == 0:
        raise MeasurementError(f"output never rises through {high:g} after enable")
    edge = rising[0]

    # Require a fall below low to complete the cycle
    if not np.any((t > edge) & (v < low)):
        raise MeasurementError(f"output does not fall below {low:g} after the edge at {edge:g} s")
    return float(edge - t_enable)


def _cycle_amplitudes(t, v, start, stop):
    t, v = checks.record(t, v)
    start, stop = checks.window(t, start, stop)
    level = _mean_level(t, v, start, stop)
    edges = _crossings(t, v, level, start, stop)
    if edges.size < 4:
        raise MeasurementError(
            f"{max(edges.size - 1, 0)} whole cycle(s) in [{start:g}, {stop:g}] s, at least 3 are needed"
        )

    # Take the samples strictly between neighbouring crossings as one cycle
    firsts = np.searchsorted(t, edges[:-1], side="right")
    lasts = np.searchsorted(t, edges[1:], side="left")
    amplitudes = []
    for begin, first, last in zip(edges, firsts, lasts):
        if last - first < 2:
            raise MeasurementError(f"cycle at {begin:g} s holds fewer than 2 samples")
        cycle = v[first:last]
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(amplitudes)


def envelope_amplitude(t, v, start, stop):
    return float(np.mean(_cycle_amplitudes(t, v, start, stop)))


def envelope_ripple_pct(t, v, start, stop):
    amplitudes = _cycle_amplitudes(t, v, start, stop)
    mean = np.mean(amplitudes)
    if mean <= 0:
        raise MeasurementError("mean cycle amplitude is zero")
    return float(100.0 * (amplitudes.max() - amplitudes.min()) / mean)


def envelope_settle_pct(t, v, at, frequency_hz, final_span):
    """Distance of the cycle that starts at `at` from the mean amplitude over the final span."""
    t, v = checks.record(t, v)
    frequency_hz = checks.positive_number(frequency_hz, "frequency_hz")
    final_span = checks.positive_number(final_span, "final_span")
    first = _cycle_amplitudes(t, v, at, at + 4 / frequency_hz)[0]
    final = np.mean(_cycle_amplitudes(t, v, t[-1] - final_span, t[-1]))
    if final <= 0:
        raise MeasurementError("final amplitude is zero")
    return float(100.0 * abs(first / final - 1.0))
