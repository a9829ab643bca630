# ----------------------------------------------------------------------------
# test_edges.py   Edge-by-edge model against known answers
# ----------------------------------------------------------------------------
import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from cusp_model.edges import Loop, excess_s
from cusp_model.loop import from_params
from cusp_model.params import ParamsError, load_params, parse_params

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"
T_REF = 10e-9
K_I_LINEAR = 140e6
VI_LOCK = 0.9
DN_OUT_S = 50e-12


@pytest.fixture(scope="module")
def tt():
    return load_params(CASE)


# Linear loop: constant pump currents over the whole supply, f falling linearly with vi through
# 2.4 GHz at VI_LOCK; sign -1 gives the old polarity, f rising with vi and vp
def linear_params(skew_s=0.0, sign=1):
    tree = json.loads(CASE.read_text())
    tree["vco"]["vi_v"] = [0.0, 1.8]
    k_i = sign * K_I_LINEAR
    tree["vco"]["f_hz"] = [[2.4e9 + k_i * VI_LOCK, 2.4e9 - k_i * (1.8 - VI_LOCK)]] * 8
    tree["vco"]["kp_hz_per_v"] = [sign * k for k in tree["vco"]["kp_hz_per_v"]]
    for pump, current in (("pump_p", 288.9e-6), ("pump_i", 48.2e-6)):
        tree[pump]["v"] = [0.0, 1.8]
        tree[pump]["i_up_a"] = [current, current]
        tree[pump]["i_dn_a"] = [current, current]
    tree["pfd"]["skew_s"] = skew_s
    tree["vpre_v"] = VI_LOCK
    return parse_params(tree)


def started(params, first_error_s, band=3, f_hz=2.4e9, **controls):
    # First divided edge at 2 T_REF + first_error_s. The PFD is held idle through the ref edge at
    # T_REF and released before that divided edge, so it sees the edges in the intended order.
    first_edge = 2 * T_REF + first_error_s
    t0 = first_edge - params.div_delay_s - params.n / f_hz
    model = Loop(params, t0=t0, band=band, pfd_clr=1, **controls)
    model.run_until(min(1.5 * T_REF, first_edge - 0.25e-9))
    model.set(pfd_clr=0)
    return model


def rising(events, name="div_out"):
    return np.array([t for t, what, level in events if what == name and level == 1])


def falling(events, name):
    return np.array([t for t, what, level in events if what == name and level == 0])


def locked(params, t_end=5.005e-6):
    # Locked from 0.2 ns in band 3, and run to half a period after a ref edge (between pulses)
    model = started(params, 0.2e-9, f_hz=float(params.f_hz(3, params.vpre)))
    model.run_until(t_end)
    assert np.all(np.abs(model.trace.error_s[-20:]) < 25e-12)
    assert not model.up and not model.dn
    return model


# ---- open loop: counts over 128 reference cycles

@pytest.mark.parametrize("band, low, high", [(0, 118, 119), (7, 139, 140)])
def test_open_loop_counts(tt, band, low, high):
    model = Loop(tt, band=band, loop_en=0, pfd_clr=1, div_rst=1)
    model.run_until(3.3e-9)
    release = model.t
    model.set(div_rst=0)
    edges = rising(model.run_until(140 * T_REF))

    # divided edge j at release + j N / f + delay, j = 1, 2, ...
    period = tt.n / float(tt.f_hz(band, tt.vpre))
    assert edges[0] == pytest.approx(release + period + tt.div_delay_s, abs=1e-15)
    for start in (2 * T_REF, 7 * T_REF):
        end = start + 128 * T_REF
        j_low = max(1, math.ceil((start - release - tt.div_delay_s) / period))
        j_high = math.ceil((end - release - tt.div_delay_s) / period) - 1
        count = int(np.sum((edges >= start) & (edges < end)))
        assert count == j_high - j_low + 1
        assert low <= count <= high

    # 0 or 1 divided edges a period in band 0, 1 or 2 in band 7
    per_period = np.histogram(edges, bins=np.arange(1, 140) * T_REF)[0]
    assert set(per_period) == ({0, 1} if band == 0 else {1, 2})


# ---- linear loop against the small-signal model

