#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   Closed-loop settling and ten-cycle runs
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures as cf
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from cusp import measure, spice  # noqa: E402
from cusp.cells import require  # noqa: E402
from cusp.spice import SimError  # noqa: E402
from cusp_model.edges import Loop  # noqa: E402
from cusp_model.params import ParamsError, monotonic, parse_params  # noqa: E402
from cusp.spice import cpu_seconds  # noqa: E402
import blocks  # noqa: E402
import vco  # noqa: E402

F_REF = 100e6
N_DIV = 24
F_OUT = N_DIV * F_REF
T_REF = 1 / F_REF
EDGE = 40e-12                # bench clock edges, 0-100 %
R_SRC = 100                  # bench clock and control source impedance, ohm

CELLS = ["pfd", "pump_p", "pump_i", "lpf", "vimon", "vco", "prescaler", "counters", "retime",
         "bias", "outbuf"]
LOOP_CELLS = ["pfd", "pump_p", "pump_i", "lpf", "vimon", "bias"]
OSC_CELLS = ["vco", "bias", "prescaler", "outbuf"]


def bits(name, code, width, vdd):
    return "\n".join(digital(f"{name}{k}", f"{name}{k}", (code >> k) & 1, vdd) for k in range(width))


def digital(name, node, level, vdd):
    return f"V{name} {node}_s 0 {vdd if level else 0}\nR{name} {node}_s {node} {R_SRC}"


def step_source(name, node, t_step, level_before, vdd):
    """A control that changes once, at t_step, through the bench source resistance."""
    a, b = (vdd, 0) if level_before else (0, vdd)
    return (f"V{name} {node}_s 0 PWL(0 {a} {t_step:.6e} {a} {t_step + EDGE:.6e} {b})\n"
            f"R{name} {node}_s {node} {R_SRC}")


def step_marks(t_first):
    """A source on no circuit node whose corners come MARK_LEAD before each ref edge: ngspice lands a
    time step on each corner and starts small from it, so a long step never runs into an edge."""
    return (f"Vmark mark 0 PULSE(0 1 {t_first - EDGE / 2 - MARK_LEAD:.6e} 1p 1p {T_REF / 2 - 1e-12:.6e} "
            f"{T_REF})\nRmark mark 0 1k")


def ref_source(t_first, vdd):
    """ref's rising edges cross vdd/2 at t_first + k T_REF."""
    return (f"Vref ref_s 0 PULSE(0 {vdd} {t_first - EDGE / 2:.6e} {EDGE} {EDGE} "
            f"{T_REF / 2 - EDGE:.6e} {T_REF})\nRref ref_s ref {R_SRC}")


def bias_loads(env, nodes):
    """Unused bias outputs, each into the ib diode of its own block."""
    return "\n".join(blocks.input_diode(env, blocks.BIAS_OWNERS[n], n, f"load_{n}") for n in nodes)


def common(env, vdd):
    return f"""{env.includes(extra=['spice/coil.spice'])}
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
{digital('pdn', 'pdn', 0, vdd)}
"""



# ---------------------------------------------------------------- blocks and oscillator start
def measure_blocks(env, folder):
    """Every block measured as the blocks bench does it; the model's parameters and, for the
    behavioural oscillator, the picked band's f(vi) at vcm, its K_P and the control ports."""
    tree, extras = blocks.measure(env, folder)
    band = int(extras["band"])
    osc = {"band": band, "trim": int(tree["trim_table"][band]),
           "vi_v": np.asarray(tree["vco"]["vi_v"], dtype=float),
           "f_hz": np.asarray(tree["vco"]["f_hz"][band], dtype=float),
           "kp_hz_per_v": float(tree["vco"]["kp_hz_per_v"][band]),
           "vcm_v": float(tree["vcm_v"]), "vpre_v": float(tree["vpre_v"]),
           "c_vi_f": float(extras["c_vi_f"]), "c_vp_f": float(extras["c_vp_f"]),
           "c_i_f": float(extras["lpf_alone"]["c_i"]),
           "c_port_v": [float(v) for v in extras["c_port_v"]],
           "c_port_f": [float(extras["c_vi_f"])] + [float(c) for c in extras["c_vi_ends_f"]]}
    return tree, osc


def vi_capacitance(osc, vi):
    """Capacitance on vi at vi: the filter's C_I with both pumps and the wire, and the
    oscillator's vi port, linear between the port's three measured points."""
    v = np.asarray(osc["c_port_v"], dtype=float)
    c = np.asarray(osc["c_port_f"], dtype=float)
    order = np.argsort(v)
    if v.size < 2 or v.shape != c.shape or not np.all(np.isfinite(c)) or np.any(c <= 0) \
            or not osc["c_i_f"] > 0 or not np.isfinite(vi):
        raise SimError("no capacitance on vi to take pump_i's charge from")
    return float(osc["c_i_f"] + np.interp(vi, v[order], c[order]))


TANK_PASSES = (6e-9, 18e-9)  # kicked start, then from the first pass's state
TANK_KICK   = 0.08           # lp - ln at the kicked start
VCO_DRIVEN  = {"vdd", "vss", "vi", "vp", "b0", "b1", "b2", "vsb", "ib", "outp", "outn"}
COIL_NETS   = ("xl.subp", "xl.subn")


def subckt_lines(netlist_text, cell):
    m = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"no .subckt {cell} in the netlist")
    return [line.split() for line in m.group(1).replace("\n+", " ").lower().splitlines()
            if line.strip() and line.lstrip()[0] not in "*."]


