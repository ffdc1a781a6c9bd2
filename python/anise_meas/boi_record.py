# ----------------------------------------------------------------------------
# boi_record.py: BOI against PG in a recorded run
# ----------------------------------------------------------------------------

import numpy as np

from .record import RecordError
from .thresholds import MIN_VSTORE, _arrays, pg_edges

# BOI edges count as PG's own within this time of them
FOLLOW_TIME = 5e-6


def _finite_record(time, vstore, pg, boi):
    signals = _arrays(time, vstore, pg, boi)
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise RecordError("the record is not finite")
    if len(signals[0]) < 2:
        raise RecordError("the record has fewer than two points")
    return signals


def boi_cycles(time, vstore, pg, boi, follow=FOLLOW_TIME):
    """PG cycles in which BOI rose with PG's rise and fell with PG's fall.

    A cycle counts only when BOI has exactly those two edges from PG's rise
    to PG's fall, each within follow of PG's own. Returns the count of such
    cycles and the count of BOI's edges over the whole record.
    """
    time, vstore, pg, boi = _finite_record(time, vstore, pg, boi)
    pg_list = pg_edges(time, vstore, pg)
    boi_list = pg_edges(time, vstore, boi)

    cycles = 0
    for rise, fall in zip(pg_list, pg_list[1:]):
        if rise.kind != "rise" or fall.kind != "fall":
            continue
        inside = [edge for edge in boi_list
                  if rise.time - follow <= edge.time <= fall.time + follow]
        if len(inside) != 2:
            continue
        up, down = inside
        if (up.kind == "rise" and abs(up.time - rise.time) <= follow
                and down.kind == "fall" and abs(down.time - fall.time) <= follow):
            cycles += 1
    return cycles, len(boi_list)


def boi_over_pg_pct(time, vstore, pg, boi):
    """Largest 100 * (BOI - PG) / VSTORE where VSTORE is at least MIN_VSTORE.

    BOI is PG gated by the warning, so it never exceeds PG by more than the
    mismatch of their edges.
    """
    time, vstore, pg, boi = _finite_record(time, vstore, pg, boi)
    valid = vstore >= MIN_VSTORE
    if not np.any(valid):
        raise RecordError(f"VSTORE never reaches {MIN_VSTORE} V in the record")
    return float(np.max(100.0 * (boi[valid] - pg[valid]) / vstore[valid]))