def test_phase_step_matches_small_signal():
    params = linear_params()
    small_signal = from_params(params, 3, VI_LOCK)
    for step in (1e-9, -0.3e-9):
        model = started(params, step)
        model.run_until(2.5e-6)
        trace = model.trace
        after = trace.t > 1.9 * T_REF
        t, error = trace.t[after] - 2 * T_REF, trace.error_s[after] / step

        # A step lands on average half a period before the edge that first sees it. What remains
        # (up to 4.5 % early on) is the averaged-current loop's error with R_P C_P near one period.
        expected = small_signal.phase_step_error(t + 0.5 * T_REF)
        assert np.max(np.abs(error - expected)) < 0.05
        assert np.max(np.abs(error - expected)[100:]) < 0.002
        assert error.min() < -0.08

        # a factor of 2 in the pump current shows
        doubled = dataclasses.replace(small_signal, i_p=2 * small_signal.i_p, i_i=2 * small_signal.i_i)
        assert np.max(np.abs(error - doubled.phase_step_error(t + 0.5 * T_REF))) > 0.1


def test_first_pulse_charge_and_sign():
    # Divided edge 1 ns late: the PFD's up leads dn by 1 ns, so each pump sinks its current for
    # 1 ns net and vi falls by I_I 1 ns / C_I (5.16 mV). The next divided edge comes earlier by
    # about K_P I_P R_P (1 - exp(-9 ns / R_P C_P)) 1 ns / f = 56 ps, and 3 ps more from vi.
    params = linear_params()
    model = started(params, 1e-9)
    model.run_until(2 * T_REF + 3e-9)
    assert not model.up and not model.dn
    assert model.vi - VI_LOCK == pytest.approx(-48.2e-6 * 1e-9 / params.c_i, rel=0.01)
    model.run_until(3.6 * T_REF)
    errors = model.trace.error_s
    assert errors[-2] == pytest.approx(1e-9, abs=1e-12)
    assert 1e-9 - errors[-1] == pytest.approx(59e-12, abs=15e-12)


@pytest.mark.parametrize("step", [1e-9, -0.3e-9])
def test_swapped_polarity_runs_away(step):
    # f rising with vi and vp against the model's one wiring: positive feedback, so the error
    # grows from the first cycles on and vi ends at a pump's compliance, never locked
    model = started(linear_params(sign=-1), step)
    model.run_until(0.3e-6)
    errors = model.trace.error_s
    early = errors[(model.trace.t > 1.9 * T_REF) & (model.trace.t < 12 * T_REF)]
    assert abs(early[-1]) > 2 * abs(step) and np.sign(early[-1]) == np.sign(step)
    model.run_until(4e-6)
    assert model.vi <= 0.16 or model.vi >= 1.64
    assert not np.all(np.abs(model.trace.error_s[-20:]) < 25e-12)


# ---- lock-point gain

def gained(gain_p=2.2, gain_i=1.6, span_p_s=100e-12, span_i_s=150e-12, skew_s=0.0):
    return dataclasses.replace(linear_params(skew_s), gain_p=gain_p, gain_i=gain_i,
                               span_p_s=span_p_s, span_i_s=span_i_s)


def test_excess_known_answer_and_sign():
    # slope gain near lock, the static one far off: 1.2 x 100 ps x tanh(0.1) at 10 ps
    assert excess_s(2.2, 100e-12, 10e-12) == pytest.approx(11.96e-12, rel=1e-3)
    assert excess_s(2.2, 100e-12, -10e-12) == pytest.approx(-11.96e-12, rel=1e-3)
    assert excess_s(2.2, 100e-12, 1e-9) == pytest.approx(120e-12, rel=1e-3)
    assert excess_s(1.0, 100e-12, 1e-9) == 0.0


@pytest.mark.parametrize("step", [20e-12, -20e-12, 1e-9])
def test_first_pulse_carries_each_pumps_gain(step):
    # pump_i's net width is the step plus its own excess, so vi moves by I_I (d + x_i) / C_I; with
    # pump_p's gain alone raised, vi moves as with static currents
    params = gained()
    model = started(params, step)
    model.run_until(2 * T_REF + 3e-9)
    width = step + excess_s(1.6, 150e-12, step)
    assert model.vi - VI_LOCK == pytest.approx(-48.2e-6 * width / params.c_i, rel=0.01)
    model = started(gained(gain_i=1.0), step)
    model.run_until(2 * T_REF + 3e-9)
    assert model.vi - VI_LOCK == pytest.approx(-48.2e-6 * step / params.c_i, rel=0.01)


