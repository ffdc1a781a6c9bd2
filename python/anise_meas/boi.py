# ----------------------------------------------------------------------------
# boi.py: brown-out interrupt level, release, lead and delay
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .thresholds import NoCrossing, _arrays, _crossing_time, pg_edges


class BoiResult(NamedTuple):
    level: float
    release: float
    edges: int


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
    return BoiResult(rises[0].vstore, release.vstore, len(edges))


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


def input_crossing(time, plus, minus, t_from):
    """Time where plus first falls below minus after t_from."""
    time, plus, minus = _arrays(time, plus, minus)
    offset = plus - minus
    start = int(np.searchsorted(time, t_from))
    below = np.flatnonzero(offset[start:] < 0.0)
    if start >= len(time) or offset[start] < 0.0:
        raise NoCrossing(f"the inputs are not in order at {t_from} s")
    if below.size == 0:
        raise NoCrossing(f"the inputs never cross after {t_from} s")
    return _crossing_time(time, -offset, start, start + int(below[0]), True)


def delay_us(time, vstore, tap, vref, boi, t_from):
    """Tap falling through VREF to BOI at half VSTORE, after t_from."""
    crossing = input_crossing(time, tap, vref, t_from)
    warning = first_edge(time, vstore, boi, "rise", t_from)
    if warning.time < crossing:
        raise NoCrossing("BOI rose before its tap crossed VREF")
    return 1e6 * (warning.time - crossing)
