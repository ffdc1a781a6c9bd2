# ----------------------------------------------------------------------------
# settle.py: start-up time of the reference and its ready flag
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .thresholds import NoCrossing, _arrays

# VSTORE counts as final at 99.9 % of its last value
SUPPLY_FINAL = 0.999


class Settle(NamedTuple):
    settle: float
    rdy_after_vref: float
    vref_final: float
    kick_after_rdy: float


def _last_exit(time, inside):
    """Time of the last sample outside the band, or the first time if never outside."""
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(time[0])
    index = outside[-1]
    if index + 1 >= len(time):
        raise NoCrossing("the signal ends outside its band")
    return float(time[index + 1])


def _settled_before(time, inside, t_rdy):
    """Time VREF last entered its band before RDY, or first entered it after RDY."""
    before = time < t_rdy
    if inside[before][-1] if np.any(before) else False:
        return _last_exit(time[before], inside[before])
    later = np.nonzero(inside & ~before)[0]
    if later.size == 0:
        raise NoCrossing("VREF never enters its band")
    return float(time[later[0]])


def startup_settle(time, vstore, rdy, vref, band=0.01):
    """Time from VSTORE final to RDY high and VREF within band for good.

    RDY's lead is taken over the VREF settling that the comparator decides
    on, before RDY rises; what moves VREF after RDY (the comparator's own
    edges) is returned as the largest deviation, a fraction of its final
    value.
    """
    time, vstore, rdy, vref = _arrays(time, vstore, rdy, vref)
    if len(time) < 2 or not np.all(np.isfinite(np.concatenate([vstore, rdy, vref]))):
        raise ValueError("start-up record is short or not finite")

    final = np.nonzero(vstore >= SUPPLY_FINAL * vstore[-1])[0]
    t_final = float(time[final[0]])

    high = rdy > 0.5 * vstore
    if not high[-1]:
        raise NoCrossing("RDY is not high at the end of the record")
    t_rdy = _last_exit(time, high)

    vref_final = float(vref[-1])
    if vref_final <= 0.0:
        raise ValueError("VREF does not settle to a positive value")
    inside = np.abs(vref - vref_final) <= band * vref_final
    t_vref = _last_exit(time, inside)
    t_lead = _settled_before(time, inside, t_rdy)
    after = time >= t_rdy
    kick = float(np.max(np.abs(vref[after] - vref_final)) / vref_final)

    settle = max(t_rdy, t_vref) - t_final
    return Settle(max(settle, 0.0), t_rdy - t_lead, vref_final, kick)
