# ----------------------------------------------------------------------------
# test_discharge.py: steepest discharge above the cut-off
# ----------------------------------------------------------------------------

import math

import pytest

from anise_meas.discharge import SlopeOutOfRange, steepest_slope

SLOPES = [0.1, 1.0, 10.0, 100.0]
FALLS  = [1.24, 1.22, 1.18, 1.10]


def test_known_crossing():
    assert steepest_slope(SLOPES, FALLS) == pytest.approx(math.sqrt(10.0))


def test_order_of_runs():
    shuffled = [2, 0, 3, 1]
    slopes = [SLOPES[i] for i in shuffled]
    falls = [FALLS[i] for i in shuffled]
    assert steepest_slope(slopes, falls) == pytest.approx(math.sqrt(10.0))
    assert steepest_slope(list(reversed(SLOPES)), list(reversed(FALLS))) == pytest.approx(math.sqrt(10.0))


def test_first_crossing_counts():
    falls = [1.24, 1.19, 1.21, 1.10]
    assert steepest_slope(SLOPES, falls) == pytest.approx(10.0 ** (-1.0 + 0.8))


def test_other_floor():
    assert steepest_slope(SLOPES, FALLS, floor=1.23) == pytest.approx(10.0 ** -0.5)


def test_not_crossed():
    with pytest.raises(SlopeOutOfRange):
        steepest_slope(SLOPES, [1.25, 1.24, 1.23, 1.21])
    with pytest.raises(SlopeOutOfRange):
        steepest_slope(SLOPES, [1.19, 1.18, 1.17, 1.16])


@pytest.mark.parametrize(
    "slopes, falls",
    [
        ([1.0], [1.2]),
        (SLOPES, FALLS[:3]),
        (SLOPES, [1.24, math.nan, 1.18, 1.10]),
        ([0.0, 1.0, 10.0, 100.0], FALLS),
        ([0.1, 1.0, 1.0, 100.0], FALLS),
    ],
)
def test_garbled(slopes, falls):
    with pytest.raises(ValueError):
        steepest_slope(slopes, falls)
