# ----------------------------------------------------------------------------
# test_loop_bench.py   Loop bench measurements and deck checks
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import loop as lb
from cusp import cells, spice
from cusp.measure import MeasureError
from cusp_model.params import load_params

T = lb.T_REF
CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


def runs(decay, drift_ps=0.0, offset_ps=0.0, n=11, step=20e-12):
    """Phase errors (div - ref) of a +step and a -step run with a common drift and static offset."""
    k = np.arange(n)
    common = (offset_ps + drift_ps * k) * 1e-12
    return -step * decay ** k + common, +step * decay ** k + common


# ---- correction from the +20 and -20 ps runs

def test_correction_known_answer():
    ep, em = runs(0.88)
    half, first, corr = lb.correction(ep, em)
    assert first == pytest.approx(20e-12)
    assert corr == pytest.approx((1 - 0.88 ** 10) * 100)


def test_correction_cancels_drift_and_offset():
    # a dead loop with a drift that would fake 10 % in one run reads 0
    ep, em = runs(1.0, drift_ps=0.2, offset_ps=5.0)
    assert lb.correction(ep, em)[2] == pytest.approx(0.0, abs=1e-9)
    # an inverted loop grows the step: negative, whatever the drift
    ep, em = runs(1.13, drift_ps=-2.6)
    assert lb.correction(ep, em)[2] < -100


def test_correction_swapped_runs_change_sign_of_first():
    ep, em = runs(0.88)
    half, first, corr = lb.correction(em, ep)
    assert first == pytest.approx(-20e-12)
    assert corr == pytest.approx((1 - 0.88 ** 10) * 100)


