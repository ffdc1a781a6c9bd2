# ----------------------------------------------------------------------------
# test_supply.py: supply current averages and charge
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import RecordError, excess_charge, quiescent_figures, window_mean

# uneven steps, as a transient writes them
TIME = np.concatenate((np.linspace(0.0, 100e-6, 11), np.linspace(101e-6, 400e-6, 900)))
SETTLED = 90e-9


def wake_current():
    """90 nA with a 200 nA bump that decays with 20 us from 100 us."""
    bump = np.where(TIME >= 100e-6, 200e-9 * np.exp(-(TIME - 100e-6) / 20e-6), 0.0)
    return SETTLED + bump


def test_mean_of_constant_and_ramp():
    assert window_mean(TIME, np.full_like(TIME, 90e-9), 20e-6, 300e-6) == pytest.approx(90e-9)
    # a ramp's mean is its value at the middle of the window
    ramp = 1e-9 + TIME * 1e-3
    assert window_mean(TIME, ramp, 50e-6, 350e-6) == pytest.approx(1e-9 + 200e-6 * 1e-3, rel=1e-9)


def test_window_edges_between_samples():
    step = np.where(TIME < 150.5e-6, 0.0, 1.0)
    assert window_mean(TIME, step, 100e-6, 300e-6) == pytest.approx(149.5 / 200, abs=2e-3)
    # a window inside one step of the record
    assert window_mean(TIME, TIME, 10e-6, 15e-6) == pytest.approx(12.5e-6)


def test_excess_charge_of_a_bump():
    current = wake_current()
    settled = window_mean(TIME, current, 350e-6, 400e-6)
    assert settled == pytest.approx(SETTLED, rel=1e-5)
    # 200 nA * 20 us = 4 pC, less the tail after 300 us
    charge = excess_charge(TIME, current, 100e-6, 300e-6, settled)
    assert charge == pytest.approx(4e-12 * (1 - np.exp(-10.0)), rel=2e-3)
    assert excess_charge(TIME, current, 100e-6, 140e-6, settled) == pytest.approx(
        4e-12 * (1 - np.exp(-2.0)), rel=2e-3
    )


def test_charge_sign_follows_current():
    current = wake_current()
    assert excess_charge(TIME, -current, 100e-6, 300e-6, -SETTLED) < 0


@pytest.mark.parametrize("t_from, t_to", [(300e-6, 100e-6), (100e-6, 100e-6), (-1e-6, 100e-6), (0.0, 401e-6)])
def test_bad_window(t_from, t_to):
    with pytest.raises(RecordError):
        window_mean(TIME, wake_current(), t_from, t_to)


def test_garbled_current():
    current = wake_current()
    current[50] = np.nan
    with pytest.raises(RecordError):
        window_mean(TIME, current, 0.0, 400e-6)
    with pytest.raises(ValueError):
        window_mean(TIME[:-1], wake_current(), 0.0, 300e-6)


@pytest.mark.parametrize("low, high", [(88.2, 96.5), (96.5, 88.2)])
def test_quiescent_worst_either_state(low, high):
    figures = quiescent_figures([(0, "low", low), (31, "high", high)])
    assert figures["iq_pg_low_code0_na"] == low
    assert figures["iq_pg_high_code31_na"] == high
    assert figures["iq_na"] == max(low, high)
    assert len(figures) == 3


def test_quiescent_labelled_by_measured_state():
    # a die whose code-0 threshold lies below 1.5 V has PG high at both codes
    figures = quiescent_figures([(0, "high", 95.0), (31, "high", 96.5)])
    assert set(figures) == {"iq_pg_high_code0_na", "iq_pg_high_code31_na", "iq_na"}
    assert figures["iq_na"] == 96.5


@pytest.mark.parametrize(
    "runs",
    [[], [(0, "between", 90.0)], [(0, "low", float("nan"))], [(0, "low", 90.0), (0, "low", 91.0)]],
    ids=["none", "state", "nan", "twice"],
)
def test_quiescent_bad_runs(runs):
    with pytest.raises(RecordError):
        quiescent_figures(runs)
