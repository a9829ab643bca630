# ----------------------------------------------------------------------------
# pump.py   PFD and both pumps in lock, match window
# ----------------------------------------------------------------------------
# Run: make netlist && signoff sim signoff/cusp_fabric.toml pump --corner tt
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cusp import cells, measure, spice  # noqa: E402
from cusp.spice import SimError, figure  # noqa: E402
from cusp.spice import cpu_seconds  # noqa: E402
import blocks  # noqa: E402

# ---- timing
F_REF     = 100e6
T_REF     = 1.0 / F_REF
EDGE      = 40e-12     # bench source edges
T_SETTLE  = 400e-9     # start to loop close: pumps and bias on from the operating point, filter
                       # preset and PFD cleared; covers T_TANK and T_WATCH
T_QUIET   = 3e-9       # before a reference edge: close, clear and cycle bounds
T_PRESET  = 600e-9     # clear to close when a later segment presets vi again
T_TANK    = 100e-9     # tank released this long before the first close: vi 21 mV over its preset
                       # at the close (ff), 8 mV at 200 ns (the varactors lift it at the start)
T_WATCH   = 200e-9     # matching amplifier watched over this span, tank still held
N_LEAD    = 1          # ref and div cycles before the close, PFD still cleared

# ---- lock run
N_SETTLE  = 2          # cycles after the close before the measured ones
N_MEAS    = 6          # two beats of the charge a cycle with the running oscillator (near three cycles)
TRIM      = (1, 0, 1, 0)   # t0..t3, code 5: I_P 300 uA
BAND      = (0, 0, 1)      # b0..b2, band 4
JOBS      = 2              # ngspice processes at once

# ---- lock offset
# In lock the integral path holds div where pump_i's net charge a cycle is zero. The aligned run and
# a run at PROBE, side by side, give the secant; the run at its root must leave pump_i's charge below
# I_I x RESOLUTION.
PROBE      = 10e-12    # div minus ref, s
RESOLUTION = 2e-12     # 0.1 fC at 50 uA: pump_i's charge spreads +-0.08 fC from cycle to cycle (tt)
SPAN       = 2e-9      # before each cycle bound, for the charge fit
MIN_SWING  = 0.5e-3    # V rms of the tank's swing on vi and vp that the fit needs (5.6 mV on vi, tt)

# ---- DC match
MATCH_PCT  = 2.0
SWEEP_STEP = 0.02
SWEEP_RAIL = 0.2       # sweep from this far inside each rail

# ---- PFD into the pumps, the loop's polarity swap and dummy gates with it
WIRING = "spice/pfd_pumps.spice"
WIRED  = "xfp"
NODE   = {n: f"{WIRED}.{n}" for n in ("up", "upb", "dn", "dnb")}
NODE["vr"] = f"{WIRED}.xpp.vr"

# Bias outputs whose blocks are not in a deck end in the diode that each block presents.
DIODES = {
    "ib_pp":  "sky130_fd_pr__nfet_01v8 L=2 W=1.2 nf=1",    # pump_p XMN0
    "ib_pi":  "sky130_fd_pr__nfet_01v8 L=2 W=1.2 nf=1",    # pump_i XMN0
    "ib_vco": "sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2",   # vco XM5
    "ib_pre": "sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1",    # prescaler XMB0
    "ib_ob":  "sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1",    # outbuf XMIB
    "ib_mon": "sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1",      # vimon XMB0
    "ib_pfd": "sky130_fd_pr__pfet_01v8 L=0.15 W=0.65 nf=1", # pfd XMRB, a pfet to vdd
}

# Bench driver: a kit inverter between each bench source and its net, a logic gate's impedance.
DRIVERS = """
.subckt bdrv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
.ends
"""


# ---------------------------------------------------------------- measurements

def edge_skew(t, a, b, level, after, window):
    """Mean edge time of b minus that of a, for rising and for falling edges; returns the one of larger
    magnitude, signed (positive = b late). Each edge of a must have a partner in b within `window`."""
    worst = []
    for edge in ("rise", "fall"):
        ea = measure.crossings(t, a, level, edge, after)
        eb = measure.crossings(t, b, level, edge, after)
        if ea.size == 0:
            raise measure.MeasureError(f"no {edge} edge after {after}")
        ra, rb = measure.pair_edges(ea, eb, window)
        worst.append(float(np.mean(rb - ra)))
    return measure.worst_abs(worst)


