# ----------------------------------------------------------------------------
# test_glitch.py: PG peak over VSTORE
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from anise_meas import RecordError, peak_ratio_pct

TIME = np.linspace(0.0, 10.0, 11)
VSTORE = np.array([0.0, 0.005, 0.2, 0.4, 0.6, 0.8, 1.0, 1.1, 1.15, 1.15, 1.15])


@pytest.mark.parametrize("first, second", [(0.05, 0.08), (0.08, 0.05)])
def test_peak_either_order(first, second):
    pg = np.zeros_like(VSTORE)
    pg[3] = first * VSTORE[3]
    pg[6] = second * VSTORE[6]
    assert peak_ratio_pct(TIME, VSTORE, pg, 0.0, 10.0) == pytest.approx(8.0)


def test_window_and_low_vstore():
    pg = np.zeros_like(VSTORE)
    pg[1] = 0.004
    pg[9] = 0.5 * VSTORE[9]
    pg[4] = 0.03 * VSTORE[4]
    assert peak_ratio_pct(TIME, VSTORE, pg, 0.0, 8.0) == pytest.approx(3.0)
    assert peak_ratio_pct(TIME, VSTORE, pg, 0.0, 10.0) == pytest.approx(50.0)


def test_empty_window():
    with pytest.raises(RecordError):
        peak_ratio_pct(TIME, VSTORE, np.zeros_like(VSTORE), 0.0, 1.5)
