# ----------------------------------------------------------------------------
# trim.py: divider trim code from the untrimmed rising threshold
# ----------------------------------------------------------------------------

import math

# ----------------------------------------------------------------------------
# Divider in units of one step (1.25 % of the code-16 total)
# ----------------------------------------------------------------------------

CODE_UNTRIMMED = 16
CODE_MIN       = 0
CODE_MAX       = 31
R_TOTAL_16     = 80
R_MAX          = R_TOTAL_16 + CODE_UNTRIMMED
TARGET_RISE    = 1.31


def _check_threshold(v_rise_untrimmed):
    value = float(v_rise_untrimmed)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"untrimmed rising threshold must be finite and positive, got {v_rise_untrimmed!r}")
    return value


def trim_code(v_rise_untrimmed, target=TARGET_RISE):
    """TRIM code that moves a die's rising threshold closest to target."""
    value = _check_threshold(v_rise_untrimmed)

    # round half up, so a tie does not depend on the code being even
    code = math.floor(R_MAX - R_TOTAL_16 * target / value + 0.5)
    return max(CODE_MIN, min(CODE_MAX, code))


def predicted_rise(v_rise_untrimmed, code):
    """Rising threshold that the divider law gives at a code."""
    value = _check_threshold(v_rise_untrimmed)
    return value * (R_MAX - code) / R_TOTAL_16
