# ----------------------------------------------------------------------------
# test_pump.py   Pump bench measurements, timeline and deck refusals
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import pump as p
import spe
from cusp import cells, spice
from cusp.measure import MeasureError
from cusp.spice import SimError

F = 100e6
T = 1 / F


def pulses(n, t0, width, delay=0.0, edge=40e-12, vdd=1.8, step=2e-12, fall_delay=None):
    """n pulses one period apart: rise at t0 + k T + delay, fall width later (+ fall_delay)."""
    t = np.arange(0, n * T + t0 + 1e-9, step)
    v = np.zeros_like(t)
    fd = delay if fall_delay is None else fall_delay
    for k in range(n):
        r = t0 + k * T + delay
        f = t0 + k * T + width + fd
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - f) / edge + 0.5, 0, 1)
    return t, v * vdd


def test_edge_skew_known_answer_and_sign():
    t, a = pulses(5, 2e-9, 120e-12)
    _, b = pulses(5, 2e-9, 120e-12, delay=6e-12)          # b 6 ps late on both edges
    assert p.edge_skew(t, a, b, 0.9, 0.0, 1e-9) == pytest.approx(6e-12, abs=0.2e-12)
    assert p.edge_skew(t, b, a, 0.9, 0.0, 1e-9) == pytest.approx(-6e-12, abs=0.2e-12)


def test_edge_skew_picks_the_worse_edge_in_both_orders():
    t, a = pulses(5, 2e-9, 120e-12)
    _, b = pulses(5, 2e-9, 120e-12, delay=2e-12, fall_delay=-7e-12)   # rise +2 ps, fall -7 ps
    assert p.edge_skew(t, a, b, 0.9, 0.0, 1e-9) == pytest.approx(-7e-12, abs=0.2e-12)
    _, c = pulses(5, 2e-9, 120e-12, delay=-7e-12, fall_delay=2e-12)   # rise -7 ps, fall +2 ps
    assert p.edge_skew(t, a, c, 0.9, 0.0, 1e-9) == pytest.approx(-7e-12, abs=0.2e-12)


def test_edge_skew_missing_partner_raises():
    t, a = pulses(5, 2e-9, 120e-12)
    with pytest.raises(MeasureError):
        p.edge_skew(t, a, np.zeros_like(a), 0.9, 0.0, 1e-9)


def test_charge_per_cycle_known_answer():
    # 25 uA for 120 ps in each 10 ns cycle: 3 fC a cycle; and a negative one
    t, v = pulses(6, 3e-9, 120e-12, edge=2e-12, vdd=1.0, step=1e-12)
    i = 25e-6 * v
    b = 3e-9 - 1e-9 + T * np.arange(6)
    q = p.charge_per_cycle(t, i, b)
    assert q.shape == (5,)
    assert q == pytest.approx(np.full(5, 3e-15), rel=0.01)
    assert p.charge_per_cycle(t, -i, b) == pytest.approx(np.full(5, -3e-15), rel=0.01)


def test_charge_per_cycle_bad_bounds_raise():
    t = np.linspace(0, 50e-9, 1001)
    i = np.zeros_like(t)
    with pytest.raises(MeasureError):
        p.charge_per_cycle(t, i, [10e-9])
    with pytest.raises(MeasureError):
        p.charge_per_cycle(t, i, [20e-9, 10e-9])
    with pytest.raises(MeasureError):
        p.charge_per_cycle(t, i, [10e-9, 60e-9])
    with pytest.raises(MeasureError):
        p.charge_per_cycle(t, np.full_like(t, np.nan), [10e-9, 20e-9])


def test_ripple_amplitude_removes_drift():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.9 + 1e-3 * np.sin(2 * np.pi * F * t) + 5e-3 * t / 200e-9   # 1 mV at f_ref on a 5 mV ramp
    assert p.ripple_amplitude(t, v, F, 10) == pytest.approx(1e-3, rel=0.01)
    # the second harmonic is not counted
    v2 = 0.9 + 1e-3 * np.sin(4 * np.pi * F * t)
    assert p.ripple_amplitude(t, v2, F, 10) < 1e-5


