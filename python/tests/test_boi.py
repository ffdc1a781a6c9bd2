# ----------------------------------------------------------------------------
# test_boi.py: brown-out interrupt level, release, lead and delay
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import NoCrossing, RecordError
from anise_meas.boi import (
    boi_thresholds, delay_us, input_at, input_crossing, kick_mv, lead_mv, peak_while_pg_low_pct,
    rises,
)
from synthetic import comparator, piecewise

# 0.9 to 1.6 to 1.15 V at 0.1 V/ms
RAMP = [(0.0, 0.9), (7e-3, 1.6), (11.5e-3, 1.15)]
STEP = 1e-6


def warning(vstore, pg, level, release):
    """BOI of an ideal monitor: high with PG below level, low once above release."""
    boi = np.zeros_like(vstore)
    below = True
    for index, value in enumerate(vstore):
        if below and value > release:
            below = False
        elif not below and value < level:
            below = True
        boi[index] = value if below and pg[index] > 0.5 * value else 0.0
    return boi


def ramp_record(level=1.40, release=1.42):
    time, vstore = piecewise(RAMP, STEP)
    pg = comparator(vstore, 1.31, 1.245)
    return time, vstore, pg, warning(vstore, pg, level, release)


# Level and release
def test_level_and_release():
    time, vstore, _, boi = ramp_record()
    result = boi_thresholds(time, vstore, boi)
    assert result.level == pytest.approx(1.40, abs=2e-4)
    assert result.release == pytest.approx(1.42, abs=2e-4)
    assert result.edges == 4
    assert result.level_time == pytest.approx(7e-3 + (1.6 - 1.40) / 100.0, abs=3e-6)


def test_level_and_release_not_swapped():
    time, vstore, _, boi = ramp_record(level=1.38, release=1.45)
    result = boi_thresholds(time, vstore, boi)
    assert result.release - result.level == pytest.approx(0.07, abs=4e-4)


def test_no_release_fails():
    time, vstore, pg, _ = ramp_record()
    with pytest.raises(NoCrossing):
        boi_thresholds(time, vstore, pg)


def test_garbled_record_fails():
    time, vstore, _, boi = ramp_record()
    with pytest.raises(ValueError):
        boi_thresholds(time, vstore[:-1], boi)


# Lead on a discharge
def discharge():
    time, vstore = piecewise([(0.0, 1.5), (1e-4, 1.5), (1e-4 + 0.6 / 15e3, 0.9)], 0.1e-6)
    pg = np.where(time < 1e-4 + (1.5 - 1.21) / 15e3, vstore, 0.0)
    boi = np.where((time > 1e-4 + (1.5 - 1.38) / 15e3) & (pg > 0), vstore, 0.0)
    return time, vstore, pg, boi


def test_lead():
    time, vstore, pg, boi = discharge()
    assert lead_mv(time, vstore, pg, boi, 0.5e-4) == pytest.approx(170.0, abs=1.0)


def test_lead_with_pg_first_fails():
    time, vstore, pg, boi = discharge()
    late = np.where(time > 1e-4 + (1.5 - 1.15) / 15e3, vstore, 0.0)
    with pytest.raises(NoCrossing):
        lead_mv(time, vstore, pg, late, 0.5e-4)


# Comparator delay
def test_delay_from_input_crossing():
    time = np.arange(0.0, 40e-6, 0.05e-6)
    vref = np.full_like(time, 0.40)
    tap = 0.43 - 3e-3 * time / 1e-6
    vstore = np.full_like(time, 1.4)
    boi = np.where(time > 13e-6, vstore, 0.0)
    assert input_crossing(time, tap, vref, 0.0) == pytest.approx(10e-6, abs=1e-9)
    assert delay_us(time, vstore, tap, vref, boi, 0.0) == pytest.approx(3.0, abs=0.06)

    # a trip 3 mV below VREF is reached 1 us later
    assert delay_us(time, vstore, tap, vref, boi, 0.0, trip=-3e-3) == pytest.approx(2.0, abs=0.06)
    assert input_at(time, tap, vref, 10e-6) == pytest.approx(0.0, abs=1e-12)


def test_delay_with_output_first_fails():
    time = np.arange(0.0, 40e-6, 0.05e-6)
    vref = np.full_like(time, 0.40)
    tap = 0.43 - 3e-3 * time / 1e-6
    vstore = np.full_like(time, 1.4)
    boi = np.where(time > 5e-6, vstore, 0.0)
    with pytest.raises(NoCrossing):
        delay_us(time, vstore, tap, vref, boi, 0.0)


def test_inputs_out_of_order_fail():
    time = np.arange(0.0, 40e-6, 0.05e-6)
    with pytest.raises(NoCrossing):
        input_crossing(time, np.full_like(time, 0.3), np.full_like(time, 0.4), 0.0)


# BOI while PG is low
def test_peak_while_pg_low():
    time = np.arange(0.0, 100e-6, 0.1e-6)
    vstore = np.full_like(time, 1.3)
    pg = np.where(time < 40e-6, vstore, 0.0)
    boi = np.where(time < 41e-6, vstore, 0.0)
    boi[(time > 70e-6) & (time < 71e-6)] = 0.3 * 1.3
    # BOI that trails PG's fall by 1 us is not counted, a later pulse is
    assert peak_while_pg_low_pct(time, vstore, pg, boi, 0.0, 100e-6) == pytest.approx(30.0)
    assert peak_while_pg_low_pct(time, vstore, pg, boi, 0.0, 60e-6) == pytest.approx(0.0)
    assert peak_while_pg_low_pct(time, vstore, pg, boi, 0.0, 60e-6, settle=0.0) == pytest.approx(100.0)


def test_peak_with_pg_never_low_fails():
    time = np.arange(0.0, 10e-6, 0.1e-6)
    vstore = np.full_like(time, 1.3)
    with pytest.raises(RecordError):
        peak_while_pg_low_pct(time, vstore, vstore, vstore, 0.0, 10e-6)


def test_rises_in_window():
    time, vstore, _, boi = ramp_record()
    assert rises(time, vstore, boi, 0.0, 12e-3) == 2
    assert rises(time, vstore, boi, 5e-3, 12e-3) == 1


# VREF around an edge
def test_kick():
    time = np.arange(0.0, 200e-6, 0.1e-6)
    vref = np.full_like(time, 0.40)
    vref[(time >= 100e-6) & (time < 110e-6)] = 0.403
    vref[(time >= 110e-6) & (time < 120e-6)] = 0.398
    assert kick_mv(time, vref, 100e-6) == pytest.approx(3.0, abs=1e-9)
    assert kick_mv(time, vref, 100e-6, after=5e-6) == pytest.approx(3.0, abs=1e-9)
    assert kick_mv(time, -vref, 100e-6) == pytest.approx(3.0, abs=1e-9)
    assert kick_mv(time, vref, 150e-6) == pytest.approx(0.0, abs=1e-9)


def test_kick_outside_record_fails():
    time = np.arange(0.0, 20e-6, 0.1e-6)
    with pytest.raises(RecordError):
        kick_mv(time, np.zeros_like(time), 2e-6)
