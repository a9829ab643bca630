# ----------------------------------------------------------------------------
# test_vco.py   Tests of the vco bench's measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import vco
from cusp import cells
from cusp.measure import MeasureError
from cusp.spice import ROOT, Env, SimError

# ---- window and gains

def test_vi_levels_span_the_flagged_window():
    lv = vco.vi_levels(1.8)
    assert lv[0] == pytest.approx(0.265 * 1.8)
    assert lv[-1] == pytest.approx(0.735 * 1.8)
    assert len(lv) == 6
    assert np.allclose(np.diff(lv), 0.47 * 1.8 / 5)
    assert vco.vi_levels(1.71)[-1] == pytest.approx(0.735 * 1.71)


def test_vi_levels_no_window_raises():
    with pytest.raises(SimError):
        vco.vi_levels(0.0)


def test_k_segments_known_slopes():
    v = [0.45, 0.63, 0.81]
    f = [2.30e9, 2.318e9, 2.354e9]        # 100 MHz/V, then 200 MHz/V
    assert vco.k_segments(v, f) == pytest.approx([100e6, 200e6])


def test_k_segments_bad_input_raises():
    with pytest.raises(MeasureError):
        vco.k_segments([0.45], [2.3e9])
    with pytest.raises(MeasureError):
        vco.k_segments([0.45, 0.63], [2.3e9])
    with pytest.raises(MeasureError):
        vco.k_segments([0.63, 0.45], [2.3e9, 2.32e9])
    with pytest.raises(MeasureError):
        vco.k_segments([0.45, 0.63], [2.3e9, np.nan])


def test_k_spread_linear_is_zero():
    v = np.linspace(0.45, 1.35, 6)
    f = 2.3e9 + 125e6 * (v - 0.45)
    assert vco.k_spread_pct(v, f) == pytest.approx(0.0, abs=1e-9)


def test_k_spread_worst_step_either_side():
    v = np.array([0.0, 1.0, 2.0, 3.0])
    # steps 100, 100, 160: mean 120, worst |160 - 120| / 120
    assert vco.k_spread_pct(v, np.cumsum([0.0, 100.0, 100.0, 160.0])) == pytest.approx(100 * 40 / 120)
    assert vco.k_spread_pct(v, np.cumsum([0.0, 160.0, 100.0, 100.0])) == pytest.approx(100 * 40 / 120)
    # a step far below the mean counts as much as one above
    assert vco.k_spread_pct(v, np.cumsum([0.0, 40.0, 160.0, 160.0])) == pytest.approx(100 * 80 / 120)


def test_k_spread_falling_gain_in_percent_of_its_magnitude():
    v = np.array([0.0, 1.0, 2.0, 3.0])
    # steps -100, -100, -160: mean -120, worst |-160 + 120| / 120, as for the rising mirror
    assert vco.k_spread_pct(v, -np.cumsum([0.0, 100.0, 100.0, 160.0])) == pytest.approx(100 * 40 / 120)
    assert vco.k_spread_pct(v, -np.cumsum([0.0, 160.0, 100.0, 100.0])) == pytest.approx(100 * 40 / 120)


def test_k_spread_flat_or_garbled_raises():
    v = np.linspace(0.45, 1.35, 6)
    with pytest.raises(MeasureError):
        vco.k_spread_pct(v, np.full(6, 2.4e9))
    with pytest.raises(MeasureError):
        vco.k_spread_pct(v, np.r_[2.4e9 - 1e8 * v[:5], np.nan])


def test_falling_gain_keeps_its_sign():
    assert vco.falling_gain(-125e6, "K_I") == -125e6
    with pytest.raises(MeasureError, match="K_P"):
        vco.falling_gain(100e6, "K_P")
    with pytest.raises(MeasureError):
        vco.falling_gain(0.0, "K_I")
    with pytest.raises(MeasureError):
        vco.falling_gain(np.nan, "K_I")


def test_band_range_by_frequency_in_either_order():
    # frequency falls with vi: f(vi_lo) is the band's highest, never its lowest
    assert vco.band_range([2.46e9, 2.35e9]) == (2.35e9, 2.46e9)
    assert vco.band_range([2.35e9, 2.46e9]) == (2.35e9, 2.46e9)
    assert vco.band_range([2.46e9, 2.30e9, 2.41e9]) == (2.30e9, 2.46e9)


