"""Mimbiq measurements"""

from .ac import ac_peak, gain_db_at, largest_gain_db, notch_minimum, quality_factor
from .errors import MeasurementError
from .logs import FIGURE_LINE, TRIM_LINE, read_figures, read_trim_centres
from .loop import (
    START_PHASE_DEG,
    Crossing,
    gain_margin_db,
    loop_crossings,
    phase_margin_deg,
    read_tian_probe,
    tian_loop_gain,
    unity_gain_frequency,
)
from .operating import drift_pct, largest_step_pct, saturation_margin
from .ranking import best_code, largest_passing, worst
from .step import (
    biquad_response,
    damping_ratio,
    decay_ratio,
    lobes,
    overshoot_pct,
    settling_time,
    variation,
)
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
    "Crossing",
    "FIGURE_LINE",
    "MeasurementError",
    "START_PHASE_DEG",
    "TRIM_LINE",
    "ac_peak",
    "best_code",
    "biquad_response",
    "damping_ratio",
    "decay_ratio",
    "drift_pct",
    "envelope_amplitude",
    "envelope_ripple_pct",
    "envelope_settle_pct",
    "frequency",
    "gain_db_at",
    "gain_margin_db",
    "largest_passing",
    "largest_step_pct",
    "lobes",
    "loop_crossings",
    "notch_minimum",
    "overshoot_pct",
    "phase_lead_deg",
    "phase_margin_deg",
    "quality_factor",
    "read_figures",
    "read_tian_probe",
    "read_trim_centres",
    "read_wrdata",
    "read_wrdata_complex",
    "rising_crossings",
    "saturation_margin",
    "settling_time",
    "startup_time",
    "supply_rejection",
    "thd_pct",
    "tian_loop_gain",
    "unity_gain_frequency",
    "variation",
    "worst",
]
