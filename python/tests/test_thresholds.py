# ----------------------------------------------------------------------------
# test_thresholds.py: PG edges and ramp thresholds
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import NoCrossing, first_rise, pg_edges, pg_state, ramp_pair, ramp_thresholds
from synthetic import comparator, piecewise

# 0.9 to 1.5 to 0.9 V at 0.1 V/ms
RAMP = [(0.0, 0.9), (6e-3, 1.5), (12e-3, 0.9)]
STEP = 1e-6


def test_up_down_ramp():
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.31, 1.245)
    result = ramp_thresholds(time, vstore, pg)
    assert result.vth_rise == pytest.approx(1.31, abs=2e-4)
    assert result.vth_fall == pytest.approx(1.245, abs=2e-4)
    assert result.edges == 2


def test_edge_kinds_and_times():
    time, vstore = piecewise(RAMP, STEP)
    edges = pg_edges(time, vstore, comparator(vstore, 1.31, 1.245))
    assert [edge.kind for edge in edges] == ["rise", "fall"]
    assert edges[0].time == pytest.approx((1.31 - 0.9) / 100.0, abs=3e-6)
    assert edges[1].time == pytest.approx(6e-3 + (1.5 - 1.245) / 100.0, abs=3e-6)


def test_edge_time_interpolated():
    time = np.linspace(0.0, 3.0, 31)
    vstore = np.full_like(time, 1.5)
    pg = np.interp(time, [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.5, 1.5])
    edges = pg_edges(time, vstore, pg)
    assert len(edges) == 1
    assert edges[0].kind == "rise"
    assert edges[0].time == pytest.approx(1.5, abs=1e-9)
    assert edges[0].vstore == pytest.approx(1.5)


def test_hysteresis_holds_state():
    time = np.linspace(0.0, 1.0, 101)
    vstore = np.full_like(time, 1.4)

    # wobble between 45 % and 55 % of VSTORE, inside the band
    pg = vstore * (0.5 + 0.05 * np.sign(np.sin(40.0 * time)))
    assert pg_edges(time, vstore, pg) == []

    pg[50:] = 0.7 * vstore[50:]
    pg[60:] = 0.45 * vstore[60:]
    assert [edge.kind for edge in pg_edges(time, vstore, pg)] == ["rise"]


def test_low_vstore_ignored():
    time, vstore = piecewise([(0.0, 0.0), (1e-3, 0.009), (2e-3, 0.009)], STEP)
    pg = 0.9 * vstore
    assert pg_edges(time, vstore, pg) == []
    assert len(pg_edges(time, vstore, pg, min_vstore=0.001)) == 1


def test_never_rises():
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.55, 1.245)
    with pytest.raises(NoCrossing):
        ramp_thresholds(time, vstore, pg)
    with pytest.raises(NoCrossing):
        first_rise(time, vstore, pg)


def test_never_falls():
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.31, 0.5)
    assert first_rise(time, vstore, pg) == pytest.approx(1.31, abs=2e-4)
    with pytest.raises(NoCrossing):
        ramp_thresholds(time, vstore, pg)


def test_fall_counted_after_first_rise():
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.31, 1.245)

    # a second pulse near the top of the ramp
    top = (vstore > 1.45) & (vstore < 1.46) & (time > 6e-3)
    pg[top] = 0.0
    result = ramp_thresholds(time, vstore, pg)
    assert result.vth_rise == pytest.approx(1.31, abs=2e-4)
    assert result.vth_fall == pytest.approx(1.46, abs=2e-4)
    assert result.edges == 4


def test_pg_state():
    time = np.linspace(0.0, 1.0, 101)
    vstore = np.full_like(time, 1.5)
    pg = np.where(time < 0.5, 0.01, 1.49)
    assert pg_state(time, vstore, pg, 0.6, 1.0) == "high"
    assert pg_state(time, vstore, pg, 0.0, 0.4) == "low"
    with pytest.raises(NoCrossing):
        pg_state(time, vstore, pg, 0.3, 0.7)
    with pytest.raises(NoCrossing):
        pg_state(time, vstore, 0.5 * vstore, 0.0, 1.0)
    with pytest.raises(NoCrossing):
        pg_state(time, vstore, pg, 2.0, 3.0)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_ramp_pair(order):
    slow_time, slow_vstore = piecewise(RAMP, STEP)
    fast_time, fast_vstore = piecewise([(0.0, 0.9), (0.6e-3, 1.5), (1.2e-3, 0.9)], STEP / 10)
    slow_pg = comparator(slow_vstore, 1.31, 1.245)
    fast_pg = comparator(fast_vstore, 1.322, 1.233)
    parts = [(slow_time, slow_vstore, slow_pg), (fast_time, fast_vstore, fast_pg)]
    if order == "fast first":
        parts.reverse()
    first, second = parts
    split = first[0][-1] + STEP
    time = np.concatenate((first[0], second[0] + split))
    vstore = np.concatenate((first[1], second[1]))
    pg = np.concatenate((first[2], second[2]))

    before, after = ramp_pair(time, vstore, pg, split)
    expected = [(1.31, 1.245), (1.322, 1.233)]
    if order == "fast first":
        expected.reverse()
    assert (before.vth_rise, before.vth_fall) == pytest.approx(expected[0], abs=3e-4)
    assert (after.vth_rise, after.vth_fall) == pytest.approx(expected[1], abs=3e-4)
    assert before.edges == after.edges == 2


def test_ramp_pair_needs_both_sides():
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.31, 1.245)
    with pytest.raises(NoCrossing):
        ramp_pair(time, vstore, pg, 1.0)
    with pytest.raises(NoCrossing):
        ramp_pair(time, vstore, pg, 6e-3)
