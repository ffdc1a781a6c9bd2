# ----------------------------------------------------------------------------
# test_model.py: model parameters from transistor figures
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np
import pytest

from anise_meas import RampResult
from anise_meas.model import (
    Loop, ModelError, WarningLoop, fold_offset, harvest_duration, loop_lag, loop_parameters,
    model_card, static_thresholds, static_warning, supply_on, tau_for_lag, tau_for_warning_lag,
    trimmed_rise, trimmed_warning, warning_lag, warning_loop, warning_scale,
)

V_RISE    = 1.31
V_FALL    = 1.245
DELAY     = 12e-6
V_LEVEL   = 1.40
V_RELEASE = 1.42
WARNING   = WarningLoop(1.40, 0.025, 0.0005)


def ramps(delay_rise=DELAY, delay_fall=DELAY):
    slow = RampResult(V_RISE + 100.0 * delay_rise, V_FALL - 100.0 * delay_fall, 2)
    fast = RampResult(V_RISE + 1000.0 * delay_rise, V_FALL - 1000.0 * delay_fall, 2)
    return slow, fast


class WarningRamp(NamedTuple):
    level: float
    release: float
    edges: int


def warnings(delay_level, delay_release):
    """BOI figures of one die on the 0.1 and 1 V/ms ramps."""
    def ramp(slope):
        return WarningRamp(V_LEVEL - slope * delay_level, V_RELEASE + slope * delay_release, 4)
    return ramp(100.0), ramp(1000.0)


def low_branch_exists(loop, vstore):
    """True when s = sigma((V - V_rise + s H) / w) has a solution near 0."""
    previous = None
    for index in range(2001):
        state = index / 2000
        gap = 0.5 * (1 + math.tanh(0.5 * (vstore - loop.v_rise + state * loop.hyst) / loop.width)) - state
        if previous is not None and previous > 0 >= gap and state < 0.5:
            return True
        previous = gap
    return False


# ----------------------------------------------------------------------------
# Static thresholds
# ----------------------------------------------------------------------------

def test_static_thresholds():
    slow, fast = ramps(delay_rise=12e-6, delay_fall=20e-6)
    static = static_thresholds(slow, fast)
    assert static.rise == pytest.approx(V_RISE, abs=1e-9)
    assert static.fall == pytest.approx(V_FALL, abs=1e-9)
    assert static.delay_rise == pytest.approx(12e-6, rel=1e-6)
    assert static.delay_fall == pytest.approx(20e-6, rel=1e-6)


def test_swapped_slopes_fail():
    slow, fast = ramps()
    with pytest.raises(ModelError):
        static_thresholds(fast, slow)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_garbled_threshold_fails(bad):
    slow, fast = ramps()
    with pytest.raises(ModelError):
        static_thresholds(RampResult(bad, slow.vth_fall, 2), fast)


def test_trimmed_rise_follows_the_law():
    assert trimmed_rise(1.30 + 1.2e-3, 12e-6, 16) == pytest.approx(1.30, abs=1e-9)
    assert trimmed_rise(1.30 + 1.2e-3, 12e-6, 0) == pytest.approx(1.30 * 1.2, abs=1e-9)
    assert trimmed_rise(1.30, 0.0, 15) == pytest.approx(1.30 * 81 / 80)


# ----------------------------------------------------------------------------
# Warning taps
# ----------------------------------------------------------------------------

def test_static_warning():
    static = static_warning(*warnings(5e-6, 15e-6))
    assert static.level == pytest.approx(V_LEVEL, abs=1e-9)
    assert static.release == pytest.approx(V_RELEASE, abs=1e-9)
    assert static.delay_level == pytest.approx(5e-6, rel=1e-6)
    assert static.delay_release == pytest.approx(15e-6, rel=1e-6)


def test_swapped_warning_slopes_fail():
    slow, fast = warnings(5e-6, 15e-6)
    with pytest.raises(ModelError):
        static_warning(fast, slow)


