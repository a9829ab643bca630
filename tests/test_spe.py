# ----------------------------------------------------------------------------
# test_spe.py   Static phase error measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import spe
from cusp import spice
from cusp.measure import MeasureError
from cusp.spice import SimError
from test_pump import env_with

I_I = 25e-6


def charges(offsets, zero):
    """Net charge of a 25 uA pump wired as the loop is: the PFD's up pulse, longer by the offset,
    drives the pump's dn switch, so the charge falls with the offset; zero at `zero`."""
    return -I_I * (np.asarray(offsets) - zero)


def test_zero_offset_known_answer_and_sign():
    x = [-20e-12, 0.0, 20e-12]
    z, slope = spe.zero_offset(x, charges(x, 7e-12))
    assert z == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(-I_I, rel=1e-9)
    z, _ = spe.zero_offset(x, charges(x, -12e-12))
    assert z == pytest.approx(-12e-12, abs=1e-15)


def test_zero_offset_any_order_and_three_points_needed():
    x = [20e-12, -10e-12, 5e-12]
    z1, _ = spe.zero_offset(x, charges(x, 3e-12))
    z2, _ = spe.zero_offset(x[::-1], charges(x[::-1], 3e-12))
    assert z1 == pytest.approx(3e-12, abs=1e-15) and z2 == pytest.approx(z1, abs=1e-15)
    with pytest.raises(MeasureError):
        spe.zero_offset([-20e-12, 20e-12], charges([-20e-12, 20e-12], 3e-12))


def test_zero_offset_follows_a_charge_that_falls_faster_late():
    # near lock the charge falls faster the later div comes: a parabola through three offsets
    # finds the zero where a straight line through the outer two misses it by more than 1 ps
    z, a, b = 12e-12, 100e-6, 1e6       # A, and A/s more for each second of offset (2 uA/ps)
    q = lambda x: -a * (np.asarray(x) - z) - b * (np.asarray(x) - z) ** 2   # noqa: E731
    x = [-10e-12, 5e-12, 20e-12]
    zero, slope = spe.zero_offset(x, q(x))
    assert zero == pytest.approx(z, abs=1e-15)
    assert slope == pytest.approx(-a, rel=1e-6)
    line = np.polyfit(x[::2], q(x[::2]), 1)
    assert abs(-line[1] / line[0] - z) > 1e-12


def test_zero_offset_rising_charge_raises():
    # the unswapped wiring: a later divided edge raises vi
    x = [-20e-12, 0.0, 20e-12]
    with pytest.raises(MeasureError, match="unswapped"):
        spe.zero_offset(x, -charges(x, 3e-12))
    with pytest.raises(MeasureError):
        spe.zero_offset(x, np.zeros(3))                # no slope at all


def test_zero_offset_garbled_raises():
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 0.0], [1e-15, 2e-15])   # one distinct offset
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 1e-12], [1e-15])
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 1e-12], [np.nan, 1e-15])


def test_near_zero_refuses_a_zero_far_outside_the_offsets():
    x = [-25e-12, -10e-12, 5e-12]
    assert spe.near_zero(-40e-12, x) == pytest.approx(-40e-12)
    assert spe.near_zero(20e-12, x) == pytest.approx(20e-12)
    with pytest.raises(MeasureError):
        spe.near_zero(-50e-12, x)
    with pytest.raises(MeasureError):
        spe.near_zero(30e-12, x)
    with pytest.raises(MeasureError):
        spe.near_zero(np.nan, x)


def test_recentred_offsets_straddle_the_zero():
    assert spe.recentred(27e-12) == pytest.approx((12e-12, 27e-12, 42e-12))
    assert spe.recentred(-40e-12, 20e-12) == pytest.approx((-50e-12, -40e-12, -30e-12))
    with pytest.raises(MeasureError):
        spe.recentred(np.nan)


def test_capacitance_known_answer():
    f = 100e6
    w = 2 * np.pi * f
    assert spe.capacitance(1j * w * 1.2e-12, 1.0, f) == pytest.approx(1.2e-12, rel=1e-9)
    # a lossy port and a voltage that is not 1 V
    v = 0.5 + 0.2j
    assert spe.capacitance((1e-5 + 1j * w * 0.6e-12) * v, v, f) == pytest.approx(0.6e-12, rel=1e-9)