def test_band_range_garbled_raises():
    with pytest.raises(MeasureError):
        vco.band_range([2.4e9])
    with pytest.raises(MeasureError):
        vco.band_range([2.4e9, np.nan])
    with pytest.raises(MeasureError):
        vco.band_range([[2.3e9, 2.4e9]])


def test_half_range_of_a_falling_band_is_positive():
    lo, hi = vco.band_range([2.46e9, 2.34e9])
    assert 0.5 * (hi - lo) == pytest.approx(60e6)


def test_nearest_band():
    bands = [(2.17e9, 2.28e9), (2.33e9, 2.46e9), (2.45e9, 2.60e9)]
    assert vco.nearest_band(bands, 2.4e9) == 1
    assert vco.nearest_band(bands[::-1], 2.4e9) == 1
    assert vco.nearest_band(bands, 2.6e9) == 2
    with pytest.raises(MeasureError):
        vco.nearest_band([(2.3e9,)], 2.4e9)
    with pytest.raises(MeasureError):
        vco.nearest_band([(2.3e9, np.nan)], 2.4e9)


def test_mean_over_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    v = 2.0 * t
    assert vco.mean_over(t, v, 0.0) == pytest.approx(4.0)
    assert vco.mean_over(t, v, 1.0) == pytest.approx(5.0)
    assert vco.mean_over(t, v, 1.0, 1.2) == pytest.approx(2.2)


def test_mean_over_bad_input_raises():
    with pytest.raises(MeasureError):
        vco.mean_over([0.0, 1.0], [1.0, 2.0], 5.0)
    with pytest.raises(MeasureError):
        vco.mean_over([0.0, 1.0], [1.0], 0.0)


# ---- nets that a pass hands on

NETLIST = """.subckt vco vdd vss vi vp b0 b1 b2 vsb ib outp outn lp ln
XM1 lp ln tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=20
+ ps=1 nrd=1
XC1 lp sip sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=5 m=5
XM10 sip vi sip vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5
XC2 ln sin sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XR3 vsb sip vss sky130_fd_pr__res_high_po_0p35 L=3.2
XR4 vsb sin vss sky130_fd_pr__res_high_po_0p35 L=3.2
XR5 vsb spp vss sky130_fd_pr__res_high_po_0p35 L=3.2
XR6 vsb spn vss sky130_fd_pr__res_high_po_0p35 L=3.2
XM8 outn lp btail vss sky130_fd_pr__nfet_01v8 L=0.15 W=8
XM6 tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=16
Cw1 lp vss 20f m=1
.ends
.subckt bias vdd vss pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb vpre
XMG2 vdd vcm vsb vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=5
XCVG vsb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMV5 vcm a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4
XMS1 x pdn vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42
.ends
"""


def test_cell_nets_leave_out_driven_nets():
    nets = vco.cell_nets(NETLIST, "vco")
    assert nets == sorted(["lp", "ln", "tail", "sip", "sin", "spp", "spn", "outn", "btail", "ib"])
    assert vco.cell_nets(NETLIST, "bias") == ["a", "vcm", "vsb", "x"]
    with pytest.raises(SimError):
        vco.cell_nets(NETLIST, "outbuf")


def test_state_vectors_name_top_and_inner_nets():
    v = vco.state_vectors(NETLIST)
    assert v["lp"] == "v(lp)"
    assert v["vco.sip"] == "v(xvco.sip)"
    assert v["vsb"] == "v(vsb)"
    assert v["bias.a"] == "v(xbias.a)"
    assert v["vp"] == "v(vp)" and v["xcoil.subp"] == "v(xcoil.subp)"
    assert "xcoil.mid" not in v


def test_state_vectors_without_a_coupled_node_raises():
    with pytest.raises(SimError, match="spn"):
        vco.state_vectors(NETLIST.replace("XR6 vsb spn vss", "XR6 vsb spx vss"))


# ---- snapshot

W = 2 * np.pi * 2.4e9


def test_coil_peak_time_at_the_current_peak():
    t = np.linspace(0, 5e-9, 20001)
    current = np.sin(W * t)                 # lp -> ln
    v_lp = 1.2 + 0.01 * np.cos(W * t)       # v(lp) - v(mid) = L di/dt
    peaks = (np.arange(12) + 0.25) / 2.4e9
    assert vco.coil_peak_time(t, v_lp, np.full_like(t, 1.2), 4e-9) == pytest.approx(
        peaks[peaks < 4e-9][-1], abs=1e-13)
    assert np.sin(W * vco.coil_peak_time(t, v_lp, np.full_like(t, 1.2), 4e-9)) == pytest.approx(1.0)
    assert current.max() == pytest.approx(1.0, abs=1e-4)