def test_ripple_amplitude_short_or_garbled_raises():
    t = np.linspace(0, 50e-9, 1001)
    with pytest.raises(MeasureError):
        p.ripple_amplitude(t, np.zeros_like(t), F, 10)
    with pytest.raises(MeasureError):
        p.ripple_amplitude(t, np.zeros(10), F, 2)


def test_spur_from_ripple_known_answer():
    # K_P 100 MHz/V x 2 mV = 200 kHz deviation at 100 MHz: beta 2e-3, sideband 1e-3: -60 dBc
    assert p.spur_from_ripple(100e6, 2e-3, 125e6, 0.0, F) == pytest.approx(-60.0, abs=0.01)
    # both paths add: 100e6 * 1e-3 + 125e6 * 0.8e-3 = 2e5 Hz, the same -60 dBc
    assert p.spur_from_ripple(100e6, 1e-3, 125e6, 0.8e-3, F) == pytest.approx(-60.0, abs=0.01)
    # ten times the ripple: 20 dB more
    assert p.spur_from_ripple(100e6, 20e-3, 125e6, 0.0, F) == pytest.approx(-40.0, abs=0.01)


def test_spur_from_ripple_garbled_raises():
    with pytest.raises(MeasureError):
        p.spur_from_ripple(100e6, np.nan, 125e6, 0.0, F)
    with pytest.raises(MeasureError):
        p.spur_from_ripple(-100e6, 1e-3, 125e6, 0.0, F)
    with pytest.raises(MeasureError):
        p.spur_from_ripple(100e6, 0.0, 125e6, 0.0, F)


def test_gain_magnitudes_take_either_sign():
    assert p.gain_magnitudes(-100e6, -125e6) == (100e6, 125e6)
    assert p.gain_magnitudes(95e6, 170e6) == (95e6, 170e6)


def test_gain_magnitudes_refuse_ports_that_tune_apart_or_not_at_all():
    for kp, ki in ((-100e6, 125e6), (100e6, -125e6), (0.0, -125e6), (-100e6, 0.0), (np.nan, -125e6)):
        with pytest.raises(MeasureError):
            p.gain_magnitudes(kp, ki)


def test_spur_from_negative_gains_by_magnitude():
    # the swapped loop's oscillator: frequency falls with both controls
    kp, ki = p.gain_magnitudes(-100e6, -125e6)
    assert p.spur_from_ripple(kp, 1e-3, ki, 0.8e-3, F) == pytest.approx(-60.0, abs=0.01)


def test_match_window_known_answer_both_ends():
    v = np.linspace(0.3, 1.5, 13)                 # 0.1 V steps
    mis = np.array([5, 3, 1, 0.5, 0, 0, 0, 0, 0, -0.5, -1, -4, -8], dtype=float)
    lo, hi = p.match_window(v, mis, 2.0, 0.9)
    assert lo == pytest.approx(0.45, abs=1e-9)    # 3 % at 0.4, 1 % at 0.5: 2 % halfway
    assert hi == pytest.approx(1.3333333, abs=1e-6)   # -1 % at 1.3, -4 % at 1.4
    # mirrored curve: the ends swap
    lo2, hi2 = p.match_window(v, -mis[::-1], 2.0, 0.9)
    assert lo2 == pytest.approx(1.8 - 1.3333333, abs=1e-6)
    assert hi2 == pytest.approx(1.8 - 0.45, abs=1e-9)


def test_match_window_bad_input_raises():
    v = np.linspace(0.3, 1.5, 13)
    with pytest.raises(MeasureError):
        p.match_window(v, np.full(13, 5.0), 2.0, 0.9)      # no match at the centre
    with pytest.raises(MeasureError):
        p.match_window(v, np.zeros(12), 2.0, 0.9)
    with pytest.raises(MeasureError):
        p.match_window(v[::-1], np.zeros(13), 2.0, 0.9)
    with pytest.raises(MeasureError):
        p.match_window(v, np.full(13, np.nan), 2.0, 0.9)


