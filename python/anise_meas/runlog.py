# ----------------------------------------------------------------------------
# runlog.py: ngspice log check for failed operating points
# ----------------------------------------------------------------------------

import re


class OperatingPointError(RuntimeError):
    """The ngspice run did not start from a true operating point, or stopped."""


# ----------------------------------------------------------------------------
# Messages of ngspice 45
# ----------------------------------------------------------------------------

# Once gmin and source stepping have both failed, ngspice quietly runs a short
# transient and takes its end as the operating point, so the source-stepping
# warning and the transient-op note are both fatal here. A gmin stepping
# failure alone is not, because source stepping may still find the point.
FATAL_MESSAGES = (
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"Transient op failed"),
    re.compile(r"operating point could not be simulated"),
    re.compile(r"simulation\(s\) aborted"),
    # a bench's own "stop when" prints "simulation interrupted" without this tail
    re.compile(r"Simulation interrupted due to error", re.IGNORECASE),
    re.compile(r"^\s*Error\b"),
)


def check_log(text):
    """Raise OperatingPointError when an ngspice log shows a replaced or failed operating point."""
    found = []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FATAL_MESSAGES):
            found.append(line.strip())
    if found:
        raise OperatingPointError("ngspice log: " + "; ".join(found[:6]))
