"""Mimbiq measurements"""

from .ac import ac_peak, gain_db_at, largest_gain_db, phase_margin_deg, quality_factor, unity_gain_frequency
from .errors import MeasurementError
from .logs import FIGURE_LINE, TRIM_LINE, read_figures, read_trim_centres
from .operating import drift_pct, largest_step_pct, saturation_margin
from .ranking import best_code, worst
from .supply import supply_rejection
from .timedomain import (
    envelope_amplitude,
    envelope_ripple_pct,
    envelope_settle_pct,
    frequency,
    phase_lead_deg,
    rising_crossings,
    startup_time,
    thd_pct,
)
from .wrdata import read_wrdata, read_wrdata_complex

__all__ = [
    "FIGURE_LINE",
    "MeasurementError",
    "TRIM_LINE",
    "ac_peak",
    "best_code",
    "drift_pct",
    "envelope_amplitude",
    "envelope_ripple_pct",
    "envelope_settle_pct",
    "frequency",
    "gain_db_at",
    "largest_gain_db",
    "largest_step_pct",
    "phase_lead_deg",
    "phase_margin_deg",
    "quality_factor",
    "read_figures",
    "read_trim_centres",
    "read_wrdata",
    "read_wrdata_complex",
    "rising_crossings",
    "saturation_margin",
    "startup_time",
    "supply_rejection",
    "thd_pct",
    "unity_gain_frequency",
    "worst",
]