def test_capacitance_bad_input_raises():
    f = 100e6
    w = 2 * np.pi * f
    with pytest.raises(MeasureError):
        spe.capacitance(-1j * w * 1e-12, 1.0, f)            # inductive: a swapped current sign
    with pytest.raises(MeasureError):
        spe.capacitance(complex(np.nan, 1.0), 1.0, f)


def test_worst_spe_both_orders():
    labels = ["lo", "mid", "hi", "lock", "lock_up"]
    a = {"lo": (-9e-12, 0, 0), "mid": (2e-12, 0, 0), "hi": (5e-12, 0, 0), "lock": (-3e-12, 0, 0),
         "lock_up": (4e-12, 0, 0)}
    b = {"lo": (5e-12, 0, 0), "mid": (2e-12, 0, 0), "hi": (-3e-12, 0, 0), "lock": (4e-12, 0, 0),
         "lock_up": (-9e-12, 0, 0)}
    assert spe.worst_spe(a, labels) == pytest.approx(9e-12)
    assert spe.worst_spe(b, labels) == pytest.approx(9e-12)
    assert spe.worst_spe(b, labels[::-1]) == pytest.approx(9e-12)
    with pytest.raises(KeyError):                      # a neighbour's lock point missing
        spe.worst_spe({k: (1e-12, 0, 0) for k in ("lo", "mid", "hi", "lock")}, labels)


# ---- the oscillator ports' DC currents

def test_port_currents_known_answer():
    out = ("idc_vi_0 = 8.900000e-09\nidc_vp_0 = -1.000000e-12\n"
           "idc_vi_1 = 2.000000e-12\nidc_vp_1 = 0.000000e+00\n")
    i_vi, i_vp = spe.port_currents(out, 2)
    assert i_vi == pytest.approx([8.9e-9, 2e-12], rel=1e-9)
    assert i_vp == pytest.approx([-1e-12, 0.0], abs=1e-18)


@pytest.mark.parametrize("out", ["", "idc_vi_0 = 1e-9\n", "idc_vi_0 = 1e-9\nidc_vp_0 = nan\n",
                                 "idc_vi_0 = 1e-9\nidc_vp_0 = garbled\n"])
def test_port_currents_missing_or_garbled_raise(out):
    with pytest.raises(SimError):
        spe.port_currents(out, 1)


STUBS = """* stand-ins for the kit device and the cells, for a test of the bench's own lines
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1
R1 d s 10k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1
R1 d s 10k
.ends
.subckt bias vdd vss pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb vpre ib_pfd
Vcm vcm vss 0.9
Vsb vsb vss 0.4
Vpre vpre vss 0.9
Rco ib_vco vss 1k
.ends
.subckt vco vdd vss vi vp b0 b1 b2 vsb ib outp outn lp ln
Rvi vi vss 1e9
Cvi vi vss 1.5p
Rvp vp vss 2e9
Cvp vp vss 0.6p
Rop outp vss 1k
Ron outn vss 1k
Rlp lp vss 1k
Rln ln vss 1k
.ends
"""


def test_port_loads_known_answer_through_ngspice(tmp_path):
    # vi's port is 1 Gohm with 1.5 pF, vp's 2 Gohm with 0.6 pF (vp held at vcm, 0.9 V): the
    # currents into the ports are v/R, positive, and the capacitances come back from the AC
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(STUBS)
    env = spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                     "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                     "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})
    vpre, c_vi, c_vp, i_vi, i_vp = spe.port_loads(env, (0.5, 0.9, 1.3))
    assert vpre == pytest.approx(0.9, rel=1e-6)
    assert i_vi == pytest.approx([0.5e-9, 0.9e-9, 1.3e-9], rel=1e-3)
    assert i_vp == pytest.approx([0.45e-9] * 3, rel=1e-3)
    assert c_vi == pytest.approx([1.5e-12] * 3, rel=1e-3)
    assert c_vp == pytest.approx([0.6e-12] * 3, rel=1e-3)


# ---- the oscillator's band and lock vi

def falling_bands(b):
    return 2.8e9 - 0.1e9 * b


