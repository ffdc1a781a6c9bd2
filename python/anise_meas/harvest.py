# ----------------------------------------------------------------------------
# harvest.py: PG cycle figures of a harvest record
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .record import RecordError
from .thresholds import MIN_VSTORE, Edge, _arrays, pg_edges


class HarvestResult(NamedTuple):
    cycles_ok: int
    pg_peak_below_cutoff_pct: float
    rises: tuple[Edge, ...]
    falls: tuple[Edge, ...]
    bad_edges: tuple[Edge, ...]


def _inside(edge, window):
    low, high = window
    return low <= edge.vstore <= high


def harvest_figures(
    time,
    vstore,
    pg,
    rise_window=(1.27, 1.35),
    fall_window=(1.20, 1.30),
    cutoff=1.20,
    limit_pct=10.0,
    need_rise_after=None,
):
    """Count correct PG cycles in a harvest record.

    Any edge outside its window, a PG above limit_pct of VSTORE below the
    cut-off, or a missing rise after need_rise_after makes the whole record
    count zero cycles.
    """
    time, vstore, pg = _arrays(time, vstore, pg)

    # PG below the cut-off
    below = (vstore >= MIN_VSTORE) & (vstore < cutoff)
    if not np.any(below):
        raise RecordError(f"harvest record never has VSTORE between {MIN_VSTORE} and {cutoff} V")
    peak = float(np.max(100.0 * pg[below] / vstore[below]))

    # edges and their windows
    edges = pg_edges(time, vstore, pg)
    rises = tuple(edge for edge in edges if edge.kind == "rise")
    falls = tuple(edge for edge in edges if edge.kind == "fall")
    bad = tuple(
        edge for edge in edges
        if not _inside(edge, rise_window if edge.kind == "rise" else fall_window)
    )

    # complete cycles, a rise then a fall
    cycles = sum(
        1 for first, second in zip(edges, edges[1:])
        if first.kind == "rise" and second.kind == "fall"
    )

    # whole-record failures
    rearmed = need_rise_after is None or any(edge.time > need_rise_after for edge in rises)
    if bad or peak > limit_pct or not rearmed:
        cycles = 0
    return HarvestResult(cycles, peak, rises, falls, bad)