def test_coil_peak_time_without_oscillation_raises():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        vco.coil_peak_time(t, np.ones_like(t), np.ones_like(t), 1e-9)


def test_settled_state_moves_only_the_targets():
    t = np.linspace(0, 10e-9, 10001)
    node = 1.03 + 0.4 * np.sin(W * t) + 0.012           # mean 1.042
    tank = 1.2 + 0.5 * np.sin(W * t)
    ic = vco.settled_state(t, {"vco.sip": node, "lp": tank}, 5e-9, {"vco.sip": 1.030}, (0.0, 10e-9))
    assert ic["lp"] == pytest.approx(np.interp(5e-9, t, tank))
    assert ic["vco.sip"] == pytest.approx(np.interp(5e-9, t, node) - 0.012, abs=2e-4)
    with pytest.raises(MeasureError):
        vco.settled_state(t, {"lp": tank}, 11e-9, {}, (0.0, 10e-9))


def test_coupled_targets_follow_vcm_through_the_replica():
    # the native replica holds vsb 0.1218 V above vcm at rest; a swapped sign would read 0.7732
    tg = vco.coupled_targets(0.895, 1.0250, 0.9032)
    assert tg["vsb"] == pytest.approx(0.895 + 0.1218)
    assert set(tg) == {"vsb", "vco.sip", "vco.sin", "vco.spp", "vco.spn"}
    assert tg["vco.spn"] == tg["vsb"]


# ---- frequency and start-up

def test_steady_frequency_known_answer():
    t = np.arange(0, 12e-9, 7e-12)
    f, drift, span = vco.steady_frequency(t, np.sin(2 * np.pi * 2.41e9 * t + 0.3), 3e-9)
    assert f == pytest.approx(2.41e9, rel=2e-5)
    assert abs(drift) < 2e-5
    assert span[0] > 3e-9


def test_steady_frequency_drift_sign():
    t = np.arange(0, 12e-9, 2e-12)
    rising = np.sin(2 * np.pi * (2.4e9 * t + 0.5 * 2e15 * t ** 2))     # +2e15 Hz/s
    falling = np.sin(2 * np.pi * (2.4e9 * t - 0.5 * 2e15 * t ** 2))
    _, up, _ = vco.steady_frequency(t, rising, 3e-9)
    _, down, _ = vco.steady_frequency(t, falling, 3e-9)
    # the halves' centres lie about 4.5 ns apart
    assert up == pytest.approx(2e15 * 4.5e-9 / 2.4e9, rel=0.1)
    assert down == pytest.approx(-up, rel=0.1)


def test_steady_frequency_too_few_edges_raises():
    t = np.arange(0, 3e-9, 7e-12)
    with pytest.raises(MeasureError):
        vco.steady_frequency(t, np.sin(W * t), 1e-9)


def growing(t, t_mid, tau, final):
    env = final / (1 + np.exp(-(t - t_mid) / tau))
    return env * np.sin(2 * np.pi * 2.2e9 * t)


def test_startup_time_known_answer():
    t = np.arange(0, 220e-9, 10e-12)
    x = growing(t, 80e-9, 3e-9, 1.0)
    ts, swing = vco.startup_time(t, x, 20e-9, 10e-9)
    assert swing == pytest.approx(1.0, rel=1e-3)
    # 90 % of the logistic envelope at t_mid + tau ln 9, within a cycle
    assert ts == pytest.approx(80e-9 + 3e-9 * np.log(9) - 20e-9, abs=0.6e-9)
    later, _ = vco.startup_time(t, growing(t, 120e-9, 3e-9, 1.0), 20e-9, 10e-9)
    assert later - ts == pytest.approx(40e-9, abs=0.6e-9)


def test_startup_time_still_growing_or_silent_raises():
    t = np.arange(0, 220e-9, 10e-12)
    with pytest.raises(MeasureError):
        vco.startup_time(t, growing(t, 205e-9, 5e-9, 1.0), 20e-9, 10e-9)
    with pytest.raises(MeasureError):
        vco.startup_time(t, 1e-5 * np.ones_like(t), 20e-9, 10e-9)


def test_noise_sigma_known_answer():
    s = vco.noise_sigma(26.85, 1000.0, 50e-12)
    assert s == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.0 / 1000.0 / 1e-10))
    assert vco.noise_sigma(26.85, 250.0, 50e-12) == pytest.approx(2 * s)
    with pytest.raises(MeasureError):
        vco.noise_sigma(25, 0.0, 50e-12)


