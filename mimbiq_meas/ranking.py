"""Corner and code selection"""

import math

from .errors import MeasurementError


def _checked(values, label):
    if not values:
        raise MeasurementError(f"no {label} to choose from")
    checked = {}
    for key, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{label} {key!r} is not a number: {value!r}") from None
        if math.isnan(number):
            raise MeasurementError(f"{label} {key!r} is NaN")
        checked[key] = number
    return checked


def worst(values, pick):
    checked = _checked(values, "value")
    if pick == "min":
        name = min(checked, key=checked.get)
    elif pick == "max":
        name = max(checked, key=checked.get)
    else:
        raise MeasurementError(f"pick must be 'min' or 'max', got {pick!r}")
    return name, checked[name]


def best_code(errors):
    checked = _checked(errors, "code")
    code = min(checked, key=lambda key: (abs(checked[key]), key))
    return code, checked[code]