def coupled_nets(netlist_text):
    """The varactors' AC-coupled nets: each has a MIM capacitor to the tank (lp or ln) and a
    resistor to vsb, so its mean stays at vsb while the tank swings it."""
    to_tank, to_vsb = set(), set()
    for tok in subckt_lines(netlist_text, "vco"):
        ends, kind = tok[1:3], " ".join(tok[3:])
        if tok[0][0] == "x" and "cap_mim" in kind or tok[0][0] == "c":
            for a, b in (ends, ends[::-1]):
                if a in ("lp", "ln"):
                    to_tank.add(b)
        if tok[0][0] == "x" and "res_" in kind or tok[0][0] == "r":
            for a, b in (ends, ends[::-1]):
                if a == "vsb":
                    to_vsb.add(b)
    coupled = sorted(to_tank & to_vsb)
    if not coupled:
        raise SimError("the vco cell has no net coupled to the tank and biased from vsb")
    return coupled


def vco_nets(netlist_text):
    """Nets of the vco cell that carry its state (every net but those other blocks drive), and
    those of them that are AC-coupled to the tank."""
    nets = vco.subckt_nets(netlist_text, "vco")
    return sorted(nets - VCO_DRIVEN), coupled_nets(netlist_text)


def tank_vector(net):
    if net in ("lp", "ln") or net.startswith("xl."):
        return f"v({net})"
    return f"v(xv.{net})"


def tank_deck(env, vdd, name, band, vi, ic, run_s, nets):
    require(env, OSC_CELLS)
    icline = " ".join(f"{tank_vector(n)}={v:.6f}" for n, v in ic.items())
    saves = " ".join(tank_vector(n) for n in nets + list(COIL_NETS))
    return f"""* cusp-fabric loop bench: oscillator start ({name})
{common(env, vdd)}Xb vdd vss pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb vpre ib_pfd bias
{bias_loads(env, ['ib_pp', 'ib_pi', 'ib_mon', 'ib_pfd'])}
Xv vdd vss vi vp b0 b1 b2 vsb ib_vco outp outn lp ln vco
Xl lp ln coil
Cw_lp lp   vss 10f
Cw_ln ln   vss 10f
Cw_op outp vss 5f
Cw_on outn vss 5f
Xpre vdd vss outp outn mc rst ib_pre pop pon prescaler
{digital('mc', 'mc', 0, vdd)}
{digital('rst', 'rst', 1, vdd)}
Xob vdd vss outp outn ib_ob clk_out outbuf
Cspine clk_out vss 100f
{bits('b', band, 3, vdd)}
Vvi vi_s 0 {vi:.6f}
Rvi vi_s vi {R_SRC}
Rvp vcm vp {R_SRC}
.ic {icline}
.options method=trap
.tran 10p {run_s:.4e} 0 10p
.control
run
wrdata {name}.dat v(vsb) v(xl.mid) v(ib_vco) {saves}
.endc
.end
"""


def tank_snapshot(t, waves, mid, rest, coupled, means=None):
    """Every net at the last coil current peak (v(lp) = v(mid), falling) half a nanosecond or more
    before the end; each AC-coupled net (coupled) moved so that its mean over the four cycles before
    equals its steady value, rest, and each net of means moved so that its mean equals that of the
    wave named beside it. There the .ic's DC solution gives the coil its running current."""
    peaks = measure.crossings(t, waves["lp"] - mid, 0.0, "fall")
    peaks = peaks[peaks < t[-1] - 0.5e-9]
    edges = measure.crossings(t, waves["lp"] - waves["ln"], 0.0, "rise")
    if peaks.size == 0:
        raise measure.MeasureError("no coil current peak: no oscillation")
    t_snap = float(peaks[-1])
    edges = edges[edges < t_snap]
    if edges.size < 5:
        raise measure.MeasureError("fewer than four cycles before the snapshot")
    sel = (t >= edges[-5]) & (t <= edges[-1])
    ic = {}
    for net, v in waves.items():
        ic[net] = float(np.interp(t_snap, t, v))
        if net in coupled:
            ic[net] += rest - float(np.mean(v[sel]))
    for net, source in (means or {}).items():
        ic[net] += float(np.mean(source[sel])) - float(np.mean(waves[net][sel]))
    return ic


def tank_start(env, folder, band, vi):
    """The oscillator's state at (band, vi, vp = vcm), settled in two short passes."""
    vdd = env.vdd
    nets, coupled = vco_nets(env.netlist.read_text())
    # the tail's filtered gate keeps the charge that the tank's start couples onto it for longer than
    # the passes, so it is moved to its steady mean, ib's
    gate = vco.tail_gate(env.netlist.read_text())
    cm = 0.6 * vdd
    ic = {"lp": cm + TANK_KICK / 2, "ln": cm - TANK_KICK / 2}
    rest = None
    for i, run_s in enumerate(TANK_PASSES):
        name = f"ten_tank{i}"
        spice.run(tank_deck(env, vdd, name, band, vi, ic, run_s, nets), name, folder)
        w = spice.read_wrdata(folder / f"{name}.dat", ["vsb", "mid", "ib_vco"] + nets + list(COIL_NETS))
        rest = float(w["vsb"][0]) if rest is None else rest
        waves = {n: w[n] for n in nets + list(COIL_NETS)}
        means = {} if gate == "ib" else {gate: w["ib_vco"]}
        try:
            ic = tank_snapshot(w["time"], waves, w["mid"], rest, coupled, means)
        except measure.MeasureError as exc:
            raise SimError(f"{name}: {exc}") from exc
    return ic


