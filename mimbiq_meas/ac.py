"""Small-signal measurements"""

import math

import numpy as np

from . import checks
from .errors import MeasurementError


def _sweep(f, label="f"):
    f = checks.real_array(f, label)
    if f.size < 3:
        raise MeasurementError(f"sweep holds {f.size} points, at least 3 are needed")
    checks.increasing(f, label)
    if f[0] <= 0:
        raise MeasurementError(f"{label} must be positive for a logarithmic sweep")
    return f


def _magnitude(f, mag):
    f = _sweep(f)
    values = checks.complex_array(mag, "mag")
    if values.size != f.size:
        raise MeasurementError(f"f and mag differ in length ({f.size} and {values.size})")
    if np.any(values.imag != 0):
        values = np.abs(values)
    else:
        values = values.real
    if np.any(values <= 0):
        raise MeasurementError("mag must be positive at every point")
    return f, values


def _peak(f, mag):
    index = int(np.argmax(mag))
    if index == 0 or index == mag.size - 1:
        raise MeasurementError(
            f"largest magnitude lies at the end of the sweep ({f[index]:g} Hz), no peak inside it"
        )

    # Fit a parabola in dB against log f through the three points at the top
    x = np.log10(f[index - 1 : index + 2])
    y = 20 * np.log10(mag[index - 1 : index + 2])
    left = (y[1] - y[0]) / (x[1] - x[0])
    right = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (right - left) / (x[2] - x[0])
    if curvature >= 0:
        return index, f[index], mag[index]
    slope = left + curvature * (x[1] - x[0])
    offset = -slope / (2 * curvature)
    centre_db = y[1] + slope * offset + curvature * offset**2
    return index, 10 ** (x[1] + offset), 10 ** (centre_db / 20)


def ac_peak(f, mag):
    f, mag = _magnitude(f, mag)
    _, centre, peak = _peak(f, mag)
    return float(centre), float(peak)


def notch_minimum(f, mag):
    """Frequency and magnitude of the deepest point, interpolated as the peak of 1/|H|."""
    f, mag = _magnitude(f, mag)
    _, centre, peak = _peak(f, 1.0 / mag)
    return float(centre), float(1.0 / peak)


def _log_crossing(f, y, level, first, second):
    x0, x1 = math.log10(f[first]), math.log10(f[second])
    fraction = (level - y[first]) / (y[second] - y[first])
    return 10 ** (x0 + fraction * (x1 - x0))


def quality_factor(f, mag):
    f, mag = _magnitude(f, mag)
    index, centre, peak = _peak(f, mag)
    y = 20 * np.log10(mag)
    level = 20 * math.log10(peak) - 10 * math.log10(2)

    below = np.nonzero(y[:index] < level)[0]
    if below.size == 0:
        raise MeasurementError("response does not fall 3 dB below the peak under the centre")
    lower = _log_crossing(f, y, level, below[-1], below[-1] + 1)

    above = np.nonzero(y[index + 1 :] < level)[0]
    if above.size == 0:
        raise MeasurementError("response does not fall 3 dB below the peak above the centre")
    upper_index = index + 1 + above[0]
    upper = _log_crossing(f, y, level, upper_index - 1, upper_index)

    return float(centre / (upper - lower))


def _response(f, h):
    f = _sweep(f)
    values = checks.complex_array(h, "h")
    if values.size != f.size:
        raise MeasurementError(f"f and h differ in length ({f.size} and {values.size})")
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasurementError("h is zero at some frequency")
    return f, 20 * np.log10(magnitude)


def gain_db_at(f, h, frequency):
    """|h| in dB at one frequency, straight in dB against log f between the points either side."""
    f, gain = _response(f, h)
    frequency = checks.positive_number(frequency, "frequency")
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    return float(np.interp(math.log10(frequency), np.log10(f), gain))


def largest_gain_db(f, h, start, stop):
    """Frequency and dB of the largest |h| among the points from start to stop."""
    f, gain = _response(f, h)
    start = checks.positive_number(start, "start")
    stop = checks.positive_number(stop, "stop")
    slack = 1e-9 * f[-1]
    if start >= stop or start < f[0] - slack or stop > f[-1] + slack:
        raise MeasurementError(f"span [{start:g}, {stop:g}] Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    inside = np.nonzero((f >= start - slack) & (f <= stop + slack))[0]
    if inside.size == 0:
        raise MeasurementError(f"no point of the sweep lies in [{start:g}, {stop:g}] Hz")
    index = inside[int(np.argmax(gain[inside]))]
    return float(f[index]), float(gain[index])
