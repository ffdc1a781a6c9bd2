# ----------------------------------------------------------------------------
# model.py: behavioural model parameters from transistor runs
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from .thresholds import RampResult, _arrays
from .trim import CODE_MAX, CODE_MIN, CODE_UNTRIMMED, predicted_rise

# ----------------------------------------------------------------------------
# Model constants
# ----------------------------------------------------------------------------

SLOPE_SLOW  = 100.0   # V/s, the threshold ramp
SLOPE_FAST  = 1000.0  # V/s, the lag swing
WIDTH_RATIO = 0.02    # w / H of the loop, well under the bistable bound of 1/4
TAU_MIN     = 1e-8
TAU_MAX     = 1e-3

# Warning taps with PG high, in unit runs of the string: R_up(code) above
# the sense tap, RUNS_LOWER from the sense tap to VSS
RUNS_UPPER_ZERO = 284
RUNS_PER_CODE   = 4
RUNS_LOWER      = 108


class ModelError(ValueError):
    """Transistor figures from which no model can be derived."""


class StaticThresholds(NamedTuple):
    rise: float
    fall: float
    delay_rise: float
    delay_fall: float


class Loop(NamedTuple):
    v_rise: float
    hyst: float
    width: float


class StaticWarning(NamedTuple):
    level: float
    release: float
    delay_level: float
    delay_release: float


class WarningLoop(NamedTuple):
    v_warning: float
    hyst: float
    width: float


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    return value


# ----------------------------------------------------------------------------
# Thresholds less the lag
# ----------------------------------------------------------------------------

def static_thresholds(slow, fast, slope_slow=SLOPE_SLOW, slope_fast=SLOPE_FAST):
    """Static thresholds and delays from the same die's slow and fast ramps.

    The lag is taken as a fixed delay times the slope, so two slopes give the
    delay and the threshold at zero slope.
    """
    span = _finite("slope_fast", slope_fast) - _finite("slope_slow", slope_slow)
    if slope_slow <= 0.0 or span <= 0.0:
        raise ModelError(f"slopes {slope_slow} and {slope_fast} V/s must rise from above zero")
    rise_slow, rise_fast = _finite("rise_slow", slow.vth_rise), _finite("rise_fast", fast.vth_rise)
    fall_slow, fall_fast = _finite("fall_slow", slow.vth_fall), _finite("fall_fast", fast.vth_fall)

    delay_rise = (rise_fast - rise_slow) / span
    delay_fall = (fall_slow - fall_fast) / span
    if delay_rise < 0.0 or delay_fall < 0.0:
        raise ModelError(
            f"a faster ramp must trip later: rise {rise_slow:.4f} -> {rise_fast:.4f} V, "
            f"fall {fall_slow:.4f} -> {fall_fast:.4f} V"
        )
    rise = rise_slow - slope_slow * delay_rise
    fall = fall_slow + slope_slow * delay_fall
    if fall >= rise:
        raise ModelError(f"static falling threshold {fall:.4f} V is not below the rising {rise:.4f} V")
    return StaticThresholds(rise, fall, delay_rise, delay_fall)


def trimmed_rise(untrimmed_rise, delay_rise, code, slope=SLOPE_SLOW):
    """Static rising threshold at a code, from a code-16 ramp by the divider law."""
    static = _finite("untrimmed_rise", untrimmed_rise) - slope * _finite("delay_rise", delay_rise)
    return predicted_rise(static, code)


def static_warning(slow, fast, slope_slow=SLOPE_SLOW, slope_fast=SLOPE_FAST):
    """Static BOI level and release and their delays from two ramps of one die.

    The release trips on a rising store and the level on a falling one, so
    they take the places of the rising and falling thresholds.
    """
    static = static_thresholds(
        RampResult(slow.release, slow.level, slow.edges),
        RampResult(fast.release, fast.level, fast.edges),
        slope_slow, slope_fast,
    )
    return StaticWarning(static.fall, static.rise, static.delay_fall, static.delay_rise)