def monotonic_row(osc):
    g, f = np.asarray(osc["vi_v"], dtype=float), np.asarray(osc["f_hz"], dtype=float)
    if g.size < 2 or g.shape != f.shape or not monotonic(f):
        raise SimError(f"band {osc['band']}: the fitted f(vi) is not strictly monotonic")
    return g, f


def start_vi(osc, vi, f_measured, f_target):
    """One secant step on the fitted K_I (either sign) from a frequency measured at vi. The step
    stays inside the fitted grid."""
    g, f = monotonic_row(osc)
    if not (np.isfinite(vi) and np.isfinite(f_measured) and f_measured > 0):
        raise SimError(f"no oscillator frequency at vi {vi!r}: {f_measured!r}")
    segment = int(np.clip(np.searchsorted(g, vi) - 1, 0, g.size - 2))
    k = (f[segment + 1] - f[segment]) / (g[segment + 1] - g[segment])
    moved = vi + (f_target - f_measured) / k
    if not g[0] <= moved <= g[-1]:
        raise SimError(f"band {osc['band']}: {f_target / 1e9:.4f} GHz needs vi {moved:.3f} V, "
                       f"outside the fitted {g[0]:.3f} to {g[-1]:.3f} V")
    return float(moved)


def pll_node(net):
    """A net of the oscillator snapshot as seen inside cusp_pll."""
    if net in ("lp", "ln"):
        return f"xpll.{net}"
    if net.startswith("xl."):
        return "xpll.xcoil." + net[3:]
    return f"xpll.xvco.{net}"


def osc_f(osc, vi, vp):
    """f(vi, vp) as the model has it: linear in vi between grid points, held at the ends."""
    return np.interp(vi, osc["vi_v"], osc["f_hz"]) + osc["kp_hz_per_v"] * (vp - osc["vcm_v"])


def osc_expr(osc):
    """The same f(vi, vp) as an ngspice expression (Hz); pwl extrapolates, so vi is clamped."""
    g, f = osc["vi_v"], osc["f_hz"]
    vi = f"min(max(v(vi),{g[0]:.6f}),{g[-1]:.6f})"
    pts = ", ".join(f"{a:.6f}, {b:.9e}" for a, b in zip(g, f))
    return f"(pwl({vi}, {pts}) + {osc['kp_hz_per_v']:.9e}*(v(vp)-{osc['vcm_v']:.6f}))"


def vi_for(osc, f_target):
    g, f = monotonic_row(osc)
    if f[-1] < f[0]:
        g, f = g[::-1], f[::-1]
    if not f[0] <= f_target <= f[-1]:
        raise SimError(f"band {osc['band']} does not reach {f_target / 1e9:.4f} GHz over the window")
    return float(np.interp(f_target, f, g))


# ---------------------------------------------------------------- settling run
SETTLE_CYCLES = 200      # reference cycles after the loop closes
SETTLE_STEP   = 1e-9     # largest time step, in the quiet part of a cycle
MARK_LEAD     = 1e-9     # a time-step mark this long before each ref edge
SETTLE_RELTOL = 1e-4     # the error in lock follows reltol, hardly the step
PHASE_STEP    = 1e-9     # divided edge late at the first compared reference edge
CLOSE_CYCLE   = 2        # the loop closes half a cycle after this reference edge

# The small step starts in lock (vi where f(vi, vcm) is 2.4 GHz). At 40 ps it is about three times
# the static phase errors (+-13 ps) and far below the 0.5 ns from which the PFD and pumps' gain is
# their static current. It settles within a microsecond, so 100 cycles leave the last 20 to read
# its settled error.
SMALL_STEP    = 40e-12
SMALL_CYCLES  = 100


def settle_times(n_cycles=SETTLE_CYCLES):
    t_close = (CLOSE_CYCLE + 0.5) * T_REF
    t_first = (CLOSE_CYCLE + 1) * T_REF
    t_stop = t_first + (n_cycles - 1) * T_REF + T_REF / 2
    return t_close, t_first, t_stop


