# ----------------------------------------------------------------------------
# test_wake.py: wake-up time and false PG rises
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import NoCrossing, WakeError, false_rises, ready_time, wake_charge, wake_time

TIME = np.arange(0.0, 300e-6, 0.1e-6)


def pulse(level, start, stop, edge=10e-9):
    """Trapezoid from 0 to level, rising at start and falling at stop."""
    return level * np.interp(TIME, [0.0, start, start + edge, stop, stop + edge, 1.0], [0, 0, 1, 1, 0, 0])


def test_wake_high():
    vstore = np.full_like(TIME, 1.5)
    en = pulse(1.5, 50e-6, 1.0)
    pg = pulse(1.5, 120e-6, 1.0, edge=1e-6)
    assert wake_time(TIME, en, pg, vstore, 0.0, 300e-6, True) == pytest.approx(70.5e-6, abs=0.1e-6)
    assert false_rises(TIME, vstore, pg, 0.0, 300e-6) == 1


def test_wake_low_quiet():
    vstore = np.full_like(TIME, 1.2)
    en = pulse(1.2, 50e-6, 1.0)
    pg = np.zeros_like(TIME)
    assert wake_time(TIME, en, pg, vstore, 0.0, 300e-6, False) == 0.0
    assert false_rises(TIME, vstore, pg, 0.0, 300e-6) == 0


def test_wake_low_with_false_pulse():
    vstore = np.full_like(TIME, 1.26)
    en = pulse(1.26, 50e-6, 1.0)
    pg = pulse(1.26, 60e-6, 80e-6)
    assert wake_time(TIME, en, pg, vstore, 0.0, 300e-6, False) == pytest.approx(30e-6, abs=0.1e-6)
    assert false_rises(TIME, vstore, pg, 0.0, 300e-6) == 1
    assert false_rises(TIME, vstore, pg, 100e-6, 300e-6) == 0


def test_reenable_from_pg_high():
    vstore = np.full_like(TIME, 1.5)

    # EN low for 10 us from 100 us, PG back 60 us after re-enable
    en = pulse(1.5, 10e-6, 1.0) - pulse(1.5, 100e-6, 110e-6)
    pg = pulse(1.5, 40e-6, 1.0) - pulse(1.5, 100.5e-6, 170e-6)
    assert wake_time(TIME, en, pg, vstore, 90e-6, 300e-6, True) == pytest.approx(60e-6, abs=0.1e-6)
    assert false_rises(TIME, vstore, pg, 90e-6, 300e-6) == 1


def test_pg_not_valid_at_end():
    vstore = np.full_like(TIME, 1.5)
    en = pulse(1.5, 50e-6, 1.0)
    with pytest.raises(WakeError):
        wake_time(TIME, en, np.zeros_like(TIME), vstore, 0.0, 300e-6, True)
    with pytest.raises(WakeError):
        wake_time(TIME, en, pulse(1.5, 120e-6, 1.0), vstore, 0.0, 300e-6, False)


def test_en_never_rises():
    vstore = np.full_like(TIME, 1.5)
    en = pulse(1.5, 50e-6, 1.0)
    pg = pulse(1.5, 120e-6, 1.0)
    with pytest.raises(NoCrossing):
        wake_time(TIME, en, pg, vstore, 60e-6, 300e-6, True)
    with pytest.raises(NoCrossing):
        wake_time(TIME, np.zeros_like(TIME), pg, vstore, 0.0, 300e-6, True)


def test_ready_time():
    vstore = np.full_like(TIME, 1.2)
    rdy = pulse(1.2, 150e-6, 1.0, edge=1e-6)
    assert ready_time(TIME, vstore, rdy, 50e-6, 300e-6) == pytest.approx(150.5e-6, abs=0.1e-6)
    with pytest.raises(WakeError):
        ready_time(TIME, vstore, rdy, 50e-6, 120e-6)
    with pytest.raises(WakeError):
        ready_time(TIME, vstore, rdy, 200e-6, 300e-6)
    with pytest.raises(WakeError):
        ready_time(TIME, vstore, pulse(1.2, 150e-6, 250e-6), 50e-6, 300e-6)


def test_wake_charge():
    # 80 nA settled, 1 uA for 20 us after EN at 50 us: 20 pC above settled
    current = 80e-9 + 1e-6 * ((TIME >= 50e-6) & (TIME < 70e-6))
    charge, settled = wake_charge(TIME, current, 50e-6, 120e-6, 200e-6, 290e-6)
    assert settled == pytest.approx(80e-9)
    assert charge == pytest.approx(20e-12, rel=0.01)

    # a settling window before PG is valid, or PG valid before EN
    with pytest.raises(WakeError):
        wake_charge(TIME, current, 50e-6, 220e-6, 200e-6, 290e-6)
    with pytest.raises(WakeError):
        wake_charge(TIME, current, 50e-6, 40e-6, 200e-6, 290e-6)

