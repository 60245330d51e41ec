"""Supply rejection figures"""

import numpy as np

from .ac import ac_peak, gain_db_at, largest_gain_db
from .errors import MeasurementError
from .wrdata import read_wrdata_complex


def supply_rejection(signal_path, supply_path, low_hz, start_hz, stop_hz):
    """Rejection figures from two wrdata files of one sweep.

    signal_path holds bp/vin, supply_path holds (bp - vcm)/vdd and bp/vdd. The centre is the
    peak of |bp/vin|, and the rejection is read there, at low_hz and at its worst from start_hz to stop_hz.
    """
    signal = read_wrdata_complex(signal_path, ["bp"])
    supply = read_wrdata_complex(supply_path, ["difference", "bp"])
    if not np.array_equal(signal["x"], supply["x"]):
        raise MeasurementError(f"{signal_path} and {supply_path} hold different sweeps")
    f = signal["x"]
    centre, _ = ac_peak(f, np.abs(signal["bp"]))
    worst_hz, worst_db = largest_gain_db(f, supply["difference"], start_hz, stop_hz)
    bp_worst_hz, bp_worst_db = largest_gain_db(f, supply["bp"], start_hz, stop_hz)
    return {
        "centre_hz": centre,
        "psrr_centre_db": gain_db_at(f, supply["difference"], centre),
        "psrr_low_db": gain_db_at(f, supply["difference"], low_hz),
        "psrr_worst_db": worst_db,
        "psrr_worst_hz": worst_hz,
        "bp_vdd_centre_db": gain_db_at(f, supply["bp"], centre),
        "bp_vdd_worst_db": bp_worst_db,
        "bp_vdd_worst_hz": bp_worst_hz,
    }
