# ----------------------------------------------------------------------------
# __init__.py: ANISE measurement package
# ----------------------------------------------------------------------------

from .record import RecordError, read_record
from .thresholds import Edge, NoCrossing, RampResult, first_rise, pg_edges, ramp_thresholds
from .trim import predicted_rise, trim_code
from .runlog import OperatingPointError, check_log
from .harvest import HarvestResult, harvest_figures
from .glitch import peak_ratio_pct
from .wake import WakeError, false_rises, wake_time
from .mc import FigureStats, McSummary, summarise
from .settle import Settle, startup_settle

__all__ = [
    "Edge",
    "FigureStats",
    "HarvestResult",
    "McSummary",
    "NoCrossing",
    "OperatingPointError",
    "RampResult",
    "RecordError",
    "Settle",
    "WakeError",
    "check_log",
    "false_rises",
    "first_rise",
    "harvest_figures",
    "peak_ratio_pct",
    "pg_edges",
    "predicted_rise",
    "startup_settle",
    "ramp_thresholds",
    "read_record",
    "summarise",
    "trim_code",
    "wake_time",
]
