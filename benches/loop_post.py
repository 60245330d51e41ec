"""Margins of each X loop at every crossing, and the worst"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mimbiq_meas import (  # noqa: E402
    MeasurementError,
    gain_margin_db,
    loop_crossings,
    phase_margin_deg,
    read_tian_probe,
    unity_gain_frequency,
    worst,
)


def report(name, frequency, gain):
    """Print every crossing of one loop, and return its worst phase and gain margins."""
    unity, phase = loop_crossings(frequency, gain)
    print(f"{name}_unity_crossings = {len(unity)}")
    for number, crossing in enumerate(unity, 1):
        print(f"{name}_pm{number}_mhz = {crossing.frequency / 1e6:.3f}")
        print(f"{name}_pm{number}_deg = {crossing.margin:.3f}")
    print(f"{name}_phase_crossings = {len(phase)}")
    for number, crossing in enumerate(phase, 1):
        print(f"{name}_gm{number}_mhz = {crossing.frequency / 1e6:.3f}")
        print(f"{name}_gm{number}_db = {crossing.margin:.3f}")

    # A loop whose phase never reaches -180 degrees inside the sweep stops the bench here,
    # because its gain margin is then unknown rather than large.
    phase_margin = phase_margin_deg(frequency, gain)
    gain_margin = gain_margin_db(frequency, gain)
    print(f"{name}_crossover_mhz = {unity_gain_frequency(frequency, gain) / 1e6:.3f}")
    print(f"{name}_phase_margin_deg = {phase_margin:.3f}")
    print(f"{name}_gain_margin_db = {gain_margin:.3f}")
    return phase_margin, gain_margin


def probe_margins(folder, probe, name=None):
    """Read one loop's Tian probe files, print its crossings under name, and return its margins."""
    frequency, gain = read_tian_probe(Path(folder) / f"probe_{probe}_v.txt", Path(folder) / f"probe_{probe}_i.txt")
    return report(name or probe, frequency, gain)


def main(names):
    if not names:
        raise MeasurementError("no loop named")
    folder = Path(os.environ["SIGNOFF_DIR"])
    phase_margins, gain_margins = {}, {}
    for name in names:
        phase_margins[name], gain_margins[name] = probe_margins(folder, name)
    print(f"phase_margin_deg = {worst(phase_margins, 'min')[1]:.3f}")
    print(f"gain_margin_db = {worst(gain_margins, 'min')[1]:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        print(f"loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
