# ----------------------------------------------------------------------------
# test_wake.py: wake-up time and false PG rises
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import NoCrossing, WakeError, false_rises, wake_time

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