def tank_coupled(q_cycle, c_port, drift):
    """A pump's current into its node: q_cycle in a 150 ps pulse after each 10 ns reference edge, the
    displacement current of c_port under a 10 mV, 2.43 GHz swing and a drift of the node (V/s)."""
    t = np.arange(0.0, 80e-9, 1e-12)
    pulse = np.zeros_like(t)
    for k in range(8):
        pulse[(t >= 3e-9 + k * T) & (t < 3e-9 + k * T + 150e-12)] = q_cycle / 150e-12
    w = 2 * np.pi * 2.43e9
    v = 0.9 + 10e-3 * np.sin(w * t) + drift * t
    i = pulse - c_port * (10e-3 * w * np.cos(w * t) + drift)
    return t, i, v


def test_net_charge_known_answer_through_the_tank_swing():
    # 0.2 fC a cycle under 340 fF of port: a plain integral sees the tank's phase at each bound
    t, i, v = tank_coupled(0.2e-15, 340e-15, -0.1e6)
    b = 3e-9 - 1e-9 + T * np.arange(1, 8)
    q, c = p.net_charge(t, i, v, b, 2e-9)
    assert q == pytest.approx(np.full(6, 0.2e-15), abs=0.005e-15)
    assert c == pytest.approx(340e-15, rel=0.01)
    plain = p.charge_per_cycle(t, i, b)
    assert np.ptp(plain) > 1e-15
    # the opposite charge and twice the port
    q2, c2 = p.net_charge(*tank_coupled(-0.4e-15, 680e-15, 0.1e6), b, 2e-9)
    assert q2 == pytest.approx(np.full(6, -0.4e-15), abs=0.005e-15)
    assert c2 == pytest.approx(680e-15, rel=0.01)


def test_net_charge_bad_input_raises():
    t, i, v = tank_coupled(0.2e-15, 340e-15, 0.0)
    with pytest.raises(MeasureError):
        p.net_charge(t, i, v, [12e-9], 2e-9)
    with pytest.raises(MeasureError):
        p.net_charge(t, i, v, [12e-9, 13e-9], 2e-9)            # bounds closer than the span
    with pytest.raises(MeasureError):
        p.net_charge(t, i, v, [1e-9, 12e-9], 2e-9)             # span before the waveform starts
    with pytest.raises(MeasureError):
        p.net_charge(t, i, v, [12e-9, 90e-9], 2e-9)            # bound after it ends
    with pytest.raises(MeasureError):
        p.net_charge(t, i, v[:-1], [12e-9, 22e-9], 2e-9)
    with pytest.raises(MeasureError, match="swing"):
        p.net_charge(t, i, np.full_like(t, 0.9) + 1e3 * t, [12e-9, 22e-9, 32e-9], 2e-9)  # tank held
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        p.net_charge(t, bad, v, [12e-9, 22e-9], 2e-9)


def test_cycle_steps_known_answer_and_sign():
    # vi rises 30 uV in each 10 ns cycle (a step at each pulse), with ringing of +-20 uV in the span
    t = np.arange(0, 60e-9, 5e-12)
    k = np.floor((t - 5e-9) / T) + 1
    v = 0.9 + 30e-6 * np.clip(k, 0, None) + 20e-6 * np.where(np.arange(t.size) % 2, 1, -1)
    b = 5e-9 - 3e-9 + T * np.arange(1, 5)
    dv = p.cycle_steps(t, v, b, 1e-9)
    assert dv == pytest.approx(np.full(3, 30e-6), abs=1e-6)
    assert p.cycle_steps(t, 1.8 - v, b, 1e-9) == pytest.approx(np.full(3, -30e-6), abs=1e-6)


