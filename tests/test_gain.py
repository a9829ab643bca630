# ----------------------------------------------------------------------------
# test_gain.py   Lock-point gain of the PFD and pumps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import blocks
from cusp import gain as g
from cusp.measure import MeasureError
from cusp.spice import SimError

STATIC_P, STATIC_I = 274e-6, 46e-6


def charges(offsets, zero, static, gain, span, level=0.0):
    e = np.asarray(offsets) - zero
    return level - static * (e + g.excess(e, gain, span))


def cycles(zero=12e-12, gains=(2.2, 1.6), spans=(100e-12, 150e-12)):
    cmd = np.asarray(g.OFFSETS[len(g.LEAD):])
    q_p = charges(cmd, zero, STATIC_P, gains[0], spans[0], level=3e-15)
    q_i = charges(cmd, zero, STATIC_I, gains[1], spans[1])
    return cmd, q_p, q_i


# ---- schedule and waveforms

def test_schedule_places_offsets_and_bounds():
    ref, div, bounds = g.schedule([0.0, 20e-12, -1e-9])
    assert ref == pytest.approx(g.T_FIRST + g.T_REF * np.arange(3))
    assert div - ref == pytest.approx([0.0, 20e-12, -1e-9])
    assert bounds.size == 4 and bounds[0] == pytest.approx(g.T_FIRST - g.T_QUIET)
    with pytest.raises(MeasureError):
        g.schedule([0.0, g.T_QUIET])
    with pytest.raises(MeasureError):
        g.schedule([0.0, float("nan")])


def test_cycle_charges_known_answer():
    # 300 uA for 100 ps in each cycle, and -46 uA for 50 ps: 30 fC and -2.3 fC
    t = np.arange(0, 40e-9, 1e-12)
    i = np.where((t % 10e-9 > 5e-9) & (t % 10e-9 < 5.1e-9), 300e-6, 0.0)
    bounds = [2e-9, 12e-9, 22e-9, 32e-9]
    assert g.cycle_charges(t, i, bounds) == pytest.approx([30e-15] * 3, rel=0.02)
    i = np.where((t % 10e-9 > 5e-9) & (t % 10e-9 < 5.05e-9), -46e-6, 0.0)
    assert g.cycle_charges(t, i, bounds) == pytest.approx([-2.3e-15] * 3, rel=0.03)


def test_cycle_charges_refuse_garbled_input():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(MeasureError):
        g.cycle_charges(t, np.zeros_like(t), [10e-9])
    with pytest.raises(MeasureError):
        g.cycle_charges(t, np.zeros_like(t), [20e-9, 10e-9])
    with pytest.raises(MeasureError):
        g.cycle_charges(t, np.zeros_like(t), [10e-9, 50e-9])
    with pytest.raises(MeasureError):
        g.cycle_charges(t, np.full_like(t, np.nan), [10e-9, 20e-9])


def ramps(edges, t, vdd=1.8, edge=100e-12):
    v = np.zeros_like(t)
    for at in edges:
        v += np.clip((t - at) / edge + 0.5, 0, 1) - np.clip((t - at - 5e-9) / edge + 0.5, 0, 1)
    return vdd * v


def test_pin_offsets_known_answer_and_sign():
    t = np.arange(0, 40e-9, 1e-12)
    ref = np.array([5e-9, 15e-9, 25e-9])
    div = ref + np.array([0.0, 12e-12, -30e-12])
    got = g.pin_offsets(t, ramps(ref, t), ramps(div, t), 0.9, ref, div, 0.5e-9)
    assert got == pytest.approx([0.0, 12e-12, -30e-12], abs=0.05e-12)
    swapped = g.pin_offsets(t, ramps(div, t), ramps(ref, t), 0.9, div, ref, 0.5e-9)
    assert swapped == pytest.approx([0.0, -12e-12, 30e-12], abs=0.05e-12)


def test_pin_offsets_missing_edge_fails():
    t = np.arange(0, 40e-9, 1e-12)
    ref = np.array([5e-9, 15e-9, 25e-9])
    with pytest.raises(MeasureError):
        g.pin_offsets(t, ramps(ref, t), ramps(ref[:2], t), 0.9, ref, ref, 0.5e-9)
    with pytest.raises(MeasureError):
        g.pin_offsets(t, ramps(ref, t), ramps(ref, t), 0.9, ref, ref[:2], 0.5e-9)


# ---- lock point, slope, gain

def test_lock_point_and_slope_known_answer():
    x = np.asarray(g.NEAR)
    q = charges(x, 12.7e-12, STATIC_I, 1.6, 150e-12)
    zero, slope = g.lock_point(x, q)
    assert zero == pytest.approx(12.7e-12, abs=0.05e-12)
    assert slope == pytest.approx(-1.6 * STATIC_I, rel=0.01)
    # the order of the points does not matter
    assert g.lock_point(x[::-1], q[::-1]) == pytest.approx((zero, slope))


# pump_i's charges at the NEAR offsets read at the pins (ps, fC), pump bench at ss, CI run of bb0d396:
# a kink between 5.66 and 14.52 ps puts the local quadratic's zero 0.13 ps below its bracket
SS_PINS = np.array([-30.68, -25.37, -20.63, -14.62, -10.19, -5.66, 0.0, 5.66, 10.19, 14.52, 20.83,
                    25.31, 30.53]) * 1e-12
SS_Q    = np.array([2.789, 2.465, 2.097, 1.719, 1.356, 0.918, 0.483, 0.056, -0.409, -0.855, -1.268,
                    -1.728, -2.164]) * 1e-15


