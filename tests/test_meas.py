"""Measurement package tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import mimbiq_meas as meas  # noqa: E402
from mimbiq_meas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wrdata"
F0 = 2.0e6
PERIOD = 1.0 / F0


def uniform_time(periods, points_per_period=200):
    return np.arange(int(periods * points_per_period) + 1) * PERIOD / points_per_period


def jittered_time(periods, points_per_period=100, seed=7):
    rng = np.random.default_rng(seed)
    mean_step = PERIOD / points_per_period
    count = int(periods * points_per_period * 1.1) + 10
    steps = rng.uniform(0.3, 1.7, count) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods * PERIOD]
    return np.append(t, periods * PERIOD)


def sine(t, amplitude=1.0, phase_deg=0.0, offset=0.0, frequency_hz=F0):
    return offset + amplitude * np.sin(2 * np.pi * frequency_hz * t + math.radians(phase_deg))


def write(path, text):
    path.write_text(text)
    return str(path)


# wrdata files written by ngspice


def test_read_wrdata_real_tran_both_layouts():
    separate = meas.read_wrdata(CASES / "tran.txt", ["a", "b"])
    single = meas.read_wrdata(CASES / "tran_single.txt", ["a", "b"])
    assert set(separate) == {"x", "a", "b"}
    assert separate["x"].size == 59
    assert separate["x"][-1] == pytest.approx(1e-6)
    for key in ("x", "a", "b"):
        np.testing.assert_array_equal(separate[key], single[key])
    np.testing.assert_allclose(separate["b"], 2 * separate["a"], atol=1e-8)
    assert separate["a"].max() == pytest.approx(1.0, abs=1e-3)


def test_read_wrdata_real_ac_both_layouts():
    separate = meas.read_wrdata_complex(CASES / "ac.txt", ["a", "b"])
    single = meas.read_wrdata_complex(CASES / "ac_single.txt", ["a", "b"])
    for key in ("x", "a", "b"):
        np.testing.assert_array_equal(separate[key], single[key])
    assert np.iscomplexobj(separate["b"])
    np.testing.assert_allclose(separate["a"], 1.0)

    # RC pole of 1 kohm and 159 pF sits at 1.001 MHz
    index = int(np.argmin(np.abs(separate["x"] - 1e6)))
    assert abs(separate["b"][index]) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert math.degrees(np.angle(separate["b"][index])) == pytest.approx(-45.0, abs=0.1)


def test_read_wrdata_single_vector(tmp_path):
    path = write(tmp_path / "one.txt", " 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n")
    data = meas.read_wrdata(path, ["v"])
    np.testing.assert_array_equal(data["x"], [0.0, 1.0, 2.0])
    np.testing.assert_array_equal(data["v"], [1.0, 2.0, 3.0])


def test_read_wrdata_complex_single_vector(tmp_path):
    path = write(tmp_path / "ac.txt", "1e3 1.0 -0.5\n1e4 0.5 0.25\n")
    data = meas.read_wrdata_complex(path, ["h"])
    np.testing.assert_array_equal(data["h"], [1.0 - 0.5j, 0.5 + 0.25j])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        "0 1 0 2\n1e-9 1 1e-9 oops\n",
        "0 1 0 2\n1e-9 1 1e-9\n",
        "0 1 0 2\n1e-9 nan 1e-9 2\n",
        "0 1 0 2\n1e-9 inf 1e-9 2\n",
        "0 1 0 2 5\n1e-9 1 1e-9 2 5\n",
        "0 1 0 2\n1e-9 1 2e-9 2\n",
        "0 1 0 2\n# 1 1 1\n",
        "0 1 0 2\n0 1 0 2\n",
    ],
    ids=[
        "empty",
        "blank",
        "text",
        "short-line",
        "nan",
        "inf",
        "five-columns",
        "scales-differ",
        "hash",
        "repeated-time",
    ],
)
def test_read_wrdata_rejects_bad_file(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasurementError):
        meas.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_missing_file_and_names(tmp_path):
    with pytest.raises(MeasurementError):
        meas.read_wrdata(tmp_path / "absent.txt", ["a"])
    with pytest.raises(MeasurementError):
        meas.read_wrdata_complex(tmp_path / "absent.txt", ["a"])
    path = write(tmp_path / "ok.txt", "0 1 0 2\n1 1 1 2\n")
    for names in ([], ["a", "a"], ["x", "a"]):
        with pytest.raises(MeasurementError):
            meas.read_wrdata(path, names)


def test_read_wrdata_complex_rejects_wrong_width(tmp_path):
    path = write(tmp_path / "ac.txt", "1e3 1 0 2\n1e4 1 0 2\n")
    with pytest.raises(MeasurementError):
        meas.read_wrdata_complex(path, ["a", "b"])


# Frequency and crossings


@pytest.mark.parametrize("jitter", [False, True])
def test_frequency_of_sine(jitter):
    t = jittered_time(40) if jitter else uniform_time(40)
    v = sine(t, amplitude=0.4, offset=0.9, phase_deg=37)
    assert meas.frequency(t, v) == pytest.approx(F0, rel=1e-5)
    assert meas.frequency(t, v, level=0.95) == pytest.approx(F0, rel=1e-5)


def test_frequency_uses_window():
    t = jittered_time(60)
    v = np.where(t < 30 * PERIOD, sine(t, frequency_hz=F0 / 2), sine(t))
    assert meas.frequency(t, v, start=32 * PERIOD) == pytest.approx(F0, rel=1e-5)
    assert meas.frequency(t, v, stop=28 * PERIOD) == pytest.approx(F0 / 2, rel=1e-5)


def test_frequency_needs_three_crossings():
    t = uniform_time(1.5)
    with pytest.raises(MeasurementError):
        meas.frequency(t, sine(t))
    t = uniform_time(10)
    with pytest.raises(MeasurementError):
        meas.frequency(t, np.full(t.size, 0.9))
    with pytest.raises(MeasurementError):
        meas.frequency(t, sine(t), start=8.5 * PERIOD)


def test_rising_crossings_pick_rising_edges():
    t = jittered_time(5)
    times = meas.rising_crossings(t, sine(t), 0.5)

    # Rising through 0.5 happens a twelfth of a period into every cycle
    expected = (np.arange(5) + 1 / 12) * PERIOD
    np.testing.assert_allclose(times, expected, atol=1e-4 * PERIOD)

    inside = meas.rising_crossings(t, sine(t), 0.5, start=1.5 * PERIOD, stop=3.5 * PERIOD)
    np.testing.assert_allclose(inside, expected[2:4], atol=1e-4 * PERIOD)


# Phase


@pytest.mark.parametrize("jitter", [False, True])
@pytest.mark.parametrize("lead", [90.0, -90.0, 30.0, -30.0, 150.0, -150.0, 5.0])
def test_phase_lead(jitter, lead):
    t = jittered_time(20) if jitter else uniform_time(20)
    a = sine(t, amplitude=0.3, offset=0.9, phase_deg=lead + 20)
    b = sine(t, amplitude=1.2, offset=-0.1, phase_deg=20)
    assert meas.phase_lead_deg(t, a, b, F0) == pytest.approx(lead, abs=0.01)


def test_phase_quadrature_convention():
    t = jittered_time(10)
    cosine = np.cos(2 * np.pi * F0 * t)
    assert meas.phase_lead_deg(t, cosine, sine(t), F0) == pytest.approx(90.0, abs=0.01)
    assert meas.phase_lead_deg(t, sine(t), cosine, F0) == pytest.approx(-90.0, abs=0.01)


def test_phase_inversion_reads_plus_180():
    t = uniform_time(10)
    assert meas.phase_lead_deg(t, -sine(t), sine(t), F0) == pytest.approx(180.0, abs=1e-6)


def test_phase_uses_window():
    t = jittered_time(40)
    a = np.where(t < 20 * PERIOD, sine(t, phase_deg=-60), sine(t, phase_deg=45))
    b = sine(t)
    assert meas.phase_lead_deg(t, a, b, F0, start=22 * PERIOD) == pytest.approx(45.0, abs=0.01)
    assert meas.phase_lead_deg(t, a, b, F0, stop=18 * PERIOD) == pytest.approx(-60.0, abs=0.01)


def test_phase_rejects_bad_input():
    t = uniform_time(10)
    with pytest.raises(MeasurementError):
        meas.phase_lead_deg(t, np.full(t.size, 1.0), sine(t), F0)
    with pytest.raises(MeasurementError):
        meas.phase_lead_deg(t, sine(t), sine(t), 0.0)
    with pytest.raises(MeasurementError):
        meas.phase_lead_deg(t, sine(t), sine(t), F0, start=9.5 * PERIOD)
    with pytest.raises(MeasurementError):
        meas.phase_lead_deg(t, sine(t), sine(t)[:-1], F0)


# Distortion


def distorted(t, harmonics):
    v = sine(t, offset=0.9, phase_deg=10)
    for order, (amplitude, phase) in harmonics.items():
        v = v + amplitude * np.sin(2 * np.pi * order * F0 * t + math.radians(phase))
    return v


def test_thd_of_clean_sine_is_small():
    t = jittered_time(20)
    assert meas.thd_pct(t, distorted(t, {}), F0) < 1e-3


def test_thd_resolves_one_hundredth_percent():
    t = jittered_time(20)
    v = distorted(t, {3: (1e-4, 40)})
    assert meas.thd_pct(t, v, F0) == pytest.approx(0.01, abs=3e-4)


def test_thd_sums_harmonics_in_power():
    t = jittered_time(20)
    v = distorted(t, {2: (0.01, 0), 5: (0.02, 70)})
    assert meas.thd_pct(t, v, F0) == pytest.approx(100 * math.sqrt(0.01**2 + 0.02**2), rel=1e-3)
    assert meas.thd_pct(t, v, F0, harmonics=4) == pytest.approx(1.0, rel=1e-3)


def test_thd_takes_last_periods():
    t = jittered_time(30)
    v = np.where(t < 10 * PERIOD, distorted(t, {2: (0.05, 0)}), distorted(t, {3: (0.002, 0)}))
    assert meas.thd_pct(t, v, F0, periods=15) == pytest.approx(0.2, rel=1e-2)
    assert meas.thd_pct(t, v, F0, start=10 * PERIOD) == pytest.approx(0.2, rel=1e-2)
    assert meas.thd_pct(t, v, F0) > 1.0


def test_thd_rejects_bad_request():
    t = jittered_time(10)
    v = distorted(t, {})
    with pytest.raises(MeasurementError):
        meas.thd_pct(t, v, F0, periods=11)
    with pytest.raises(MeasurementError):
        meas.thd_pct(t, v, F0, start=9.5 * PERIOD)
    with pytest.raises(MeasurementError):
        meas.thd_pct(t, v, F0, harmonics=1)
    with pytest.raises(MeasurementError):
        meas.thd_pct(t, np.full(t.size, 0.9), F0)


# Start-up


def piecewise(knots, seed=3):
    times, values = np.array(knots, dtype=float).T
    rng = np.random.default_rng(seed)
    extra = rng.uniform(times[0], times[-1], 2000)
    t = np.unique(np.concatenate((times, extra)))
    return t, np.interp(t, times, values)


# Output is high at enable, falls at 1.3 us, swings short of the thresholds
# once, then rises through 1.5 V at 2.0833 us and falls back below 0.3 V.
STARTUP = [
    (0.0, 1.8),
    (1.29e-6, 1.8),
    (1.31e-6, 0.0),
    (1.5e-6, 0.0),
    (1.6e-6, 1.2),
    (1.7e-6, 0.6),
    (1.8e-6, 0.0),
    (2.0e-6, 0.0),
    (2.1e-6, 1.8),
    (2.3e-6, 1.8),
    (2.4e-6, 0.0),
    (3.0e-6, 0.0),
]


def test_startup_time_first_full_cycle():
    t, v = piecewise(STARTUP)
    edge = 2.0e-6 + 0.1e-6 * 1.5 / 1.8
    assert meas.startup_time(t, v, 1.0e-6, 0.3, 1.5) == pytest.approx(edge - 1.0e-6, rel=1e-6)
    assert meas.startup_time(t, v, 0.5e-6, 0.3, 1.5) == pytest.approx(edge - 0.5e-6, rel=1e-6)


def test_startup_time_skips_rise_from_mid_level():
    knots = [(0.0, 1.0), (1.1e-6, 1.0), (1.2e-6, 1.8), (1.4e-6, 1.8), (1.5e-6, 0.0)]
    knots += [(1.8e-6, 0.0), (1.9e-6, 1.8), (2.2e-6, 1.8), (2.3e-6, 0.0), (3.0e-6, 0.0)]
    t, v = piecewise(knots)
    edge = 1.8e-6 + 0.1e-6 * 1.5 / 1.8
    assert meas.startup_time(t, v, 1.0e-6, 0.3, 1.5) == pytest.approx(edge - 1.0e-6, rel=1e-6)


def test_startup_time_needs_whole_cycle():
    t, v = piecewise(STARTUP[:-2] + [(3.0e-6, 1.8)])
    with pytest.raises(MeasurementError):
        meas.startup_time(t, v, 1.0e-6, 0.3, 1.5)
    t, v = piecewise([(0.0, 0.0), (1e-6, 0.0), (3e-6, 1.2)])
    with pytest.raises(MeasurementError):
        meas.startup_time(t, v, 0.5e-6, 0.3, 1.5)
    t, v = piecewise([(0.0, 1.8), (3e-6, 1.8)])
    with pytest.raises(MeasurementError):
        meas.startup_time(t, v, 0.5e-6, 0.3, 1.5)
    t, v = piecewise(STARTUP)
    with pytest.raises(MeasurementError):
        meas.startup_time(t, v, 1.0e-6, 1.5, 0.3)


# Envelope


def test_envelope_of_steady_sine():
    t = jittered_time(20, points_per_period=200)
    v = sine(t, amplitude=0.5, offset=0.9)
    assert meas.envelope_amplitude(t, v, 2 * PERIOD, 18 * PERIOD) == pytest.approx(0.5, rel=1e-3)
    assert meas.envelope_ripple_pct(t, v, 2 * PERIOD, 18 * PERIOD) < 0.05


def test_envelope_ripple_of_stepped_amplitude():
    t = jittered_time(6, points_per_period=400)
    amplitudes = np.array([1.0, 1.1, 0.9, 1.0, 1.05, 1.0])
    cycle = np.minimum((t / PERIOD).astype(int), 5)
    v = amplitudes[cycle] * sine(t)

    # Cycles 1 to 4 lie whole inside the window
    inside = amplitudes[1:5]
    expected = 100 * (inside.max() - inside.min()) / inside.mean()
    start, stop = 0.1 * PERIOD, 5.9 * PERIOD
    assert meas.envelope_ripple_pct(t, v, start, stop) == pytest.approx(expected, rel=2e-3)
    assert meas.envelope_amplitude(t, v, start, stop) == pytest.approx(inside.mean(), rel=1e-3)


def test_envelope_needs_three_cycles():
    t = uniform_time(10)
    with pytest.raises(MeasurementError):
        meas.envelope_ripple_pct(t, sine(t), 0.1 * PERIOD, 2.9 * PERIOD)
    with pytest.raises(MeasurementError):
        meas.envelope_amplitude(t, np.full(t.size, 1.0), 0, 9 * PERIOD)


def test_envelope_settle_of_decaying_overshoot():
    t = jittered_time(30, points_per_period=200)
    amplitude = 1.0 + 0.2 * np.exp(-t / (4 * PERIOD))
    v = amplitude * sine(t)

    # The cycle that starts at the first crossing after 5 periods
    first = 5 * PERIOD
    cycle = (t > first) & (t < first + PERIOD)
    expected = 100 * (0.5 * np.ptp(v[cycle]) - 1.0)
    settle = meas.envelope_settle_pct(t, v, first - 0.01 * PERIOD, F0, 5 * PERIOD)
    assert settle == pytest.approx(expected, rel=0.02)
    assert 4.5 < settle < 6


def test_envelope_settle_reads_undershoot_as_positive():
    t = uniform_time(30)
    v = (1.0 - 0.5 * np.exp(-t / (4 * PERIOD))) * sine(t)
    assert meas.envelope_settle_pct(t, v, 0.0, F0, 5 * PERIOD) > 30


def test_envelope_settle_rejects_bad_input():
    t = uniform_time(30)
    with pytest.raises(MeasurementError):
        meas.envelope_settle_pct(t, sine(t), 29 * PERIOD, F0, 5 * PERIOD)
    with pytest.raises(MeasurementError):
        meas.envelope_settle_pct(t, np.full(t.size, 0.5), 0.0, F0, 5 * PERIOD)
    with pytest.raises(MeasurementError):
        meas.envelope_settle_pct(t, sine(t), 0.0, -F0, 5 * PERIOD)


# Operating point and trim law


def test_saturation_margin_in_both_orders():
    devices = {
        "sink": (0.35, 0.20, 100e-6),
        "follower": (-0.60, -0.25, -40e-6),
        "switch": (0.001, 0.30, 1e-12),
    }
    for order in (list(devices), list(reversed(devices))):
        chosen = {name: devices[name] for name in order}
        name, margin = meas.saturation_margin(chosen, 0.5e-6)
        assert name == "sink"
        assert margin == pytest.approx(0.15)


def test_saturation_margin_uses_magnitudes():
    name, margin = meas.saturation_margin({"pfet": (-0.30, -0.20, -5e-6), "nfet": (0.40, 0.10, 5e-6)}, 1e-6)
    assert (name, margin) == ("pfet", pytest.approx(0.10))
    name, margin = meas.saturation_margin({"triode": (0.05, 0.20, 10e-6)}, 1e-6)
    assert margin == pytest.approx(-0.15)


def test_saturation_margin_rejects_bad_input():
    for devices in ({}, {"a": (0.3, 0.1)}, {"a": (0.3, "x", 1e-6)}, {"a": (0.3, 0.1, 1e-9)}):
        with pytest.raises(MeasurementError):
            meas.saturation_margin(devices, 1e-6)


def test_largest_step_of_known_law():
    centres = {code: 1.6e6 * 1.03**code for code in range(16)}
    centres[5] = centres[4] * 1.045
    centres[6] = centres[5] * 1.01
    assert meas.largest_step_pct(centres) == pytest.approx(4.5)
    reordered = dict(reversed(list(centres.items())))
    assert meas.largest_step_pct(reordered) == pytest.approx(4.5)


def test_largest_step_rejects_bad_input():
    for centres in ({8: 2e6}, {0: 1.6e6, 2: 1.7e6}, {0: 1.7e6, 1: 1.6e6}, {0: 1.6e6, 1: math.nan}):
        with pytest.raises(MeasurementError):
            meas.largest_step_pct(centres)


def test_drift_of_settling_record():
    t = np.linspace(0, 100e-6, 1001)
    v = 1.0 + 0.1 * np.exp(-t / 20e-6)
    expected = 100 * (0.1 * np.exp(-90e-6 / 20e-6) - 0.1 * np.exp(-100e-6 / 20e-6)) / v[-1]
    assert meas.drift_pct(t, v, 10e-6) == pytest.approx(expected, rel=1e-3)
    assert meas.drift_pct(t, 2.0 - v + 1.0, 10e-6) > 0


def test_drift_rejects_bad_input():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        meas.drift_pct(t, np.ones(t.size), 200e-6)
    with pytest.raises(MeasurementError):
        meas.drift_pct(t, np.zeros(t.size), 10e-6)
    with pytest.raises(MeasurementError):
        meas.drift_pct(t[:5], np.ones(4), 10e-6)


# Band-pass response


def band_pass(f, q, gain=3.0):
    s = 1j * f / F0
    return gain * (s / q) / (1 + s / q + s * s)


@pytest.mark.parametrize("shift", [0.0, 0.3, 0.7])
def test_ac_peak_resolves_centre(shift):
    f = np.logspace(5 + shift / 200, 8, 601)
    centre, peak = meas.ac_peak(f, np.abs(band_pass(f, 5)))
    assert centre == pytest.approx(F0, rel=5e-4)
    assert peak == pytest.approx(3.0, rel=1e-3)


def test_ac_peak_accepts_complex_response():
    f = np.logspace(5.1, 8, 581)
    centre, peak = meas.ac_peak(f, band_pass(f, 2, gain=0.5))
    assert centre == pytest.approx(F0, rel=5e-4)
    assert peak == pytest.approx(0.5, rel=1e-3)


def test_ac_peak_rejects_edge_maximum():
    f = np.logspace(5, 8, 601)
    low_pass = np.abs(1 / (1 + 1j * f / F0))
    with pytest.raises(MeasurementError):
        meas.ac_peak(f, low_pass)
    with pytest.raises(MeasurementError):
        meas.ac_peak(f, 1 / low_pass)
    with pytest.raises(MeasurementError):
        meas.ac_peak(f[::-1], np.abs(band_pass(f, 5))[::-1])


@pytest.mark.parametrize("gain", [1.05, 0.97, 1.003])
def test_notch_minimum_reads_depth_and_centre(gain):
    f = np.linspace(1e6, 4e6, 3001)
    frequency, depth = meas.notch_minimum(f, 1 - gain * band_pass(f, 3, gain=1.0))
    assert frequency == pytest.approx(F0, rel=5e-4)
    assert depth == pytest.approx(abs(1 - gain), rel=2e-2)


def test_notch_minimum_follows_a_shifted_notch():
    f = np.linspace(1e6, 4e6, 3001)
    shifted = 1 - 1.02 * band_pass(f * F0 / 2.3e6, 3, gain=1.0)
    frequency, depth = meas.notch_minimum(f, shifted)
    assert frequency == pytest.approx(2.3e6, rel=5e-4)
    assert depth == pytest.approx(0.02, rel=2e-2)


def test_notch_minimum_rejects_edge_and_garbage():
    f = np.linspace(1e6, 4e6, 3001)
    with pytest.raises(MeasurementError):
        meas.notch_minimum(f, 1 - band_pass(f * F0 / 4.5e6, 3, gain=1.02))
    response = 1 - band_pass(f, 3, gain=1.02)
    response[100] = np.nan
    with pytest.raises(MeasurementError):
        meas.notch_minimum(f, response)
    with pytest.raises(MeasurementError):
        meas.notch_minimum(f[:-1], 1 - band_pass(f, 3, gain=1.02))


@pytest.mark.parametrize("q", [0.8, 2.0, 5.0, 10.0])
def test_quality_factor(q):
    f = np.logspace(4.3, 9, 941)
    assert meas.quality_factor(f, np.abs(band_pass(f, q))) == pytest.approx(q, rel=3e-3)


def test_quality_factor_needs_both_crossings():
    f = np.logspace(6.28, 8, 345)
    with pytest.raises(MeasurementError):
        meas.quality_factor(f, np.abs(band_pass(f, 5)))
    f = np.logspace(5, 6.33, 267)
    with pytest.raises(MeasurementError):
        meas.quality_factor(f, np.abs(band_pass(f, 5)))


# Loop gain


def loop_gain(f, dc_gain, poles):
    s = 1j * f
    gain = np.full(f.shape, complex(dc_gain))
    for pole in poles:
        gain = gain / (1 + s / pole)
    return gain


# Corner and code selection


def test_worst_in_both_orders():
    low_first = {"ss": 0.5, "tt": 1.0, "ff": 2.0}
    high_first = {"ff": 2.0, "tt": 1.0, "ss": 0.5}
    for values in (low_first, high_first):
        assert meas.worst(values, "min") == ("ss", 0.5)
        assert meas.worst(values, "max") == ("ff", 2.0)
    assert meas.worst({"a": -3.0, "b": 1.0}, "min") == ("a", -3.0)


def test_worst_rejects_bad_input():
    for values, pick in (({}, "min"), ({"a": 1.0, "b": math.nan}, "max"), ({"a": 1.0}, "mean")):
        with pytest.raises(MeasurementError):
            meas.worst(values, pick)


def test_best_code_in_both_orders():
    assert meas.best_code({3: -0.4, 4: 0.2, 5: 0.9}) == (4, 0.2)
    assert meas.best_code({5: 0.9, 4: 0.2, 3: -0.4}) == (4, 0.2)
    assert meas.best_code({7: 0.3, 8: -0.1}) == (8, -0.1)
    assert meas.best_code({8: -0.1, 7: 0.3}) == (8, -0.1)


def test_best_code_tie_takes_lower_code():
    assert meas.best_code({6: 0.3, 5: -0.3}) == (5, -0.3)
    assert meas.best_code({5: -0.3, 6: 0.3}) == (5, -0.3)


def test_best_code_rejects_bad_input():
    with pytest.raises(MeasurementError):
        meas.best_code({})
    with pytest.raises(MeasurementError):
        meas.best_code({1: 0.2, 2: math.nan})


def test_largest_passing_interpolates_in_log_load():
    limit, bounded = meas.largest_passing([1.0, 10.0, 100.0], [60.0, 50.0, 40.0], 45.0)
    assert bounded
    assert limit == pytest.approx(math.sqrt(1000.0), rel=1e-9)
    limit, bounded = meas.largest_passing([1.0, 2.0, 4.0], [50.0, 45.0, 30.0], 45.0)
    assert (limit, bounded) == (pytest.approx(2.0), True)


def test_largest_passing_stops_at_the_first_failure():
    limit, _ = meas.largest_passing([1.0, 2.0, 4.0, 8.0], [50.0, 40.0, 50.0, 60.0], 45.0)
    assert limit == pytest.approx(2.0 ** 0.5)


def test_largest_passing_ends_of_the_sweep():
    assert meas.largest_passing([0.1, 0.2, 0.5], [60.0, 55.0, 50.0], 45.0) == (0.5, False)
    assert meas.largest_passing([0.1, 0.2, 0.5], [44.0, 55.0, 60.0], 45.0) == (None, True)


def test_largest_passing_rejects_bad_input():
    for loads, margins in (([1.0], [50.0]), ([1.0, 2.0], [50.0]), ([2.0, 1.0], [50.0, 40.0]),
                           ([0.0, 1.0], [50.0, 40.0]), ([1.0, 2.0], [50.0, math.nan])):
        with pytest.raises(MeasurementError):
            meas.largest_passing(loads, margins, 45.0)


# Common input checks


def time_record():
    t = uniform_time(10)
    return t, sine(t)


def band_record():
    f = np.logspace(5, 8, 601)
    return f, np.abs(band_pass(f, 5))


def loop_record():
    f = np.logspace(2, 10, 801)
    return f, loop_gain(f, 1e4, [1e3, 5e7, 2e8])


CALLS = {
    "frequency": (time_record, lambda t, v: meas.frequency(t, v)),
    "rising_crossings": (time_record, lambda t, v: meas.rising_crossings(t, v, 0.0)),
    "phase_lead_deg": (time_record, lambda t, v: meas.phase_lead_deg(t, v, v, F0)),
    "thd_pct": (time_record, lambda t, v: meas.thd_pct(t, v, F0)),
    "startup_time": (time_record, lambda t, v: meas.startup_time(t, v, 0.0, -0.5, 0.5)),
    "envelope_ripple_pct": (time_record, lambda t, v: meas.envelope_ripple_pct(t, v, None, None)),
    "envelope_amplitude": (time_record, lambda t, v: meas.envelope_amplitude(t, v, None, None)),
    "ac_peak": (band_record, meas.ac_peak),
    "quality_factor": (band_record, meas.quality_factor),
    "phase_margin_deg": (loop_record, meas.phase_margin_deg),
    "unity_gain_frequency": (loop_record, meas.unity_gain_frequency),
    "gain_margin_db": (loop_record, meas.gain_margin_db),
    "loop_crossings": (loop_record, lambda f, gain: [c.margin for found in meas.loop_crossings(f, gain) for c in found]),
}


def with_nan(x, y):
    y = y.copy()
    y[y.size // 2] = math.nan
    return x, y


def backwards(x, y):
    x = x.copy()
    x[[10, 11]] = x[[11, 10]]
    return x, y


BREAKS = {
    "empty": lambda x, y: (np.array([]), np.array([])),
    "nan": with_nan,
    "too-short": lambda x, y: (x[:2], y[:2]),
    "non-monotonic": backwards,
    "length-mismatch": lambda x, y: (x, y[:-1]),
    "two-dimensional": lambda x, y: (np.vstack((x, x)), np.vstack((y, y))),
    "text": lambda x, y: (x, ["a"] * x.size),
}


@pytest.mark.parametrize("name", sorted(CALLS))
def test_intact_records_pass(name):
    record, call = CALLS[name]
    result = call(*record())
    assert np.all(np.isfinite(result))


@pytest.mark.parametrize("name", sorted(CALLS))
@pytest.mark.parametrize("case", sorted(BREAKS))
def test_broken_records_raise(name, case):
    record, call = CALLS[name]
    with pytest.raises(MeasurementError):
        call(*BREAKS[case](*record()))


def test_measurement_error_is_value_error():
    assert issubclass(MeasurementError, ValueError)


# figure and trim lines in bench output

BENCH_OUTPUT = """\
code  7: 1.9312 MHz
code  8: 2.0149 MHz
code = 8
  centre_error_pct =  0.3335
