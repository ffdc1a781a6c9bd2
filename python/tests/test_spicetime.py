# ----------------------------------------------------------------------------
# test_spicetime.py: SPICE time values
# ----------------------------------------------------------------------------

import pytest

from anise_meas.spicetime import halved, seconds


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("0.5u", 5e-7), ("20m", 2e-2), ("3.333e-07", 3.333e-7), ("10ns", 1e-8), ("2", 2.0),
])
def test_seconds(text, value):
    assert seconds(text) == pytest.approx(value, rel=1e-12)


def test_halved():
    assert float(halved("2u")) == pytest.approx(1e-6, rel=1e-12)
    assert float(halved("20m")) == pytest.approx(1e-2, rel=1e-12)


@pytest.mark.parametrize("text", ["", "2x", "u", "-1u", "0", "1meg"])
def test_garbled(text):
    with pytest.raises(ValueError):
        seconds(text)