def test_correction_garbled():
    with pytest.raises(MeasureError):
        lb.correction([1e-12], [2e-12])
    with pytest.raises(MeasureError):
        lb.correction([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasureError):
        lb.correction([0.0, 1e-12], [0.0, 2e-12])
    with pytest.raises(MeasureError):
        lb.correction([np.nan, 1e-12], [1e-12, 2e-12])


# ---- model against the settling run

def step_response(n, step, decay):
    t = (np.arange(n) + 3) * T
    return t, step * decay ** np.arange(n)


def test_agreement_known_answer():
    t, e = step_response(50, 1e-9, 0.9)
    # the model 0.1 ns late on one edge: 10 % of a 1 ns step
    em = e.copy()
    em[7] += 0.1e-9
    assert lb.agreement_pct(t, e, t, em, 1e-9) == pytest.approx(10.0)
    # a model that settles twice as fast misses by far more than 20 %
    assert lb.agreement_pct(t, e, *step_response(50, 1e-9, 0.81), 1e-9) > 20


def test_agreement_both_orders_and_sign():
    t, e = step_response(40, 1e-9, 0.9)
    em = e.copy()
    em[3] -= 0.05e-9
    em[20] += 0.15e-9
    a = lb.agreement_pct(t, e, t, em, 1e-9)
    assert a == pytest.approx(15.0)
    assert lb.agreement_pct(t, em, t, e, 1e-9) == pytest.approx(a)
    assert lb.agreement_pct(t, e, t, em, -1e-9) == pytest.approx(a)


def test_agreement_pairs_edges_by_time():
    t, e = step_response(30, 1e-9, 0.9)
    # the model's trace holds earlier edges too, and its times sit a few ps off
    tm = np.concatenate([[T, 2 * T], t + 3e-12])
    em = np.concatenate([[0.0, 0.0], e])
    assert lb.agreement_pct(t, e, tm, em, 1e-9) == pytest.approx(0.0)


def test_agreement_ignores_model_rows_outside_the_run():
    t, e = step_response(20, 1e-9, 0.9)
    tm = np.concatenate([[0.0, T], t])
    em = np.concatenate([[np.nan, np.nan], e])       # PFD cleared: no error before the run's edges
    assert lb.agreement_pct(t, e, tm, em, 1e-9) == pytest.approx(0.0)


def test_agreement_garbled():
    t, e = step_response(10, 1e-9, 0.9)
    with pytest.raises(MeasureError):
        lb.agreement_pct(t, e, t[:5], e[:5], 1e-9)          # model stops early
    with pytest.raises(MeasureError):
        lb.agreement_pct(t, e[:9], t, e, 1e-9)              # ragged run
    with pytest.raises(MeasureError):
        lb.agreement_pct(t, e, t, np.where(t > 5 * T, np.nan, e), 1e-9)
    with pytest.raises(MeasureError):
        lb.agreement_pct(t, e, t, e, 0.0)
    with pytest.raises(MeasureError):
        lb.agreement_pct([], [], t, e, 1e-9)


# ---- model against the small step's run, each less its own settled error

def small_response(step, settled, decay, n=100):
    k = np.arange(n)
    return (k + 3) * T, settled + (step - settled) * decay ** k


def test_response_agreement_removes_both_static_errors():
    t, run = small_response(40e-12, -5e-12, 0.8)
    _, model = small_response(40e-12, 8e-12, 0.8)
    pct, settled, model_settled = lb.response_agreement_pct(t, run, t, model)
    assert pct == pytest.approx(0.0, abs=1e-6)
    assert settled == pytest.approx(-5e-12)
    assert model_settled == pytest.approx(8e-12)
    # the same pair read as the 1 ns case reads it: the 13 ps between the static errors alone
    assert lb.agreement_pct(t, run, t, model, 40e-12) == pytest.approx(13e-12 / 40e-12 * 100, rel=1e-6)


def test_response_agreement_known_answers():
    t, run = small_response(40e-12, -5e-12, 0.8)
    # a model that settles twice as fast (its response the run's squared)
    _, fast = small_response(40e-12, 8e-12, 0.64)
    k = np.arange(100)
    assert lb.response_agreement_pct(t, run, t, fast)[0] == pytest.approx(
        np.max(0.8 ** k - 0.64 ** k) * 100)
    assert lb.response_agreement_pct(t, run, t, fast)[0] > 20
    # 4 ps off on one edge is 12.5 % of the model's own step, 40 - 8 ps
    _, model = small_response(40e-12, 8e-12, 0.8)
    model[7] += 4e-12
    assert lb.response_agreement_pct(t, run, t, model)[0] == pytest.approx(12.5)


def test_response_agreement_both_orders_and_sign():
    t, run = small_response(40e-12, -5e-12, 0.8)
    _, fast = small_response(40e-12, 8e-12, 0.64)
    a = lb.response_agreement_pct(t, run, t, fast)[0]
    assert lb.response_agreement_pct(t, fast, t, run)[0] == pytest.approx(a)
    # a negative step with the static errors' signs swapped reads the same
    _, run_neg = small_response(-40e-12, 5e-12, 0.8)
    _, fast_neg = small_response(-40e-12, -8e-12, 0.64)
    assert lb.response_agreement_pct(t, run_neg, t, fast_neg)[0] == pytest.approx(a)
    # a model that rings the other way misses by 2 x 0.8 at the second edge
    _, ringing = small_response(40e-12, 8e-12, -0.8)
    assert lb.response_agreement_pct(t, run, t, ringing)[0] == pytest.approx(160.0)


def test_response_agreement_garbled():
    t, run = small_response(40e-12, -5e-12, 0.8)
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t[:20], run[:20], t, run)          # no more edges than the tail
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t, run[:-1], t, run)               # ragged run
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t, np.where(t > 9 * T, np.nan, run), t, run)
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t, run, t[:50], run[:50])          # model stops early
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t, np.full_like(run, 3e-12), t, run)   # no step in the run
    with pytest.raises(MeasureError):
        lb.response_agreement_pct(t, run, t, np.full_like(run, 3e-12))   # none in the model


def test_half_time():
    t, e = small_response(40e-12, -5e-12, 0.5 ** (1 / 5))
    assert lb.half_time(t, e, -5e-12) == pytest.approx(5 * T)
    _, fast = small_response(40e-12, -5e-12, 0.5 ** (1 / 2))
    assert lb.half_time(t, fast, -5e-12) == pytest.approx(2 * T)
    # between edges: linear, and the same for a negative step
    _, neg = small_response(-40e-12, 5e-12, 0.5 ** (1 / 5))
    assert lb.half_time(t, neg, 5e-12) == pytest.approx(5 * T)
    ramp = np.array([40, 30, 25, 10, 0]) * 1e-12
    assert lb.half_time(t[:5], ramp, 0.0) == pytest.approx(7 / 3 * T)
    assert lb.half_time(t[:5], np.array([-40, -30, -15, -10, 0]) * 1e-12, 0.0) == pytest.approx(5 / 3 * T)