def test_coil_parallel_r_from_the_coil_file():
    text = (ROOT / "spice/coil.spice").read_text()
    assert vco.coil_parallel_r(text, 2.4e9, 27.0) == pytest.approx((W * 2.0e-9) ** 2 / 2.7)
    hot = vco.coil_parallel_r(text, 2.4e9, 127.0)
    assert hot == pytest.approx((W * 2.0e-9) ** 2 / (2.7 * 1.35))
    with pytest.raises(SimError):
        vco.coil_parallel_r("* no coil here\n", 2.4e9, 27.0)


# ---- missing cells

def env_with(tmp_path, text):
    (tmp_path / "models.spice").write_text("* models\n")
    (tmp_path / "cells.spice").write_text(text)
    return Env({"SIGNOFF_HEADER": str(tmp_path / "models.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_DIR": str(tmp_path / "run")})


def subckts(*names):
    return "".join(f".subckt {n} {cells.PORTS[n]}\n.ends\n" for n in names)


def test_measure_points_refuses_a_missing_cell(tmp_path):
    env = env_with(tmp_path, subckts("vco", "bias", "prescaler"))
    with pytest.raises(SimError, match="outbuf"):
        vco.measure_points(env, [(0, 0.5, 0.0)], tmp_path, "x")


def test_measure_points_refuses_a_bias_without_ib_mon(tmp_path):
    old = subckts("vco", "prescaler", "outbuf") + ".subckt bias " + \
        cells.PORTS["bias"].replace(" ib_mon", "") + "\n.ends\n"
    with pytest.raises(SimError, match="bias"):
        vco.measure_points(env_with(tmp_path, old), [(0, 0.5, 0.0)], tmp_path, "x")


# ---- a point started from a settled point of its band

def test_chained_start_moves_vi_and_vp_alone():
    ic = {"v(vi)": 0.9012, "v(vp)": 0.8507, "v(xvco.sip)": 0.23, "v(lp)": 1.3}
    start = (ic, (1.2, 0.85), (0.9, 0.0))
    moved, rest = vco.chained_start(start, 0.5, -0.1)
    assert moved["v(vi)"] == pytest.approx(0.5012)
    assert moved["v(vp)"] == pytest.approx(0.7507)
    assert moved["v(xvco.sip)"] == 0.23 and moved["v(lp)"] == 1.3
    assert rest == (1.2, 0.85)
    assert ic["v(vi)"] == 0.9012          # the start state itself is left as it was


def test_chained_start_up_and_down_differ_in_sign():
    ic = {"v(vi)": 0.9, "v(vp)": 0.85}
    up, _ = vco.chained_start((ic, (1.2, 0.85), (0.9, 0.0)), 1.3, 0.1)
    dn, _ = vco.chained_start((ic, (1.2, 0.85), (0.9, 0.0)), 0.5, -0.1)
    assert up["v(vi)"] == pytest.approx(1.3) and dn["v(vi)"] == pytest.approx(0.5)
    assert up["v(vp)"] == pytest.approx(0.95) and dn["v(vp)"] == pytest.approx(0.75)


def test_chained_start_without_the_controls_raises():
    with pytest.raises(SimError):
        vco.chained_start(({"v(vi)": 0.9}, (1.2, 0.85), (0.9, 0.0)), 0.5, 0.0)


def test_measure_points_refuses_unmatched_starts(tmp_path):
    env = env_with(tmp_path, subckts("vco", "bias", "prescaler", "outbuf"))
    with pytest.raises(SimError, match="start states"):
        vco.measure_points(env, [(0, 0.5, 0.0), (0, 0.6, 0.0)], tmp_path, "x", starts=[None])


# ---- start-up case

def test_startup_deck_ramps_vi_to_the_chosen_end(tmp_path):
    env = env_with(tmp_path, subckts("vco", "bias", "prescaler", "outbuf"))
    lo, hi = cells.window(env.vdd)
    deck = vco.startup_deck(env, "s", 1e-6, (lo, hi)[vco.START_END])
    assert f"Vvi vis 0 pwl(0 0 {vco.RAMP_NS}n {hi:.6f})" in deck
    assert "Vb0 b0 0 0" in deck and "Vb2 b2 0 0" in deck
    assert ".ic" not in deck
    low = vco.startup_deck(env, "s", 1e-6, lo)
    assert f"pwl(0 0 {vco.RAMP_NS}n {lo:.6f})" in low and f"{hi:.6f}" not in low
