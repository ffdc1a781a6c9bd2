# ----------------------------------------------------------------------------
# __init__.py: ANISE measurement package
# ----------------------------------------------------------------------------

from .record import RecordError, read_printed, read_record
from .rails import RAIL_MARGIN, RailError, check_level, check_rails, check_sweep, read_checked
from .supply import excess_charge, quiescent_figures, window_mean
from .thresholds import (
    Edge, NoCrossing, RampResult, first_rise, pg_edges, pg_state, ramp_pair, ramp_thresholds,
)
from .trim import predicted_rise, trim_code
from .runlog import OperatingPointError, check_log
from .harvest import HarvestResult, harvest_figures
from .glitch import peak_ratio_pct
from .wake import WakeError, enable_time, false_rises, ready_time, wake_charge, wake_time
from .mc import FigureStats, McSummary, summarise
from .model import (
    ModelError, loop_parameters, model_card, static_thresholds, static_warning, tau_for_lag,
    tau_for_warning_lag, trimmed_rise, trimmed_warning, warning_loop,
)
from .boi_record import boi_cycles, boi_over_pg_pct
from .settle import Settle, startup_settle

__all__ = [
    "RAIL_MARGIN",
    "Edge",
    "FigureStats",
    "HarvestResult",
    "McSummary",
    "ModelError",
    "NoCrossing",
    "OperatingPointError",
    "RampResult",
    "RailError",
    "RecordError",
    "Settle",
    "WakeError",
    "boi_cycles",
    "boi_over_pg_pct",
    "check_level",
    "check_log",
    "check_rails",
    "check_sweep",
    "enable_time",
    "excess_charge",
    "false_rises",
    "first_rise",
    "harvest_figures",
    "loop_parameters",
    "model_card",
    "peak_ratio_pct",
    "pg_edges",
    "pg_state",
    "predicted_rise",
    "startup_settle",
    "static_thresholds",
    "static_warning",
    "tau_for_lag",
    "tau_for_warning_lag",
    "quiescent_figures",
    "ramp_pair",
    "ramp_thresholds",
    "read_checked",
    "read_printed",
    "read_record",
    "ready_time",
    "summarise",
    "trim_code",
    "trimmed_rise",
    "trimmed_warning",
    "wake_charge",
    "wake_time",
    "warning_loop",
    "window_mean",
]