def charge_per_cycle(t, i, bounds):
    """Integral of current i over each interval [bounds[k], bounds[k+1]] (trapezoids), in coulombs."""
    t, i = measure._check(t, i)
    b = np.asarray(bounds, dtype=float)
    if b.size < 2 or np.any(np.diff(b) <= 0):
        raise measure.MeasureError("need two or more increasing cycle bounds")
    if b[0] < t[0] or b[-1] > t[-1]:
        raise measure.MeasureError("cycle bounds outside the waveform")
    q = []
    for lo, hi in zip(b[:-1], b[1:]):
        m = (t > lo) & (t < hi)
        tt = np.concatenate(([lo], t[m], [hi]))
        ii = np.concatenate(([np.interp(lo, t, i)], i[m], [np.interp(hi, t, i)]))
        q.append(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    return np.asarray(q)


def net_charge(t, i, v, bounds, span):
    """Net charge a cycle that current i leaves in the node at voltage v, for each interval
    [bounds[k], bounds[k+1]], and the node's capacitance as the pump sees it (F); bounds lie in the
    quiet part of the cycle.

    The tank's swing reaches the pump's port through the varactors, so i carries a displacement
    current C dv/dt of some hundred uA that a plain integral counts by the tank's phase at each bound.
    The running integral of i over the `span` before every bound is fitted as one level a bound plus
    C times v; the net charges are the steps between levels."""
    t, i = measure._check(t, i)
    _, v = measure._check(t, v)
    b = np.asarray(bounds, dtype=float)
    if b.ndim != 1 or b.size < 2 or np.any(np.diff(b) <= span):
        raise measure.MeasureError("need two or more cycle bounds further apart than the span")
    if b[0] - span < t[0] or b[-1] > t[-1]:
        raise measure.MeasureError("cycle bounds and their spans outside the waveform")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    rows = []
    for x in b:
        k = np.nonzero((t >= x - span) & (t <= x))[0]
        if k.size < 4:
            raise measure.MeasureError("too few points around a cycle bound")
        rows.append(k)
    swing = np.concatenate([v[k] - np.polyval(np.polyfit(t[k] - t[k[0]], v[k], 1), t[k] - t[k[0]])
                            for k in rows])
    if np.sqrt(np.mean(swing ** 2)) < MIN_SWING:
        raise measure.MeasureError("no tank swing on the node to fit its capacitance by")
    at = np.concatenate(rows)
    level = np.repeat(np.arange(b.size), [k.size for k in rows])
    a = np.zeros((at.size, b.size + 1))
    a[np.arange(at.size), level] = 1.0
    a[:, -1] = v[at]
    sol = np.linalg.lstsq(a, q[at], rcond=None)[0]
    # the port draws -C dv/dt from the node
    return np.diff(sol[:-1]), float(-sol[-1])


def cycle_steps(t, v, bounds, span):
    """Change of v across each interval [bounds[k], bounds[k+1]], each end the mean of v over the
    `span` before it (bounds in the quiet part of the cycle; the mean rejects numerical ringing)."""
    t, v = measure._check(t, v)
    b = np.asarray(bounds, dtype=float)
    if b.size < 2 or np.any(np.diff(b) <= span):
        raise measure.MeasureError("need two or more cycle bounds further apart than the span")
    if b[0] - span < t[0] or b[-1] > t[-1]:
        raise measure.MeasureError("cycle bounds outside the waveform")
    ends = []
    for x in b:
        m = (t >= x - span) & (t <= x)
        if np.count_nonzero(m) < 2:
            raise measure.MeasureError("too few points before a cycle bound")
        ends.append(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
    return np.diff(np.asarray(ends))


def ripple_amplitude(t, v, f, periods):
    """Amplitude of the component of v at f over the last `periods` whole periods, after removing the
    straight line through the span (a slow drift would otherwise leak into the fundamental)."""
    t, v = measure._check(t, v)
    t0 = t[-1] - periods / f
    if t0 < t[0]:
        raise measure.MeasureError("waveform shorter than the periods asked for")
    m = t >= t0
    tt, vv = t[m], v[m]
    if tt.size < 8:
        raise measure.MeasureError("too few points in the span")
    n = 64 * periods
    tu = np.linspace(t0, t[-1], n + 1)
    vu = np.interp(tu, tt, vv)
    vu = vu - np.polyval(np.polyfit(tu - t0, vu, 1), tu - t0)
    return measure.harmonic_amplitude(tu, vu, f, periods)


def spur_from_ripple(kp, ap, ki, ai, f_ref):
    """Reference spur (dBc) from the ripple amplitudes on both control inputs, taken in phase:
    beta = (K_P A_P + K_I A_I)/f_ref, spur = 20 log10(beta/2)."""
    for x in (kp, ap, ki, ai, f_ref):
        if not np.isfinite(x) or x < 0:
            raise measure.MeasureError("spur needs finite, non-negative gains and ripple amplitudes")
    return measure.spur_ripple_dbc(1.0, kp * ap + ki * ai, f_ref)


def gain_magnitudes(kp, ki):
    """|K_P| and |K_I| for the spur. Both ports must tune the same way (both pumps carry one
    polarity), and neither may be zero."""
    if not (np.isfinite(kp) and np.isfinite(ki)):
        raise measure.MeasureError("oscillator gains must be finite")
    if not kp * ki > 0:
        raise measure.MeasureError(f"the oscillator's ports tune apart: K_P {kp:.3g}, K_I {ki:.3g} Hz/V")
    return abs(kp), abs(ki)


def secant_offset(x0, q0, x1, q1):
    """Offset (s) where the line through (x0, q0) and (x1, q1), pump_i's net charge a cycle against the
    div offset, crosses zero; returns (offset, slope in C/s).

    A later divided edge lengthens the PFD's up pulse, and up drives the pumps' dn switches, so the
    charge must fall as the offset grows: a slope that is not negative raises."""
    for x in (x0, q0, x1, q1):
        if not np.isfinite(x):
            raise measure.MeasureError("offsets and charges must be finite")
    if x1 == x0:
        raise measure.MeasureError("the secant needs two distinct offsets")
    slope = (q1 - q0) / (x1 - x0)
    if not slope < 0:
        raise measure.MeasureError(f"pump_i's charge does not fall with the offset (slope {slope:.3g} A): "
                                   "the pumps take up and dn unswapped")
    return float(x0 - q0 / slope), float(slope)


def lock_bound(charge, current, resolution):
    """The bound on pump_i's net charge at a lock offset, current x resolution (C), and whether |charge|
    is below it."""
    for x in (charge, current, resolution):
        if not np.isfinite(x):
            raise measure.MeasureError("charge, current and resolution must be finite")
    if not (current > 0 and resolution > 0):
        raise measure.MeasureError("the bound needs a positive current and resolution")
    bound = current * resolution
    return float(bound), bool(abs(charge) < bound)


def match_window(v, mismatch_pct, limit_pct, centre):
    """The contiguous range of v around `centre` where |mismatch| <= limit (linearly interpolated ends).
    Raises when the centre itself is out of the limit."""
    v = np.asarray(v, dtype=float)
    m = np.asarray(mismatch_pct, dtype=float)
    if v.ndim != 1 or v.shape != m.shape or v.size < 3 or np.any(np.diff(v) <= 0):
        raise measure.MeasureError("need increasing v and a mismatch of the same length")
    if not np.all(np.isfinite(m)):
        raise measure.MeasureError("mismatch holds a value that is not finite")
    k = int(np.argmin(np.abs(v - centre)))
    ok = np.abs(m) <= limit_pct
    if not ok[k]:
        raise measure.MeasureError("no match within the limit at the centre")
    lo = k
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = k
    while hi < v.size - 1 and ok[hi + 1]:
        hi += 1

    def cross(i_in, i_out):
        a, b = abs(m[i_in]), abs(m[i_out])
        return v[i_in] + (limit_pct - a) * (v[i_out] - v[i_in]) / (b - a)

    v_lo = v[lo] if lo == 0 else cross(lo, lo - 1)
    v_hi = v[hi] if hi == v.size - 1 else cross(hi, hi + 1)
    return float(v_lo), float(v_hi)


def drift(t, v, end, span):
    """Peak-to-peak of v over the `span` before `end` (a node that should have settled by then)."""
    t, v = measure._check(t, v)
    if end - span < t[0] or end > t[-1]:
        raise measure.MeasureError("drift span outside the waveform")
    m = (t >= end - span) & (t <= end)
    if np.count_nonzero(m) < 2:
        raise measure.MeasureError("too few points in the drift span")
    return float(np.ptp(v[m]))


def sweep_match(up, dn):
    """Output voltage, up current, down current and mismatch (%) from the up and down sweeps' wrdata
    arrays (voltage, current into the holding source). Both currents are returned positive."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.ndim != 2 or up.shape != dn.shape or up.shape[1] != 2 or up.shape[0] < 10:
        raise measure.MeasureError("garbled DC sweep")
    if not np.allclose(up[:, 0], dn[:, 0]):
        raise measure.MeasureError("up and down sweeps over different voltages")
    v, i_up, i_dn = up[:, 0], up[:, 1], -dn[:, 1]
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise measure.MeasureError("DC sweep holds a value that is not finite")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise measure.MeasureError("a pump current is not positive: swapped up and down")
    return v, i_up, i_dn, (i_up / i_dn - 1.0) * 100.0


# ---------------------------------------------------------------- deck parts

def logic(vdd, net, events, v0):
    """A logic net from a bench source through a kit inverter (the source is the inverse of the net)."""
    inverse = [(t, vdd - level) for t, level in events]
    return f"vs_{net} s_{net} 0 {pwl(inverse, vdd - v0)}\nxd_{net} s_{net} {net} vdd 0 bdrv"


def pwl(events, v0):
    """PWL source text from (time, level) steps with EDGE-long linear ramps, starting at v0."""
    pts = [(0.0, v0)]
    level = v0
    for t, new in sorted(events):
        if new == level:
            continue
        pts.append((t, level))
        pts.append((t + EDGE, new))
        level = new
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def bias_lines(ends, vpre="vpre"):
    """The bias cell with the outputs in `ends` in their blocks' diodes."""
    lines = [f"xbias vdd 0 pdn ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb {vpre} ib_pfd bias"]
    for net in ends:
        rail = "vdd vdd" if net == "ib_pfd" else "0 0"
        lines.append(f"xl_{net} {net} {net} {rail} {DIODES[net]}")
    return lines


def next_stages(env):
    """The oscillator's loads: the prescaler, held in reset, and the output buffer into the spine."""
    return [f"vpre_rst pre_rst_s 0 {env.vdd}", "rpre_rst pre_rst_s pre_rst 100",
            "vpre_mc pre_mc_s 0 0", "rpre_mc pre_mc_s pre_mc 100",
            "xpre vdd 0 outp outn pre_mc pre_rst ib_pre pre_p pre_n prescaler",
            "xob vdd 0 outp outn ib_ob clk_out outbuf",
            "cspine clk_out 0 100f"]


def trim_nets(vdd):
    return " ".join("vdd" if b else "0" for b in TRIM)


def band_nets():
    return " ".join("vdd" if b else "0" for b in BAND)


class Timeline:
    """Edges and controls of a lock run: pumps and bias enabled from the start, then one segment per preset
    level; each segment clears the PFD and presets the filter, closes the loop in the quiet part of a
    cycle and runs its cycles at the given div offsets (s, positive = div late)."""

    def __init__(self, segments, vdd):
        self.vdd = vdd
        self.ref, self.div = [], []
        self.clr = []
        self.loop = []
        self.vpre = []
        self.closes = []
        self.cycles = []          # per segment: reference edges after the close
        t_close = T_SETTLE
        for k, (level, offsets) in enumerate(segments):
            if k > 0:
                self.vpre.append((t_close - T_PRESET, level))
            first = t_close + T_QUIET - N_LEAD * T_REF
            n = N_LEAD + len(offsets)
            tk = first + T_REF * np.arange(n)
            off = np.concatenate((np.zeros(N_LEAD), np.asarray(offsets, dtype=float)))
            self.ref.append(tk)
            self.div.append(tk + off)
            self.clr += [(t_close, 0.0)]
            self.loop += [(t_close, vdd)]
            self.closes.append(t_close)
            self.cycles.append(tk[N_LEAD:])
            t_end = tk[-1] + T_REF - T_QUIET
            if k < len(segments) - 1:
                self.clr += [(t_end, vdd)]
                self.loop += [(t_end, 0.0)]
                t_close = t_end + T_PRESET
        self.levels = [level for level, _ in segments]
        self.tstop = t_end + 0.5e-9
        self.tank = self.closes[0] - T_TANK

    def bounds(self, segment):
        """Cycle bounds of a segment, in the quiet part before each reference edge."""
        tk = self.cycles[segment]
        return np.append(tk, tk[-1] + T_REF) - T_QUIET

    def sources(self):
        vdd = self.vdd
        ref = np.concatenate(self.ref)
        div = np.concatenate(self.div)
        lines = [
            logic(vdd, "pdn", [], 0.0),
            logic(vdd, "cp_en", [], vdd),
            logic(vdd, "clr", self.clr, vdd),
            logic(vdd, "loop_en", self.loop, 0.0),
            logic(vdd, "ref", [(t, vdd) for t in ref] + [(t + T_REF / 2, 0.0) for t in ref], 0.0),
            logic(vdd, "div", [(t, vdd) for t in div] + [(t + T_REF / 2, 0.0) for t in div], 0.0),
            logic(vdd, "divb", [(t, 0.0) for t in div] + [(t + T_REF / 2, vdd) for t in div], vdd),
        ]
        return "\n".join(lines)


def core_lines(env, tl):
    """Supplies, the PFD into both pumps with its clear, and the filter (vp, vi through current
    probes); each pump on its own supply."""
    vdd = env.vdd
    return [
        f"vsup vdd 0 {vdd}", f"vsp vddp 0 {vdd}", f"vsi vddi 0 {vdd}",
        DRIVERS,
        tl.sources(),
        f"{WIRED} vdd vddp vddi 0 ref div divb clr dns ib_pp ib_pi ib_pfd {trim_nets(vdd)} cp_en vpo vio pfd_pumps",
        "vprp vpo vp 0",
        "vpri vio vi 0",
        "xlpf vdd 0 vp vi vcm vpre loop_en lpf",
        # top-level wire loads
        "cw_vp vp 0 10f", "cw_vi vi 0 10f", "cw_dns dns 0 10f",
        # the reference watch's flop on dns, clock held: its D is the load
        blocks.hd_cell(blocks.HD_FLOP),
        blocks.logic_input("dns", "0", "watch_dn"),
    ]


# ---------------------------------------------------------------- decks

def match_deck(env):
    """Up and down currents of both pumps against their output voltage (DC), bias cell, code 5."""
    cells.require(env, ["bias", "pump_p", "pump_i"])
    vdd = env.vdd
    lo, hi = SWEEP_RAIL, vdd - SWEEP_RAIL
    sweep = f"{lo:.3f} {hi:.3f} {SWEEP_STEP}"
    lines = [f"* pump match at {env.corner}", env.includes(), f"vsup vdd 0 {vdd}", "vpdn pdn 0 0"]
    lines += bias_lines(["ib_vco", "ib_pre", "ib_ob", "ib_mon", "ib_pfd"])
    lines += [f"ven en 0 {vdd}",
              f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
              f"xpp vdd 0 up upb dn dnb ib_pp {trim_nets(vdd)} en vp vbn vbnc vbp vbpc pump_p",
              "xpi vdd 0 up upb dn dnb ib_pi en vi vbn vbnc vbp vbpc pump_i",
              "vvp vp 0 0.9", "vvi vi 0 0.9",
              ".control",
              # vp rests at vcm in lock: hold it there while vi is swept
              "op", "let vc = v(vcm)", "alter vvp dc = vc", "alter vvi dc = vc",
              f"dc vvp {sweep}", "wrdata match_p_up.txt i(vvp)",
              f"dc vvi {sweep}", "wrdata match_i_up.txt i(vvi)",
              "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
              f"dc vvp {sweep}", "wrdata match_p_dn.txt i(vvp)",
              f"dc vvi {sweep}", "wrdata match_i_dn.txt i(vvi)",
              ".endc", ".end"]
    return "\n".join(lines)


def lock_deck(env, tl, probes, tmax, out="lock.txt"):
    """Both pumps in lock into the filter and the oscillator, band 4, the PFD cleared until the close."""
    cells.require(env, ["pfd", "pump_p", "pump_i", "lpf", "bias", "vco", "prescaler", "outbuf"])
    lines = [f"* pump lock at {env.corner}", env.includes(["spice/coil.spice", WIRING]),
             # reltol 1e-4: the default stalled at simultaneous ref and div edges in pump_i's follower
             ".option method=trap reltol=1e-4 abstol=1e-14"]
    lines += core_lines(env, tl)
    lines += bias_lines(["ib_mon"])
    lines += [f"xvco vdd 0 vi vp {band_nets()} vsb ib_vco outp outn lp ln vco",
              "xcoil lp ln coil",
              "cw_lp lp 0 10f", "cw_ln ln 0 10f", "cw_op outp 0 5f", "cw_on outn 0 5f"]
    lines += next_stages(env)
    lines += [
              # The tank is held by a switch across the coil while the bias and pumps settle, so
              # that part runs at long time steps; released and kicked T_TANK before the close, with
              # the filter still preset while the varactor gates settle.
              f"vs_tank s_tank 0 {pwl([(tl.tank, 0.0)], 1.0)}",
              "sw_tank lp ln s_tank 0 tank_hold",
              ".model tank_hold sw vt=0.5 vh=0 ron=10 roff=1e12",
              f"ikick lp 0 pulse(0 100u {tl.tank + EDGE:.6e} 10p 10p 100p 1)",
              ".control",
              f"tran 2p {tl.tstop:.6e} 0 {tmax}",
              f"wrdata {out} " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines)


def vco_k_deck(env, vp_offset, vi, tstop, out="osc.txt"):
    """The oscillator free-running at vp = vcm + vp_offset and a fixed vi, band 4."""
    cells.require(env, ["bias", "vco", "prescaler", "outbuf"])
    lines = [f"* pump bench: oscillator gain at {env.corner}", env.includes(["spice/coil.spice"]),
             ".option method=trap", f"vsup vdd 0 {env.vdd}", "vpdn pdn 0 0"]
    lines += bias_lines(["ib_pp", "ib_pi", "ib_mon", "ib_pfd"])
    lines += [f"vps vp vcm {vp_offset}", f"vis vi 0 {vi}",
              f"xvco vdd 0 vi vp {band_nets()} vsb ib_vco outp outn lp ln vco", "xcoil lp ln coil",
              "cw_lp lp 0 10f", "cw_ln ln 0 10f", "cw_op outp 0 5f", "cw_on outn 0 5f"]
    lines += next_stages(env)
    lines += [
              # start the tank
              "ikick lp 0 pulse(0 100u 0 10p 10p 100p 1)",
              ".control", f"tran 4p {tstop:.6e} 0 8p", f"wrdata {out} v(lp) v(ln)", ".endc", ".end"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def measure_match_window(env, folder):
    """Range of output voltage over which both pumps' up and down currents match within 2 %, from a
    DC sweep with the bias cell and the shared matching-amplifier nodes. Returns lo_v and hi_v, each
    pump's own window, I_P and I_I at vcm and the worst mismatch inside the flagged window."""
    folder = Path(folder)
    spice.run(match_deck(env), "pump_match", folder, hsa=False)
    res = {}
    out = {}
    for pump in ("p", "i"):
        up = np.loadtxt(folder / f"match_{pump}_up.txt", ndmin=2)
        dn = np.loadtxt(folder / f"match_{pump}_dn.txt", ndmin=2)
        v, i_up, _, mis = sweep_match(up, dn)
        lo, hi = match_window(v, mis, MATCH_PCT, env.vdd / 2)
        w_lo, w_hi = cells.window(env.vdd)
        inside = (v >= w_lo - 1e-9) & (v <= w_hi + 1e-9)
        k = int(np.argmin(np.abs(v - env.vdd / 2)))
        res[pump] = (lo, hi)
        out[f"{pump}_lo_v"], out[f"{pump}_hi_v"] = lo, hi
        out[f"i{pump}_a"] = float(i_up[k])
        out[f"match_{pump}_pct"] = measure.worst_abs(mis[inside])
    out["lo_v"] = max(res["p"][0], res["i"][0])
    out["hi_v"] = min(res["p"][1], res["i"][1])
    return out


def lock_run(env, offset, name):
    """One lock run with div `offset` (s) behind ref in every cycle after the close: the charge a cycle
    of each pump, the ripple on vp and vi, each pump's supply power and the PFD's output edges."""
    tl = Timeline([(None, [offset] * (N_SETTLE + N_MEAS))], env.vdd)
    probes = ["v(vp)", "v(vi)", "i(vprp)", "i(vpri)"] + [f"v({NODE[n]})" for n in ("up", "dn", "upb", "dnb")]
    probes += ["i(vsp)", "i(vsi)", f"v({NODE['vr']})"]
    names = ["vp", "vi", "ip", "ii", "up", "dn", "upb", "dnb", "isp", "isi", "vr"]
    spice.run(lock_deck(env, tl, probes, "500p", f"{name}.txt"), name, env.dir)
    d = spice.read_wrdata(env.dir / f"{name}.txt", names)
    t = d["time"]
    bounds = tl.bounds(0)[-N_MEAS - 1:]
    m = (t >= bounds[0]) & (t <= bounds[-1])
    keep = t <= bounds[-1]
    # i(vprp) and i(vpri) are the currents that the pumps drive into the filter; a supply source
    # that delivers reads negative
    q_p, c_p = net_charge(t, d["ip"], d["vp"], bounds, SPAN)
    q_i, c_i = net_charge(t, d["ii"], d["vi"], bounds, SPAN)
    return {
        "offset": float(offset), "d": d, "tl": tl, "bounds": bounds,
        "q_p": float(np.mean(q_p)), "q_i": float(np.mean(q_i)), "c_p": c_p, "c_i": c_i,
        "ripple": float(np.ptp(d["vp"][m])),
        "ap": ripple_amplitude(t[keep], d["vp"][keep], F_REF, N_MEAS),
        "ai": ripple_amplitude(t[keep], d["vi"][keep], F_REF, N_MEAS),
        "power_p": env.vdd * float(np.mean(charge_per_cycle(t, -d["isp"], bounds))) / T_REF,
        "power_i": env.vdd * float(np.mean(charge_per_cycle(t, -d["isi"], bounds))) / T_REF,
        "vp": float(np.mean(d["vp"][m])),
        "vi": float(np.mean(d["vi"][m])),
    }


def simulate_k(env, vi, jobs):
    """K_P from vp = vcm +- 0.1 V at vi, K_I from vi +- 0.1 V at vp = vcm (Hz/V), band 4."""
    def one(key, dvp, v):
        spice.run(vco_k_deck(env, dvp, v, 40e-9, f"osc_{key}.txt"), f"osc_{key}", env.dir)
        d = spice.read_wrdata(env.dir / f"osc_{key}.txt", ["lp", "ln"])
        return key, measure.frequency(d["time"], d["lp"] - d["ln"], 0.0, after=20e-9)

    points = (("p0", -0.1, vi), ("p1", 0.1, vi), ("i0", 0.0, vi - 0.1), ("i1", 0.0, vi + 0.1))
    with ThreadPoolExecutor(jobs) as pool:
        f = dict(pool.map(lambda a: one(*a), points))
    return (f["p1"] - f["p0"]) / 0.2, (f["i1"] - f["i0"]) / 0.2


def main():
    env = spice.Env()

    with ThreadPoolExecutor(JOBS) as pool:
        aligned_job = pool.submit(lock_run, env, 0.0, "pump_lock")
        probe_job = pool.submit(lock_run, env, PROBE, "pump_probe")
        dc_job = pool.submit(measure_match_window, env, env.dir)
        gain_job = pool.submit(blocks.measure_gain, env, env.dir)
        aligned, probe, dc = aligned_job.result(), probe_job.result(), dc_job.result()
        offset, slope = secant_offset(0.0, aligned["q_i"], PROBE, probe["q_i"])

        # the run at the secant's root, the oscillator's gain beside it
        lock_job = pool.submit(lock_run, env, offset, "pump_check")
        k_job = pool.submit(simulate_k, env, aligned["vi"], 1)
        lock, (kp, ki) = lock_job.result(), k_job.result()
        gain = gain_job.result()
    bound, locked = lock_bound(lock["q_i"], dc["ii_a"], RESOLUTION)
    if not locked:
        raise SimError(f"pump_i's charge {lock['q_i'] * 1e15:.4g} fC at {offset * 1e12:.3f} ps is not "
                       f"below {bound * 1e15:.4g} fC")

    d, tl = aligned["d"], aligned["tl"]
    t = d["time"]
    settle = drift(t, d["vr"], tl.tank, T_WATCH)
    after = aligned["bounds"][0]
    # the PFD's dn late is positive; dn drives the pumps' up switches
    skew = edge_skew(t, d["up"], d["dn"], env.vdd / 2, after, 1e-9)
    skew_cross = edge_skew(t, d["up"] - d["upb"], d["dn"] - d["dnb"], 0.0, after, 1e-9)

    kp_mag, ki_mag = gain_magnitudes(kp, ki)
    spur = spur_from_ripple(kp_mag, lock["ap"], ki_mag, lock["ai"], F_REF)
    spur_aligned = spur_from_ripple(kp_mag, aligned["ap"], ki_mag, aligned["ai"], F_REF)

    figure("spur_dbc", spur)
    figure("spur_aligned_dbc", spur_aligned)
    figure("lock_offset_ps", offset * 1e12)
    figure("charge_fc", lock["q_p"] * 1e15)
    figure("charge_i_fc", lock["q_i"] * 1e15)
    figure("charge_aligned_fc", aligned["q_p"] * 1e15)
    figure("charge_i_aligned_fc", aligned["q_i"] * 1e15)
    figure("charge_i_probe_fc", probe["q_i"] * 1e15)
    figure("charge_i_bound_fc", bound * 1e15)
    figure("slope_fc_per_ps", slope * 1e3)
    figure("port_p_ff", aligned["c_p"] * 1e15)
    figure("port_i_ff", aligned["c_i"] * 1e15)
    figure("skew_ps", skew * 1e12)
    figure("skew_cross_ps", skew_cross * 1e12)
    figure("ripple_mv", lock["ripple"] * 1e3)
    figure("ripple_p_uv", lock["ap"] * 1e6)
    figure("ripple_i_uv", lock["ai"] * 1e6)
    figure("ripple_p_aligned_uv", aligned["ap"] * 1e6)
    figure("ripple_i_aligned_uv", aligned["ai"] * 1e6)
    figure("kp_mhz_per_v", kp / 1e6)
    figure("ki_mhz_per_v", ki / 1e6)
    figure("pump_power_mw", (lock["power_p"] + lock["power_i"]) * 1e3)
    figure("power_p_mw", lock["power_p"] * 1e3)
    figure("power_i_mw", lock["power_i"] * 1e3)
    figure("vp_v", lock["vp"])
    figure("vi_v", lock["vi"])
    figure("ip_ua", dc["ip_a"] * 1e6)
    figure("ii_ua", dc["ii_a"] * 1e6)
    figure("match_p_pct", dc["match_p_pct"])
    figure("match_i_pct", dc["match_i_pct"])
    figure("window_lo_v", dc["lo_v"])
    figure("window_hi_v", dc["hi_v"])
    figure("settle_mv", settle * 1e3)
    blocks.print_gain(gain)
    print(f"pump bench CPU {cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
