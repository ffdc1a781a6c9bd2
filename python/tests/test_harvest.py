# ----------------------------------------------------------------------------
# test_harvest.py: harvest cycle figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import harvest_figures
from synthetic import comparator, piecewise

STEP = 1e-6
V_RISE = 1.31
V_FALL = 1.245


def harvest(cycles, low=1.22, high=1.33, tail=None):
    """Charge from 0 V, swing between low and high, then bleed to 10 mV."""
    points = [(0.0, 0.0), (4.4e-3, high)]
    for _ in range(cycles - 1):
        points.append((points[-1][0] + 0.4e-3, low))
        points.append((points[-1][0] + 0.4e-3, high))
    points.append((points[-1][0] + 0.4e-3, low))
    if tail:
        for value in tail:
            points.append((points[-1][0] + 2e-3, value))
    points.append((points[-1][0] + 4e-3, 0.01))
    return piecewise(points, STEP)


@pytest.mark.parametrize("cycles", [2, 3, 4])
def test_clean_record(cycles):
    time, vstore = harvest(cycles)
    result = harvest_figures(time, vstore, comparator(vstore, V_RISE, V_FALL))
    assert result.cycles_ok == cycles
    assert len(result.rises) == cycles and len(result.falls) == cycles
    assert result.bad_edges == ()
    assert result.pg_peak_below_cutoff_pct == pytest.approx(0.0)
    assert all(edge.vstore == pytest.approx(V_RISE, abs=2e-4) for edge in result.rises)
    assert all(edge.vstore == pytest.approx(V_FALL, abs=2e-4) for edge in result.falls)


def test_early_pulse_on_first_charge():
    time, vstore = harvest(3)
    pg = comparator(vstore, V_RISE, V_FALL)

    # PG pulse at 1.22 V while the store first charges
    pulse = (time < 4.4e-3) & (vstore > 1.22) & (vstore < 1.23)
    pg[pulse] = vstore[pulse]
    result = harvest_figures(time, vstore, pg)
    assert result.cycles_ok == 0
    assert len(result.bad_edges) == 1
    assert result.bad_edges[0].kind == "rise"
    assert result.bad_edges[0].vstore == pytest.approx(1.22, abs=2e-4)


def test_late_fall():
    time, vstore = harvest(3, low=1.15)
    pg = comparator(vstore, V_RISE, 1.19)
    result = harvest_figures(time, vstore, pg)
    assert result.cycles_ok == 0
    assert [edge.kind for edge in result.bad_edges] == ["fall"] * 3
    assert result.pg_peak_below_cutoff_pct == pytest.approx(100.0)


@pytest.mark.parametrize("first, second", [(0.15, 0.05), (0.05, 0.15)])
def test_leak_below_cutoff(first, second):
    time, vstore = harvest(3)
    pg = comparator(vstore, V_RISE, V_FALL)

    # PG leaks without an edge, once at 0.5 V and once at 0.8 V on the bleed
    bleed = time > time[-1] - 4e-3
    pg[bleed & (np.abs(vstore - 0.5) < 0.01)] = first * 0.5
    pg[bleed & (np.abs(vstore - 0.8) < 0.01)] = second * 0.8
    result = harvest_figures(time, vstore, pg)
    assert result.pg_peak_below_cutoff_pct == pytest.approx(15.0, rel=0.03)
    assert result.cycles_ok == 0
    assert harvest_figures(time, vstore, pg, limit_pct=20.0).cycles_ok == 3


def test_rearm_after_sag():
    time, vstore = harvest(3, tail=[0.3, 1.33, 1.22])
    pg = comparator(vstore, V_RISE, V_FALL)
    sag = time[np.nonzero((time > 6e-3) & (vstore < 0.301))[0][0]]
    result = harvest_figures(time, vstore, pg, need_rise_after=sag)
    assert result.cycles_ok == 4

    # monitor that stays low after the sag
    pg[time > sag] = 0.0
    result = harvest_figures(time, vstore, pg, need_rise_after=sag)
    assert result.cycles_ok == 0
    assert result.bad_edges == ()
