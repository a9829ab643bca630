# ----------------------------------------------------------------------------
# test_fit.py   Oscillator fits against known curves
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cusp_model.fit import FitError, fit_vco, nearest_band


def test_fit_recovers_known_curve():
    vi = np.linspace(0.45, 1.35, 5)
    f = 2.4e9 + 125e6 * (vi - 0.9) - 20e6 * (vi - 0.9) ** 2
    fit = fit_vco(vi, f, 0.9, 0.9, [0.85, 0.95], [2.4e9 - 5e6, 2.4e9 + 5e6])
    assert fit.f0 == pytest.approx(2.4e9)
    assert fit.k1 == pytest.approx(125e6, rel=1e-6)
    assert fit.k2 == pytest.approx(-20e6, rel=1e-6)
    assert fit.kp == pytest.approx(100e6, rel=1e-6)
    assert fit.ki(0.9) == pytest.approx(125e6, rel=1e-6)
    # the inverse lands on the monotonic branch, and a sign error would put it on the wrong side
    v = fit.vi_for(2.41e9)
    assert v > 0.9 and fit.f(v, 0.9) == pytest.approx(2.41e9, rel=1e-9)
    v2 = fit.vi_for(2.39e9)
    assert v2 < 0.9


def test_fit_falling_curve():
    # the product's polarity: f falls with vi and vp, K_I and K_P negative
    vi = np.linspace(0.45, 1.35, 5)
    f = 2.4e9 - 125e6 * (vi - 0.9) - 20e6 * (vi - 0.9) ** 2
    fit = fit_vco(vi, f, 0.9, 0.9, [0.85, 0.95], [2.4e9 + 5e6, 2.4e9 - 5e6])
    assert fit.k1 == pytest.approx(-125e6, rel=1e-6)
    assert fit.kp == pytest.approx(-100e6, rel=1e-6)
    assert fit.ki(1.1) == pytest.approx(-133e6, rel=1e-6)
    v = fit.vi_for(2.41e9)
    assert v < 0.9 and fit.f(v, 0.9) == pytest.approx(2.41e9, rel=1e-9)
    assert fit.vi_for(2.39e9) > 0.9
    assert fit.vi_for(2.4e9, vp=1.0) == pytest.approx(0.9 - 0.1 * 100 / 125, abs=2e-3)


def test_fit_expression_matches_python():
    fit = fit_vco([0.5, 0.9, 1.3], [2.35e9, 2.4e9, 2.44e9], 0.9, 0.9, [0.8, 1.0], [2.39e9, 2.41e9])
    expr = fit.spice_expr("VI", "VP").replace("VI", "1.1").replace("VP", "0.95")
    assert eval(expr) == pytest.approx(float(fit.f(1.1, 0.95)), rel=1e-12)


def test_fit_rejects_garbled():
    with pytest.raises(FitError):
        fit_vco([0.5, 0.9], [1, 2], 0.9, 0.9)
    with pytest.raises(FitError):
        fit_vco([0.5, 0.9, 1.3], [1, np.nan, 2], 0.9, 0.9)
    with pytest.raises(FitError):
        fit_vco([0.5, 0.5, 0.5], [1, 2, 3], 0.9, 0.9)
    with pytest.raises(FitError):
        fit_vco([0.5, 0.9, 1.3], [1, 2, 3], 0.9, 0.9, [0.9], [2])


def test_unreachable_target_fails():
    fit = fit_vco([0.5, 0.9, 1.3], [2.3e9, 2.35e9, 2.38e9], 0.9, 0.9)
    with pytest.raises(FitError):
        fit.vi_for(3.0e9)


def test_nearest_band_both_orders():
    assert nearest_band([2.2e9, 2.3e9, 2.41e9, 2.5e9], 2.4e9) == 2
    assert nearest_band([2.5e9, 2.41e9, 2.3e9, 2.2e9], 2.4e9) == 1
    with pytest.raises(FitError):
        nearest_band([], 2.4e9)