def test_half_time_garbled():
    t, e = small_response(40e-12, 0.0, 0.99, n=20)
    with pytest.raises(MeasureError):
        lb.half_time(t, e, 0.0)                      # never halves
    with pytest.raises(MeasureError):
        lb.half_time(t, e, 40e-12)                   # first edge at the settled error
    with pytest.raises(MeasureError):
        lb.half_time(t, np.append(e[:-1], np.nan), 0.0)
    with pytest.raises(MeasureError):
        lb.half_time(t[:1], e[:1], 0.0)


# ---- the model started on the settling run's edges

def open_edges(params, band, first_error):
    t_close, t_first, t_stop = lb.settle_times(40)
    t_div = params.n / float(params.f_hz(band, params.vpre, params.vcm))
    first = t_first + first_error
    return first - t_div * np.arange(1, 3)[::-1], t_close, t_first, t_stop


@pytest.mark.parametrize("first_error", [1e-9, -0.6e-9])
def test_model_run_starts_on_the_run_edges(first_error):
    params = load_params(CASE)
    div_open, t_close, t_first, t_stop = open_edges(params, 3, first_error)
    trace, gap = lb.model_run(params, 3, 5, div_open, t_close, t_stop)
    assert gap < 1e-13
    k = int(np.argmin(np.abs(trace.t - t_first)))
    assert trace.error_s[k] == pytest.approx(first_error, abs=1e-12)
    # the loop pulls the step in within 40 cycles
    assert abs(trace.error_s[-1]) < 0.25 * abs(first_error)


def test_model_run_refuses_missing_edges():
    params = load_params(CASE)
    div_open, t_close, t_first, t_stop = open_edges(params, 3, 1e-9)
    with pytest.raises(MeasureError):
        lb.model_run(params, 3, 5, [], t_close, t_stop)
    with pytest.raises(MeasureError):
        lb.model_run(params, 3, 5, np.append(div_open, t_close + 1e-9), t_close, t_stop)


# ---- slips, settling and errors

def test_slips():
    e = np.array([1e-9, 0.6e-9, 0.2e-9, 0.0])
    assert lb.slips(e) == 0
    # the error runs past half a period and the pairing wraps: one slip
    wrapped = np.array([3e-9, 4.5e-9, -4.2e-9, -2e-9])
    assert lb.slips(wrapped) == 1
    assert lb.slips(wrapped[::-1]) == 1
    with pytest.raises(MeasureError):
        lb.slips([1e-9])


def test_settled_after():
    # settles at cycle 4 onto a static error of -14 ps
    e = (np.array([500, 120, -30, -25] + [-14] * 22) + np.tile([0.5, -0.5], 13)) * 1e-12
    assert lb.settled_after(e) == 4
    assert lb.settled_after(e[4:]) == 0
    # a step back in the last 20 cycles: not settled within the run
    late = e.copy()
    late[-5] = -30e-12
    assert lb.settled_after(late) == e.size
    with pytest.raises(MeasureError):
        lb.settled_after(e[:20])
    with pytest.raises(MeasureError):
        lb.settled_after(np.where(np.arange(e.size) == 3, np.nan, e))


def test_tail_drift():
    e = np.concatenate([np.full(30, 5e-12), np.linspace(10e-12, 14e-12, 20)])
    # the last ten average 13.05 ps, the ten before 10.95 ps
    assert lb.tail_drift(e) == pytest.approx(4e-12 * 10 / 19)
    assert lb.tail_drift(e[::-1][-20:]) == pytest.approx(0.0)
    assert lb.tail_drift(-e) == pytest.approx(-4e-12 * 10 / 19)
    with pytest.raises(MeasureError):
        lb.tail_drift(e[:10])
    with pytest.raises(MeasureError):
        lb.tail_drift(np.append(e, np.nan))


