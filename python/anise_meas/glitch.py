# ----------------------------------------------------------------------------
# glitch.py: largest PG over VSTORE in a window
# ----------------------------------------------------------------------------

import numpy as np

from .record import RecordError
from .thresholds import MIN_VSTORE, _arrays


def peak_ratio_pct(time, vstore, pg, t_from, t_to, min_vstore=MIN_VSTORE):
    """Largest 100 * PG / VSTORE over t_from <= t <= t_to where VSTORE >= min_vstore."""
    time, vstore, pg = _arrays(time, vstore, pg)
    inside = (time >= t_from) & (time <= t_to) & (vstore >= min_vstore)
    if not np.any(inside):
        raise RecordError(f"no sample with VSTORE >= {min_vstore} V between {t_from} and {t_to} s")
    return float(np.max(100.0 * pg[inside] / vstore[inside]))
