# ----------------------------------------------------------------------------
# test_settle.py: start-up time of the reference and RDY
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas.settle import startup_settle
from anise_meas.thresholds import NoCrossing

STEP = 1e-6


def startup(t_rdy, tau_vref, t_ramp=1.5e-3, t_end=2.5e-3, vdd=1.5):
    time = np.arange(0.0, t_end, STEP)
    vstore = np.minimum(time / t_ramp, 1.0) * vdd
    rdy = np.where(time >= t_rdy, vstore, 0.0)
    vref = 0.45 * (1.0 - np.exp(-np.maximum(time - 1.0e-3, 0.0) / tau_vref))
    return time, vstore, rdy, vref


def test_known_settling():
    # VREF within 1 % after tau * ln(100) = 46.05 us from 1.0 ms; RDY at 1.6 ms
    result = startup_settle(*startup(1.6e-3, 10e-6))
    # VSTORE counts as final at 99.9 %, 1.4985 ms
    assert result.settle == pytest.approx(1.6e-3 - 1.4985e-3, abs=2e-6)
    assert result.rdy_after_vref == pytest.approx(1.6e-3 - 1.04605e-3, abs=2e-6)
    assert result.vref_final == pytest.approx(0.45, rel=1e-4)


def test_vref_sets_the_time_when_later():
    # tau of 150 us puts VREF at 1.0 ms + 690.8 us, after RDY
    result = startup_settle(*startup(1.6e-3, 150e-6, t_end=4e-3))
    assert result.settle == pytest.approx(1.6908e-3 - 1.4985e-3, abs=3e-6)
    assert result.rdy_after_vref < 0.0


def test_kick_after_rdy_keeps_the_lead():
    # a 2 % bump 20 us after RDY moves the settling time but not RDY's lead
    time, vstore, rdy, vref = startup(1.6e-3, 10e-6)
    bump = (time > 1.62e-3) & (time < 1.63e-3)
    vref[bump] *= 1.02
    result = startup_settle(time, vstore, rdy, vref)
    assert result.rdy_after_vref == pytest.approx(1.6e-3 - 1.04605e-3, abs=2e-6)
    assert result.kick_after_rdy == pytest.approx(0.02, rel=1e-3)
    assert result.settle == pytest.approx(1.63e-3 - 1.4985e-3, abs=2e-6)


def test_vref_outside_at_rdy_gives_a_negative_lead():
    # VREF still 5 % low at RDY, back in its band 30 us later
    time, vstore, rdy, vref = startup(1.6e-3, 10e-6)
    vref[(time > 1.5e-3) & (time < 1.63e-3)] *= 0.95
    result = startup_settle(time, vstore, rdy, vref)
    assert result.rdy_after_vref == pytest.approx(-30e-6, abs=2e-6)
    assert result.kick_after_rdy == pytest.approx(0.05, rel=1e-3)


def test_ready_before_supply_final_is_zero():
    result = startup_settle(*startup(1.2e-3, 10e-6))
    assert result.settle == 0.0
    assert result.rdy_after_vref > 0.0


def test_late_rdy_pulse_counts():
    time, vstore, rdy, vref = startup(1.6e-3, 10e-6)
    rdy[(time > 1.8e-3) & (time < 1.9e-3)] = 0.0
    result = startup_settle(time, vstore, rdy, vref)
    assert result.settle == pytest.approx(1.9e-3 - 1.4985e-3, abs=2e-6)


def test_rdy_never_high_fails():
    time, vstore, rdy, vref = startup(1.6e-3, 10e-6)
    with pytest.raises(NoCrossing):
        startup_settle(time, vstore, np.zeros_like(rdy), vref)


def test_garbled_record_fails():
    time, vstore, rdy, vref = startup(1.6e-3, 10e-6)
    vref[100] = np.nan
    with pytest.raises(ValueError):
        startup_settle(time, vstore, rdy, vref)
    with pytest.raises(ValueError):
        startup_settle(time[:-1], vstore, rdy, vref)
