# ----------------------------------------------------------------------------
# discharge.py: steepest discharge that keeps the falling threshold
# ----------------------------------------------------------------------------

import math

import numpy as np

CUTOFF = 1.20


class SlopeOutOfRange(ValueError):
    """The falling threshold does not cross the floor inside the slopes run."""


def steepest_slope(slopes, falls, floor=CUTOFF):
    """Slope at which the falling threshold first reaches floor.

    The threshold is interpolated linearly against the logarithm of the slope
    between the two runs that straddle the floor. Slopes may come in any
    order. The floor must be crossed inside the slopes run, or the figure is
    refused.
    """
    slopes = np.asarray(slopes, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if slopes.ndim != 1 or slopes.shape != falls.shape or len(slopes) < 2:
        raise ValueError("need at least two slopes, each with one falling threshold")
    if not (np.all(np.isfinite(slopes)) and np.all(np.isfinite(falls))):
        raise ValueError("slopes and thresholds must be finite")
    if np.any(slopes <= 0.0):
        raise ValueError("slopes must be positive")
    if len(np.unique(slopes)) != len(slopes):
        raise ValueError("a slope is given twice")

    order = np.argsort(slopes)
    slopes, falls = slopes[order], falls[order]

    if falls[0] < floor:
        raise SlopeOutOfRange(f"falling threshold {falls[0]:.4f} V is below {floor} V at the slowest slope")
    below = np.nonzero(falls < floor)[0]
    if below.size == 0:
        raise SlopeOutOfRange(f"falling threshold stays above {floor} V up to {slopes[-1]:g}")

    # log-linear between the last run above and the first below
    upper = below[0]
    lower = upper - 1
    fraction = (falls[lower] - floor) / (falls[lower] - falls[upper])
    exponent = math.log10(slopes[lower]) + fraction * (math.log10(slopes[upper]) - math.log10(slopes[lower]))
    return 10.0 ** exponent