def test_nearest_band_known_answer_and_search_outwards():
    seen = []

    def f(bands):
        seen.extend(bands)
        return [falling_bands(b) for b in bands]

    band, measured = spe.nearest_band(f, 2.43e9)
    assert band == 4 and sorted(seen) == [3, 4]
    seen.clear()
    band, measured = spe.nearest_band(f, 2.07e9)
    assert band == 7 and sorted(seen) == [3, 4, 5, 6, 7]
    assert measured[7] == pytest.approx(2.1e9)


def test_nearest_band_both_directions_of_frequency():
    rising = lambda bands: [2.0e9 + 0.1e9 * b for b in bands]   # noqa: E731
    falling = lambda bands: [falling_bands(b) for b in bands]   # noqa: E731
    band, _ = spe.nearest_band(rising, 2.12e9)
    assert band == 1
    band, _ = spe.nearest_band(falling, 2.68e9)
    assert band == 1
    band, _ = spe.nearest_band(falling, 3.5e9)                 # beyond every band: the end one
    assert band == 0


def test_nearest_band_refuses_frequencies_out_of_order():
    with pytest.raises(MeasureError):
        spe.nearest_band(lambda bands: [[2.0, 2.5, 2.2, 2.1, 2.3, 2.6, 2.7, 2.8][b] * 1e9 for b in bands], 1.9e9)


def test_neighbours_of_the_calibrations_band():
    assert spe.neighbours(2) == {"lock": 2, "lock_dn": 1, "lock_up": 3}
    assert spe.neighbours(0) == {"lock": 0, "lock_up": 1}
    assert spe.neighbours(7) == {"lock": 7, "lock_dn": 6}


def test_lock_vi_known_answers():
    # f falls 130 MHz/V: one step lands; a curved f needs more, and lands within F_TOL
    vi, pts = spe.lock_vi(lambda v: 2.5e9 - 130e6 * v, 0.9, 2.5e9 - 117e6, 2.4e9, (0.3, 1.6))
    assert vi == pytest.approx(0.1e9 / 130e6, abs=1e-6) and len(pts) == 2
    curve = lambda v: 2.55e9 - 100e6 * v - 60e6 * v * v   # noqa: E731
    vi, pts = spe.lock_vi(curve, 0.9, curve(0.9), 2.4e9, (0.3, 1.6))
    assert abs(curve(vi) - 2.4e9) <= spe.F_TOL and len(pts) <= spe.VI_STEPS + 1
    # a rising f takes the secant's own sign after the first step
    rising = lambda v: 2.3e9 + 150e6 * v                    # noqa: E731
    vi, _ = spe.lock_vi(rising, 0.5, rising(0.5), 2.4e9, (0.0, 1.8))
    assert rising(vi) == pytest.approx(2.4e9, abs=spe.F_TOL)


def test_lock_vi_refuses_leaving_the_window_or_a_flat_band():
    with pytest.raises(spe.OutsideWindow, match="outside"):
        spe.lock_vi(lambda v: 2.5e9 - 130e6 * v, 0.9, 2.383e9, 2.2e9, (0.3, 1.6))
    with pytest.raises(MeasureError) as flat:
        spe.lock_vi(lambda v: 2.3e9, 0.9, 2.3e9, 2.4e9, (0.0, 1.8))
    assert not isinstance(flat.value, spe.OutsideWindow)      # a flat band is no window case


# ---- reference placement

def test_first_edges_and_a_missing_edge():
    t = np.linspace(0, 40e-9, 40001)
    v = 1.8 * ((t % 10e-9) > 5e-9)
    e = spe.first_edges(t, v, 0.9, 1e-9)
    assert e == pytest.approx([5e-9, 15e-9], abs=2e-12)
    with pytest.raises(MeasureError):
        spe.first_edges(t, v, 0.9, 30e-9)


def test_ref_centres_known_answer():
    # ref placed so that div - ref at the pins is each offset: a later divided edge is positive
    div = np.array([13.2e-9, 23.2e-9])
    c = spe.ref_centres(div, (-25e-12, 5e-12), 85e-12)
    assert div - (c + 85e-12) == pytest.approx([-25e-12, 5e-12], abs=1e-18)
    with pytest.raises(MeasureError):
        spe.ref_centres(div, (-25e-12,), 85e-12)


