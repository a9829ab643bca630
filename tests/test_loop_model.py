# ----------------------------------------------------------------------------
# test_loop_model.py   Small-signal loop against known answers
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from cusp_model.loop import LoopError, LoopParams, from_params
from cusp_model.params import load_params, parse_params

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def test_type2_crossover_and_margin_analytic():
    # no pole (tiny C_P) and no delay (very fast reference): L = (a + b/s)/s, a = I_P K_P R_P / N,
    # b = I_I K_I / (C_I N); |L| = 1 at w^2 = (a^2 + sqrt(a^4 + 4 b^2))/2; PM = 90 - atan(b/(a w)).
    p = LoopParams(c_p=1e-18, f_ref=1e15)
    a = p.i_p * p.k_p * p.r_p / p.n
    b = p.i_i * p.k_i / (p.c_i * p.n)
    w = np.sqrt((a ** 2 + np.sqrt(a ** 4 + 4 * b ** 2)) / 2)
    assert p.unity_gain_hz() == pytest.approx(w / (2 * np.pi), rel=1e-6)
    pm = 90 - np.degrees(np.arctan(b / (a * w)))
    assert p.phase_margin_deg() == pytest.approx(pm, abs=1e-3)


def test_plan_numbers():
    p = LoopParams()
    assert p.unity_gain_hz() == pytest.approx(2.0e6, rel=0.05)
    assert p.zero_hz() == pytest.approx(0.414e6, rel=0.01)
    assert p.pole_hz() == pytest.approx(9.95e6, rel=0.01)
    assert 60 < p.phase_margin_deg() < 67
    # doubling the pump current raises the crossover by nearly 2x (a factor-2 error shows)
    p2 = LoopParams(i_p=600e-6, i_i=50e-6)
    assert 1.7 < p2.unity_gain_hz() / p.unity_gain_hz() < 2.1


def test_phase_step_without_delay_analytic():
    # with no delay 1 / (1 + L) is rational: s^2 (1 + s tau) / (tau s^3 + s^2 + (a + b tau) s + b)
    p = LoopParams(f_ref=1e15)
    a = p.i_p * p.k_p * p.r_p / p.n
    b = p.i_i * p.k_i / (p.c_i * p.n)
    tau = p.r_p * p.c_p
    t = np.linspace(0, 2e-6, 201)
    _, expected = signal.step(([tau, 1, 0, 0], [tau, 1, a + b * tau, b]), T=t)
    error = p.phase_step_error(t)
    assert np.max(np.abs(error - expected)) < 1e-4
    assert error[0] == 1.0 and error.min() < -0.05


def test_phase_step_delay_holds_the_error():
    p = LoopParams(t_loop=2e-9)
    t = np.array([0.0, 6.9e-9, 7.1e-9, 20e-9])
    error = p.phase_step_error(t)
    # nothing corrects before T_d = 7 ns; the correction's sign brings the error down
    assert error[0] == error[1] == 1.0
    assert error[2] < 1.0 and error[3] < error[2]


def test_from_params_operating_point():
    params = load_params(CASE)
    vi = params.vi_for(3, 2.4e9)
    loop = from_params(params, 3, vi, trim=15)
    assert loop.i_p == pytest.approx(2 * 288.9e-6)
    assert loop.i_i == pytest.approx(48.2e-6)
    # gains as magnitudes: the file's K are negative, f falling with vp and vi
    assert loop.k_p == pytest.approx(102.6e6)
    assert params.k_i(3, vi) < 0
    assert loop.k_i == pytest.approx(-float(params.k_i(3, vi)))
    assert (loop.r_p, loop.c_p, loop.c_i) == (1e4, 1.49e-12, 9.34e-12)
    assert loop.t_loop == params.div_delay_s
    nominal = from_params(params, 3, vi)
    assert 1.9e6 < nominal.unity_gain_hz() < 2.2e6
    assert 1.7 < loop.unity_gain_hz() / nominal.unity_gain_hz() < 2.1


def test_magnitudes_keep_bandwidth_and_margin():
    # the tt case and the same loop typed with K_P and K_I as magnitudes agree to the digit
    params = load_params(CASE)
    for vi in params.window + (0.9,):
        loop = from_params(params, 3, vi)
        typed = LoopParams(i_p=288.9e-6, r_p=1e4, c_p=1.49e-12, k_p=102.6e6, i_i=48.2e-6,
                           k_i=abs(float(params.k_i(3, vi))), c_i=9.34e-12,
                           t_loop=params.div_delay_s)
        assert loop.unity_gain_hz() == pytest.approx(typed.unity_gain_hz(), rel=1e-12)
        assert loop.phase_margin_deg() == pytest.approx(typed.phase_margin_deg(), rel=1e-12)


def test_old_polarity_has_no_loop():
    # f rising with vp and vi against the pumps' one wiring: positive feedback, refused
    tree = json.loads(CASE.read_text())
    tree["vco"]["f_hz"] = [row[::-1] for row in tree["vco"]["f_hz"]]
    tree["vco"]["kp_hz_per_v"] = [-k for k in tree["vco"]["kp_hz_per_v"]]
    params = parse_params(tree)
    with pytest.raises(LoopError):
        from_params(params, 3, 0.9)


@pytest.mark.parametrize("name, value", [("k_p", -100e6), ("k_i", -125e6), ("i_p", 0.0),
                                         ("c_i", -4e-12)])
def test_signed_gain_fails(name, value):
    with pytest.raises(LoopError):
        LoopParams(**{name: value})


def test_from_params_takes_the_lock_point_gains():
    # each pump's current is its static one times its own gain; static=True keeps the static loop
    tree = json.loads(CASE.read_text())
    tree["pfd"].update(gain_p=2.2, gain_i=1.6)
    params = parse_params(tree)
    vi = params.vi_for(3, 2.4e9)
    loop = from_params(params, 3, vi)
    assert loop.i_p == pytest.approx(2.2 * 288.9e-6)
    assert loop.i_i == pytest.approx(1.6 * 48.2e-6)
    static = from_params(params, 3, vi, static=True)
    assert (static.i_p, static.i_i) == pytest.approx((288.9e-6, 48.2e-6))
    # the gains of the loop push the unity gain well past 2.5 MHz
    assert loop.unity_gain_hz() / static.unity_gain_hz() > 1.7
    swapped = from_params(parse_params({**tree, "pfd": {**tree["pfd"], "gain_p": 1.6,
                                                        "gain_i": 2.2}}), 3, vi)
    assert swapped.i_p == pytest.approx(1.6 * 288.9e-6)
    assert swapped.i_i == pytest.approx(2.2 * 48.2e-6)
