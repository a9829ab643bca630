# ----------------------------------------------------------------------------
# test_lpf.py   Filter bench: the proportional pole
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import lpf
from cusp.measure import MeasureError


def test_pole_known_answer():
    # 10 kohm and 1.6 pF: 9.947 MHz (a factor of 2 or of 2 pi is far outside 0.1 %)
    assert lpf.pole_hz(10e3, 1.6e-12) == pytest.approx(9.947e6, rel=1e-3)


def test_pole_falls_as_either_value_grows():
    base = lpf.pole_hz(10e3, 1.6e-12)
    assert lpf.pole_hz(20e3, 1.6e-12) == pytest.approx(base / 2)
    assert lpf.pole_hz(10e3, 16e-12) == pytest.approx(base / 10)


@pytest.mark.parametrize("r, c", [(0.0, 1.6e-12), (10e3, -1e-12), (np.nan, 1e-12), (10e3, np.inf)])
def test_pole_refuses_garbled_values(r, c):
    with pytest.raises(MeasureError):
        lpf.pole_hz(r, c)
