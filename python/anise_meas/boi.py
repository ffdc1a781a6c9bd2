# ----------------------------------------------------------------------------
# boi.py: brown-out interrupt level, release, lead and delay
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .record import RecordError
from .thresholds import MIN_VSTORE, PG_LOW, NoCrossing, _arrays, _crossing_time, pg_edges

# BOI follows PG through one gate and its 2 pF, so a sample counts as PG low
# only once this long has passed since PG fell through half of VSTORE.
SETTLE_AFTER_FALL = 2e-6


class BoiResult(NamedTuple):
    level: float
    release: float
    edges: int
    level_time: float
    release_time: float


def boi_thresholds(time, vstore, boi):
    """Release and warning level of BOI on an up-then-down ramp through both.

    BOI rises with PG, falls at the release on the way up and rises again at
    the warning level on the way down. The release is VSTORE at the first
    fall of BOI, the level VSTORE at its next rise.
    """
    edges = pg_edges(time, vstore, boi)
    falls = [edge for edge in edges if edge.kind == "fall"]
    if not falls:
        raise NoCrossing("BOI never falls on the ramp")
    release = falls[0]
    rises = [edge for edge in edges if edge.kind == "rise" and edge.time > release.time]
    if not rises:
        raise NoCrossing("BOI never rises again after its release")
    return BoiResult(rises[0].vstore, release.vstore, len(edges), rises[0].time, release.time)


def first_edge(time, vstore, signal, kind, t_from):
    """First edge of a VSTORE-referred output of one kind after t_from."""
    for edge in pg_edges(time, vstore, signal):
        if edge.kind == kind and edge.time >= t_from:
            return edge
    raise NoCrossing(f"no {kind} after {t_from} s")


def lead_mv(time, vstore, pg, boi, t_from):
    """VSTORE at BOI's first rise after t_from minus VSTORE at PG's first fall."""
    warning = first_edge(time, vstore, boi, "rise", t_from)
    cutoff = first_edge(time, vstore, pg, "fall", t_from)
    if cutoff.time < warning.time:
        raise NoCrossing("PG fell before BOI rose")
    return 1e3 * (warning.vstore - cutoff.vstore)


def input_crossing(time, plus, minus, t_from, offset=0.0):
    """Time where plus first falls below minus + offset after t_from."""
    time, plus, minus = _arrays(time, plus, minus)
    offset = plus - minus - offset
    start = int(np.searchsorted(time, t_from))
    below = np.flatnonzero(offset[start:] < 0.0)
    if start >= len(time) or offset[start] < 0.0:
        raise NoCrossing(f"the inputs are not in order at {t_from} s")
    if below.size == 0:
        raise NoCrossing(f"the inputs never cross after {t_from} s")
    return _crossing_time(time, -offset, start, start + int(below[0]), True)


def input_at(time, plus, minus, when):
    """plus - minus at time when."""
    time, plus, minus = _arrays(time, plus, minus)
    if not time[0] <= when <= time[-1]:
        raise NoCrossing(f"{when} s lies outside the record")
    return float(np.interp(when, time, plus - minus))


def delay_us(time, vstore, tap, vref, boi, t_from, trip=0.0):
    """Tap falling through VREF + trip to BOI at half VSTORE, after t_from.

    trip is the input difference at which the comparator switches on a slow
    ramp, so its offset is not counted as delay.
    """
    crossing = input_crossing(time, tap, vref, t_from, trip)
    warning = first_edge(time, vstore, boi, "rise", t_from)
    if warning.time < crossing:
        raise NoCrossing("BOI rose before its tap crossed VREF")
    return 1e6 * (warning.time - crossing)


def peak_while_pg_low_pct(time, vstore, pg, boi, t_from, t_to, settle=SETTLE_AFTER_FALL):
    """Largest 100 * BOI / VSTORE where PG is low, from settle after each PG fall."""
    time, vstore, pg, boi = _arrays(time, vstore, pg, boi)
    low = (time >= t_from) & (time <= t_to) & (vstore >= MIN_VSTORE) & (pg < PG_LOW * vstore)
    for edge in pg_edges(time, vstore, pg):
        if edge.kind == "fall":
            low &= ~((time >= edge.time) & (time < edge.time + settle))
    if not np.any(low):
        raise RecordError(f"PG is never low between {t_from} and {t_to} s")
    return float(np.max(100.0 * boi[low] / vstore[low]))


def rises(time, vstore, boi, t_from, t_to):
    """Rising edges of BOI between t_from and t_to."""
    return sum(1 for edge in pg_edges(time, vstore, boi)
               if edge.kind == "rise" and t_from <= edge.time <= t_to)


def kick_mv(time, signal, when, before=5e-6, after=50e-6):
    """Largest excursion of a signal around an edge at when, from its level before."""
    time, signal = _arrays(time, signal)
    settled = (time >= when - 2 * before) & (time < when - before)
    around = (time >= when - before) & (time <= when + after)
    if not np.any(settled) or not np.any(around):
        raise RecordError(f"the record does not cover {when - 2 * before} to {when + after} s")
    return 1e3 * float(np.max(np.abs(signal[around] - np.mean(signal[settled]))))
