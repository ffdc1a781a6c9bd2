# ----------------------------------------------------------------------------
# synthetic.py: ideal comparator records for the tests
# ----------------------------------------------------------------------------

import numpy as np


def piecewise(points, step):
    """Time axis at a fixed step and a VSTORE through (time, value) corners."""
    corners_time = np.array([point[0] for point in points])
    corners_value = np.array([point[1] for point in points])
    time = np.arange(corners_time[0], corners_time[-1] + step / 2, step)
    return time, np.interp(time, corners_time, corners_value)


def comparator(vstore, v_rise, v_fall):
    """PG of an ideal hysteretic monitor: VSTORE once above v_rise, 0 once below v_fall."""
    pg = np.zeros_like(vstore)
    high = False
    for index, value in enumerate(vstore):
        if not high and value > v_rise:
            high = True
        elif high and value < v_fall:
            high = False
        pg[index] = value if high else 0.0
    return pg