def test_lock_point_takes_a_zero_outside_its_bracket_within_the_fit_scatter():
    zero, slope = g.lock_point(SS_PINS, SS_Q)
    assert zero == pytest.approx(5.53e-12, abs=0.05e-12)
    assert slope == pytest.approx(-89.9e-6, rel=0.02)
    assert g.lock_point(SS_PINS[::-1], SS_Q[::-1]) == pytest.approx((zero, slope))


def test_lock_point_refuses_a_zero_beyond_the_fit_scatter():
    # the 10.19 ps point's sign flipped: the bracket moves to 10.19 to 14.52 ps, the fit's zero
    # stays near 7 ps, 3 ps outside against a scatter under 1 ps
    q = SS_Q.copy()
    q[8] = 0.05e-15
    with pytest.raises(MeasureError, match="outside its bracket"):
        g.lock_point(SS_PINS, q)


def test_lock_point_refuses_swapped_pump_and_no_zero():
    x = np.asarray(g.NEAR)
    q = charges(x, 12.7e-12, STATIC_I, 1.6, 150e-12)
    with pytest.raises(MeasureError):
        g.lock_point(x, -q)
    with pytest.raises(MeasureError):
        g.lock_point(x, q + 10e-15)
    with pytest.raises(MeasureError):
        g.lock_point(x[:3], q[:3])
    with pytest.raises(MeasureError):
        g.lock_point(x, np.append(q[:-1], np.nan))


def test_lock_gains_known_answer():
    cmd, q_p, q_i = cycles()
    got = g.lock_gains(cmd, cmd, q_p, q_i, STATIC_P, STATIC_I)
    assert got["zero_s"] == pytest.approx(12e-12, abs=0.05e-12)
    assert got["gain_p"] == pytest.approx(2.2, rel=0.02)
    assert got["gain_i"] == pytest.approx(1.6, rel=0.02)
    assert got["slope_p_a"] == pytest.approx(2.2 * STATIC_P, rel=0.02)
    assert got["charge_p_c"] == pytest.approx(3e-15, rel=0.02)
    assert got["span_p_s"] == pytest.approx(100e-12, rel=0.05)
    assert got["span_i_s"] == pytest.approx(150e-12, rel=0.05)
    assert got["misfit_p"] < 1e-3 and got["misfit_i"] < 1e-3


def test_lock_gains_static_pumps_read_one():
    cmd, q_p, q_i = cycles(zero=0.4e-12, gains=(1.0, 1.0))
    got = g.lock_gains(cmd, cmd, q_p, q_i, STATIC_P, STATIC_I)
    assert got["gain_p"] == pytest.approx(1.0, rel=0.01)
    assert got["gain_i"] == pytest.approx(1.0, rel=0.01)
    # the static current doubled halves the gain
    half = g.lock_gains(cmd, cmd, q_p, q_i, 2 * STATIC_P, STATIC_I)
    assert half["gain_p"] == pytest.approx(0.5, rel=0.01)


def test_lock_gains_refuse_garbled_input():
    cmd, q_p, q_i = cycles()
    with pytest.raises(MeasureError):
        g.lock_gains(cmd, cmd, -q_p, q_i, STATIC_P, STATIC_I)
    with pytest.raises(MeasureError):
        g.lock_gains(cmd, cmd, q_p[:-1], q_i, STATIC_P, STATIC_I)
    with pytest.raises(MeasureError):
        g.lock_gains(cmd, cmd, q_p, q_i, 0.0, STATIC_I)
    with pytest.raises(MeasureError):
        g.lock_gains(cmd, cmd, q_p, q_i, STATIC_P, float("nan"))


def test_history_spread_in_both_orders():
    cmd = np.array([0.0, g.REPEAT, -1e-9, g.REPEAT, 1e-9, g.REPEAT])
    q = np.array([5.0, 1.0, 50.0, 1.7, -50.0, 0.2]) * 1e-15
    assert g.history(cmd, q) == pytest.approx(1.5e-15)
    assert g.history(cmd[::-1], q[::-1]) == pytest.approx(1.5e-15)
    with pytest.raises(MeasureError):
        g.history(cmd[:2], q[:2])


def test_logic_pwl_levels():
    text = g.logic_pwl([5e-9], 5e-9, 1.8, 40e-12)
    values = [float(v) for v in text[4:-1].split()[1::2]]
    # the source is the net's inverse: high, low while the net is high, high again
    assert values[0] == 1.8 and min(values) == 0.0 and values[-1] == 1.8
    complement = g.logic_pwl([5e-9], 5e-9, 1.8, 40e-12, complement=True)
    assert [float(v) for v in complement[4:-1].split()[1::2]] == [1.8 - v for v in values]


# ---- static currents from the deck's output

def test_static_currents_known_answer():
    out = "up_p = 2.800000e-04\nup_i = 4.700000e-05\ndn_p = 2.700000e-04\ndn_i = 4.500000e-05\n"
    assert blocks.static_currents(out) == pytest.approx((275e-6, 46e-6))


@pytest.mark.parametrize("out", [
    "up_p = 2.8e-04\nup_i = 4.7e-05\ndn_p = -2.7e-04\ndn_i = 4.5e-05\n",
    "up_p = 2.8e-04\nup_i = 4.7e-05\ndn_p = 2.7e-04\n",
    "",
])
def test_static_currents_refuse_wrong_or_missing(out):
    with pytest.raises(SimError):
        blocks.static_currents(out)
