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


def largest_passing(loads, margins, limit):
    """Largest load up to which every margin holds its limit, and whether a failing load bounds it.

    The loads rise. Between the last load that holds and the first that does not, the
    limit is found on a straight line in the logarithm of the load. Where every load holds,
    the largest is returned as a lower bound. Where the smallest load fails, there is none.
    """
    if len(loads) != len(margins) or len(loads) < 2:
        raise MeasurementError(f"{len(loads)} loads for {len(margins)} margins, need two or more of each")
    pairs = [(float(load), float(margin)) for load, margin in zip(loads, margins)]
    if any(math.isnan(load) or math.isnan(margin) or load <= 0 for load, margin in pairs):
        raise MeasurementError("a load is not positive or a margin is NaN")
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise MeasurementError("the loads do not rise")
    if pairs[0][1] < limit:
        return None, True
    for (load, margin), (next_load, next_margin) in zip(pairs, pairs[1:]):
        if next_margin < limit:
            share = (margin - limit) / (margin - next_margin)
            return math.exp(math.log(load) + share * (math.log(next_load) - math.log(load))), True
    return pairs[-1][0], False