def settle_deck(env, vdd, osc, n_cycles=SETTLE_CYCLES, max_step=SETTLE_STEP, reltol=SETTLE_RELTOL,
                step=PHASE_STEP, name="settle", vi_start=None):
    """vi_start None: vi held at vpre until the loop closes. Else the loop is enabled from the
    start with vi at vi_start, and only the PFD's clear holds the pumps off."""
    require(env, LOOP_CELLS)
    t_close, t_first, t_stop = settle_times(n_cycles)
    vi0 = osc["vpre_v"] if vi_start is None else vi_start
    # divided phase at t = 0 that puts div `step` after the first compared ref edge
    f0 = float(osc_f(osc, vi0, osc["vcm_v"]))
    x = f0 / N_DIV * (t_first + step)
    ph0 = np.ceil(x) - x
    if vi_start is None:
        loop_en = step_source("le", "loop_en", t_close, 0, vdd)
        ic = f".ic v(ph)={ph0:.9f}"
    else:
        loop_en = digital("le", "loop_en", 1, vdd)
        ic = f".ic v(ph)={ph0:.9f} v(vi)={vi_start:.6f}"
    return f"""* cusp-fabric loop bench: settling run ({name})
{common(env, vdd)}Xb vdd vss pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb vpre ib_pfd bias
{bias_loads(env, ['ib_vco', 'ib_pre', 'ib_ob'])}
.include {spice.ROOT / 'spice/pfd_pumps.spice'}
Xfp vdd vdd vdd vss ref div divb clr dns ib_pp ib_pi ib_pfd t0 t1 t2 t3 cp_en vp vi pfd_pumps
Xf vdd vss vp vi vcm vpre loop_en lpf
Xmon vdd vss vi ib_mon vi_lo vi_hi vimon
Cw_vp  vp   vss 10f
Cw_vi  vi   vss 10f
Cw_dv  div  vss 5f
Cw_dvb divb vss 5f
Cw_ref ref  vss 10f
Cw_mon vi_lo vss 5f
Cw_moh vi_hi vss 5f
Cw_dns dns  vss 10f
{blocks.hd_cell(blocks.HD_FLOP)}
{blocks.logic_input('vi_lo', 'ref', 'sync_lo')}
{blocks.logic_input('vi_hi', 'ref', 'sync_hi')}
{blocks.logic_input('dns', '0', 'watch_dn')}
{bits('t', osc['trim'], 4, vdd)}
{digital('cpen', 'cp_en', 1, vdd)}
* clr falls (and loop_en rises, unless it starts high) half a cycle before the first compared
* edges, so a step of either sign up to 5 ns reaches the PFD in its own order.
{step_source('clr', 'clr', t_close, 1, vdd)}
{loop_en}
{ref_source(T_REF, vdd)}
{step_marks(T_REF)}
* ---- oscillator and dividers, behavioural
* The divided phase ph (cycles) integrates f(vi, vp) / 24; div and divb switch at its whole cycles.
Cosc_vi vi vss {osc['c_vi_f']:.4e}
Cosc_vp vp vss {osc['c_vp_f']:.4e}
Cph ph 0 1
Bph 0 ph I = {osc_expr(osc)}/{N_DIV}
Bdv dv_s 0 V = {vdd / 2}*(1+tanh(60*sin(2*pi*v(ph))))
Bdvb dvb_s 0 V = {vdd / 2}*(1-tanh(60*sin(2*pi*v(ph))))
Rdv dv_s div {R_SRC}
Rdvb dvb_s divb {R_SRC}
{ic}
.options method=trap reltol={reltol:g}
.tran 5p {t_stop:.6e} 0 {max_step:.3e}
.save v(ref) v(div) v(divb) v(vi) v(vp) v(ph)
.control
run
wrdata {name}.dat v(ref) v(div,divb) v(vi) v(vp) v(ph)
.endc
.end
"""


def edge_errors(ref_edges, div_edges):
    """div - ref for each reference edge, pairing the nearest divided edge within half a period."""
    return measure.phase_errors(ref_edges, div_edges, window=T_REF / 2)


def settled_after(errors, band=5e-12, tail=20):
    """Cycles until the error comes within +-band of its mean over the last `tail` cycles and
    stays there; all of them when it still leaves that band inside the last `tail`."""
    e = np.asarray(errors, dtype=float)
    if e.size <= tail or not np.all(np.isfinite(e)):
        raise measure.MeasureError(f"need more than {tail} finite phase errors")
    out = np.nonzero(np.abs(e - np.mean(e[-tail:])) > band)[0]
    if out.size and out[-1] >= e.size - tail:
        return int(e.size)
    return int(out[-1] + 1) if out.size else 0


def tail_drift(errors, tail=20):
    """Mean error over the last half of the last `tail` cycles less that over the first half."""
    e = np.asarray(errors, dtype=float)
    if e.size < tail or tail < 2 or not np.all(np.isfinite(e[-tail:])):
        raise measure.MeasureError(f"need {tail} finite phase errors or more")
    half = tail // 2
    return float(np.mean(e[-half:]) - np.mean(e[-tail:-half]))


def slips(errors):
    """Reference cycles in which the error jumps by more than half a period: a slipped cycle."""
    e = np.asarray(errors, dtype=float)
    if e.size < 2 or not np.all(np.isfinite(e)):
        raise measure.MeasureError("need two finite phase errors or more")
    return int(np.count_nonzero(np.abs(np.diff(e)) > T_REF / 2))


def settling_run(env, vdd, osc, folder, name="settle", **kw):
    spice.run(settle_deck(env, vdd, osc, name=name, **kw), name, folder)
    d = spice.read_wrdata(folder / f"{name}.dat", ["ref", "div", "vi", "vp", "ph"])
    t_close = settle_times()[0]
    ref = measure.crossings(d["time"], d["ref"], vdd / 2, "rise", after=t_close)
    div = measure.crossings(d["time"], d["div"], 0.0, "rise")
    return ref, div, edge_errors(ref, div), d


# ---------------------------------------------------------------- model agreement
def model_run(params, band, trim, div_open, t_close, t_stop, vi_start=None):
    """The model from the settling run's start: its band, vi at vpre (or enabled at vi_start), vp
    at vcm, the PFD cleared until t_close, and its divided edges placed on the run's edges before
    the loop closes. Returns the model's trace and the largest gap between those open-loop
    edges (s)."""
    div_open = np.asarray(div_open, dtype=float)
    if div_open.size == 0 or not np.all(np.isfinite(div_open)) or np.any(div_open >= t_close):
        raise measure.MeasureError("need the run's divided edges before the loop closes")
    vi0 = params.vpre if vi_start is None else float(vi_start)
    f0 = float(params.f_hz(band, vi0, params.vcm))
    t_div = params.n / f0
    t0 = float(np.min(div_open)) - params.div_delay_s - t_div
    controls = dict(band=band, trim=trim, loop_en=int(vi_start is not None), cp_en=1, pfd_clr=1,
                    div_rst=0, pdn=0)
    m = Loop(params, t0=t0, **controls)
    m.vi = vi0
    events = m.run_until(t_close)
    div_model = np.array([t for t, name, level in events if name == "div_out" and level == 1])
    if div_model.size == 0:
        raise measure.MeasureError("the model gave no divided edge before the loop closed")
    near = div_model[np.argmin(np.abs(div_model[None, :] - div_open[:, None]), axis=1)]
    start_gap = float(np.max(np.abs(near - div_open)))
    m.set(loop_en=1, pfd_clr=0)
    m.run_until(t_stop)
    return m.trace, start_gap