def test_edge_errors_sign():
    ref = np.arange(1, 6) * T
    assert np.allclose(lb.edge_errors(ref, ref + 20e-12), 20e-12)
    assert np.allclose(lb.edge_errors(ref, ref - 20e-12), -20e-12)
    with pytest.raises(MeasureError):
        lb.edge_errors(ref, ref[:2])


# ---- oscillator

OSC = {"band": 3, "trim": 5, "vi_v": np.array([0.477, 0.9, 1.323]),
       "f_hz": np.array([2.35e9, 2.40e9, 2.44e9]), "kp_hz_per_v": 100e6, "vcm_v": 0.9}


def test_osc_f_held_at_ends():
    assert lb.osc_f(OSC, 0.9, 0.9) == pytest.approx(2.40e9)
    assert lb.osc_f(OSC, 0.9, 1.0) == pytest.approx(2.41e9)
    assert lb.osc_f(OSC, 0.2, 0.9) == pytest.approx(2.35e9)
    assert lb.osc_f(OSC, 1.7, 0.9) == pytest.approx(2.44e9)


# the product's polarity: f falls with vi and vp
FALLING = dict(OSC, f_hz=np.array([2.44e9, 2.40e9, 2.35e9]), kp_hz_per_v=-100e6)


def test_vi_for():
    assert lb.vi_for(OSC, 2.40e9) == pytest.approx(0.9)
    assert lb.vi_for(OSC, 2.375e9) == pytest.approx((0.477 + 0.9) / 2)
    assert lb.vi_for(FALLING, 2.375e9) == pytest.approx((0.9 + 1.323) / 2)
    assert lb.vi_for(FALLING, 2.43e9) == pytest.approx(0.477 + 0.423 / 4)
    for osc, f in ((OSC, 2.5e9), (FALLING, 2.5e9), (FALLING, 2.3e9)):
        with pytest.raises(spice.SimError):
            lb.vi_for(osc, f)
    with pytest.raises(spice.SimError):
        lb.vi_for(dict(OSC, f_hz=np.array([2.35e9, 2.40e9, 2.38e9])), 2.37e9)


def test_start_vi_secant_on_the_fitted_slope():
    # fitted slope between 0.477 and 0.9 V: 50 MHz / 0.423 V
    k = 50e6 / (0.9 - 0.477)
    assert lb.start_vi(OSC, 0.7, 2.389e9, 2.40e9) == pytest.approx(0.7 + 11e6 / k)
    # an oscillator above the target moves vi down, by the same step
    assert lb.start_vi(OSC, 0.7, 2.411e9, 2.40e9) == pytest.approx(0.7 - 11e6 / k)
    assert lb.start_vi(OSC, 0.7, 2.40e9, 2.40e9) == pytest.approx(0.7)


def test_start_vi_on_a_falling_slope():
    # slope between 0.477 and 0.9 V: -40 MHz / 0.423 V; a slow oscillator moves vi down
    k = -40e6 / (0.9 - 0.477)
    assert lb.start_vi(FALLING, 0.7, 2.389e9, 2.40e9) == pytest.approx(0.7 + 11e6 / k)
    assert lb.start_vi(FALLING, 0.7, 2.389e9, 2.40e9) < 0.7
    assert lb.start_vi(FALLING, 0.7, 2.411e9, 2.40e9) > 0.7


def test_start_vi_refuses():
    with pytest.raises(spice.SimError):
        lb.start_vi(OSC, 0.5, 2.30e9, 2.40e9)          # needs vi below the fitted grid
    with pytest.raises(spice.SimError):
        lb.start_vi(FALLING, 0.5, 2.30e9, 2.40e9)      # the same on the falling row
    with pytest.raises(spice.SimError):
        lb.start_vi(OSC, 0.7, float("nan"), 2.40e9)
    with pytest.raises(spice.SimError):
        lb.start_vi(dict(OSC, f_hz=np.array([2.35e9, 2.40e9, 2.38e9])), 0.7, 2.39e9, 2.40e9)