def test_small_step_follows_the_gained_loop():
    # a 10 ps step stays where the slope is the lock point's, so the response is the small-signal
    # loop's with each current times its gain (within 0.082 of the step in the first cycles, the
    # sampled loop at 4 MHz against the averaged one), and 0.41 away from the static loop's
    params = gained(span_p_s=300e-12, span_i_s=300e-12)
    step = 10e-12
    model = started(params, step)
    model.run_until(2.5e-6)
    trace = model.trace
    after = trace.t > 1.9 * T_REF
    t, error = trace.t[after] - 2 * T_REF, trace.error_s[after] / step
    expected = from_params(params, 3, VI_LOCK).phase_step_error(t + 0.5 * T_REF)
    static = from_params(params, 3, VI_LOCK, static=True).phase_step_error(t + 0.5 * T_REF)
    assert np.max(np.abs(error - expected)) < 0.1
    assert np.max(np.abs(error - expected)[20:]) < 0.01
    assert np.max(np.abs(error - static)) > 0.3


@pytest.mark.parametrize("skew_s", [5e-12, -5e-12])
def test_skew_sets_static_error(skew_s):
    # dn turns on skew_s after up for the same edge, so lock puts the divided edge skew_s early
    model = started(linear_params(skew_s), 0.0)
    model.run_until(3e-6)
    assert model.phase_error_s == pytest.approx(-skew_s, abs=0.02e-12)
    assert model.f_hz == pytest.approx(2.4e9, rel=1e-6)


@pytest.mark.parametrize("mismatch_s", [20e-12, -20e-12])
def test_delay_mismatch_gives_paired_pulses(mismatch_s):
    # dn's switch 20 ps after up's on both edges: lock keeps the PFD's inputs together, and vp
    # steps down by I_P 20 ps / C_P (3.88 mV) at the ref edge and back a reset later
    params = dataclasses.replace(linear_params(), mismatch_s=mismatch_s)
    model = started(params, 0.0)
    model.run_until(3e-6)
    assert model.phase_error_s == pytest.approx(0.0, abs=0.02e-12)

    edge = model.next_reference_s
    levels = []
    for t in (edge - 1e-9, edge + 0.5 * params.reset_s, edge + params.reset_s + 0.05e-9):
        model.run_until(t)
        levels.append(model.vp)
    step = 288.9e-6 * abs(mismatch_s) / params.c_p
    assert levels[1] - levels[0] == pytest.approx(-np.sign(mismatch_s) * step, rel=0.02)
    assert abs(levels[2] - levels[0]) < 0.03 * step


# ---- acquisition

def test_cold_start_locks_inside_compliance(tt):
    # 2 % low and the divided edge 9.5 ns ahead of ref: dn pulses over 9 ns at first, which source
    # current and slow the oscillator further
    vi_start = tt.vi_for(3, 0.98 * 2.4e9)
    assert vi_start > tt.vi_for(3, 2.4e9)
    params = dataclasses.replace(tt, vpre=vi_start)
    model = started(params, -9.5e-9, f_hz=float(params.f_hz(3, vi_start)))
    vp, vi = [], []
    for t in np.arange(1.5 * T_REF, 3e-6, 0.5e-9):
        model.run_until(t)
        vp.append(model.vp)
        vi.append(model.vi)
    model.run_until(6e-6)

    # the pumps' compliance: dn stops at 0.15 V, up at 1.65 V
    assert 0.15 <= min(vp) < 0.3 and max(vp) <= 1.65
    assert 0.15 <= min(vi) and max(vi) <= 1.65
    errors = model.trace.error_s[-20:]
    assert np.all(np.abs(errors) < 25e-12)
    assert model.f_hz == pytest.approx(2.4e9, rel=1e-6)
    assert model.vi == pytest.approx(tt.vi_for(3, 2.4e9), abs=1e-3)


def test_swapped_sign_fails_to_lock():
    # the tt case in the old polarity (rows rising with vi, K_P positive)
    tree = json.loads(CASE.read_text())
    tree["vco"]["f_hz"] = [row[::-1] for row in tree["vco"]["f_hz"]]
    tree["vco"]["kp_hz_per_v"] = [-k for k in tree["vco"]["kp_hz_per_v"]]
    params = parse_params(tree)
    model = started(params, 1e-9, f_hz=float(params.f_hz(3, params.vpre)))
    model.run_until(4e-6)
    errors = model.trace.error_s[-20:]
    assert not np.all(np.abs(errors) < 25e-12)
    assert model.vi_lo or model.vi_hi