CHAIN = ["pfd", "pump_p", "pump_i", "lpf", "bias", "prescaler", "counters", "retime", "outbuf"]


def test_chain_deck_holds_vi_and_feeds_the_pfd_from_retime(tmp_path):
    deck = spe.chain_deck(env_with(tmp_path, CHAIN), (1.48, 0.53), 0.916, (2e-9, 0.9e-12, 3e-12),
                          [13e-9, 23e-9], 9e-9, 40e-9, ["v(vi)"], "x.txt")
    lines = deck.splitlines()
    assert "vhold vi 0 0.916000" in lines
    assert "ivco_vi vi 0 2e-09" in lines and "ivco_vp vp 0 3e-12" in lines
    assert "cvco_vp vp 0 9.00000e-13" in lines
    assert "xrt vdd 0 pulse pp pn ref div divb div_out lkw retime" in lines
    assert "xpre vdd 0 outp outn mc div_rst ib_pre pp pn prescaler" in lines
    assert any(x.startswith("bsp sp 0 v = 1.480000 + 0.530000*v(osc_on)*sin(") for x in lines)
    assert any(x.startswith("bsn sn 0 v = 1.480000 - 0.530000*v(osc_on)*sin(") for x in lines)
    assert f"rsp sp outp {spe.R_OSC}" in lines
    # no bench driver on div or divb
    assert not any(x.startswith(("vs_div", "xd_div")) for x in lines)
    # the clear released once, at t_clear (its source is the inverse of the net)
    clr = next(x for x in lines if x.startswith("vs_clr "))
    assert clr == "vs_clr s_clr 0 pwl(0.000000e+00 0 9.000000e-09 0 9.040000e-09 1.8)"
    held = spe.chain_deck(env_with(tmp_path, CHAIN), (1.48, 0.53), 0.916, (0.0, 0.9e-12, 0.0),
                          [13e-9], None, 20e-9, ["v(vi)"], "x.txt")
    assert next(x for x in held.splitlines() if x.startswith("vs_clr ")) == "vs_clr s_clr 0 pwl(0.000000e+00 0)"


def test_release_falls_on_a_quarter_period():
    t = spe.release_time()
    assert t >= spe.T_ON + spe.T_RELEASE
    assert (t * spe.F_OSC) % 1 == pytest.approx(0.25, abs=1e-6)


def test_timing_deck_runs_the_chain_into_the_pfd_alone(tmp_path):
    needed = ["pfd", "bias", "prescaler", "counters", "retime", "outbuf"]
    deck = spe.timing_deck(env_with(tmp_path, needed), (1.48, 0.53), 50e-9, "t.txt")
    lines = deck.splitlines()
    assert "xpfd vdd 0 ref div divb clr ib_pfd up upb dn dnb dns pfd" in lines
    assert "xrt vdd 0 pulse pp pn ref div divb div_out lkw retime" in lines
    assert not any("pump_p" in x or "pump_i" in x for x in lines)
    assert "vs_clr s_clr 0 pwl(0.000000e+00 0)" in lines
    # ref from the extracted kit buffer, at rest
    assert f"xkref s_ref 0 0 vdd vdd ref {spe.REF_CELL}" in lines and "vs_ref s_ref 0 pwl(0.000000e+00 0)" in lines
    assert any(x.startswith(".include") and x.endswith(spe.ref_include()) for x in lines)
    for gone in needed:
        folder = tmp_path / gone
        folder.mkdir()
        with pytest.raises(SimError, match=gone):
            spe.timing_deck(env_with(folder, [c for c in needed if c != gone]), (1.48, 0.53), 50e-9, "t.txt")


# ---- ref's edge at the PFD's pin