def model_at(run_t, model_t, model_err):
    """The model's error at each of the run's reference edges, the model edge at the same time
    (within a quarter period); a missing one, or one without an error, fails."""
    rt = np.asarray(run_t, dtype=float)
    mt = np.asarray(model_t, dtype=float)
    me = np.asarray(model_err, dtype=float)
    if rt.ndim != 1 or rt.size == 0 or mt.ndim != 1 or mt.shape != me.shape:
        raise measure.MeasureError("edge times and errors must be equal-length, non-empty lists")
    if mt.size == 0:
        raise measure.MeasureError("the model gave no reference edge")
    if not (np.all(np.isfinite(rt)) and np.all(np.isfinite(mt))):
        raise measure.MeasureError("edge times must be finite")
    j = np.argmin(np.abs(mt[None, :] - rt[:, None]), axis=1)
    if np.any(np.abs(mt[j] - rt) > T_REF / 4):
        k = int(np.argmax(np.abs(mt[j] - rt) > T_REF / 4))
        raise measure.MeasureError(f"no model edge at the run's reference edge {rt[k]:.4g} s")
    if not np.all(np.isfinite(me[j])):
        k = int(np.argmax(~np.isfinite(me[j])))
        raise measure.MeasureError(f"the model has no error at the run's reference edge {rt[k]:.4g} s")
    return me[j]


def agreement_pct(run_t, run_err, model_t, model_err, step):
    """Largest |model - run| error over the run's reference edges, in percent of the step."""
    re_ = np.asarray(run_err, dtype=float)
    if re_.shape != np.shape(run_t):
        raise measure.MeasureError("edge times and errors must be equal-length, non-empty lists")
    if not np.all(np.isfinite(re_)):
        raise measure.MeasureError("the run's errors must be finite")
    if not np.isfinite(step) or step == 0:
        raise measure.MeasureError("the step must be finite and nonzero")
    me = model_at(run_t, model_t, model_err)
    return float(np.max(np.abs(me - re_)) / abs(step) * 100.0)


def response_agreement_pct(run_t, run_err, model_t, model_err, tail=20):
    """Largest gap between the run's and the model's step responses, in percent. Returns it with the
    run's and the model's settled errors (means over the last `tail` edges).

    Each error is taken less its own settled error and over its own first error less the same. A
    static error s turns a step e0 into s + (e0 - s) h(t) without moving h, so the run's offset in
    lock and the model's cancel and only the loop's responses h are compared."""
    re_ = np.asarray(run_err, dtype=float)
    if re_.shape != np.shape(run_t) or re_.size <= tail:
        raise measure.MeasureError(f"need more than {tail} reference edges with their errors")
    if not np.all(np.isfinite(re_)):
        raise measure.MeasureError("the run's errors must be finite")
    me = model_at(run_t, model_t, model_err)
    responses, settled = [], []
    for e in (re_, me):
        s = float(np.mean(e[-tail:]))
        if not abs(e[0] - s) > 1e-15:
            raise measure.MeasureError("the first error equals the settled one: no step to compare")
        responses.append((e - s) / (e[0] - s))
        settled.append(s)
    return float(np.max(np.abs(responses[1] - responses[0])) * 100.0), settled[0], settled[1]


