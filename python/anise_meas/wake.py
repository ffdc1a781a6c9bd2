# ----------------------------------------------------------------------------
# wake.py: wake-up time and false PG edges after enable
# ----------------------------------------------------------------------------

import numpy as np

from .thresholds import PG_CROSSING, NoCrossing, _arrays, pg_edges


class WakeError(ValueError):
    """PG does not end in its valid state."""


def _enable_time(time, en, vstore, t_from, t_to):
    offset = en - PG_CROSSING * vstore
    above = offset >= 0.0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    for index in starts:
        span = offset[index + 1] - offset[index]
        when = time[index] - offset[index] * (time[index + 1] - time[index]) / span
        if t_from < when <= t_to:
            return float(when)
    raise NoCrossing(f"EN does not rise between {t_from} and {t_to} s")


def _state_at(edges, when):
    high = False
    for edge in edges:
        if edge.time > when:
            break
        high = edge.kind == "rise"
    return high


def wake_time(time, en, pg, vstore, t_from, t_to, valid_high):
    """Time from EN at 50 % to PG settling in its valid state for good, in seconds."""
    time, en, pg, vstore = _arrays(time, en, pg, vstore)
    start = _enable_time(time, en, vstore, t_from, t_to)

    # PG state over the whole record, so a PG already high at EN counts
    edges = pg_edges(time, vstore, pg)
    inside = [edge for edge in edges if start <= edge.time <= t_to]
    if _state_at(edges, t_to) != valid_high:
        state = "high" if valid_high else "low"
        raise WakeError(f"PG is not {state} at {t_to} s")

    # last edge into the valid state
    kind = "rise" if valid_high else "fall"
    settling = [edge for edge in inside if edge.kind == kind]
    if not settling:
        return 0.0
    return settling[-1].time - start


def false_rises(time, vstore, pg, t_from, t_to):
    """Number of PG rises between t_from and t_to."""
    edges = pg_edges(time, vstore, pg)
    return sum(1 for edge in edges if edge.kind == "rise" and t_from <= edge.time <= t_to)
