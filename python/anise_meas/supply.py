# ----------------------------------------------------------------------------
# supply.py: supply current averages and charge
# ----------------------------------------------------------------------------

import numpy as np

from .record import RecordError
from .thresholds import _arrays


def _integral(time, signal, t_from, t_to):
    """Trapezoidal integral of a sampled signal from t_from to t_to."""
    time, signal = _arrays(time, signal)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise RecordError("supply record is not finite")
    if not t_from < t_to:
        raise RecordError(f"empty window {t_from} .. {t_to} s")
    if t_from < time[0] or t_to > time[-1]:
        raise RecordError(f"window {t_from} .. {t_to} s is outside the record {time[0]} .. {time[-1]} s")
    inside = (time > t_from) & (time < t_to)
    points = np.concatenate(([t_from], time[inside], [t_to]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def window_mean(time, signal, t_from, t_to):
    """Time average of a sampled signal over t_from .. t_to."""
    return _integral(time, signal, t_from, t_to) / (t_to - t_from)


def excess_charge(time, current, t_from, t_to, settled):
    """Charge of current above its settled value from t_from to t_to."""
    return _integral(time, current, t_from, t_to) - settled * (t_to - t_from)


def quiescent_figures(runs):
    """Idle-current figures from runs given as (code, PG state, current in nA).

    Each current is named by the PG state measured in its run and by its
    code, and iq_na is the largest of them.
    """
    figures = {}
    for code, state, current in runs:
        if state not in ("low", "high"):
            raise RecordError(f"code {code}: PG state {state!r} is neither low nor high")
        if not np.isfinite(current):
            raise RecordError(f"code {code}: current {current} is not finite")
        name = f"iq_pg_{state}_code{code}_na"
        if name in figures:
            raise RecordError(f"two runs give {name}")
        figures[name] = float(current)
    if not figures:
        raise RecordError("no idle-current run")
    figures["iq_na"] = max(figures.values())
    return figures