def test_ref_deck_drives_ref_from_the_kit_buffer_into_its_loads(tmp_path):
    needed = ["pfd", "bias", "retime"]
    deck = spe.ref_deck(env_with(tmp_path, needed), 30e-15, "r.txt")
    lines = deck.splitlines()
    assert f"xkref s_ref 0 0 vdd vdd ref {spe.REF_CELL}" in lines and "cref_load ref 0 3.00000e-14" in lines
    assert "xpfd vdd 0 ref div divb clr ib_pfd up upb dn dnb dns pfd" in lines
    assert any(x.startswith("xrt ") and " ref " in x for x in lines)
    assert "cw_ref ref 0 10f" in lines and any(x.startswith("Xsync_lkw ref ") for x in lines)
    for gone in needed:
        folder = tmp_path / gone
        folder.mkdir()
        with pytest.raises(SimError, match=gone):
            spe.ref_deck(env_with(folder, [c for c in needed if c != gone]), 0.0, "r.txt")


def test_ref_source_edges_centred_on_their_times():
    lines = spe.ref_lines(1.8, [10e-9], 0.0)
    src = next(x for x in lines if x.startswith("vs_ref"))
    pts = np.array(src[src.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t, v = pts[:, 0], pts[:, 1]
    assert np.interp(10e-9, t, v) == pytest.approx(0.9)        # the rising edge's middle
    assert np.interp(10e-9 + spe.REF_HIGH, t, v) == pytest.approx(0.9)
    assert t[2] - t[1] == pytest.approx(spe.REF_IN)

def ramp(t0, t2080, vdd=1.8):
    """A linear rising edge with the given 20 to 80 % time, starting at t0."""
    t = np.linspace(0, 4e-9, 40001)
    return t, vdd * np.clip((t - t0) / (t2080 / 0.6), 0, 1)


def test_rise_time_known_answer_and_no_edge():
    t, v = ramp(1e-9, 90e-12)
    assert spe.rise_time(t, v, 1.8, 0.5e-9) == pytest.approx(90e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        spe.rise_time(t, v, 1.8, 2e-9)                       # no edge after
    with pytest.raises(MeasureError):
        spe.rise_time(t, 0.5 * v, 1.8, 0.5e-9)               # stops short of 80 %


def loaded(r0=55e-12, per_f=0.8e-12 / 1e-15):
    """ref's 20 to 80 % time and delay against added load: 0.8 ps a fF from r0."""
    seen = []

    def rise_of(cap):
        seen.append(cap)
        return r0 + per_f * cap, 100e-12 + 0.5 * per_f * cap
    return rise_of, seen


def test_edge_load_known_answers():
    rise_of, seen = loaded()
    cap, rise, delay = spe.edge_load(rise_of, 200e-12)
    assert cap == pytest.approx(145e-15 / 0.8, rel=0.03) and abs(rise - 200e-12) <= spe.REF_TOL
    assert delay == pytest.approx(100e-12 + 0.5 * (rise - 55e-12), rel=1e-6)
    assert seen[0] == 0.0
    # a target the unloaded cell meets: no load added
    rise_of, seen = loaded(r0=59e-12)
    assert spe.edge_load(rise_of, 60e-12)[0] == 0.0 and seen == [0.0]


def test_edge_load_refuses_a_target_faster_than_the_cell_or_a_load_that_does_not_slow_it():
    rise_of, _ = loaded(r0=80e-12)
    with pytest.raises(MeasureError, match="slower"):
        spe.edge_load(rise_of, 60e-12)
    with pytest.raises(MeasureError):
        spe.edge_load(lambda cap: (55e-12 - 0.1e-12 * cap * 1e15, 1e-10), 100e-12)   # load speeds it: garbled
    with pytest.raises(MeasureError):
        spe.edge_load(lambda cap: (np.nan, 1e-10), 100e-12)


def test_chain_deck_starts_vp_at_mid_supply(tmp_path):
    needed = ["pfd", "pump_p", "pump_i", "lpf", "bias", "prescaler", "counters", "retime", "outbuf"]
    deck = spe.chain_deck(env_with(tmp_path, needed), (1.45, 0.5), 0.9, (0.0, 0.6e-12, 0.0), [13e-9], 9e-9,
                          20e-9, ["v(vi)"], "x.txt", ref_cap=20e-15)
    lines = deck.splitlines()
    assert ".nodeset v(vp)=0.9000 v(xfp.xpp.vr)=0.9000 v(xfp.xpp.vrz)=0.9000" in lines
    assert "cref_load ref 0 2.00000e-14" in lines