peak_margin_device: xdut.xcore.xstage1.xcore.xmf.msky130_fd_pr__nfet_01v8
Note: no compatibility mode selected
"""


def test_read_figures_takes_each_name_value_line():
    assert meas.read_figures(BENCH_OUTPUT, "log") == {"code": 8.0, "centre_error_pct": 0.3335}


def test_read_figures_rejects_a_value_that_is_no_number():
    with pytest.raises(MeasurementError, match="unreadable figure line"):
        meas.read_figures("gain = 1.5\nbest = nan-ish\n", "log")


def test_read_trim_centres_takes_each_code():
    assert meas.read_trim_centres(BENCH_OUTPUT) == {7: 1.9312, 8: 2.0149}


# Supply rejection


def rc_response(f, corner_hz):
    return 1 / (1 + 1j * f / corner_hz)


def resonance(f, centre_hz, q, gain=1.0):
    s = 1j * f / centre_hz
    return gain * (s / q) / (s**2 + s / q + 1)


def test_gain_at_reads_an_rc_pole():
    f = np.logspace(3, 8, 201)
    h = rc_response(f, 1e5)
    assert meas.gain_db_at(f, h, 1e5) == pytest.approx(-3.0103, abs=0.01)
    assert meas.gain_db_at(f, h, 1e6) == pytest.approx(-20.043, abs=0.01)
    assert meas.gain_db_at(f, h, 1e3) == pytest.approx(0.0, abs=1e-3)
    assert meas.gain_db_at(f, 2 * h, 1e6) == pytest.approx(-20.043 + 6.0206, abs=0.01)


def test_gain_at_refuses_a_frequency_outside_the_sweep():
    f = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        meas.gain_db_at(f, rc_response(f, 1e4), 2e6)
    with pytest.raises(MeasurementError):
        meas.gain_db_at(f, np.zeros(f.size), 1e4)


@pytest.mark.parametrize("first", [True, False])
def test_largest_gain_picks_the_higher_peak_in_either_order(first):
    f = np.logspace(4, np.log10(2e7), 1201)
    low_gain, high_gain = (0.1, 0.02) if first else (0.02, 0.1)
    h = resonance(f, 3e5, 5, gain=low_gain) + resonance(f, 2e6, 3, gain=high_gain)
    frequency, gain_db = meas.largest_gain_db(f, h, 1e4, 2e7)
    assert frequency == pytest.approx(3e5 if first else 2e6, rel=0.01)
    assert gain_db == pytest.approx(-20.0, abs=0.05)


def test_largest_gain_keeps_to_its_span():
    f = np.logspace(4, np.log10(2e7), 601)
    h = rc_response(f, 1e5)
    frequency, gain_db = meas.largest_gain_db(f, h, 1e6, 2e7)
    assert frequency == pytest.approx(1e6, rel=0.02)
    assert gain_db == pytest.approx(-20.04, abs=0.1)
    with pytest.raises(MeasurementError):
        meas.largest_gain_db(f, h, 1e3, 1e6)
    with pytest.raises(MeasurementError):
        meas.largest_gain_db(f, h, 1e6, 1e5)


def write_responses(folder, f, signal, difference, bp):
    """wrdata files as the psrr bench writes them."""
    def columns(*vectors):
        rows = []
        for index, frequency in enumerate(f):
            row = []
            for vector in vectors:
                row += [frequency, vector[index].real, vector[index].imag]
            rows.append(" ".join(f"{value:.12e}" for value in row))
        return "\n".join(rows) + "\n"

    signal_path = write(folder / "signal.txt", columns(signal))
    supply_path = write(folder / "supply.txt", columns(difference, bp))
    return signal_path, supply_path


def test_supply_rejection_reads_at_the_band_pass_centre(tmp_path):
    print("checking the supply rejection figures on known responses")
    f = np.logspace(4, np.log10(2e7), 1601)
    signal = resonance(f, 2.05e6, 3)
    bp = resonance(f, 2.05e6, 3, gain=0.1)
    difference = bp - 0.05 * rc_response(f, 1e3)
    figures = meas.supply_rejection(*write_responses(tmp_path, f, signal, difference, bp), 1e5, 1e4, 2e7)
    assert figures["centre_hz"] == pytest.approx(2.05e6, rel=1e-3)
    assert figures["bp_vdd_centre_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["bp_vdd_worst_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["psrr_centre_db"] == pytest.approx(20 * math.log10(abs(0.1 - 0.05 * rc_response(2.05e6, 1e3))), abs=0.01)
    expected_low = 20 * math.log10(abs(resonance(1e5, 2.05e6, 3, 0.1) - 0.05 * rc_response(1e5, 1e3)))
    assert figures["psrr_low_db"] == pytest.approx(expected_low, abs=0.02)
    assert figures["psrr_worst_hz"] == pytest.approx(2.05e6, rel=0.01)


def test_supply_rejection_rejects_missing_garbled_and_unequal_files(tmp_path):
    f = np.logspace(4, np.log10(2e7), 401)
    signal_path, supply_path = write_responses(tmp_path, f, resonance(f, 2e6, 3), 0.1 * resonance(f, 2e6, 3), 0.1 * resonance(f, 2e6, 3))
    with pytest.raises(MeasurementError):
        meas.supply_rejection(tmp_path / "absent.txt", supply_path, 1e5, 1e4, 2e7)
    with pytest.raises(MeasurementError):
        meas.supply_rejection(signal_path, tmp_path / "absent.txt", 1e5, 1e4, 2e7)
    garbled = write(tmp_path / "garbled.txt", pathlib.Path(supply_path).read_text().replace("e+06", "e+0x", 1))
    with pytest.raises(MeasurementError):
        meas.supply_rejection(signal_path, garbled, 1e5, 1e4, 2e7)
    short = write(tmp_path / "short.txt", "".join(pathlib.Path(supply_path).read_text().splitlines(True)[:-1]))
    with pytest.raises(MeasurementError):
        meas.supply_rejection(signal_path, short, 1e5, 1e4, 2e7)
    with pytest.raises(MeasurementError):
        meas.supply_rejection(supply_path, signal_path, 1e5, 1e4, 2e7)