def test_tank_snapshot_at_coil_peak_with_coupled_nets_at_rest():
    f = 2.4e9
    t = np.linspace(0, 5e-9, 50001)
    lp = 1.1 + 0.5 * np.sin(2 * np.pi * f * t)
    ln = 1.1 - 0.5 * np.sin(2 * np.pi * f * t)
    mid = 1.1 + 0.5 * np.sin(2 * np.pi * f * t - 0.3)   # lp - mid falls through zero at the peaks
    node = 1.45 + 0.3 * np.sin(2 * np.pi * f * t)       # mean 1.45, 25 mV above its rest
    waves = {"lp": lp, "ln": ln, "dip": node, "tail": node}
    ic = lb.tank_snapshot(t, waves, mid, 1.425, ["dip"])
    # the peak: 2 pi f t - 0.15 = pi / 2 (mod 2 pi), the last one 0.5 ns or more before the end
    k = np.floor((t[-1] - 0.5e-9) * f - 0.25 - 0.15 / (2 * np.pi))
    t_snap = (k + 0.25 + 0.15 / (2 * np.pi)) / f
    assert ic["lp"] == pytest.approx(1.1 + 0.5 * np.sin(2 * np.pi * f * t_snap), abs=1e-4)
    assert ic["dip"] == pytest.approx(1.425 + 0.3 * np.sin(2 * np.pi * f * t_snap), abs=2e-3)
    # a net that is not AC-coupled keeps its own level
    assert ic["tail"] == pytest.approx(1.45 + 0.3 * np.sin(2 * np.pi * f * t_snap), abs=2e-3)


def test_tank_snapshot_moves_a_filtered_gate_to_its_source_mean():
    f = 2.4e9
    t = np.linspace(0, 5e-9, 50001)
    lp = 1.1 + 0.5 * np.sin(2 * np.pi * f * t)
    ln = 1.1 - 0.5 * np.sin(2 * np.pi * f * t)
    mid = 1.1 + 0.5 * np.sin(2 * np.pi * f * t - 0.3)
    tg = 0.72 + 0.006 * np.sin(4 * np.pi * f * t)       # 14 mV above ib, with the tank's ripple
    ib = np.full_like(t, 0.706)
    ic = lb.tank_snapshot(t, {"lp": lp, "ln": ln, "tg": tg}, mid, 1.4, [], {"tg": ib})
    k = np.floor((t[-1] - 0.5e-9) * f - 0.25 - 0.15 / (2 * np.pi))
    t_snap = (k + 0.25 + 0.15 / (2 * np.pi)) / f
    assert ic["tg"] == pytest.approx(0.706 + 0.006 * np.sin(4 * np.pi * f * t_snap), abs=5e-4)
    assert lb.tank_snapshot(t, {"lp": lp, "ln": ln, "tg": tg}, mid, 1.4, [])["tg"] == pytest.approx(
        0.72 + 0.006 * np.sin(4 * np.pi * f * t_snap), abs=5e-4)


def test_tank_snapshot_needs_oscillation():
    t = np.linspace(0, 5e-9, 5001)
    flat = np.full_like(t, 1.1)
    with pytest.raises(MeasureError):
        lb.tank_snapshot(t, {"lp": flat, "ln": flat}, flat - 0.01, 1.4, [])


VCO_TEXT = (".subckt vco vdd vss vi vp b0 b1 b2 vsb ib outp outn lp ln\n"
            "XC1 lp dip sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=5 m=5\n"
            "XC2 dpn ln sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=3 m=3\n"
            "XM1 dip vi dip vss sky130_fd_pr__nfet_01v8 L=0.5 W=5\n"
            "XR1 vsb dip vss sky130_fd_pr__res_high_po_0p35 L=3.2 mult=1 m=1\n"
            "XR2 dpn vsb vss sky130_fd_pr__res_high_po_0p35 L=3.2 mult=1 m=1\n"
            "XR3 vsb tail vss sky130_fd_pr__res_high_po_0p35 L=3.2 mult=1 m=1\n"
            "XC3 lp ln sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n"
            "XM6 tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16\n.ends vco\n")


def test_vco_nets_and_the_coupled_ones():
    # coupled: a MIM capacitor to lp or ln and a resistor to vsb, either terminal order
    nets, coupled = lb.vco_nets(VCO_TEXT)
    assert nets == ["dip", "dpn", "ln", "lp", "tail"]
    assert coupled == ["dip", "dpn"]
    with pytest.raises(spice.SimError):
        lb.vco_nets(VCO_TEXT.replace("XR1 vsb", "XR1 vdd").replace("XR2 dpn vsb", "XR2 dpn vdd"))
    with pytest.raises(spice.SimError):
        lb.vco_nets("* nothing here\n")


