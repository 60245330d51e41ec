"""Input checks"""

import math

import numpy as np

from .errors import MeasurementError


def _array(values, label, dtype):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{label} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{label} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label} holds NaN or infinite values")
    return array


def real_array(values, label):
    return _array(values, label, float)


def complex_array(values, label):
    return _array(values, label, complex)


def increasing(values, label):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{label} is not strictly increasing")


def finite_number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{label} is not finite: {value!r}")
    return number


def positive_number(value, label):
    number = finite_number(value, label)
    if number <= 0:
        raise MeasurementError(f"{label} must be positive, got {number:g}")
    return number


def whole_number(value, label, minimum):
    number = finite_number(value, label)
    if number != int(number) or number < minimum:
        raise MeasurementError(f"{label} must be a whole number of at least {minimum}, got {value!r}")
    return int(number)


def record(t, v, minimum=3, time_label="t", value_label="v"):
    time = real_array(t, time_label)
    value = real_array(v, value_label)
    if time.size != value.size:
        raise MeasurementError(
            f"{time_label} and {value_label} differ in length ({time.size} and {value.size})"
        )
    if time.size < minimum:
        raise MeasurementError(f"record holds {time.size} samples, at least {minimum} are needed")
    increasing(time, time_label)
    return time, value


def window(t, start, stop):
    first = t[0] if start is None else finite_number(start, "start")
    last = t[-1] if stop is None else finite_number(stop, "stop")

    # Allow for the rounding of the printed scale, so that a window equal to the
    # simulated span is accepted, and refuse a window reaching past the record.
    slack = 1e-9 * (t[-1] - t[0])
    if first < t[0] - slack or last > t[-1] + slack:
        raise MeasurementError(
            f"window [{first:g}, {last:g}] s reaches outside the record [{t[0]:g}, {t[-1]:g}] s"
        )
    first = max(first, t[0])
    last = min(last, t[-1])
    if last <= first:
        raise MeasurementError(f"window [{first:g}, {last:g}] s is empty")
    return first, last
