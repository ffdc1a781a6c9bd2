# ----------------------------------------------------------------------------
# mc.py: Monte Carlo summary against figure limits
# ----------------------------------------------------------------------------

import math
from typing import NamedTuple


class FigureStats(NamedTuple):
    minimum: float
    maximum: float
    mean: float
    count: int


class McSummary(NamedTuple):
    fraction: float
    samples: int
    passing: int
    figures: dict


def _usable(value):
    return value is not None and math.isfinite(value)


def _meets(value, limit):
    low, high = limit
    if not _usable(value):
        return False
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def summarise(rows, limits):
    """Fraction of samples meeting every limit, with per-figure statistics.

    A failed run (None) or a missing figure counts as a miss.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("no Monte Carlo samples to summarise")

    passing = sum(
        1 for row in rows
        if all(_meets(row.get(name), limit) for name, limit in limits.items())
    )

    # statistics over the runs that gave a value
    names = list(limits)
    for row in rows:
        names.extend(name for name in row if name not in names)
    figures = {}
    for name in names:
        values = [row[name] for row in rows if _usable(row.get(name))]
        if values:
            figures[name] = FigureStats(min(values), max(values), sum(values) / len(values), len(values))
        else:
            figures[name] = FigureStats(math.nan, math.nan, math.nan, 0)

    return McSummary(passing / len(rows), len(rows), passing, figures)
