# ----------------------------------------------------------------------------
# wake.py: wake-up time and false PG edges after enable
# ----------------------------------------------------------------------------

import numpy as np

from .supply import excess_charge, window_mean
from .thresholds import PG_CROSSING, NoCrossing, _arrays, pg_edges


class WakeError(ValueError):
    """PG does not end in its valid state."""


def enable_time(time, en, vstore, t_from, t_to):
    """Time of the first EN rise through 50 % of VSTORE between t_from and t_to."""
    time, en, vstore = _arrays(time, en, vstore)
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
    start = enable_time(time, en, vstore, t_from, t_to)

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


def ready_time(time, vstore, rdy, t_from, t_to):
    """Time of RDY's last rise between t_from and t_to; RDY must end high."""
    edges = [edge for edge in pg_edges(time, vstore, rdy) if edge.time <= t_to]
    if not edges or edges[-1].kind != "rise":
        raise WakeError(f"RDY is not high at {t_to} s")
    if edges[-1].time < t_from:
        raise WakeError(f"RDY was already high before {t_from} s")
    return edges[-1].time


def wake_charge(time, current, t_enable, t_valid, settled_from, settled_to):
    """Supply charge above the settled current from enable to a valid PG.

    The settled current is the mean over settled_from .. settled_to, which
    must start after PG is valid. Returns the charge and the settled current.
    """
    if not t_enable <= t_valid <= settled_from:
        raise WakeError(
            f"PG valid at {t_valid} s lies outside enable {t_enable} s .. settling {settled_from} s"
        )
    settled = window_mean(time, current, settled_from, settled_to)
    return excess_charge(time, current, t_enable, t_valid, settled), settled
