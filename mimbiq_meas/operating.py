"""Operating-point and settling figures"""

import math

import numpy as np

from . import checks
from .errors import MeasurementError


def saturation_margin(devices, min_current):
    """Smallest |vds| - |vdsat| among the devices that carry at least min_current."""
    min_current = checks.positive_number(min_current, "min_current")
    if not devices:
        raise MeasurementError("no devices to judge")
    worst_name, worst_margin = None, math.inf
    for name, values in devices.items():
        try:
            vds, vdsat, current = values
        except (TypeError, ValueError):
            raise MeasurementError(f"device {name!r} needs vds, vdsat and id") from None
        vds = checks.finite_number(vds, f"{name} vds")
        vdsat = checks.finite_number(vdsat, f"{name} vdsat")
        current = checks.finite_number(current, f"{name} id")
        if abs(current) < min_current:
            continue
        margin = abs(vds) - abs(vdsat)
        if margin < worst_margin:
            worst_name, worst_margin = name, margin
    if worst_name is None:
        raise MeasurementError(f"no device carries {min_current:g} A or more")
    return worst_name, worst_margin


def largest_step_pct(centres):
    """Largest step between neighbouring trim codes, in percent of the lower centre."""
    if len(centres) < 2:
        raise MeasurementError("at least two codes are needed for a step")
    codes = sorted(centres)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasurementError(f"codes are not consecutive: {codes}")
    values = [checks.positive_number(centres[code], f"centre of code {code}") for code in codes]
    steps = [100.0 * (high / low - 1.0) for low, high in zip(values[:-1], values[1:])]
    if min(steps) <= 0:
        raise MeasurementError("the centre does not rise with every code")
    return max(steps)


def drift_pct(t, v, span):
    """Change of v over the last span of the record, in percent of its final value."""
    t, v = checks.record(t, v)
    span = checks.positive_number(span, "span")
    start, stop = checks.window(t, t[-1] - span, None)
    first = float(np.interp(start, t, v))
    last = float(v[-1])
    if last == 0:
        raise MeasurementError("final value is zero")
    return 100.0 * abs(last - first) / abs(last)
