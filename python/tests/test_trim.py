# ----------------------------------------------------------------------------
# test_trim.py: trim code and divider law
# ----------------------------------------------------------------------------

import math

import pytest

from anise_meas import predicted_rise, trim_code


@pytest.mark.parametrize(
    "v_rise, code",
    [(1.31, 16), (1.10, 1), (1.55, 28), (1.0, 0), (2.0, 31)],
)
def test_codes(v_rise, code):
    assert trim_code(v_rise) == code


def test_code_rises_with_threshold():
    codes = [trim_code(0.9 + 0.01 * step) for step in range(100)]
    assert codes == sorted(codes)
    assert codes[0] == 0 and codes[-1] == 31


@pytest.mark.parametrize("v_rise", [1.12, 1.2, 1.31, 1.4, 1.495])
def test_trimmed_within_half_step(v_rise):
    code = trim_code(v_rise)
    assert abs(predicted_rise(v_rise, code) - 1.31) <= 0.5 * 0.0125 * v_rise + 1e-12


def test_divider_law():
    assert predicted_rise(1.31, 16) == pytest.approx(1.31)
    assert predicted_rise(1.31, 0) == pytest.approx(1.31 * 1.2)
    assert predicted_rise(1.31, 31) == pytest.approx(1.31 * (1 - 0.1875))


def test_other_target():
    assert trim_code(1.31, target=1.31 * 1.0125) == 15


@pytest.mark.parametrize("v_rise", [0.0, -1.3, math.nan, math.inf])
def test_bad_threshold(v_rise):
    with pytest.raises(ValueError):
        trim_code(v_rise)
    with pytest.raises(ValueError):
        predicted_rise(v_rise, 16)
