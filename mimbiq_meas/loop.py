"""Loop gain and stability margins"""

import math
from collections import namedtuple

import numpy as np

from . import checks
from .errors import MeasurementError
from .wrdata import read_wrdata_complex

# A loop of negative feedback starts near 0 degrees. A first point further out than
# this is a negated loop, or one that has already passed a pair of poles, and its
# unwrapped phase would give margins that mean nothing.
START_PHASE_DEG = 45.0

Crossing = namedtuple("Crossing", "frequency margin")


def _sweep(f):
    f = checks.real_array(f, "f")
    if f.size < 3:
        raise MeasurementError(f"sweep holds {f.size} points, at least 3 are needed")
    checks.increasing(f, "f")
    if f[0] <= 0:
        raise MeasurementError("f must be positive for a logarithmic sweep")
    return f


def _matched(f, values, label):
    values = checks.complex_array(values, label)
    if values.size != f.size:
        raise MeasurementError(f"f and {label} differ in length ({f.size} and {values.size})")
    return values


def tian_loop_gain(v_return, v_sense, i_sense, injected=1.0):
    """Loop gain at one break from the two runs of a Tian probe.

    The probe is a series voltage source between the return side (the node that the loop
    drives) and the sense side, and a shunt current source into the return side.
    v_return and v_sense are the two sides' voltages in the run with the voltage source,
    i_sense the current through the source towards the sense side in the run with the
    current source set to `injected`.
    """
    v_return = checks.complex_array(v_return, "v_return")
    v_sense = checks.complex_array(v_sense, "v_sense")
    i_sense = checks.complex_array(i_sense, "i_sense")
    injected = checks.finite_number(injected, "injected")
    if injected == 0:
        raise MeasurementError("injected current is zero")
    if not v_return.size == v_sense.size == i_sense.size:
        raise MeasurementError(
            f"probe runs differ in length ({v_return.size}, {v_sense.size} and {i_sense.size})"
        )
    if np.any(v_sense == 0) or np.any(i_sense == 0):
        raise MeasurementError("the sense side carries no signal at some frequency")

    # voltage and current ratios, combined as Middlebrook's double injection
    voltage_ratio = -v_return / v_sense
    current_ratio = (injected - i_sense) / i_sense
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("voltage and current ratios cancel at some frequency")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_tian_probe(voltage_path, current_path):
    """Frequencies and loop gain from the wrdata files of the two probe runs.

    The probe is written `Vprobe sense return` with its current source into the return
    side. The voltage file holds v(return) and v(sense), the current file i(Vprobe).
    """
    voltage = read_wrdata_complex(voltage_path, ["v_return", "v_sense"])
    current = read_wrdata_complex(current_path, ["i_branch"])
    if not np.array_equal(voltage["x"], current["x"]):
        raise MeasurementError(f"{voltage_path} and {current_path} hold different sweeps")

    # ngspice's branch current runs from the sense side through the source to the return side
    return voltage["x"], tian_loop_gain(voltage["v_return"], voltage["v_sense"], -current["i_branch"])


def _checked_phase(f, loop_gain):
    f = _sweep(f)
    gain = _matched(f, loop_gain, "loop_gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop_gain is zero at some frequency")
    start = math.degrees(np.angle(gain[0]))
    if abs(start) > START_PHASE_DEG:
        raise MeasurementError(
            f"loop phase at the first point ({f[0]:g} Hz) is {start:.1f} degrees, "
            f"more than {START_PHASE_DEG:g} from 0: negated, or past a pole pair"
        )
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| starts below 1 ({magnitude[0]:g} at {f[0]:g} Hz)")
    return f, magnitude, np.degrees(np.unwrap(np.angle(gain)))


def _at(f, values, index, fraction):
    """A value between two sweep points, linear in log f."""
    return values[index] + fraction * (values[index + 1] - values[index])


def _unity(f, magnitude, phase):
    """(crossing, whether |T| falls there) for every unity crossing."""
    crossings = []
    level = np.log10(magnitude)
    log_f = np.log10(f)
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        fraction = -level[index] / (level[index + 1] - level[index])
        frequency = float(10 ** _at(f, log_f, index, fraction))
        margin = 180.0 + _at(f, phase, index, fraction)
        if margin > 180.0:
            raise MeasurementError(
                f"phase margin of {margin:.1f} degrees at {frequency:g} Hz is above 180: the loop leads there"
            )
        crossings.append((Crossing(frequency, float(margin)), bool(level[index + 1] < 0)))
    return crossings


def _phase(f, magnitude, phase):
    crossings = []
    turns = np.floor((phase + 180.0) / 360.0)
    log_f = np.log10(f)
    level = np.log10(magnitude)
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        # odd multiple of 180 degrees between the two points: T is real and negative there
        target = 360.0 * max(turns[index], turns[index + 1]) - 180.0
        fraction = (target - phase[index]) / (phase[index + 1] - phase[index])
        frequency = 10 ** _at(f, log_f, index, fraction)
        crossings.append(Crossing(float(frequency), float(-20.0 * _at(f, level, index, fraction))))
    return crossings


def loop_crossings(f, loop_gain):
    """Every unity crossing with its phase margin in degrees, and every crossing of an odd
    multiple of 180 degrees with its gain margin in dB (negative where |T| is above 1)."""
    f, magnitude, phase = _checked_phase(f, loop_gain)
    unity = [crossing for crossing, _ in _unity(f, magnitude, phase)]
    return unity, _phase(f, magnitude, phase)


def phase_margin_deg(f, loop_gain):
    """Smallest phase margin over every unity crossing."""
    unity, _ = loop_crossings(f, loop_gain)
    if not unity:
        raise MeasurementError("|T| never crosses 1 inside the sweep")
    return min(crossing.margin for crossing in unity)


def unity_gain_frequency(f, loop_gain):
    """Frequency at which |T| first falls through 1."""
    for crossing, falls in _unity(*_checked_phase(f, loop_gain)):
        if falls:
            return crossing.frequency
    raise MeasurementError("|T| never falls through 1 inside the sweep")


def gain_margin_db(f, loop_gain):
    """Smallest distance of |T| from 1, in dB, over every crossing of an odd multiple of 180 degrees."""
    _, phase = loop_crossings(f, loop_gain)
    if not phase:
        raise MeasurementError("the loop phase crosses no odd multiple of 180 degrees inside the sweep")
    return min(abs(crossing.margin) for crossing in phase)
