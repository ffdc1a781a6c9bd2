# ----------------------------------------------------------------------------
# test_boi_record.py: BOI against PG in a record
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from anise_meas.boi_record import boi_cycles, boi_over_pg_pct
from anise_meas.record import RecordError
from synthetic import comparator, piecewise

STEP = 1e-6
V_RISE = 1.31
V_FALL = 1.245


def swings(cycles):
    """Charge to 1.33 V, then swing between 1.22 and 1.33 V at 0.275 V/ms."""
    points = [(0.0, 0.0), (4.4e-3, 1.33)]
    for _ in range(cycles - 1):
        points += [(points[-1][0] + 0.4e-3, 1.22), (points[-1][0] + 0.8e-3, 1.33)]
    points.append((points[-1][0] + 0.4e-3, 1.22))
    points.append((points[-1][0] + 1e-3, 0.5))
    return piecewise(points, STEP)


def shifted(signal, samples):
    """signal delayed by a number of samples, low before it starts."""
    return np.concatenate((np.zeros(samples), signal[:-samples]))


# ----------------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [1, 3])
def test_boi_following_pg(cycles):
    time, vstore = swings(cycles)
    pg = comparator(vstore, V_RISE, V_FALL)
    assert boi_cycles(time, vstore, pg, pg.copy()) == (cycles, 2 * cycles)


def test_late_boi_does_not_count():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)
    assert boi_cycles(time, vstore, pg, shifted(pg, 3)) == (3, 6)
    assert boi_cycles(time, vstore, pg, shifted(pg, 20)) == (0, 6)


def test_boi_edge_inside_a_cycle():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)

    # BOI released above 1.32 V in the second cycle only
    boi = pg.copy()
    second = (time > 5.0e-3) & (time < 5.6e-3) & (vstore > 1.32)
    boi[second] = 0.0
    cycles, edges = boi_cycles(time, vstore, pg, boi)
    assert cycles == 2
    assert edges == 8


def test_boi_inverted_does_not_count():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)
    boi = np.where(pg > 0.0, 0.0, vstore)
    assert boi_cycles(time, vstore, pg, boi)[0] == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_record_fails(bad):
    time, vstore = swings(2)
    pg = comparator(vstore, V_RISE, V_FALL)
    boi = pg.copy()
    boi[100] = bad
    with pytest.raises(RecordError):
        boi_cycles(time, vstore, pg, boi)
    with pytest.raises(RecordError):
        boi_over_pg_pct(time, vstore, pg, boi)


def test_short_record_fails():
    time, vstore = swings(2)
    pg = comparator(vstore, V_RISE, V_FALL)
    with pytest.raises(ValueError):
        boi_cycles(time, vstore, pg, pg[:-1])


# ----------------------------------------------------------------------------
# BOI above PG
# ----------------------------------------------------------------------------

def test_boi_low_with_pg():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)
    assert boi_over_pg_pct(time, vstore, pg, pg.copy()) == pytest.approx(0.0)
    assert boi_over_pg_pct(time, vstore, pg, np.zeros_like(pg)) == pytest.approx(0.0)


def test_boi_high_alone():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)

    # BOI at 0.5 and at 0.25 of VSTORE in two gaps of PG: the worst is 50 %
    boi = pg.copy()
    gaps = np.flatnonzero((pg == 0.0) & (time > 4.4e-3))
    boi[gaps[10]] = 0.25 * vstore[gaps[10]]
    boi[gaps[-10]] = 0.5 * vstore[gaps[-10]]
    assert boi_over_pg_pct(time, vstore, pg, boi) == pytest.approx(50.0)
    boi[gaps[10]] = 0.5 * vstore[gaps[10]]
    boi[gaps[-10]] = 0.25 * vstore[gaps[-10]]
    assert boi_over_pg_pct(time, vstore, pg, boi) == pytest.approx(50.0)


def test_boi_above_pg_on_its_edge():
    time, vstore = swings(3)
    pg = comparator(vstore, V_RISE, V_FALL)
    assert boi_over_pg_pct(time, vstore, pg, shifted(pg, 20)) == pytest.approx(100.0, abs=1.0)


def test_store_never_up_fails():
    time = np.linspace(0.0, 1e-3, 101)
    vstore = np.full_like(time, 0.005)
    with pytest.raises(RecordError):
        boi_over_pg_pct(time, vstore, vstore, np.zeros_like(time))
