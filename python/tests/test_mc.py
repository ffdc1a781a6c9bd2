# ----------------------------------------------------------------------------
# test_mc.py: Monte Carlo summary
# ----------------------------------------------------------------------------

import math

import pytest

from anise_meas import summarise

LIMITS = {
    "vth_rise_v": (1.27, 1.35),
    "iq_na":      (None, 300.0),
}


def test_fraction_and_stats():
    rows = [
        {"vth_rise_v": 1.30, "iq_na": 150.0},
        {"vth_rise_v": 1.36, "iq_na": 140.0},
        {"vth_rise_v": 1.28, "iq_na": 310.0},
        {"vth_rise_v": 1.27, "iq_na": 300.0},
    ]
    summary = summarise(rows, LIMITS)
    assert summary.samples == 4
    assert summary.passing == 2
    assert summary.fraction == pytest.approx(0.5)
    rise = summary.figures["vth_rise_v"]
    assert (rise.minimum, rise.maximum) == (1.27, 1.36)
    assert rise.mean == pytest.approx(1.3025)
    assert summary.figures["iq_na"].maximum == 310.0


def test_failed_and_missing_are_misses():
    rows = [
        {"vth_rise_v": 1.30, "iq_na": 150.0},
        {"vth_rise_v": None, "iq_na": 150.0},
        {"iq_na": 150.0},
        {"vth_rise_v": math.nan, "iq_na": 150.0},
    ]
    summary = summarise(rows, LIMITS)
    assert summary.passing == 1
    assert summary.fraction == pytest.approx(0.25)
    assert summary.figures["vth_rise_v"].count == 1
    assert summary.figures["iq_na"].count == 4


def test_figure_without_values():
    summary = summarise([{"iq_na": None}], {"iq_na": (None, 300.0)})
    assert summary.fraction == 0.0
    assert math.isnan(summary.figures["iq_na"].mean)


def test_empty():
    with pytest.raises(ValueError):
        summarise([], LIMITS)