def _warning_string(code):
    return RUNS_UPPER_ZERO - RUNS_PER_CODE * code + RUNS_LOWER


def warning_scale(code):
    """Warning taps' level at a code over their level at code 16, by the divider law."""
    whole = isinstance(code, (int, np.integer)) and not isinstance(code, bool)
    if not whole or not CODE_MIN <= code <= CODE_MAX:
        raise ModelError(f"trim code must be an integer from {CODE_MIN} to {CODE_MAX}, got {code!r}")
    return _warning_string(int(code)) / _warning_string(CODE_UNTRIMMED)


def trimmed_warning(static, code):
    """Static BOI level and release at a code, from the code-16 figures."""
    scale = warning_scale(code)
    level = _finite("level", static.level) * scale
    release = _finite("release", static.release) * scale
    return level, release


def supply_on(time, vstore, current, iq):
    """VSTORE at which a rising supply first draws half the quiescent current."""
    time, vstore, current = _arrays(time, vstore, current)
    iq = _finite("iq", iq)
    if iq <= 0.0:
        raise ModelError(f"quiescent current must be positive, got {iq}")
    if not (np.all(np.isfinite(vstore)) and np.all(np.isfinite(current))):
        raise ModelError("supply record is not finite")
    above = np.flatnonzero(current >= 0.5 * iq)
    if above.size == 0:
        raise ModelError(f"the supply current never reaches {0.5 * iq:.4g} A")
    index = above[0]
    if index == 0:
        raise ModelError("the supply current is above half of Iq from the first point")
    fraction = (0.5 * iq - current[index - 1]) / (current[index] - current[index - 1])
    return float(vstore[index - 1] + fraction * (vstore[index] - vstore[index - 1]))


# ----------------------------------------------------------------------------
# Loop parameters
# ----------------------------------------------------------------------------

def fold_offset(ratio=WIDTH_RATIO):
    """Distance of the lower branch's fold below V_rise, in units of H.

    The low state s = sigma((V - V_rise + s H) / w) ends where its slope
    runs away, at sigma (1 - sigma) = w / H.
    """
    ratio = _finite("ratio", ratio)
    if not 0.0 < ratio < 0.25:
        raise ModelError(f"w / H = {ratio} leaves the loop without two states")
    sigma = 0.5 * (1.0 - math.sqrt(1.0 - 4.0 * ratio))
    return sigma - ratio * math.log(sigma / (1.0 - sigma))


def loop_parameters(rise, hysteresis, ratio=WIDTH_RATIO):
    """V_rise, H and w of the loop whose static thresholds are rise and rise - hysteresis."""
    rise, hysteresis = _finite("rise", rise), _finite("hysteresis", hysteresis)
    if hysteresis <= 0.0:
        raise ModelError(f"hysteresis must be positive, got {hysteresis}")
    offset = fold_offset(ratio)
    hyst = hysteresis / (1.0 - 2.0 * offset)
    return Loop(rise + offset * hyst, hyst, ratio * hyst)


def warning_loop(level, release, ratio=WIDTH_RATIO):
    """V_warning, H and w of the BOI loop whose static level and release are given.

    The BOI loop is the PG loop in -VSTORE: b rises when the store falls
    through the level and falls when it rises through the release.
    """
    level, release = _finite("level", level), _finite("release", release)
    if release <= level:
        raise ModelError(f"BOI release {release:.4f} V is not above its level {level:.4f} V")
    mirrored = loop_parameters(-level, release - level, ratio)
    return WarningLoop(-mirrored.v_rise, mirrored.hyst, mirrored.width)


def _mirrored(warning):
    return Loop(-warning.v_warning, warning.hyst, warning.width)


def warning_lag(warning, tau, slope):
    """VSTORE below the static level when b reaches 1/2 on a falling ramp."""
    return loop_lag(_mirrored(warning), tau, slope)


def tau_for_warning_lag(warning, lag, slope=SLOPE_SLOW):
    """Time constant that gives the BOI loop a lag in volts at its level."""
    return tau_for_lag(_mirrored(warning), lag, slope)