def test_cycle_steps_bad_input_raises():
    t = np.linspace(0, 50e-9, 1001)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        p.cycle_steps(t, v, [20e-9], 1e-9)
    with pytest.raises(MeasureError):
        p.cycle_steps(t, v, [20e-9, 20.5e-9], 1e-9)        # bounds closer than the span
    with pytest.raises(MeasureError):
        p.cycle_steps(t, v, [0.5e-9, 20e-9], 1e-9)         # span before the waveform starts
    with pytest.raises(MeasureError):
        p.cycle_steps(t, np.full_like(t, np.nan), [10e-9, 20e-9], 1e-9)


def test_sweep_match_known_answer_and_sign():
    v = np.linspace(0.3, 1.5, 13)
    up = np.column_stack((v, np.full(13, 300e-6)))
    dn = np.column_stack((v, np.full(13, -294e-6)))          # the sink's current leaves the source
    vv, i_up, i_dn, mis = p.sweep_match(up, dn)
    assert vv == pytest.approx(v)
    assert i_up == pytest.approx(300e-6) and i_dn == pytest.approx(294e-6)
    assert mis == pytest.approx(np.full(13, (300 / 294 - 1) * 100))
    _, _, _, mis2 = p.sweep_match(np.column_stack((v, -dn[:, 1])), np.column_stack((v, -up[:, 1])))
    assert mis2 == pytest.approx(np.full(13, (294 / 300 - 1) * 100))


def test_sweep_match_bad_input_raises():
    v = np.linspace(0.3, 1.5, 13)
    up = np.column_stack((v, np.full(13, 300e-6)))
    dn = np.column_stack((v, np.full(13, -300e-6)))
    with pytest.raises(MeasureError):
        p.sweep_match(dn, up)                                 # swapped: currents of the wrong sign
    with pytest.raises(MeasureError):
        p.sweep_match(up[:5], dn[:5])
    with pytest.raises(MeasureError):
        p.sweep_match(up, dn[:-1])
    with pytest.raises(MeasureError):
        p.sweep_match(up, np.column_stack((v + 0.01, dn[:, 1])))
    bad = up.copy()
    bad[3, 1] = np.nan
    with pytest.raises(MeasureError):
        p.sweep_match(bad, dn)


# ---- timeline

def test_timeline_settles_then_closes_in_the_quiet_part():
    tl = p.Timeline([(0.5, [0.0] * 4), (0.9, [0.0, 5e-12])], 1.8)
    # the first close leaves room for the tank's release and the matching amplifier's watch
    assert tl.closes[0] == pytest.approx(p.T_SETTLE)
    assert tl.tank - p.T_WATCH > 0
    for k, close in enumerate(tl.closes):
        first = tl.cycles[k][0]
        assert first - close == pytest.approx(p.T_QUIET)
        assert np.all(np.diff(tl.cycles[k]) == pytest.approx(p.T_REF))
    # the second segment presets vi again, PFD cleared, before its close
    t_preset = tl.closes[1] - p.T_PRESET
    assert tl.clr[1] == (pytest.approx(t_preset), 1.8)
    assert tl.loop[1] == (pytest.approx(t_preset), 0.0)
    assert tl.vpre == [(pytest.approx(t_preset), 0.9)]
    # div follows ref by the offsets after the close, none before
    off = tl.div[1] - tl.ref[1]
    assert off[:p.N_LEAD] == pytest.approx(0.0)
    assert off[p.N_LEAD:] == pytest.approx([0.0, 5e-12])
    assert tl.tstop > tl.cycles[1][-1] + p.T_REF - p.T_QUIET


def test_timeline_enables_pumps_and_bias_from_the_start():
    # each net is the inverse of its bench source: pdn low and cp_en high at the operating point
    src = p.Timeline([(None, [0.0] * 3)], 1.8).sources().splitlines()
    assert "vs_pdn s_pdn 0 pwl(0.000000e+00 1.8)" in src
    assert "vs_cp_en s_cp_en 0 pwl(0.000000e+00 0)" in src


