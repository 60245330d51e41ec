"""Step and kick responses"""

import math

import numpy as np
from scipy import signal

from . import checks
from .errors import MeasurementError

RESPONSE_KINDS = ("band_pass", "low_pass")


def variation(t, v, start, stop):
    """Peak-to-peak change of v over [start, stop]."""
    t, v = checks.record(t, v)
    start, stop = checks.window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"[{start:g}, {stop:g}] s holds fewer than 2 samples")
    return float(np.ptp(v[inside]))


def settling_time(t, v, start, band, tail):
    """Time from start until v stays within band of its final value, with that final value
    and the peak-to-peak residual over the last `tail` seconds.

    The final value is the mean over the tail, so a record that still moves by more than
    the band there has not settled, and raises.
    """
    t, v = checks.record(t, v)
    start, _ = checks.window(t, start, None)
    band = checks.positive_number(band, "band")
    tail = checks.positive_number(tail, "tail")
    if tail >= t[-1] - start:
        raise MeasurementError(f"tail of {tail:g} s does not fit after the start at {start:g} s")

    # final value and residual over the tail
    last = t >= t[-1] - tail
    if np.count_nonzero(last) < 3:
        raise MeasurementError(f"the last {tail:g} s hold fewer than 3 samples")
    final = float(np.mean(v[last]))
    residual = float(np.ptp(v[last]))
    if residual > band:
        raise MeasurementError(
            f"not settled: the last {tail:g} s still move by {residual:g}, more than the band of {band:g}"
        )

    # last sample outside the band, then the point where the response re-enters it
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if outside.size == 0:
        return 0.0, final, residual
    index = outside[-1]
    over = abs(v[index] - final) - band
    under = abs(v[index + 1] - final) - band
    time = t[index] + (t[index + 1] - t[index]) * over / (over - under)
    return float(max(time, start) - start), final, residual


def _vertex(t, x, index):
    """Time and value at the top of a parabola through a sample and its neighbours."""
    times = t[index - 1 : index + 2] - t[index]
    a, b, c = np.polyfit(times, x[index - 1 : index + 2], 2)
    if a == 0:
        return t[index], x[index]
    offset = -b / (2 * a)
    if not times[0] <= offset <= times[2]:
        return t[index], x[index]
    return t[index] + offset, c - b * b / (4 * a)


def lobes(t, v, start, level, floor, stop=None):
    """Extremes of v about level, one between each pair of crossings, from start on.

    Each is (time, value - level). The list stops before the first lobe whose size is
    below floor, so that numerical noise about the final value is not read as ringing.
    """
    t, v = checks.record(t, v)
    start, stop = checks.window(t, start, stop)
    level = checks.finite_number(level, "level")
    floor = checks.positive_number(floor, "floor")
    inside = np.nonzero((t >= start) & (t <= stop))[0]
    if inside.size < 3:
        raise MeasurementError(f"[{start:g}, {stop:g}] s holds fewer than 3 samples")

    # split the window where v - level changes sign
    x = v - level
    signs = np.sign(x[inside])
    edges = np.nonzero(signs[:-1] * signs[1:] < 0)[0] + 1
    found = []
    for segment in np.split(inside, edges):
        index = segment[np.argmax(np.abs(x[segment]))]
        if 0 < index < t.size - 1 and segment[0] < index < segment[-1]:
            time, value = _vertex(t, x, index)
        else:
            time, value = t[index], x[index]
        if abs(value) < floor:
            break
        found.append((float(time), float(value)))
    return found


def decay_ratio(found):
    """Size of the second lobe over the first: successive peaks of the ringing."""
    if len(found) < 2:
        raise MeasurementError(f"{len(found)} lobe(s) above the floor, at least 2 are needed for a decay")
    first, second = abs(found[0][1]), abs(found[1][1])
    return second / first


def damping_ratio(decay):
    """Damping of the second-order response whose successive half-cycle peaks fall by decay."""
    decay = checks.positive_number(decay, "decay")
    if decay >= 1:
        raise MeasurementError(f"ringing grows or holds (decay {decay:g}), no damping")
    logarithm = math.log(decay)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def overshoot_pct(t, v, start, initial, final):
    """Largest excursion past final, in the direction from initial to final, after start,
    in percent of the change; 0 for a response that never passes final."""
    t, v = checks.record(t, v)
    start, _ = checks.window(t, start, None)
    initial = checks.finite_number(initial, "initial")
    final = checks.finite_number(final, "final")
    change = final - initial
    if change == 0:
        raise MeasurementError("initial and final values are equal, no step")
    excess = np.max((v[t >= start] - final) * math.copysign(1.0, change))
    return float(100.0 * max(excess, 0.0) / abs(change))


def biquad_response(t, u, centre, q, gain, kind):
    """Response of the ideal band-pass or low-pass biquad to the input u, from rest.

    gain is the band-pass gain at the centre or the low-pass gain at DC. The input is
    resampled on a uniform grid, on which the response is exact for an input that is
    straight between grid points.
    """
    t, u = checks.record(t, u, value_label="u")
    centre = checks.positive_number(centre, "centre")
    q = checks.positive_number(q, "q")
    gain = checks.finite_number(gain, "gain")
    if kind not in RESPONSE_KINDS:
        raise MeasurementError(f"kind must be one of {RESPONSE_KINDS}, got {kind!r}")
    omega = 2 * math.pi * centre
    numerator = [gain * omega / q, 0.0] if kind == "band_pass" else [gain * omega**2]
    system = signal.lti(numerator, [1.0, omega / q, omega**2])

    # grid of at least 500 points a period, and at least 20000 over the record
    span = t[-1] - t[0]
    count = max(20000, math.ceil(500 * span * centre)) + 1
    grid = np.linspace(t[0], t[-1], count)
    _, response, _ = signal.lsim(system, np.interp(grid, t, u), grid - t[0])
    return np.interp(t, grid, response)