def test_warning_scale_follows_the_law():
    assert warning_scale(16) == 1.0
    assert warning_scale(0) == pytest.approx(392 / 328)
    assert warning_scale(31) == pytest.approx(268 / 328)
    assert warning_scale(20) == pytest.approx(312 / 328)
    for bad in (-1, 32, 16.5, True, math.nan):
        with pytest.raises(ModelError):
            warning_scale(bad)


def test_trimmed_warning():
    static = static_warning(*warnings(5e-6, 15e-6))
    level, release = trimmed_warning(static, 14)
    assert level == pytest.approx(V_LEVEL * 336 / 328)
    assert release == pytest.approx(V_RELEASE * 336 / 328)


def test_supply_on():
    time = np.linspace(0.0, 1e-3, 1001)
    vstore = 1500.0 * time
    current = np.where(vstore < 0.9, 5e-9, 100e-9)
    assert supply_on(time, vstore, current, 100e-9) == pytest.approx(0.9, abs=2e-3)
    assert supply_on(time, vstore, current, 40e-9) == pytest.approx(0.9, abs=2e-3)


def test_supply_on_needs_a_rise():
    time = np.linspace(0.0, 1e-3, 1001)
    vstore = 1500.0 * time
    with pytest.raises(ModelError):
        supply_on(time, vstore, np.full_like(time, 20e-9), 100e-9)
    with pytest.raises(ModelError):
        supply_on(time, vstore, np.full_like(time, 80e-9), 100e-9)
    with pytest.raises(ValueError):
        supply_on(time, vstore[:-1], np.full_like(time, 80e-9), 100e-9)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.02, 0.05, 0.1, 0.2])
def test_loop_folds_at_the_static_thresholds(ratio):
    loop = loop_parameters(V_RISE, V_RISE - V_FALL, ratio)
    assert loop.width == pytest.approx(ratio * loop.hyst)
    assert low_branch_exists(loop, V_RISE - 2e-4)
    assert not low_branch_exists(loop, V_RISE + 2e-4)

    # the upper branch is the lower one mirrored about V_rise - H / 2
    mirror = 2 * loop.v_rise - loop.hyst
    assert low_branch_exists(loop, mirror - (V_FALL + 2e-4))
    assert not low_branch_exists(loop, mirror - (V_FALL - 2e-4))


def test_warning_loop_folds_at_the_level_and_release():
    warning = warning_loop(V_LEVEL, V_RELEASE)
    mirrored = Loop(-warning.v_warning, warning.hyst, warning.width)

    # b stays low above the level and rises below it
    assert low_branch_exists(mirrored, -(V_LEVEL + 2e-4))
    assert not low_branch_exists(mirrored, -(V_LEVEL - 2e-4))

    # b stays high below the release and falls above it
    centre = 2 * mirrored.v_rise - mirrored.hyst
    assert low_branch_exists(mirrored, centre + (V_RELEASE - 2e-4))
    assert not low_branch_exists(mirrored, centre + (V_RELEASE + 2e-4))


def test_warning_loop_needs_release_above_level():
    with pytest.raises(ModelError):
        warning_loop(V_RELEASE, V_LEVEL)
    with pytest.raises(ModelError):
        warning_loop(V_LEVEL, math.nan)


@pytest.mark.parametrize("tau", [0.5e-6, 5e-6])
def test_tau_for_warning_lag_returns_tau(tau):
    warning = warning_loop(V_LEVEL, V_RELEASE)
    lag = warning_lag(warning, tau, 100.0)
    assert lag > 0.0
    assert tau_for_warning_lag(warning, lag, 100.0) == pytest.approx(tau, rel=0.02)


def test_warning_lag_matches_the_state_equation():
    # tau db/dt = sigma((V_warning - V + b H) / w) - b on a store falling at 0.1 V/ms
    warning = warning_loop(V_LEVEL, V_RELEASE)
    tau, slope, step = 5e-6, 100.0, 2e-9
    state, time = 0.0, 0.0
    while state < 0.5:
        vstore = V_LEVEL + 5 * warning.width - slope * time
        argument = (warning.v_warning - vstore + state * warning.hyst) / warning.width
        state += step / tau * (0.5 * (1 + math.tanh(0.5 * argument)) - state)
        time += step
    assert V_LEVEL - vstore == pytest.approx(warning_lag(warning, tau, slope), rel=0.02)
    assert V_LEVEL - vstore > 0.2e-3