def test_timeline_bounds_before_each_edge():
    tl = p.Timeline([(None, [0.0] * 3)], 1.8)
    b = tl.bounds(0)
    assert b.size == 4
    assert b[:3] == pytest.approx(tl.cycles[0] - p.T_QUIET)
    assert b[3] - b[2] == pytest.approx(p.T_REF)


# ---- deck builders refuse a netlist without one of their cells

def env_with(tmp_path, present):
    text = "".join(f".subckt {c} {cells.PORTS[c]}\n.ends\n" for c in present)
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* models\n")
    return spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})


TIMELINE = p.Timeline([(0.5, [0.0] * 3), (0.9, [0.0] * 3), (1.3, [0.0] * 3)], 1.8)
BUILDERS = {
    "match": (lambda env: p.match_deck(env), ["bias", "pump_p", "pump_i"]),
    "lock": (lambda env: p.lock_deck(env, TIMELINE, ["v(vp)"], "20p"),
             ["pfd", "pump_p", "pump_i", "lpf", "bias", "vco", "prescaler", "outbuf"]),
    "oscillator": (lambda env: p.vco_k_deck(env, 0.1, 0.9, 40e-9), ["bias", "vco", "prescaler", "outbuf"]),
    "ports": (lambda env: spe.port_deck(env, (0.5, 0.9, 1.3)), ["bias", "vco"]),
    "spe": (lambda env: spe.chain_deck(env, (1.45, 0.5), 0.9, (1e-9, 0.6e-12, 0.0), [13e-9], 9e-9, 20e-9,
                                       ["v(vi)"], "x.txt"),
            ["pfd", "pump_p", "pump_i", "lpf", "bias", "prescaler", "counters", "retime", "outbuf"]),
}


@pytest.mark.parametrize("name", sorted(BUILDERS))
def test_deck_builder_refuses_a_missing_cell(tmp_path, name):
    build, needed = BUILDERS[name]
    for gone in needed:
        folder = tmp_path / gone
        folder.mkdir()
        env = env_with(folder, [c for c in needed if c != gone])
        with pytest.raises(SimError, match=gone):
            build(env)


@pytest.mark.parametrize("name", sorted(BUILDERS))
def test_deck_builder_takes_the_bias_cell_and_no_initial_state(tmp_path, name):
    build, needed = BUILDERS[name]
    deck = build(env_with(tmp_path, needed))
    assert "xbias vdd 0 pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb" in deck
    assert ".ic" not in deck
    if "pfd" in needed:
        assert "xfp vdd vddp vddi 0 ref div divb clr dns ib_pp ib_pi ib_pfd vdd 0 vdd 0 cp_en vpo vio pfd_pumps" in deck
        assert "xl_ib_pfd" not in deck
        assert "xd_clr s_clr clr vdd 0 bdrv" in deck
    else:
        assert "xl_ib_pfd ib_pfd ib_pfd vdd vdd sky130_fd_pr__pfet_01v8" in deck


def test_deck_builder_refuses_wrong_ports(tmp_path):
    env = env_with(tmp_path, ["pump_p", "pump_i"])
    with open(env.netlist, "a") as f:
        f.write(".subckt bias vdd vss pdn ib_pp ib_pi ib_vco ib_pre ib_ob vcm vsb vpre\n.ends\n")
    with pytest.raises(SimError, match="bias"):
        p.match_deck(env)


def test_drift_known_answer_and_span():
    t = np.linspace(0, 2e-6, 2001)
    v = 0.9 + 5e-3 * np.exp(-t / 100e-9)
    assert p.drift(t, v, 2e-6, 200e-9) == pytest.approx(5e-3 * (np.exp(-18) - np.exp(-20)), abs=1e-9)
    assert p.drift(t, v, 0.3e-6, 200e-9) == pytest.approx(5e-3 * (np.exp(-1) - np.exp(-3)), rel=2e-2)
    with pytest.raises(MeasureError):
        p.drift(t, v, 0.1e-6, 200e-9)
    with pytest.raises(MeasureError):
        p.drift(t, v, 2.1e-6, 200e-9)


# ---- lock offset