def test_vi_flag_at_its_crossing(tt):
    # band 0 never reaches 2.4 GHz: the PFD's up pulses sink pump_i's current and drive vi through
    # the window's low end to compliance
    model = started(tt, 1e-9, band=0, f_hz=float(tt.f_hz(0, tt.vpre)))
    events = model.run_until(3e-6)
    crossing = rising(events, "vi_lo")
    assert crossing.size == 1 and rising(events, "vi_hi").size == 0
    assert 0.15 <= model.vi < 0.3

    again = started(tt, 1e-9, band=0, f_hz=float(tt.f_hz(0, tt.vpre)))
    again.run_until(crossing[0] - 1e-12)
    assert again.vi > tt.window[0]
    again.run_until(crossing[0] + 1e-12)
    assert again.vi < tt.window[0]


# ---- lkw window and controls

@pytest.mark.parametrize("offset_s, expected", [(0.9e-9, 1), (1.1e-9, 0), (-0.9e-9, 1),
                                                (-1.1e-9, 0)])
def test_lkw_window(offset_s, expected):
    params = linear_params()
    model = started(params, offset_s, loop_en=0)
    model.set(pfd_clr=1)
    events = [e for e in model.run_until(30 * T_REF) if e[1] == "lkw" and e[0] > 1.5 * T_REF]
    assert len(events) >= 27
    assert {level for _, _, level in events} == {expected}
    delays = [(t + 1e-12) % T_REF for t, _, _ in events]
    assert np.allclose(delays, 1e-9 + 1e-12, atol=1e-15)


def test_presets_and_idle_pfd_hold(tt):
    held = started(tt, 3e-9, loop_en=0)
    held.run_until(1e-6)
    assert held.vp == tt.vcm and held.vi == tt.vpre

    idle = started(tt, 3e-9)
    idle.set(pfd_clr=1)
    idle.run_until(1e-6)
    assert idle.vp == tt.vcm and idle.vi == tt.vpre

    pumps_off = started(tt, 3e-9, cp_en=0)
    pumps_off.run_until(1e-6)
    assert pumps_off.vp == tt.vcm and pumps_off.vi == tt.vpre


def test_band_and_trim_take_effect_at_once(tt):
    model = Loop(tt, band=2, loop_en=0)
    model.run_until(105e-9)
    assert model.f_hz == pytest.approx(tt.f_hz(2, tt.vpre))
    model.set(band=6, trim=12)
    assert model.f_hz == pytest.approx(tt.f_hz(6, tt.vpre))
    edges = rising(model.run_until(300e-9))
    assert np.allclose(np.diff(edges)[2:], tt.n / float(tt.f_hz(6, tt.vpre)), rtol=1e-9)


def test_bad_controls_fail(tt):
    model = Loop(tt)
    for controls in ({"band": 8}, {"trim": -1}, {"loop_en": 2}, {"cp_en": 0.5}, {"speed": 1}):
        with pytest.raises(ValueError):
            model.set(**controls)
    model.run_until(50e-9)
    with pytest.raises(ValueError):
        model.run_until(40e-9)


def test_garbled_file_builds_no_model(tmp_path):
    tree = json.loads(CASE.read_text())
    garbles = [("vco", "kp_hz_per_v", None), ("pump_p", "i_dn_a", [-1e-6] * 7),
               ("vco", "vi_v", [0.45, 0.63, 0.81, 0.99, 1.35, 1.17])]
    for section, key, value in garbles:
        case = copy.deepcopy(tree)
        if value is None:
            del case[section][key]
        else:
            case[section][key] = value
        path = tmp_path / f"{section}_{key}.json"
        path.write_text(json.dumps(case))
        with pytest.raises(ParamsError):
            Loop(load_params(path))


# ---- reference as an input

def test_gap_with_pfd_held_clear(tt):
    model = locked(tt)
    vi, vp, rows = model.vi, model.vp, len(model.trace_rows)
    model.set(pfd_clr=1)
    model.stop_reference()
    events = model.run_until(model.t + 1e-6)

    assert model.vi == vi
    assert model.vp == pytest.approx(vp, abs=1e-6)
    assert len(model.trace_rows) == rows
    assert not [e for e in events if e[1] in ("dn", "lkw")]

    # divided edges run on at N / f
    edges = rising(events)
    assert np.allclose(np.diff(edges), tt.n / model.f_hz, rtol=1e-9)
    assert edges.size in (99, 100)


