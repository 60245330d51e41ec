"""Loop gain and margin tests"""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import mimbiq_meas as meas  # noqa: E402
from mimbiq_meas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"


class Loop:
    """A rational loop gain with real zeros and poles and quadratic pairs (f0, q)."""

    def __init__(self, gain, zeros=(), poles=(), zero_pairs=(), pole_pairs=()):
        self.gain = gain
        self.zeros = zeros
        self.poles = poles
        self.zero_pairs = zero_pairs
        self.pole_pairs = pole_pairs

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        s = 1j * f
        value = np.full(f.shape, complex(self.gain))
        for zero in self.zeros:
            value = value * (1 + s / zero)
        for pole in self.poles:
            value = value / (1 + s / pole)
        for centre, q in self.zero_pairs:
            value = value * (1 + s / (centre * q) + (s / centre) ** 2)
        for centre, q in self.pole_pairs:
            value = value / (1 + s / (centre * q) + (s / centre) ** 2)
        return value

    def phase_deg(self, f):
        """Continuous phase, read from each factor on its own."""
        phase = 0.0 if self.gain > 0 else 180.0
        phase += sum(math.degrees(math.atan(f / zero)) for zero in self.zeros)
        phase -= sum(math.degrees(math.atan(f / pole)) for pole in self.poles)
        for sign, pairs in ((1, self.zero_pairs), (-1, self.pole_pairs)):
            for centre, q in pairs:
                x = f / centre
                phase += sign * math.degrees(math.atan2(x / q, 1 - x * x))
        return phase

    def crossings(self, low, high):
        """Exact unity and odd-180-degree crossings, as (frequency, margin) lists."""
        grid = np.logspace(math.log10(low), math.log10(high), 20001)
        level = np.log10(np.abs(self(grid)))
        unity = []
        for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
            frequency = brentq(
                lambda f: math.log10(abs(self(np.array([f]))[0])), grid[index], grid[index + 1], xtol=1e-9, rtol=1e-14
            )
            unity.append((frequency, 180.0 + self.phase_deg(frequency)))
        turns = np.floor((np.array([self.phase_deg(f) for f in grid]) + 180.0) / 360.0)
        phase = []
        for index in np.nonzero(turns[:-1] != turns[1:])[0]:
            target = 360.0 * max(turns[index], turns[index + 1]) - 180.0
            frequency = brentq(
                lambda f: self.phase_deg(f) - target, grid[index], grid[index + 1], xtol=1e-9, rtol=1e-14
            )
            phase.append((frequency, -20.0 * math.log10(abs(self(np.array([frequency]))[0]))))
        return unity, phase


def sweep(low=1e2, high=1e10, per_decade=400):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def assert_crossings(found, exact, margin_tolerance):
    assert len(found) == len(exact)
    for crossing, (frequency, margin) in zip(found, exact):
        assert crossing.frequency == pytest.approx(frequency, rel=2e-3)
        assert crossing.margin == pytest.approx(margin, abs=margin_tolerance)


# every crossing of known loops

TWO_POLE = Loop(1e4, poles=(1e3, 2e7))
THREE_POLE = Loop(1e3, poles=(1e4, 3e7, 1e8))
UNSTABLE = Loop(100, poles=(1e5, 2e5, 4e5))
# phase below -180 degrees over a band where |T| is above 1, then back
CONDITIONAL = Loop(1e5, zeros=(3e5, 3e5), poles=(1e3, 1e4, 1e5, 3e7, 1e8))
CONDITIONAL_HIGH = Loop(1e6, zeros=(3e5, 3e5), poles=(1e3, 1e4, 1e5, 3e7, 1e8))
# seven poles: -180 degrees with |T| near 1, then -540 degrees far below it
STEEP = Loop(1e3, poles=(1e3, 1e6, 2e6, 1e8, 1e8, 1e8, 1e8))
# a notch below the crossover, and a peak above it, each crossing 1 twice more
NOTCHED = Loop(1e4, poles=(1e3, 1e8), zero_pairs=((2e6, 10),), pole_pairs=((2e6, 0.5),))
PEAKED = Loop(1e4, poles=(1e3, 1e9), zero_pairs=((1e8, 0.5),), pole_pairs=((1e8, 10),))