# ---- pump_i's charge over the ten cycles

def test_level_at_averages_whole_cycles():
    f = 2.4e9
    t = np.linspace(0, 10e-9, 40001)
    v = 0.9 + 0.02 * np.sin(2 * np.pi * f * t) + np.where(t > 5e-9, 1e-3, 0.0)
    edges = (np.arange(24) + 0.1) / f
    assert lb.level_at(t, v, edges, 1e-9) == pytest.approx(0.9, abs=2e-5)
    assert lb.level_at(t, v, edges, 6e-9) == pytest.approx(0.901, abs=2e-5)
    with pytest.raises(MeasureError):
        lb.level_at(t, v, edges, 8.5e-9)           # fewer than four cycles left
    with pytest.raises(MeasureError):
        lb.level_at(t, v[:-1], edges, 1e-9)


@pytest.mark.parametrize("k_i", [-125e6, 125e6])
def test_integral_charge_sign_corrects_the_step(k_i):
    # f falling with vi: the +step run (divided edge early) must raise vi by 0.5 mV, the -step run
    # lower it; on 10 pF that is 5 fC, positive. Common drift cancels.
    right = -np.sign(k_i) * 0.5e-3
    assert lb.integral_charge(right + 0.2e-3, -right + 0.2e-3, 10e-12, k_i) == pytest.approx(5e-15)
    # pump_i's up and dn exchanged: the same charge, the other sign
    assert lb.integral_charge(-right, right, 10e-12, k_i) == pytest.approx(-5e-15)
    # unequal runs, both orders: half the difference
    assert lb.integral_charge(right, 0.0, 10e-12, k_i) == pytest.approx(2.5e-15)
    assert lb.integral_charge(0.0, right, 10e-12, k_i) == pytest.approx(-2.5e-15)


def test_integral_charge_garbled():
    for args in ((np.nan, 0.0, 10e-12, -1e8), (0.0, 0.0, 0.0, -1e8), (1e-3, 0.0, 10e-12, 0.0),
                 (1e-3, 0.0, -10e-12, -1e8)):
        with pytest.raises(MeasureError):
            lb.integral_charge(*args)


def test_vi_capacitance():
    osc = dict(c_i_f=8e-12, c_port_v=[0.9, 0.477, 1.323], c_port_f=[1.0e-12, 0.8e-12, 1.2e-12])
    assert lb.vi_capacitance(osc, 0.9) == pytest.approx(9.0e-12)
    assert lb.vi_capacitance(osc, 1.1115) == pytest.approx(9.1e-12)
    with pytest.raises(spice.SimError):
        lb.vi_capacitance(dict(osc, c_port_f=[1e-12, 0.0, 1e-12]), 0.9)
    with pytest.raises(spice.SimError):
        lb.vi_capacitance(dict(osc, c_port_f=[1e-12]), 0.9)


def test_power_known():
    t = np.linspace(0, 10e-9, 101)
    d = {"time": t, "idd": -np.full_like(t, 10e-3)}
    assert lb.power_mw(d, 1.8, 0.0) == pytest.approx(18.0)
    d2 = {"time": t, "idd": -np.where(t < 5e-9, 0.0, 20e-3)}
    assert lb.power_mw(d2, 1.8, 5e-9) == pytest.approx(36.0, rel=1e-3)
    with pytest.raises(MeasureError):
        lb.power_mw(d, 1.8, 20e-9)


# ---- deck builders refuse a missing cell

class FakeEnv:
    def __init__(self, netlist):
        self.netlist = netlist


def netlist_without(tmp_path, missing):
    text = "".join(f".subckt {c} {cells.PORTS[c]}\n.ends {c}\n" for c in cells.PORTS if c != missing)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return FakeEnv(path)


@pytest.mark.parametrize("missing", ["pfd", "vimon", "bias"])
def test_settle_deck_refuses_missing_cell(tmp_path, missing):
    osc = dict(OSC, vpre_v=0.9, c_vi_f=1.5e-12, c_vp_f=0.9e-12)
    with pytest.raises(spice.SimError, match=missing):
        lb.settle_deck(netlist_without(tmp_path, missing), 1.8, osc)