def half_time(t, errors, settled):
    """Time from the first edge until the error less `settled` first comes within half of its
    first value, linear between edges."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(errors, dtype=float) - settled
    if t.ndim != 1 or t.size < 2 or t.shape != x.shape or not np.all(np.isfinite(x)) \
            or not np.all(np.isfinite(t)) or x[0] == 0:
        raise measure.MeasureError("need two or more finite edges and errors, the first off settled")
    y = x / x[0]
    k = np.nonzero(y <= 0.5)[0]
    if k.size == 0:
        raise measure.MeasureError("the error does not come within half of its first value")
    k = int(k[0])
    return float(t[k - 1] + (y[k - 1] - 0.5) / (y[k - 1] - y[k]) * (t[k] - t[k - 1]) - t[0])


# ---------------------------------------------------------------- ten-cycle runs
TEN_CYCLES    = 10
TEN_STEP      = 20e-12
TEN_MAX_STEP  = 8e-12  # about 50 steps an oscillator cycle
T_DIV_RELEASE = 8e-9   # divider released after the tank has run this long from its .ic
CLR_LEAD      = 2e-9   # pfd_clr falls this long before the first divided edge


def ten_deck(env, vdd, osc, tank, vi0, t_ref0, name, t_div1=None, t_stop=None):
    """Every analog block as transistors, started from the tank snapshot. t_ref0: ref's first
    rising edge, or None to hold ref low (then pfd_clr stays high)."""
    require(env, CELLS)
    band = osc["band"]
    ic = " ".join(f"v({pll_node(n)})={v:.6f}" for n, v in tank.items())
    if t_ref0 is None:
        ref = f"Vref ref_s 0 0\nRref ref_s ref {R_SRC}"
        clr = digital("clr", "pfd_clr", 1, vdd)
    else:
        ref = ref_source(t_ref0, vdd)
        clr = step_source("clr", "pfd_clr", t_div1 - CLR_LEAD, 1, vdd)
        t_stop = t_ref0 + TEN_CYCLES * T_REF + 2e-9
    return f"""* cusp-fabric loop bench: ten-cycle run ({name})
{common(env, vdd)}.include {spice.ROOT / 'spice/cusp_pll.spice'}
Xpll vdd vss ref b0 b1 b2 t0 t1 t2 t3 loop_en cp_en pdn pfd_clr div_rst div_rstb clk_out div_out
+ lkw vi_lo vi_hi dns cusp_pll
{bits('b', band, 3, vdd)}
{bits('t', osc['trim'], 4, vdd)}
{digital('le', 'loop_en', 1, vdd)}
{digital('cpen', 'cp_en', 1, vdd)}
{clr}
{step_source('rst', 'div_rst', T_DIV_RELEASE, 1, vdd)}
{step_source('rstb', 'div_rstb', T_DIV_RELEASE, 0, vdd)}
{ref}
* ---- the logic's inputs
{blocks.hd_cell(blocks.HD_FLOP)}
{blocks.logic_clock('div_out', 'cnt')}
{blocks.logic_input('lkw', 'ref', 'sync_lkw')}
{blocks.logic_input('vi_lo', 'ref', 'sync_lo')}
{blocks.logic_input('vi_hi', 'ref', 'sync_hi')}
{blocks.logic_input('dns', 'div_out', 'watch_dn')}
* ---- started in lock
* The oscillator from its settled snapshot, vi where the oscillator measurement gives 2.4 GHz,
* vp at vcm.
.ic {ic}
.ic v(xpll.vi)={vi0:.6f} v(xpll.vp)={osc['vcm_v']:.6f}
.options method=trap
.tran {TEN_MAX_STEP:.3e} {t_stop:.6e} 0 {TEN_MAX_STEP:.3e}
.save v(ref) v(xpll.div) v(xpll.divb) v(xpll.lp) v(xpll.ln) i(Vdd) v(xpll.vi)
.control
run
wrdata {name}.dat v(ref) v(xpll.div,xpll.divb) v(xpll.lp,xpll.ln) i(Vdd) v(xpll.vi)
.endc
.end
"""


def read_ten(folder, name):
    return spice.read_wrdata(folder / f"{name}.dat", ["ref", "div", "osc", "idd", "vi"])


def first_edge_run(env, vdd, osc, tank, vi0, folder, name="ten_first"):
    """Ref held low: the first divided edge after the divider's release, and the oscillator's
    frequency before it. The run lasts a divided period and a half, since div can rest high in
    reset (tt, ss) and rise first a whole period after the release."""
    t_stop = T_DIV_RELEASE + 1.5 * T_REF
    spice.run(ten_deck(env, vdd, osc, tank, vi0, None, name, t_stop=t_stop), name, folder)
    d = read_ten(folder, name)
    first = measure.crossings(d["time"], d["div"], 0.0, "rise", after=T_DIV_RELEASE)
    if first.size == 0:
        raise SimError(f"{name}: no divided edge within {t_stop * 1e9:.0f} ns")
    t_div1 = float(first[0])
    sel = (d["time"] > 2e-9) & (d["time"] < t_div1)
    return t_div1, measure.frequency(d["time"][sel], d["osc"][sel], 0.0)


FIT_SPAN = (2e-9, 12e-9)  # the fit run's frequency count


def fit_run(env, vdd, osc, tank, vi, folder, name="ten_first_fit"):
    """Ref held low, as in the first-edge run: the oscillator's frequency at vi over FIT_SPAN. The
    secant step needs no divided edge, so the run ends with the span."""
    t_stop = FIT_SPAN[1] + 0.5e-9
    spice.run(ten_deck(env, vdd, osc, tank, vi, None, name, t_stop=t_stop), name, folder)
    d = read_ten(folder, name)
    sel = (d["time"] > FIT_SPAN[0]) & (d["time"] < FIT_SPAN[1])
    return measure.frequency(d["time"][sel], d["osc"][sel], 0.0)


def ten_results(folder, name, vdd):
    d = read_ten(folder, name)
    ref = measure.crossings(d["time"], d["ref"], vdd / 2, "rise")[: TEN_CYCLES + 1]
    div = measure.crossings(d["time"], d["div"], 0.0, "rise", after=T_DIV_RELEASE)
    e = edge_errors(ref, div)
    osc = measure.crossings(d["time"], d["osc"], 0.0, "rise")
    counts = measure.counts_between(osc, div[div <= ref[-1] + T_REF / 2])
    return e, counts, d


def correction(e_plus, e_minus):
    """From the +step and -step runs' phase errors (div - ref per cycle): the half-difference per
    cycle, its first value, and the share of it removed by the last cycle (percent; negative when
    the loop pushes the wrong way). Drift and static offset are common to both runs and cancel."""
    ep = np.asarray(e_plus, dtype=float)
    em = np.asarray(e_minus, dtype=float)
    if ep.size < 2 or ep.size != em.size or not (np.all(np.isfinite(ep)) and np.all(np.isfinite(em))):
        raise measure.MeasureError("need the same number (two or more) of finite phase errors per run")
    half = (em - ep) / 2  # the +step run has ref late, so div - ref is negative: half > 0 at the start
    if abs(half[0]) < 1e-15:
        raise measure.MeasureError("the two runs start with the same phase: no step to correct")
    return half, float(half[0]), float((half[0] - half[-1]) / half[0] * 100.0)


QUIET_CYCLES = 4   # oscillator cycles that vi is averaged over at a quiet point


def level_at(t, v, osc_edges, at):
    """v's mean over the QUIET_CYCLES whole oscillator cycles that start after `at`, so that the
    tank's ripple on vi averages out."""
    t, v = measure._check(t, v)
    edges = np.asarray(osc_edges, dtype=float)
    edges = edges[edges >= at]
    if edges.size <= QUIET_CYCLES or edges[QUIET_CYCLES] > t[-1]:
        raise measure.MeasureError(f"fewer than {QUIET_CYCLES} oscillator cycles after {at:.4g} s")
    a, b = edges[0], edges[QUIET_CYCLES]
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def integral_charge(dv_plus, dv_minus, c_vi, k_i):
    """pump_i's net charge on vi (C) over the ten cycles, half the difference of the +step and
    -step runs, positive when it corrects the step. The +step run has the divided edge early, so
    the integral path must lower f: its charge must take the sign opposite to K_I's. Leakage,
    mismatch and switching charge are common to both runs and cancel."""
    for name, x in (("dv_plus", dv_plus), ("dv_minus", dv_minus), ("c_vi", c_vi), ("k_i", k_i)):
        if not np.isfinite(x):
            raise measure.MeasureError(f"{name} is not finite")
    if not c_vi > 0:
        raise measure.MeasureError(f"capacitance on vi {c_vi:.3g} F is not positive")
    if k_i == 0:
        raise measure.MeasureError("K_I is zero: no sign that corrects the step")
    return -np.sign(k_i) * c_vi * (dv_plus - dv_minus) / 2


