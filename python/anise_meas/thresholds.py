# ----------------------------------------------------------------------------
# thresholds.py: PG edges and ramp thresholds
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

# ----------------------------------------------------------------------------
# PG levels as fractions of VSTORE
# ----------------------------------------------------------------------------

PG_HIGH     = 0.6
PG_LOW      = 0.4
PG_CROSSING = 0.5
MIN_VSTORE  = 0.01


class NoCrossing(ValueError):
    """PG never made the edge that a measurement needs."""


class Edge(NamedTuple):
    kind: str
    time: float
    vstore: float


class RampResult(NamedTuple):
    vth_rise: float
    vth_fall: float
    edges: int


def _arrays(*signals):
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    length = len(arrays[0])
    if any(array.ndim != 1 or len(array) != length for array in arrays):
        raise ValueError("signals must be 1-D arrays of one length")
    return arrays


def _crossing_time(time, offset, start, stop, rising):
    """Time where offset last crosses zero in the given direction before sample stop."""
    if rising:
        before = np.nonzero(offset[start:stop] <= 0.0)[0]
    else:
        before = np.nonzero(offset[start:stop] >= 0.0)[0]
    if before.size == 0:
        return time[stop]
    index = start + before[-1]
    span = offset[index + 1] - offset[index]
    if span == 0.0:
        return time[index + 1]
    fraction = -offset[index] / span
    return time[index] + fraction * (time[index + 1] - time[index])


def pg_edges(time, vstore, pg, min_vstore=MIN_VSTORE):
    """Digitise PG against VSTORE with hysteresis and list its edges."""
    time, vstore, pg = _arrays(time, vstore, pg)

    # hysteresis levels, starting low
    valid = vstore >= min_vstore
    high = valid & (pg > PG_HIGH * vstore)
    low = valid & (pg < PG_LOW * vstore)
    decided = np.nonzero(high | low)[0]
    states = high[decided]
    previous = np.concatenate(([False], states[:-1]))
    changes = decided[states != previous]

    # edge times at PG = VSTORE / 2
    offset = pg - PG_CROSSING * vstore
    edges = []
    last = 0
    for index in changes:
        rising = bool(high[index])
        when = _crossing_time(time, offset, last, index, rising)
        edges.append(Edge("rise" if rising else "fall", float(when), float(np.interp(when, time, vstore))))
        last = index
    return edges


def ramp_thresholds(time, vstore, pg):
    """Rising and falling thresholds of an up-then-down VSTORE ramp."""
    edges = pg_edges(time, vstore, pg)
    rises = [edge for edge in edges if edge.kind == "rise"]
    if not rises:
        raise NoCrossing("PG never rises on the ramp")
    rise = rises[0]
    falls = [edge for edge in edges if edge.kind == "fall" and edge.time > rise.time]
    if not falls:
        raise NoCrossing("PG never falls after rising on the ramp")
    return RampResult(rise.vstore, falls[0].vstore, len(edges))


def first_rise(time, vstore, pg):
    """VSTORE at the first PG rise."""
    for edge in pg_edges(time, vstore, pg):
        if edge.kind == "rise":
            return edge.vstore
    raise NoCrossing("PG never rises")


def pg_state(time, vstore, pg, t_from, t_to):
    """State of PG over a window: "high" or "low", held at every sample."""
    time, vstore, pg = _arrays(time, vstore, pg)
    inside = (time >= t_from) & (time <= t_to)
    if not np.any(inside):
        raise NoCrossing(f"no sample between {t_from} and {t_to} s")
    ratio = pg[inside] / np.maximum(vstore[inside], MIN_VSTORE)
    if np.all(ratio > PG_HIGH):
        return "high"
    if np.all(ratio < PG_LOW):
        return "low"
    raise NoCrossing(f"PG is not held in one state between {t_from} and {t_to} s")


def ramp_pair(time, vstore, pg, split):
    """Thresholds of two up-then-down ramps, before and after time split."""
    time, vstore, pg = _arrays(time, vstore, pg)
    first = time < split
    if not np.any(first) or np.all(first):
        raise NoCrossing(f"the record does not run on both sides of {split} s")
    return (
        ramp_thresholds(time[first], vstore[first], pg[first]),
        ramp_thresholds(time[~first], vstore[~first], pg[~first]),
    )