KNOWN = {
    "two_pole": TWO_POLE,
    "three_pole": THREE_POLE,
    "unstable": UNSTABLE,
    "conditional": CONDITIONAL,
    "conditional_high": CONDITIONAL_HIGH,
    "steep": STEEP,
    "notched": NOTCHED,
    "peaked": PEAKED,
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_every_crossing_of_known_loop(name):
    loop = KNOWN[name]
    f = sweep()
    unity, phase = meas.loop_crossings(f, loop(f))
    exact_unity, exact_phase = loop.crossings(f[0], f[-1])
    print(f"{name}: {len(exact_unity)} unity and {len(exact_phase)} phase crossing(s)")
    assert_crossings(unity, exact_unity, 0.05)
    assert_crossings(phase, exact_phase, 0.02)


def test_crossing_counts_of_known_loops():
    f = sweep()
    counts = {name: tuple(len(found) for found in meas.loop_crossings(f, loop(f))) for name, loop in KNOWN.items()}
    assert counts == {
        "two_pole": (1, 0),
        "three_pole": (1, 1),
        "unstable": (1, 1),
        "conditional": (1, 3),
        "conditional_high": (1, 3),
        "steep": (1, 2),
        "notched": (3, 0),
        "peaked": (3, 0),
    }


def test_two_pole_margins():
    f = sweep()
    (frequency, margin), = TWO_POLE.crossings(f[0], f[-1])[0]
    assert 50 < margin < 70
    assert meas.phase_margin_deg(f, TWO_POLE(f)) == pytest.approx(margin, abs=0.05)
    assert meas.unity_gain_frequency(f, TWO_POLE(f)) == pytest.approx(frequency, rel=1e-3)


def test_unstable_loop_reads_negative():
    f = sweep(1e3, 1e9)
    (_, margin), = UNSTABLE.crossings(f[0], f[-1])[0]
    (_, gain), = UNSTABLE.crossings(f[0], f[-1])[1]
    assert margin < -20 and gain < 0
    assert meas.phase_margin_deg(f, UNSTABLE(f)) == pytest.approx(margin, abs=0.05)
    assert meas.gain_margin_db(f, UNSTABLE(f)) == pytest.approx(-gain, abs=0.02)


@pytest.mark.parametrize("name, position", [("notched", 0), ("peaked", 2)])
def test_phase_margin_takes_the_worst_crossing(name, position):
    loop = KNOWN[name]
    f = sweep()
    exact = [margin for _, margin in loop.crossings(f[0], f[-1])[0]]
    assert min(exact) == exact[position] and len(set(np.round(exact))) == 3
    assert meas.phase_margin_deg(f, loop(f)) == pytest.approx(exact[position], abs=0.05)


@pytest.mark.parametrize("name, position", [("steep", 0), ("conditional", 1), ("conditional_high", 2)])
def test_gain_margin_takes_the_nearest_crossing(name, position):
    loop = KNOWN[name]
    f = sweep()
    distances = [abs(gain) for _, gain in loop.crossings(f[0], f[-1])[1]]
    assert min(distances) == distances[position]
    assert meas.gain_margin_db(f, loop(f)) == pytest.approx(distances[position], abs=0.02)


def test_first_unity_crossing_is_the_falling_one():
    f = sweep()
    exact = NOTCHED.crossings(f[0], f[-1])[0]
    assert meas.unity_gain_frequency(f, NOTCHED(f)) == pytest.approx(exact[0][0], rel=1e-3)


# loops the measure must refuse


def test_negated_loop_raises():
    f = sweep()
    with pytest.raises(MeasurementError, match="first point"):
        meas.phase_margin_deg(f, -TWO_POLE(f))
    with pytest.raises(MeasurementError, match="first point"):
        meas.loop_crossings(f, -THREE_POLE(f))


def test_loop_starting_past_minus_180_raises():
    f = sweep(1e3, 1e9)
    loop = Loop(1e8, poles=(100, 100, 100))
    assert loop.phase_deg(f[0]) < -180
    with pytest.raises(MeasurementError, match="first point"):
        meas.phase_margin_deg(f, loop(f))


@pytest.mark.parametrize("start_deg, accepted", [(40, True), (50, False), (-40, True), (-50, False)])
def test_start_phase_bound(start_deg, accepted):
    assert meas.START_PHASE_DEG == 45
    f = sweep(1e3, 1e9)
    gain = Loop(1e3, poles=(1e6,))(f) * np.exp(1j * math.radians(start_deg))
    if accepted:
        meas.loop_crossings(f, gain)
    else:
        with pytest.raises(MeasurementError, match="first point"):
            meas.loop_crossings(f, gain)


def test_margin_above_180_raises():
    f = sweep(1e3, 1e9)
    # a pole in the right half plane leads by up to 90 degrees as |T| falls
    gain = 100 / (1 - 1j * f / 1e5)
    with pytest.raises(MeasurementError, match="above 180"):
        meas.phase_margin_deg(f, gain)


def test_loop_without_phase_crossing_has_no_gain_margin():
    f = sweep()
    with pytest.raises(MeasurementError, match="180"):
        meas.gain_margin_db(f, TWO_POLE(f))


def test_loop_without_unity_crossing_raises():
    f = sweep(1e3, 1e9)
    with pytest.raises(MeasurementError):
        meas.phase_margin_deg(f, Loop(0.5, poles=(1e6,))(f))
    with pytest.raises(MeasurementError):
        meas.phase_margin_deg(f, Loop(1e6, poles=(1e12,))(f))
    with pytest.raises(MeasurementError):
        meas.unity_gain_frequency(f, Loop(1e6, poles=(1e12,))(f))


# Tian probe


def test_tian_combination_of_known_two_port():
    # amplifier -A with output resistance ro, driving a sense input of admittance y
    f = sweep(1e3, 1e9, 20)
    amplifier = Loop(1e3, poles=(1e4, 3e7))(f)
    ro, y = 500.0, 1 / 2e3 + 2j * np.pi * f * 1e-12
    # series source v_sense - v_return = 1
    v_sense = 1 / (1 + amplifier + ro * y)
    v_return = v_sense - 1
    # shunt current 1 into the return side, split between ro and the sense input
    node = 1 / (y + (1 + amplifier) / ro)
    i_sense = y * node
    expected = amplifier / (1 + ro * y)
    gain = meas.tian_loop_gain(v_return, v_sense, i_sense)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert not np.allclose(-v_return / v_sense, expected, rtol=0.05)
    assert np.allclose(meas.tian_loop_gain(2 * v_return, 2 * v_sense, 2 * i_sense, injected=2), expected, rtol=1e-9)


def test_tian_probe_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "two_pole.sp", tmp_path)
    result = subprocess.run(
        ["ngspice", "-b", "two_pole.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    f, gain = meas.read_tian_probe(tmp_path / "voltage.txt", tmp_path / "current.txt")

    # the deck's loop: 1000 through poles of 1k with 15.9155 nF and 7.95775 pF, then
    # 1 kOhm into 4 kOhm at the return side and 2 kOhm with 2 pF at the sense side
    loop = Loop(1000 * 0.8, poles=(1 / (2 * math.pi * 1e3 * 15.9155e-9), 1 / (2 * math.pi * 1e3 * 7.95775e-12)))
    expected = loop(f) * (1 / (1 + 800.0 / (2e3 / (1 + 2j * math.pi * f * 2e3 * 2e-12))))
    inside = np.abs(expected) > 1e-3
    assert np.allclose(gain[inside], expected[inside], rtol=1e-3)

    unity, phase = meas.loop_crossings(f, gain)
    exact_unity, exact_phase = meas.loop_crossings(f, expected)
    print(f"ngspice probe: {unity[0].margin:.2f} deg at {unity[0].frequency / 1e6:.3f} MHz")
    assert_crossings(unity, [(c.frequency, c.margin) for c in exact_unity], 0.05)
    assert_crossings(phase, [(c.frequency, c.margin) for c in exact_phase], 0.05)
    assert 70 < unity[0].margin < 75 and len(phase) == 1


def test_tian_rejects_bad_input(tmp_path):
    values = np.ones(5, dtype=complex)
    with pytest.raises(MeasurementError):
        meas.tian_loop_gain(values, values[:-1], values)
    with pytest.raises(MeasurementError):
        meas.tian_loop_gain(values, values, values, injected=0)
    with pytest.raises(MeasurementError):
        meas.tian_loop_gain(values, np.zeros(5), values)
    with pytest.raises(MeasurementError):
        meas.tian_loop_gain(values, values, values * np.nan)
    with pytest.raises(MeasurementError):
        meas.read_tian_probe(tmp_path / "voltage.txt", tmp_path / "current.txt")

    # runs over different sweeps
    (tmp_path / "voltage.txt").write_text("1e3 1 0 1e3 0.1 0\n1e4 1 0 1e4 0.1 0\n1e5 1 0 1e5 0.1 0\n")
    (tmp_path / "current.txt").write_text("1e3 1e-6 0\n2e4 1e-6 0\n1e5 1e-6 0\n")
    with pytest.raises(MeasurementError, match="different sweeps"):
        meas.read_tian_probe(tmp_path / "voltage.txt", tmp_path / "current.txt")