def _sigmoid(x):
    return 0.5 * (1.0 + math.tanh(0.5 * x))


def loop_lag(loop, tau, slope, rise=None):
    """VSTORE past the static rising threshold when s reaches 1/2 on a ramp.

    The state equation is stepped by exponential Euler, which stays stable
    for a tau far below the step, from 5 w below the fold with s on its
    lower branch.
    """
    if rise is None:
        rise = loop.v_rise - fold_offset(loop.width / loop.hyst) * loop.hyst
    start = rise - 5.0 * loop.width
    sweep = loop.width / slope
    step = max(min(sweep / 200.0, tau / 10.0), sweep / 20000.0)
    decay = math.exp(-step / tau)

    state = 0.0
    for _ in range(200):
        state = _sigmoid((start - loop.v_rise + state * loop.hyst) / loop.width)

    time = 0.0
    limit = 40.0 * sweep + 40.0 * tau
    while state < 0.5:
        if time > limit:
            raise ModelError(f"the loop did not switch within {limit:.3g} s")
        vstore = start + slope * time
        target = _sigmoid((vstore - loop.v_rise + state * loop.hyst) / loop.width)
        previous = state
        state = target + (state - target) * decay
        time += step
    time -= step * (state - 0.5) / (state - previous)
    return start + slope * time - rise


def tau_for_lag(loop, lag, slope=SLOPE_SLOW):
    """Time constant that gives the loop a lag in volts on a ramp of slope."""
    lag = _finite("lag", lag)
    if lag < 0.0:
        raise ModelError(f"lag must not be negative, got {lag}")
    low, high = math.log(TAU_MIN), math.log(TAU_MAX)
    if loop_lag(loop, TAU_MIN, slope) >= lag:
        return TAU_MIN
    if loop_lag(loop, TAU_MAX, slope) < lag:
        raise ModelError(f"a lag of {lag:.4g} V needs a time constant above {TAU_MAX} s")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if loop_lag(loop, math.exp(middle), slope) < lag:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

def model_card(name, loop, tau, warning, tau_warning, t_start, v_on, iq, ioff, module="anise_pg"):
    """ngspice .model line for the compiled model."""
    values = {
        "v_rise":        loop.v_rise,
        "hyst":          loop.hyst,
        "width":         loop.width,
        "tau":           tau,
        "v_warning":     warning.v_warning,
        "hyst_warning":  warning.hyst,
        "width_warning": warning.width,
        "tau_warning":   tau_warning,
        "t_start":       t_start,
        "v_on":          v_on,
        "iq":            iq,
        "ioff":          ioff,
    }
    for key, value in values.items():
        _finite(key, value)
    positive = (tau, tau_warning, t_start, v_on, warning.v_warning, warning.hyst, warning.width)
    if min(positive) <= 0.0 or iq < 0.0 or ioff < 0.0:
        raise ModelError(f"model values out of range: {values}")
    words = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} {module} {words}"


# ----------------------------------------------------------------------------
# Long harvest record
# ----------------------------------------------------------------------------

def harvest_duration(cycles, rise, fall, capacitance, i_harvest, i_load, iq):
    """Time for the store to charge from 0 V and then swing the window cycles times."""
    values = [_finite(name, value) for name, value in (
        ("rise", rise), ("fall", fall), ("capacitance", capacitance),
        ("i_harvest", i_harvest), ("i_load", i_load), ("iq", iq),
    )]
    rise, fall, capacitance, i_harvest, i_load, iq = values
    charge = i_harvest - iq
    discharge = i_load + iq - i_harvest
    if cycles < 1 or not 0.0 < fall < rise or capacitance <= 0.0 or charge <= 0.0 or discharge <= 0.0:
        raise ModelError(
            f"no cycles: {cycles} cycles between {fall} and {rise} V, "
            f"{charge} A to charge and {discharge} A to discharge"
        )
    window = capacitance * (rise - fall)
    return capacitance * rise / charge + cycles * (window / charge + window / discharge)
