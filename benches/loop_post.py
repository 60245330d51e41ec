"""Phase margin of each broken loop, and the worst"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mimbiq_meas import (  # noqa: E402
    MeasurementError,
    phase_margin_deg,
    read_wrdata_complex,
    unity_gain_frequency,
    worst,
)


def main(names):
    folder = Path(os.environ["SIGNOFF_DIR"])
    margins = {}
    for name in names:
        data = read_wrdata_complex(folder / f"loop_{name}.txt", ["loop_gain"])
        margins[name] = phase_margin_deg(data["x"], data["loop_gain"])
        crossover = unity_gain_frequency(data["x"], data["loop_gain"])
        print(f"{name}_crossover_mhz = {crossover / 1e6:.3f}")
        print(f"{name}_phase_margin_deg = {margins[name]:.3f}")
    _, value = worst(margins, "min")
    print(f"phase_margin_deg = {value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        print(f"loop measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