def diode_env(tmp_path):
    """Every cell as its ports and an ib diode, so the bias outputs that a deck ends have a load."""
    text = "".join(f".subckt {c} {cells.PORTS[c]}\nXM1 ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=1\n"
                   f".ends {c}\n" for c in cells.PORTS)
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* models\n")
    return spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})


def ic_phase(deck):
    line = next(ln for ln in deck.splitlines() if ln.startswith(".ic v(ph)="))
    return float(line.split()[1].split("=")[1])


def test_small_deck_starts_in_lock(tmp_path):
    env = diode_env(tmp_path)
    osc = dict(FALLING, vpre_v=0.9, c_vi_f=1.5e-12, c_vp_f=0.9e-12)
    vi = lb.vi_for(osc, lb.F_OUT)
    deck = lb.settle_deck(env, 1.8, osc, n_cycles=lb.SMALL_CYCLES, step=lb.SMALL_STEP, name="small",
                          vi_start=vi)
    assert "Vle loop_en_s 0 1.8" in deck
    assert f"v(vi)={vi:.6f}" in deck
    assert "wrdata small.dat" in deck
    # the divided edge 40 ps after the first compared ref edge, at vi's own frequency
    _, t_first, t_stop = lb.settle_times(lb.SMALL_CYCLES)
    cycles = lb.F_OUT / lb.N_DIV * (t_first + lb.SMALL_STEP) + ic_phase(deck)
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert f".tran 5p {t_stop:.6e}" in deck
    # the 1 ns run: loop_en rises with clr's fall, vi held at vpre until then, from vpre's frequency
    deck = lb.settle_deck(env, 1.8, osc)
    assert "Vle loop_en_s 0 PWL(" in deck and "v(vi)=" not in deck
    cycles = lb.osc_f(osc, 0.9, 0.9) / lb.N_DIV * (lb.settle_times()[1] + lb.PHASE_STEP) + ic_phase(deck)
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert "wrdata settle.dat" in deck


def test_run_names():
    assert lb.run_names("settle,small,ten") == ["settle", "small", "ten"]
    assert lb.run_names("small") == ["small"]
    for text in ("", "settle,,ten", "smal", "small,small", "settle;ten"):
        with pytest.raises(spice.SimError):
            lb.run_names(text)


@pytest.mark.parametrize("missing", ["prescaler", "retime", "outbuf"])
def test_ten_deck_refuses_missing_cell(tmp_path, missing):
    with pytest.raises(spice.SimError, match=missing):
        lb.ten_deck(netlist_without(tmp_path, missing), 1.8, OSC, {}, 0.9, None, "ten_first", t_stop=1e-8)


@pytest.mark.parametrize("missing", ["vco", "prescaler"])
def test_tank_deck_refuses_missing_cell(tmp_path, missing):
    with pytest.raises(spice.SimError, match=missing):
        lb.tank_deck(netlist_without(tmp_path, missing), 1.8, "ten_tank0", 3, 0.9, {}, 6e-9, ["lp", "ln"])


# ---- cusp_pll's ports and its instances

def instance_nodes(deck, name):
    """Nodes of instance `name` in a deck (continuation lines joined), its subcircuit last."""
    lines = deck.splitlines()
    for k, line in enumerate(lines):
        if line.split() and line.split()[0].lower() == name.lower():
            words = line.split()[1:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [w.lower() for w in words]
    raise AssertionError(f"no instance {name}")


def full_env(tmp_path):
    text = "".join(f".subckt {c} {cells.PORTS[c]}\n.ends {c}\n" for c in cells.PORTS)
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* models\n")
    return spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})


def test_cusp_pll_passes_dns_out_with_its_wire():
    text = (spice.ROOT / "spice" / "cusp_pll.spice").read_text()
    ports = cells.ports_in(text, "cusp_pll").split()
    assert ports[-1] == "dns"
    # the PFD sits in the one PFD-to-pumps netlist, which passes its dns out
    wired = instance_nodes(text, "Xfp")
    assert wired[-1] == "pfd_pumps"
    ports = cells.ports_in((spice.ROOT / "spice" / "pfd_pumps.spice").read_text(), "pfd_pumps").split()
    assert dict(zip(ports, wired))["dns"] == "dns"
    pfd = instance_nodes((spice.ROOT / "spice" / "pfd_pumps.spice").read_text(), "Xpfd")
    assert pfd[-1] == "pfd" and pfd[:-1][-1] == "dns"
    assert len(pfd) - 1 == len(cells.PORTS["pfd"].split())
    assert "Cw_dns  dns  vss 10f" in text