def test_fold_offset_limits():
    assert fold_offset(1e-4) < 0.01
    assert fold_offset(0.24) == pytest.approx(0.5, abs=0.1)
    for ratio in (0.0, 0.25, 0.3, -0.1, math.nan):
        with pytest.raises(ModelError):
            fold_offset(ratio)


def test_loop_needs_hysteresis():
    with pytest.raises(ModelError):
        loop_parameters(V_RISE, 0.0)
    with pytest.raises(ModelError):
        loop_parameters(V_RISE, -0.065)


def test_lag_grows_with_tau_and_slope():
    loop = loop_parameters(V_RISE, V_RISE - V_FALL)
    assert loop_lag(loop, 1e-8, 100.0) < 2e-4
    lags = [loop_lag(loop, tau, 100.0) for tau in (1e-6, 2e-6, 4e-6, 8e-6)]
    assert lags == sorted(lags) and lags[-1] > 2 * lags[0]
    assert loop_lag(loop, 2e-6, 1000.0) > 2 * loop_lag(loop, 2e-6, 100.0)


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6, 10e-6])
def test_tau_for_lag_returns_tau(tau):
    loop = loop_parameters(V_RISE, V_RISE - V_FALL)
    lag = loop_lag(loop, tau, 100.0)
    assert tau_for_lag(loop, lag, 100.0) == pytest.approx(tau, rel=0.02)


def test_tau_for_negative_lag_fails():
    loop = loop_parameters(V_RISE, V_RISE - V_FALL)
    with pytest.raises(ModelError):
        tau_for_lag(loop, -1e-3)


# ----------------------------------------------------------------------------
# Records and card
# ----------------------------------------------------------------------------

def test_harvest_duration():
    # 1 nF, 0.1 V window, 0.4 uA up and 0.4 uA down: 0.5 ms a cycle
    duration = harvest_duration(10, 1.3, 1.2, 1e-9, 0.5e-6, 0.8e-6, 0.1e-6)
    assert duration == pytest.approx(1e-9 * 1.3 / 0.4e-6 + 10 * 0.5e-3)


def test_harvest_duration_without_discharge_fails():
    with pytest.raises(ModelError):
        harvest_duration(10, 1.3, 1.2, 1e-9, 0.5e-6, 0.3e-6, 0.1e-6)
    with pytest.raises(ModelError):
        harvest_duration(10, 1.2, 1.3, 1e-9, 0.5e-6, 0.8e-6, 0.1e-6)


def test_model_card():
    loop = Loop(1.33, 0.11, 0.0055)
    card = model_card("die", loop, 1.2e-6, WARNING, 3e-6, 60e-6, 0.95, 92e-9, 0.09e-9)
    words = card.split()
    assert words[:3] == [".model", "die", "anise_pg"]
    assert "v_rise=1.33" in words and "tau=1.2e-06" in words and "iq=9.2e-08" in words
    assert "v_on=0.95" in words
    assert "v_warning=1.4" in words and "hyst_warning=0.025" in words
    assert "tau_warning=3e-06" in words


@pytest.mark.parametrize("tau, tau_warning, iq", [
    (math.nan, 3e-6, 92e-9), (1e-6, 3e-6, -1e-9), (0.0, 3e-6, 92e-9),
    (1e-6, 0.0, 92e-9), (1e-6, math.inf, 92e-9),
])
def test_model_card_refuses_bad_values(tau, tau_warning, iq):
    with pytest.raises(ModelError):
        model_card("die", Loop(1.33, 0.11, 0.0055), tau, WARNING, tau_warning, 60e-6, 0.95,
                   iq, 0.1e-9)
