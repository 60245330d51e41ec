"""Step and kick response tests"""

import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import mimbiq_meas as meas  # noqa: E402
from mimbiq_meas import MeasurementError  # noqa: E402

CENTRE = 30e6


def ringing(t, damping, amplitude=1.0, offset=0.0, start=0.0):
    """A damped sine that starts at `start`, flat at offset before it."""
    omega = 2 * math.pi * CENTRE
    sigma = damping * omega
    natural = omega * math.sqrt(1 - damping**2)
    since = np.clip(t - start, 0, None)
    return offset + amplitude * np.exp(-sigma * since) * np.sin(natural * since), sigma, natural


def second_order_step(t, damping, centre=CENTRE):
    omega = 2 * math.pi * centre
    sigma = damping * omega
    natural = omega * math.sqrt(1 - damping**2)
    return 1 - np.exp(-sigma * t) * (np.cos(natural * t) + sigma / natural * np.sin(natural * t))


def jittered(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(1.2 * stop / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def exact_settling(function, start, stop, band):
    """Last time at which |function| leaves the band, found on a fine grid and refined."""
    grid = np.linspace(start, stop, 200001)
    outside = np.nonzero(np.abs(function(grid)) > band)[0]
    index = outside[-1]
    return brentq(lambda t: abs(function(np.array([t]))[0]) - band, grid[index], grid[index + 1], xtol=1e-18)


# settling


@pytest.mark.parametrize("damping", [0.2, 0.5])
def test_settling_of_damped_sine(damping):
    t = jittered(2e-6, 0.05e-9)
    v, _, _ = ringing(t, damping, amplitude=2e-3, offset=0.7, start=100e-9)
    band = 0.01 * 2e-3
    exact = exact_settling(lambda x: ringing(x, damping, 2e-3, 0.0, 100e-9)[0], 100e-9, 2e-6, band)
    settle, final, residual = meas.settling_time(t, v, 50e-9, band, 200e-9)
    print(f"damping {damping}: settles {settle * 1e9:.2f} ns after the window opens")
    assert settle == pytest.approx(exact - 50e-9, abs=0.05e-9)
    assert final == pytest.approx(0.7, abs=1e-9)
    assert residual < 1e-9


def test_settling_of_falling_and_rising_steps():
    t = jittered(2e-6, 0.1e-9)
    exact = exact_settling(lambda x: second_order_step(x, 0.3) - 1, 0, 2e-6, 0.01)
    for sign in (1, -1):
        settle, final, _ = meas.settling_time(t, 0.5 + sign * second_order_step(t, 0.3), 0.0, 0.01, 0.3e-6)
        assert settle == pytest.approx(exact, abs=0.1e-9)
        assert final == pytest.approx(0.5 + sign, abs=1e-6)


def test_settling_inside_the_band_from_the_start():
    t = np.linspace(0, 1e-6, 1001)
    settle, final, residual = meas.settling_time(t, np.full(t.size, 0.3), 0, 1e-3, 0.1e-6)
    assert (settle, final, residual) == (0.0, 0.3, 0.0)


def test_unsettled_record_raises():
    t = jittered(1e-6, 0.1e-9)
    v, _, _ = ringing(t, 0.01)
    with pytest.raises(MeasurementError, match="not settled"):
        meas.settling_time(t, v, 0, 0.01, 0.1e-6)


def test_settling_rejects_bad_input():
    t = np.linspace(0, 1e-6, 1001)
    v = np.zeros(t.size)
    with pytest.raises(MeasurementError):
        meas.settling_time(t, v, 0, 0, 0.1e-6)
    with pytest.raises(MeasurementError):
        meas.settling_time(t, v, 0.95e-6, 1e-3, 0.1e-6)
    with pytest.raises(MeasurementError):
        meas.settling_time(t, v, 2e-6, 1e-3, 0.1e-6)
    with pytest.raises(MeasurementError):
        meas.settling_time(t, v[:-1], 0, 1e-3, 0.1e-6)
    v[500] = math.nan
    with pytest.raises(MeasurementError):
        meas.settling_time(t, v, 0, 1e-3, 0.1e-6)


# ringing


@pytest.mark.parametrize("damping", [0.1, 0.2, 0.45])
@pytest.mark.parametrize("sign", [1, -1])
def test_lobes_of_damped_sine(damping, sign):
    t = jittered(1e-6, 0.05e-9)
    v, sigma, natural = ringing(t, damping, amplitude=sign * 1e-3, offset=1.2)
    found = meas.lobes(t, v, 0.0, 1.2, 1e-6)
    first = math.atan(natural / sigma) / natural
    for number, (time, value) in enumerate(found[:4]):
        peak = first + number * math.pi / natural
        assert time == pytest.approx(peak, abs=5e-12)
        expected = sign * 1e-3 * math.exp(-sigma * peak) * math.sin(natural * peak)
        assert value == pytest.approx(expected, rel=1e-4)
    decay = meas.decay_ratio(found)
    assert decay == pytest.approx(math.exp(-sigma * math.pi / natural), rel=1e-4)
    assert meas.damping_ratio(decay) == pytest.approx(damping, rel=1e-4)


def test_lobes_stop_at_the_floor():
    t = jittered(1e-6, 0.05e-9)
    v, sigma, natural = ringing(t, 0.2)
    floor = 0.05
    found = meas.lobes(t, v, 0.0, 0.0, floor)
    assert abs(found[-1][1]) >= floor
    following = math.exp(-sigma * math.pi / natural) * abs(found[-1][1])
    assert following < floor
    assert len(found) == 1 + math.floor(math.log(floor / abs(found[0][1])) / (-sigma * math.pi / natural))


def test_decay_needs_two_lobes_and_a_fall():
    with pytest.raises(MeasurementError):
        meas.decay_ratio([(0.0, 1.0)])
    with pytest.raises(MeasurementError):
        meas.damping_ratio(1.0)
    with pytest.raises(MeasurementError):
        meas.damping_ratio(0.0)
    assert meas.damping_ratio(math.exp(-math.pi / math.sqrt(3))) == pytest.approx(0.5)


def test_lobes_reject_bad_input():
    t = np.linspace(0, 1e-6, 1001)
    v = np.sin(2 * math.pi * CENTRE * t)
    with pytest.raises(MeasurementError):
        meas.lobes(t, v, 0, 0, 0)
    with pytest.raises(MeasurementError):
        meas.lobes(t[::-1], v, 0, 0, 1e-3)
    with pytest.raises(MeasurementError):
        meas.lobes(t, v, 0.9999e-6, 0, 1e-3)
    with pytest.raises(MeasurementError):
        meas.lobes(t, np.full(t.size, math.inf), 0, 0, 1e-3)


# overshoot


@pytest.mark.parametrize("damping", [0.15, 0.3, 0.6])
def test_overshoot_of_second_order_step_both_ways(damping):
    t = jittered(2e-6, 0.05e-9)
    response = second_order_step(t, damping)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert meas.overshoot_pct(t, 0.2 + 0.1 * response, 0, 0.2, 0.3) == pytest.approx(expected, rel=1e-3)
    assert meas.overshoot_pct(t, 0.2 - 0.1 * response, 0, 0.2, 0.1) == pytest.approx(expected, rel=1e-3)


def test_overshoot_of_monotonic_step_is_zero():
    t = np.linspace(0, 1e-6, 1001)
    assert meas.overshoot_pct(t, 1 - np.exp(-t / 0.1e-6), 0, 0, 1) == 0.0


def test_overshoot_counts_only_after_start():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 2.0, 1.0)
    assert meas.overshoot_pct(t, v, 0.6e-6, 0, 1) == 0.0
    assert meas.overshoot_pct(t, v, 0.0, 0, 1) == pytest.approx(100.0)


def test_overshoot_rejects_bad_input():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        meas.overshoot_pct(t, t, 0, 1, 1)
    with pytest.raises(MeasurementError):
        meas.overshoot_pct(t, t, 0, math.nan, 1)
    with pytest.raises(MeasurementError):
        meas.overshoot_pct(t, t[:-2], 0, 0, 1)


# ideal biquad


@pytest.mark.parametrize("q", [1.5, 3.0])
@pytest.mark.parametrize("gain", [1.0, -0.5])
def test_biquad_step_responses(q, gain):
    centre = 2e6
    t = jittered(5e-6, 1e-9)
    step = np.ones(t.size)
    omega = 2 * math.pi * centre
    sigma = omega / (2 * q)
    natural = math.sqrt(omega**2 - sigma**2)
    band_pass = gain * omega / q / natural * np.exp(-sigma * t) * np.sin(natural * t)
    low_pass = gain * (1 - np.exp(-sigma * t) * (np.cos(natural * t) + sigma / natural * np.sin(natural * t)))
    for kind, expected in (("band_pass", band_pass), ("low_pass", low_pass)):
        response = meas.biquad_response(t, step, centre, q, gain, kind)
        assert np.max(np.abs(response - expected)) < 1e-4 * abs(gain)


def test_biquad_starts_from_rest_and_follows_a_later_step():
    t = np.linspace(0, 4e-6, 4001)
    response = meas.biquad_response(t, np.where(t >= 1e-6, 0.1, 0.0), 2e6, 3.0, 1.0, "low_pass")
    assert np.all(response[t < 0.999e-6] == 0)

    # the input rises over the 1 ns before the step, so the response lags by about 0.5 ns
    later = t >= 1e-6
    expected = 0.1 * second_order_step(t[later] - 1e-6 + 0.5e-9, 1 / 6, 2e6)
    assert np.max(np.abs(response[later] - expected)) < 1e-5


def test_biquad_rejects_bad_input():
    t = np.linspace(0, 1e-6, 101)
    u = np.ones(t.size)
    with pytest.raises(MeasurementError):
        meas.biquad_response(t, u, 0, 3, 1, "band_pass")
    with pytest.raises(MeasurementError):
        meas.biquad_response(t, u, 2e6, -3, 1, "band_pass")
    with pytest.raises(MeasurementError):
        meas.biquad_response(t, u, 2e6, 3, 1, "high_pass")
    with pytest.raises(MeasurementError):
        meas.biquad_response(t, u[:-1], 2e6, 3, 1, "low_pass")


# quiet span


def test_variation_over_window():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 0.1, 0.4)
    assert meas.variation(t, v, 0, 0.4e-6) == 0.0
    assert meas.variation(t, v, 0.4e-6, 0.6e-6) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        meas.variation(t, v, 0.4e-6, 2e-6)
