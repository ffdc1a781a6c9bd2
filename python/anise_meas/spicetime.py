# ----------------------------------------------------------------------------
# spicetime.py: SPICE time values of a deck's .tran line
# ----------------------------------------------------------------------------

import math
import re

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([munpf]?)s?\s*$")


def seconds(text):
    """A time such as 2u, 0.5u, 20m or 3.333e-07 in seconds."""
    match = _VALUE.match(str(text))
    if not match:
        raise ValueError(f"{text!r} is not a SPICE time")
    value = float(match.group(1)) * _SCALE[match.group(2)]
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{text!r} is not a positive time")
    return value


def halved(text):
    """Half of a SPICE time, written for a .tran line."""
    return f"{seconds(text) / 2:.6g}"