def power_mw(d, vdd, t_from):
    sel = d["time"] >= t_from
    t, i = d["time"][sel], d["idd"][sel]
    if t.size < 2:
        raise measure.MeasureError("no samples to average the supply current over")
    return float(-np.trapezoid(i, t) / (t[-1] - t[0]) * vdd * 1e3)


# ---------------------------------------------------------------- bench
def jobs(environ=os.environ):
    text = environ.get("LOOP_JOBS", "3")
    if not text.isdigit() or not 1 <= int(text) <= 3:
        raise SimError(f"LOOP_JOBS = {text!r}: 1, 2 or 3 ngspice runs at once")
    return int(text)


def closed_loop(env, folder, osc, params, runs):
    """The settling run beside the ten-cycle chain, whose +step and -step runs go side by side once
    its start is found; prints their figures."""
    vdd = env.vdd
    vi_fit = vi_for(osc, F_OUT)

    # The fit's vi starts the whole deck up to 0.25 % off 2.4 GHz (doc/notes/loop-start-frequency.md),
    # so the start vi takes one secant step on the deck's own frequency there.
    def ten_start():
        tank = tank_start(env, folder, osc["band"], vi_fit)
        f_fit = fit_run(env, vdd, osc, tank, vi_fit, folder)
        vi0 = start_vi(osc, vi_fit, f_fit, F_OUT)
        return (tank, vi0, f_fit) + first_edge_run(env, vdd, osc, tank, vi0, folder)

    # three ngspice runs at once at most: the two settling runs and the ten-cycle chain's start, then
    # ten_plus and ten_minus in the slots that free first. The small step's run is short, so
    # ten_minus waits little for it. A designer who shares the machine may allow fewer (LOOP_JOBS);
    # CI takes three.
    with cf.ThreadPoolExecutor(max_workers=jobs()) as pool:
        settle_job = pool.submit(settling_run, env, vdd, osc, folder) if "settle" in runs else None
        small_job = pool.submit(settling_run, env, vdd, osc, folder, "small", n_cycles=SMALL_CYCLES,
                                step=SMALL_STEP, vi_start=vi_fit) if "small" in runs else None
        start_job = pool.submit(ten_start) if "ten" in runs else None
        if start_job:
            tank, vi0, f_fit, t_div1, f_start = start_job.result()
            steps = {"ten_plus": +TEN_STEP, "ten_minus": -TEN_STEP}
            ten_jobs = [pool.submit(spice.run, ten_deck(env, vdd, osc, tank, vi0, t_div1 + s, n, t_div1),
                                    n, folder) for n, s in steps.items()]
        if settle_job:
            ref, div, e, _ = settle_job.result()
            spice.figure("settle_err_ps", float(np.max(np.abs(e[-20:]))) * 1e12)
            spice.figure("settle_mean_ps", float(np.mean(e[-20:])) * 1e12)
            spice.figure("settle_first_ps", float(e[0]) * 1e12)
            spice.figure("settle_slips", slips(e), "d")
            spice.figure("settle_in_5ps_cycles", settled_after(e), "d")
            spice.figure("settle_drift_ps", tail_drift(e) * 1e12)
            t_close, _, t_stop = settle_times()
            trace, start_gap = model_run(params, osc["band"], osc["trim"], div[div < t_close],
                                         t_close, t_stop)
            spice.figure("agree_start_ps", start_gap * 1e12)
            spice.figure("agree_pct", agreement_pct(ref, e, trace.t, trace.error_s, e[0]))
            model_e = np.interp(ref, trace.t, trace.error_s)
            np.savetxt(folder / "agree.dat", np.column_stack([ref, e, model_e]),
                       header="ref edge (s), run div - ref (s), model div - ref (s)")
        if small_job:
            small_figures(folder, params, osc, vi_fit, small_job.result())
        if start_job:
            for j in ten_jobs:
                j.result()

    if "ten" in runs:
        res = {n: ten_results(folder, n, vdd) for n in ("ten_plus", "ten_minus")}
        spice.figure("tr_vi_fit_v", vi_fit)
        spice.figure("tr_f_fit_vi_ghz", f_fit / 1e9, ".6g")
        spice.figure("tr_vi_start_v", vi0)
        spice.figure("tr_f_start_ghz", f_start / 1e9, ".6g")
        spice.figure("tr_reset_to_edge_ns", (t_div1 - T_DIV_RELEASE) * 1e9)
        counts = np.concatenate([res[n][1] for n in res])
        spice.figure("tr_count_err", float(np.max(np.abs(counts - N_DIV))), "g")
        half, first, corr = correction(res["ten_plus"][0], res["ten_minus"][0])
        spice.figure("tr_first_err_ps", first * 1e12)
        spice.figure("tr_last_err_ps", half[-1] * 1e12)
        spice.figure("tr_correction_pct", corr)

        # vi at a quiet point half a period before the first compared ref edge and half a period
        # after the tenth: the ten PFD pulses lie between
        dv = {}
        for n in res:
            d = res[n][2]
            ref = measure.crossings(d["time"], d["ref"], vdd / 2, "rise")
            osc_edges = measure.crossings(d["time"], d["osc"], 0.0, "rise")
            ends = (ref[0] - T_REF / 2, ref[TEN_CYCLES - 1] + T_REF / 2)
            dv[n] = (level_at(d["time"], d["vi"], osc_edges, ends[1])
                     - level_at(d["time"], d["vi"], osc_edges, ends[0]))
        g, f = monotonic_row(osc)
        c_vi = vi_capacitance(osc, vi0)
        q = integral_charge(dv["ten_plus"], dv["ten_minus"], c_vi, f[-1] - f[0])
        spice.figure("tr_dvi_plus_mv", dv["ten_plus"] * 1e3)
        spice.figure("tr_dvi_minus_mv", dv["ten_minus"] * 1e3)
        spice.figure("tr_c_vi_pf", c_vi * 1e12)
        spice.figure("tr_qi_fc", q * 1e15)
        spice.figure("power_mw", power_mw(res["ten_plus"][2], vdd, t_div1))