def test_secant_offset_known_answer_from_either_side():
    # 0.05 fC a ps; -1.5 fC aligned puts the lock 30 ps early
    x, slope = p.secant_offset(0.0, -1.5e-15, -20e-12, -0.5e-15)
    assert x == pytest.approx(-30e-12, abs=1e-15)
    assert slope == pytest.approx(-50e-6, rel=1e-9)
    # the same line from the other pair of points, and the points given in the other order
    x2, _ = p.secant_offset(-40e-12, 0.5e-15, 10e-12, -2.0e-15)
    assert x2 == pytest.approx(-30e-12, abs=1e-15)
    x3, _ = p.secant_offset(-20e-12, -0.5e-15, 0.0, -1.5e-15)
    assert x3 == pytest.approx(-30e-12, abs=1e-15)
    # a positive charge aligned: div late; twice the slope halves the offset
    x4, _ = p.secant_offset(0.0, 0.8e-15, 10e-12, 0.3e-15)
    assert x4 == pytest.approx(16e-12, abs=1e-15)
    x5, _ = p.secant_offset(0.0, 0.8e-15, 10e-12, -0.2e-15)
    assert x5 == pytest.approx(8e-12, abs=1e-15)


def test_secant_offset_refuses_a_swapped_sign():
    # charge rising with the offset: pumps unswapped
    with pytest.raises(MeasureError, match="unswapped"):
        p.secant_offset(0.0, -1.5e-15, -20e-12, -2.5e-15)
    with pytest.raises(MeasureError, match="unswapped"):
        p.secant_offset(0.0, 0.8e-15, 10e-12, 1.3e-15)
    with pytest.raises(MeasureError):
        p.secant_offset(0.0, 1.0e-15, -20e-12, 1.0e-15)       # flat


def test_secant_offset_garbled_input_raises():
    for args in ((0.0, np.nan, -20e-12, -0.5e-15),
                 (0.0, -1.5e-15, np.inf, -0.5e-15),
                 (0.0, -1.5e-15, 0.0, -0.5e-15)):
        with pytest.raises(MeasureError):
            p.secant_offset(*args)


def test_lock_bound_known_answer_and_either_sign():
    # 50 uA over 2 ps: 0.1 fC
    for q in (0.01e-15, -0.099e-15):
        bound, ok = p.lock_bound(q, 50e-6, 2e-12)
        assert bound == pytest.approx(0.1e-15, rel=1e-12) and ok
    for q in (0.101e-15, -0.101e-15, 50e-6 * 2e-12):
        assert not p.lock_bound(q, 50e-6, 2e-12)[1]
    # twice the resolution lets 0.15 fC through, half of it does not pass 0.06 fC
    assert p.lock_bound(0.15e-15, 50e-6, 4e-12)[1]
    assert not p.lock_bound(0.06e-15, 50e-6, 1e-12)[1]


def test_lock_bound_garbled_input_raises():
    for args in ((np.nan, 50e-6, 2e-12), (0.0, np.nan, 2e-12), (0.0, 0.0, 2e-12), (0.0, 50e-6, -2e-12)):
        with pytest.raises(MeasureError):
            p.lock_bound(*args)


def test_lock_deck_writes_its_own_output(tmp_path):
    needed = ["pfd", "pump_p", "pump_i", "lpf", "bias", "vco", "prescaler", "outbuf"]
    deck = p.lock_deck(env_with(tmp_path, needed), TIMELINE, ["v(vp)"], "20p", "pump_check.txt")
    assert "wrdata pump_check.txt v(vp)" in deck
    assert "wrdata lock.txt" not in deck


def test_timeline_places_div_at_the_offset_either_way():
    for offset in (7.5e-12, -12e-12):
        tl = p.Timeline([(None, [offset] * 4)], 1.8)
        off = tl.div[0] - tl.ref[0]
        assert off[:p.N_LEAD] == pytest.approx(0.0)
        assert off[p.N_LEAD:] == pytest.approx(np.full(4, offset), abs=1e-16)
