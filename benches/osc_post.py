"""Test-mode figures from the oscillation record"""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mimbiq_meas import (  # noqa: E402
    MeasurementError,
    envelope_amplitude,
    envelope_ripple_pct,
    envelope_settle_pct,
    frequency,
    phase_lead_deg,
    read_wrdata,
    rising_crossings,
)

ENABLE_S = 1e-6 + 0.5e-9
SETTLE_PERIODS = 16
COUNT_PERIODS = 16
FINAL_SPAN = 3e-6


def centre_hz(log_text):
    """Band-pass centre that the deck printed before the transient."""
    values = re.findall(r"^bp_centre_mhz\s*=\s*(\S+)", log_text, re.M)
    if len(values) != 1:
        raise MeasurementError("the run log holds no single bp_centre_mhz")
    return float(values[0]) * 1e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "osc_wave.txt", ["bp", "lp", "osc_out", "vcm"])
    time = wave["x"]
    reference = centre_hz((folder / "run.log").read_text())

    # The enable edge itself can toggle the comparator once, so start-up is
    # taken at the first full-swing cycle whose period matches the oscillation.
    rough = frequency(time, wave["bp"], start=time[-1] - 8 / reference, stop=time[-1])
    edges = rising_crossings(time, wave["osc_out"], 0.9 * vdd, start=ENABLE_S)
    cycles = [
        first
        for first, second in zip(edges[:-1], edges[1:])
        if abs((second - first) * rough - 1) < 0.1 and numpy.min(wave["osc_out"][(time > first) & (time < second)]) < 0.1 * vdd
    ]
    if not cycles:
        raise MeasurementError("the comparator never made a full-swing cycle at the oscillation period")
    startup = cycles[0] - ENABLE_S
    print(f"startup_us = {1e6 * startup:.4f}")

    # count over the window a period counter would use
    start = ENABLE_S + startup + SETTLE_PERIODS / rough
    stop = start + COUNT_PERIODS / rough
    oscillation = frequency(time, wave["bp"], start=start, stop=stop)
    print(f"osc_mhz = {oscillation / 1e6:.5f}")
    print(f"error_pct = {100 * abs(oscillation - reference) / reference:.4f}")
    print(f"quadrature_deg = {phase_lead_deg(time, wave['bp'], wave['lp'], oscillation, start=start, stop=stop):.3f}")
    print(f"amplitude_mv = {1000 * envelope_amplitude(time, wave['bp'], start, stop):.3f}")
    print(f"envelope_ripple_pct = {envelope_ripple_pct(time, wave['bp'], start, stop):.3f}")
    settle = envelope_settle_pct(time, wave["bp"], start, oscillation, FINAL_SPAN)
    print(f"envelope_settle_pct = {settle:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"osc measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