def test_gap_without_watch_runs_vi_to_compliance(tt):
    model = locked(tt)
    vi_start = model.vi
    model.stop_reference()
    events = model.run_until(model.t + 3e-6)

    # one divided edge sets dn and nothing resets it
    dn = [(t, level) for t, name, level in events if name == "dn"]
    assert len(dn) == 1 and dn[0][1] == 1
    assert dn[0][0] - DN_OUT_S == pytest.approx(rising(events)[0], abs=1e-15)
    assert model.dn and not model.up

    # the PFD's dn drives pump_i's source: its flat part, up to the window's high end
    source_on = dn[0][0] - DN_OUT_S + max(0.0, tt.skew_s)
    current = float(tt.pump_i.up(tt.window[1]))
    crossing = rising(events, "vi_hi")
    assert crossing.size == 1 and rising(events, "vi_lo").size == 0
    expected = tt.c_i * (tt.window[1] - vi_start) / current
    assert crossing[0] - source_on == pytest.approx(expected, rel=0.1)

    # compliance: the lowest vi at which the source's table is zero
    table = tt.pump_i
    ceiling = float(table.v[np.flatnonzero(table.i_up > 0)[-1] + 1])
    assert ceiling == pytest.approx(1.65)
    assert model.vi == pytest.approx(ceiling, abs=3e-3)


def test_return_at_a_phase(tt):
    model = locked(tt)
    model.set(pfd_clr=1)
    model.stop_reference()
    model.run_until(5.5e-6)
    t_first = 5.6e-6 + 3.7e-9
    model.start_reference(t_first)
    assert model.reference_running and model.next_reference_s == t_first
    model.run_until(t_first - 1e-9)
    model.set(pfd_clr=0)
    model.run_until(t_first + 6e-6)

    trace = model.trace
    assert not np.any((trace.t > 5.006e-6) & (trace.t < t_first))
    after = trace.t[trace.t >= t_first]
    k = np.arange(after.size)
    assert after.size > 590
    assert np.array_equal(after, t_first + k / tt.f_ref)

    # the divided edges move 3.7 ns to the new grid
    assert abs(trace.error_s[trace.t >= t_first][0]) > 3e-9
    assert np.all(np.abs(trace.error_s[-20:]) < 25e-12)
    assert model.f_hz == pytest.approx(2.4e9, rel=1e-6)


def test_dn_events(tt):
    assert (0.0, "dn", 0) in Loop(tt).run_until(0.0)

    # in lock: set DN_OUT_S after the divided edge, cleared DN_OUT_S after the reset pulse
    model = locked(tt)
    events = model.run_until(model.t + 200e-9)
    edges, sets, clears = rising(events), rising(events, "dn"), falling(events, "dn")
    assert edges.size == sets.size == clears.size == 20
    assert np.allclose(sets - edges, DN_OUT_S, rtol=0, atol=1e-15)
    refs = np.round(edges * tt.f_ref) / tt.f_ref
    assert np.allclose(clears, np.maximum(edges, refs) + tt.reset_s + DN_OUT_S, rtol=0, atol=1e-15)
    assert np.all(sets < clears) and np.all(clears[:-1] < sets[1:])

    # ref stopped: set once, never cleared
    model.stop_reference()
    events = model.run_until(model.t + 300e-9)
    dn = [(t, level) for t, name, level in events if name == "dn"]
    assert dn == [(rising(events)[0] + DN_OUT_S, 1)]


def test_reference_misuse_fails(tt):
    model = Loop(tt, t0=3.3e-9)
    assert model.reference_running and model.next_reference_s == 10e-9
    model.run_until(20e-9)
    with pytest.raises(ValueError):
        model.start_reference(30e-9)
    model.stop_reference()
    assert not model.reference_running and model.next_reference_s == math.inf
    with pytest.raises(ValueError):
        model.stop_reference()
    for t_first in (19.9e-9, math.nan):
        with pytest.raises(ValueError):
            model.start_reference(t_first)
    model.start_reference(20e-9)
    assert model.next_reference_s == 20e-9
    assert model.trace.t[-1] == 10e-9
    model.run_until(20e-9)
    assert model.next_reference_s == 20e-9 + 1 / tt.f_ref