def small_figures(folder, params, osc, vi_start, result):
    """The small step's run and the model from the same start, each less its own settled error."""
    ref, div, e, _ = result
    spice.figure("small_first_ps", float(e[0]) * 1e12)
    spice.figure("small_mean_ps", float(np.mean(e[-20:])) * 1e12)
    spice.figure("small_err_ps", float(np.max(np.abs(e[-20:]))) * 1e12)
    spice.figure("small_slips", slips(e), "d")
    spice.figure("small_drift_ps", tail_drift(e) * 1e12)
    t_close, _, t_stop = settle_times(SMALL_CYCLES)
    trace, start_gap = model_run(params, osc["band"], osc["trim"], div[div < t_close], t_close, t_stop,
                                 vi_start=vi_start)
    spice.figure("small_agree_start_ps", start_gap * 1e12)
    pct, settled, model_settled = response_agreement_pct(ref, e, trace.t, trace.error_s)
    model_e = model_at(ref, trace.t, trace.error_s)
    spice.figure("small_model_mean_ps", model_settled * 1e12)
    spice.figure("small_half_ns", half_time(ref, e, settled) * 1e9)
    spice.figure("small_model_half_ns", half_time(ref, model_e, model_settled) * 1e9)
    spice.figure("agree_small_pct", pct)
    np.savetxt(folder / "agree_small.dat", np.column_stack([ref, e, model_e]),
               header="ref edge (s), run div - ref (s), model div - ref (s)")


RUNS = ("settle", "small", "ten")


def run_names(text):
    names = text.split(",")
    if not names or any(n not in RUNS for n in names) or len(set(names)) != len(names):
        raise SimError(f"--runs {text!r}: names from {', '.join(RUNS)}, each once")
    return names


def main(argv=None):
    ap = argparse.ArgumentParser(description="cusp-fabric loop bench")
    ap.add_argument("--runs", default=",".join(RUNS),
                    help="which runs (designer's use): settle, small and ten, with commas between")
    args = ap.parse_args(argv)
    runs = run_names(args.runs)
    wall = time.time()
    env = spice.Env()
    require(env, CELLS)
    folder = env.dir

    tree, osc = measure_blocks(env, folder)
    (folder / "params.json").write_text(json.dumps(tree, indent=1) + "\n")
    try:
        params = parse_params(tree)
    except ParamsError as exc:
        raise SimError(f"parameter file refused by the model: {exc}") from exc
    spice.figure("band", osc["band"], "d")
    spice.figure("f_vpre_ghz", float(osc_f(osc, osc["vpre_v"], osc["vcm_v"])) / 1e9, ".6g")
    spice.figure("kp_mhz_per_v", osc["kp_hz_per_v"] / 1e6)
    spice.figure("blocks_cpu_s", cpu_seconds(), ".0f")

    closed_loop(env, folder, osc, params, runs)

    print(f"# loop bench CPU {cpu_seconds():.0f} s (self and children), wall {time.time() - wall:.0f} s",
          file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (SimError, measure.MeasureError, ValueError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print(f"# loop bench CPU {cpu_seconds():.0f} s (self and children)", file=sys.stderr)
        status = 1
    sys.exit(status)