def test_decks_name_every_cusp_pll_port(tmp_path):
    import blocks
    ports = cells.ports_in((spice.ROOT / "spice" / "cusp_pll.spice").read_text(), "cusp_pll").split()
    env = full_env(tmp_path)
    decks = {"ten": lb.ten_deck(env, 1.8, OSC, {}, 0.9, None, "ten_first", t_stop=1e-8),
             "divider": blocks.divider_deck(env, "div", 3, 1e-8)}
    for name, deck in decks.items():
        nodes = instance_nodes(deck, "Xpll")
        assert nodes[-1] == "cusp_pll", name
        assert len(nodes) - 1 == len(ports), name
        assert nodes[-2] == "dns", name
        assert instance_nodes(deck, "Xwatch_dn")[:2] == ["div_out", "dns"], name


# ---- the fit run counts the oscillator over FIT_SPAN only

def fake_ten(monkeypatch, f_inside, f_outside):
    t = np.arange(0, lb.FIT_SPAN[1] + 0.5e-9, 2e-12)
    inside = (t > lb.FIT_SPAN[0]) & (t < lb.FIT_SPAN[1])
    phase = np.cumsum(np.where(inside, f_inside, f_outside)) * 2e-12
    wave = np.sin(2 * np.pi * phase)
    decks = []
    monkeypatch.setattr(lb, "ten_deck", lambda *a, **k: decks.append(k["t_stop"]) or "")
    monkeypatch.setattr(lb.spice, "run", lambda *a, **k: "")
    monkeypatch.setattr(lb, "read_ten", lambda folder, name: {"time": t, "osc": wave})
    return decks


def test_fit_run_counts_inside_its_span(monkeypatch):
    decks = fake_ten(monkeypatch, 2.4e9, 2.5e9)
    f = lb.fit_run(None, 1.8, OSC, {}, 0.9, Path("."))
    assert f == pytest.approx(2.4e9, rel=2e-4)
    assert decks == [pytest.approx(lb.FIT_SPAN[1] + 0.5e-9)]
    fake_ten(monkeypatch, 2.5e9, 2.4e9)
    assert lb.fit_run(None, 1.8, OSC, {}, 0.9, Path(".")) == pytest.approx(2.5e9, rel=2e-4)


def test_fit_run_needs_oscillation(monkeypatch):
    fake_ten(monkeypatch, 0.0, 2.4e9)
    with pytest.raises(MeasureError):
        lb.fit_run(None, 1.8, OSC, {}, 0.9, Path("."))


def pulse_corners(line, periods=3):
    """Corner times of an ngspice PULSE source line over a few periods."""
    v = [float(x.replace("p", "e-12")) for x in line.split("PULSE(")[1].rstrip(")").split()]
    td, tr, tf, pw, per = v[2], v[3], v[4], v[5], v[6]
    one = [td, td + tr, td + tr + pw, td + tr + pw + tf]
    return np.array([c + k * per for k in range(periods) for c in one])


def test_step_marks_come_before_each_ref_edge():
    t_first = lb.T_REF
    marks = pulse_corners(lb.step_marks(t_first).splitlines()[0])
    edges = t_first + lb.T_REF / 2 * np.arange(6)     # ref's rising and falling crossings
    lead = edges - marks[::2]
    assert lead == pytest.approx(np.full(6, lb.MARK_LEAD), abs=25e-12)
    # its only load is its own resistor to ground
    assert lb.step_marks(t_first).splitlines()[1].split()[1:3] == ["mark", "0"]


def test_jobs():
    assert lb.jobs({}) == 3
    assert lb.jobs({"LOOP_JOBS": "2"}) == 2
    for text in ("0", "4", "two", "-1", ""):
        with pytest.raises(spice.SimError):
            lb.jobs({"LOOP_JOBS": text})
