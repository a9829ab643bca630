# ----------------------------------------------------------------------------
# spe.py   Static phase error with div and divb from retime
# ----------------------------------------------------------------------------
# Run: make netlist layout pex && signoff sim signoff/cusp_fabric.toml spe --corner tt --samples 3
# spe_ends (spe.py --ends): the lock points at both ends of REF_RANGE, no mismatch
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import divider  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402
from cusp import cells, gain, measure, spice  # noqa: E402
from cusp.spice import SimError, figure  # noqa: E402

TAGS      = ("lo", "mid", "hi")   # the flagged window's ends and middle; the lock points follow
END_TAGS  = ("fast", "slow")   # ends of REF_RANGE
JOBS      = 2            # ngspice processes at once

# ---- oscillator: the band and vi where the loop locks
F_OSC     = 2.4e9
N_DIV     = 24
FIRST     = (3, 4)       # bands measured first at vpre; the search goes outwards from them
BANDS     = 8
K_START   = -130e6       # Hz/V, first secant step in vi only; the band's own points set the rest
F_TOL     = 1e6          # Hz, about 8 mV of vi
VI_STEPS  = 4
VI_MARGIN = 0.1          # V, the search stays this close to the flagged window

# ---- divider chain and reference
R_OSC     = 100.0        # ohm a side, oscillator output to the prescaler and output buffer
T_ON      = 20e-9        # operating point to the oscillator's sine
T_RELEASE = 2e-9         # sine on to the dividers' reset release, at least
# The first divided period after the release is not one of lock: retime's latches leave the
# operating point undecided, div may rest high and swallow the first edge, and the clock converters
# settle. Edges are taken from the second period on.
LATENCY   = 6e-9         # release to the first divided edge, at most (3.2 ns at ff)
OFFSETS   = (-10e-12, 5e-12, 20e-12)   # div minus ref at the PFD's pins, the measured cycles
T_CLEAR   = 4e-9         # PFD's clear released before the first compared edges
T_QUIET   = 3e-9         # cycle bounds before each divided edge
REF_HIGH  = 5e-9
# ref from a kit clock buffer, extracted from the kit's layout with its junction areas (make pex), fed
# by a linear edge and loaded to give ref the 20 to 80 % time at the PFD's pin for which the rows
# are given (datasheet, pins); ref's other loads as in cusp_pll
REF_CELL  = "sky130_fd_sc_hd__clkbuf_16"
REF_KIT   = "build/pex/kit"
REF_IN    = 100e-12      # edge into the kit cell
REF_RANGE = (150e-12, 250e-12)  # ref's 20 to 80 % time at the PFD's pin, both ends
REF_TOL   = 3e-12        # the load puts ref's edge this close to its target
REF_STEPS = 5
C_PER_S   = 1.2e-15 / 1e-12   # F of load per s of 20 to 80 % time, the first step only
REF_T0    = 2e-9         # the edge deck's source edge, after the operating point
PAIR      = 1e-9         # ref and div edges of one cycle lie this close
REACH     = 20e-12       # zero charge found at most this far outside the measured offsets
RECENTRE  = 30e-12       # span of the second set of offsets, about the first set's zero


# ---------------------------------------------------------------- measurements

def zero_offset(offsets, charges):
    """Offset at which pump_i's net charge a cycle is zero, from charges at three offsets or more:
    the parabola through them (least squares beyond three), whose root on its falling side lies
    nearest the offsets' middle. Returns (offset, slope there).

    The charge must fall as the offset grows: a later divided edge gives the PFD a longer up pulse,
    and up drives the pumps' dn switches. Near lock it falls faster the later div comes (the PFD's
    short pulses, doc/notes/pfd-pulse-gain.md), so a straight line through two offsets 30 ps apart
    puts the zero up to 5 ps off. Fewer than three distinct offsets, values that are not finite,
    a charge that does not fall across the offsets, or no root raise."""
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or np.unique(x).size < 3:
        raise measure.MeasureError("need charges at three distinct offsets or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("offsets or charges hold a value that is not finite")
    order = np.argsort(x)
    if not y[order][-1] < y[order][0]:
        raise measure.MeasureError("net charge does not fall with the offset: the pumps take up and dn unswapped")
    # in ps, so that the fit is well scaled
    fit = np.polyfit(x * 1e12, y, 2)
    slope_of = np.polyder(fit)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and np.polyval(slope_of, r.real) < 0]
    if not roots:
        raise measure.MeasureError(f"no falling zero of the charge near offsets {x * 1e12} ps")
    middle = float(np.mean(x)) * 1e12
    zero = min(roots, key=lambda r: abs(r - middle))
    return float(zero * 1e-12), float(np.polyval(slope_of, zero) * 1e12)


def near_zero(zero, offsets, reach=REACH):
    """The zero, refused when it lies more than `reach` outside the measured offsets (the reference
    was placed wrongly, and a fit that far out is no measurement)."""
    x = np.asarray(offsets, dtype=float)
    if not (np.isfinite(zero) and x.min() - reach <= zero <= x.max() + reach):
        raise measure.MeasureError(f"zero charge at {zero * 1e12:.1f} ps, more than {reach * 1e12:.0f} ps "
                                   f"outside the measured {x.min() * 1e12:.1f} to {x.max() * 1e12:.1f} ps")
    return float(zero)


def recentred(zero, span=RECENTRE):
    """Offsets about the zero that the first ones put outside their reach, spread as OFFSETS."""
    if not np.isfinite(zero):
        raise measure.MeasureError("no zero to centre on")
    return tuple(zero + span * (np.asarray(OFFSETS) - np.mean(OFFSETS)) / np.ptp(OFFSETS))


def capacitance(current, voltage, f):
    """Capacitance from a port's complex AC current (into the port) and voltage at f."""
    y = complex(current) / complex(voltage)
    c = y.imag / (2 * np.pi * f)
    if not (np.isfinite(c) and c > 0):
        raise measure.MeasureError(f"port admittance {y:.3g} S is not capacitive")
    return float(c)


def port_currents(out, count):
    """DC current into the vi and vp ports (A) at each of `count` window points, from the operating
    points' printed values idc_vi_K and idc_vp_K. A missing or garbled value raises."""
    i_vi, i_vp = [], []
    for k in range(count):
        for name, dest in ((f"idc_vi_{k}", i_vi), (f"idc_vp_{k}", i_vp)):
            value = spice.meas(out, name)
            if not np.isfinite(value):
                raise SimError(f"port current {name} is not a number")
            dest.append(value)
    return i_vi, i_vp


def worst_spe(results, labels):
    """Worst |static phase error| of the runs named by `labels` (s, magnitude). A missing run raises."""
    return abs(measure.worst_abs([results[k][0] for k in labels]))


def nearest_band(f_of_bands, target, first=FIRST, count=BANDS):
    """Band whose frequency at vpre lies nearest target; f_of_bands measures a list of bands. f is
    monotonic in the band code, so bands are measured outwards from `first` until two of them bracket
    target or the codes run out. Returns the band and every measured frequency by band."""
    f = dict(zip(first, f_of_bands(list(first))))
    while True:
        codes = sorted(f)
        vals = np.array([f[c] for c in codes])
        steps = np.diff(vals)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise measure.MeasureError(f"band frequencies at vpre not monotonic: {f}")
        if vals.min() <= target <= vals.max():
            break
        rising = steps[0] > 0
        code = codes[-1] + 1 if (target > vals.max()) == rising else codes[0] - 1
        if not 0 <= code < count:
            break
        f[code] = f_of_bands([code])[0]
    return min(f, key=lambda b: abs(f[b] - target)), f


def neighbours(band, count=BANDS):
    """The calibration's band and the codes either side of it that exist: {tag: band}."""
    tags = {"lock": band, "lock_dn": band - 1, "lock_up": band + 1}
    return {t: b for t, b in tags.items() if 0 <= b < count}


class OutsideWindow(measure.MeasureError):
    """2.4 GHz needs a vi outside the searched window."""


def lock_vi(f_at, vi0, f0, target, window, k_start=K_START, steps=VI_STEPS, tol=F_TOL):
    """vi at which f_at(vi) = target, by secant steps from the measured (vi0, f0). Returns vi and
    every measured (vi, f). A search that leaves the window or does not settle raises."""
    points = [(float(vi0), float(f0))]
    if abs(f0 - target) <= tol:
        return float(vi0), points
    vi = vi0 + (target - f0) / k_start
    for _ in range(steps):
        if not window[0] <= vi <= window[1]:
            raise OutsideWindow(f"{target / 1e9:.4f} GHz needs vi {vi:.3f} V, outside "
                                f"{window[0]:.3f} to {window[1]:.3f} V")
        f = f_at(vi)
        points.append((float(vi), float(f)))
        if abs(f - target) <= tol:
            return float(vi), points
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise measure.MeasureError(f"f does not move with vi between {v1:.3f} and {v2:.3f} V")
        vi = v2 + (target - f2) * (v2 - v1) / (f2 - f1)
    raise measure.MeasureError(f"vi search did not come within {tol / 1e6:.1f} MHz in {steps} steps: {points}")


def first_edges(t, v, level, after, count=2):
    """The first `count` rising crossings of v after `after`; fewer raise."""
    e = measure.crossings(t, v, level, "rise", after=after)
    if e.size < count:
        raise measure.MeasureError(f"{e.size} rising edges after {after:.4g} s, fewer than {count}")
    return e[:count]


def ref_centres(div_edges, offsets, delay):
    """Centres of ref's source edges that put ref `offsets` ahead of the divided edges at the pins."""
    d = np.asarray(div_edges, dtype=float)
    o = np.asarray(offsets, dtype=float)
    if d.shape != o.shape:
        raise measure.MeasureError("one offset for each divided edge")
    return d - o - delay


# ---------------------------------------------------------------- decks

def port_deck(env, vis):
    """The oscillator's vp and vi ports at rest, vp at vcm, vi at each of `vis`: the DC current into
    each port (operating point) and its admittance at f_ref (AC about the same point); and vpre."""
    cells.require(env, ["bias", "vco"])
    lines = [f"* spe: oscillator control ports at {env.corner}", env.includes(["spice/coil.spice"]),
             # gmin 1e-14: ngspice's default 1e-12 S across every junction would outweigh the ports'
             # own leakage at tt (doc/notes/holdover-varactor-leakage.md)
             ".option gmin=1e-14",
             f"vsup vdd 0 {env.vdd}", "vpdn pdn 0 0"]
    lines += pump.bias_lines(["ib_pp", "ib_pi", "ib_pre", "ib_ob", "ib_mon", "ib_pfd"])
    lines += ["vvp vp vcm dc 0 ac 0", f"vvi vi 0 dc {vis[0]} ac 0",
              f"xvco vdd 0 vi vp {pump.band_nets()} vsb ib_vco outp outn lp ln vco", "xcoil lp ln coil",
              "cw_lp lp 0 10f", "cw_ln ln 0 10f",
              ".control", "op", "let vpre_v = v(vpre)", "print vpre_v"]
    for k, v in enumerate(vis):
        f = pump.F_REF
        lines += [f"alter vvi dc = {v}",
                  "op", f"let idc_vi_{k} = -i(vvi)", f"let idc_vp_{k} = -i(vvp)",
                  f"print idc_vi_{k}", f"print idc_vp_{k}",
                  "alter @vvi[acmag] = 1", "alter @vvp[acmag] = 0", f"ac lin 1 {f} {f}",
                  f"wrdata port_vi_{k}.txt -i(vvi) v(vi)",
                  "alter @vvi[acmag] = 0", "alter @vvp[acmag] = 1", f"ac lin 1 {f} {f}",
                  f"wrdata port_vp_{k}.txt -i(vvp) v(vp)-v(vcm)"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def release_time():
    """Dividers' reset release: a quarter oscillator period after a rising zero of the sine."""
    return (np.ceil((T_ON + T_RELEASE) * F_OSC) + 0.25) / F_OSC


def chain_lines(env, osc):
    """The oscillator's sine at its own output levels (common mode, amplitude a side) into the
    prescaler and output buffer, the counters and retime as in cusp_pll, their wire loads and the
    logic's flops on div_out and lkw."""
    vdd = env.vdd
    cm, amp = osc
    t_rel = release_time()
    w = 2 * np.pi * F_OSC
    return [
        "* ---- oscillator's sine, then the divider chain as in cusp_pll",
        f"vs_osc osc_on 0 pwl(0 0 {T_ON:.6e} 0 {T_ON + 1e-9:.6e} 1)",
        f"bsp sp 0 v = {cm:.6f} + {amp:.6f}*v(osc_on)*sin({w:.9e}*time)",
        f"bsn sn 0 v = {cm:.6f} - {amp:.6f}*v(osc_on)*sin({w:.9e}*time)",
        f"rsp sp outp {R_OSC}", f"rsn sn outn {R_OSC}",
        f"vs_rst s_rst 0 {pump.pwl([(t_rel - pump.EDGE / 2, 0.0)], vdd)}",
        f"vs_rstb s_rstb 0 {pump.pwl([(t_rel - pump.EDGE / 2, vdd)], 0.0)}",
        "rrst s_rst div_rst 100", "rrstb s_rstb div_rstb 100",
        "xpre vdd 0 outp outn mc div_rst ib_pre pp pn prescaler",
        "xcnt vdd 0 pp pn div_rstb mc pulse counters",
        "xrt vdd 0 pulse pp pn ref div divb div_out lkw retime",
        "xob vdd 0 outp outn ib_ob clk_out outbuf",
        "cspine clk_out 0 100f",
        "cw_op outp 0 5f", "cw_on outn 0 5f", "cw_pp pp 0 5f", "cw_pn pn 0 5f", "cw_mc mc 0 3f",
        "cw_pu pulse 0 3f", "cw_dv div 0 5f", "cw_dvb divb 0 5f", "cw_dns dns 0 10f",
        blocks.hd_cell(blocks.HD_FLOP),
        blocks.logic_clock("div_out", "cnt"),
        blocks.logic_input("dns", "div_out", "watch_dn")] + ref_loads()


def ref_include():
    """The kit clock buffer's extracted netlist, relative to the project's root."""
    return f"{REF_KIT}/{REF_CELL}.spice"


def require_ref():
    path = spice.ROOT / ref_include()
    if not path.is_file():
        raise SimError(f"missing kit cell netlist {path} (make pex)")


def ref_lines(vdd, ref, cap):
    """ref from the kit clock buffer, REF_IN-long input edges centred on `ref`, `cap` added on ref."""
    # the buffer does not invert, so its source is logic_pwl's complement form (rises at `ref`)
    src = gain.logic_pwl(ref, REF_HIGH, vdd, REF_IN, complement=True)
    return [pump.DRIVERS, pump.logic(vdd, "pdn", [], 0.0),
            f"vs_ref s_ref 0 {src}",
            f"xkref s_ref 0 0 vdd vdd ref {REF_CELL}",
            f"cref_load ref 0 {cap:.5e}"]


def ref_loads():
    """ref's wire and the logic's flop that ref clocks (its subcircuit comes with the deck)."""
    return ["cw_ref ref 0 10f", blocks.logic_input("lkw", "ref", "sync_lkw")]


def ref_deck(env, cap, out):
    """ref from the kit buffer into its loads, the PFD held clear and retime's clocks at rest: one
    rising edge at the PFD's pin."""
    cells.require(env, ["pfd", "bias", "retime"])
    vdd = env.vdd
    lines = [f"* spe ref edge at {env.corner}", env.includes([ref_include()]),
             ".option method=trap reltol=1e-4", f"vsup vdd 0 {vdd}"]
    lines += ref_lines(vdd, [REF_T0], cap)
    lines += [pump.logic(vdd, "clr", [], vdd), pump.logic(vdd, "div", [], 0.0), pump.logic(vdd, "divb", [], vdd),
              "xpfd vdd 0 ref div divb clr ib_pfd up upb dn dnb dns pfd",
              "xrt vdd 0 0 0 vdd ref rt_div rt_divb rt_out lkw retime",
              "cw_rt_div rt_div 0 5f", "cw_rt_divb rt_divb 0 5f"]
    lines += pump.bias_lines(["ib_pp", "ib_pi", "ib_vco", "ib_pre", "ib_ob", "ib_mon"])
    lines += [blocks.hd_cell(blocks.HD_FLOP)] + ref_loads()
    lines += [".control", f"tran 1p {REF_T0 + 1.5e-9:.6e} 0 1p", f"wrdata {out} v(ref)", ".endc", ".end"]
    return "\n".join(lines)


def rise_time(t, v, vdd, after):
    """20 to 80 % time of the first rising edge after `after` (s)."""
    lo = measure.crossings(t, v, 0.2 * vdd, "rise", after=after)
    if lo.size == 0:
        raise measure.MeasureError(f"no rising edge after {after:.4g} s")
    hi = measure.crossings(t, v, 0.8 * vdd, "rise", after=lo[0])
    if hi.size == 0:
        raise measure.MeasureError("the rising edge does not reach 80 %")
    return float(hi[0] - lo[0])


def ref_edge(env, cap, name):
    """ref's 20 to 80 % time at the PFD's pin and its delay from the source edge's centre, with
    `cap` added on ref."""
    spice.run(ref_deck(env, cap, f"{name}.txt"), name, env.dir)
    d = spice.read_wrdata(env.dir / f"{name}.txt", ["ref"])
    t = d["time"]
    delay = divider.driver_delay([REF_T0], first_edges(t, d["ref"], env.vdd / 2, REF_T0 - REF_IN, 1), PAIR)
    return rise_time(t, d["ref"], env.vdd, REF_T0 - REF_IN), delay


def edge_load(rise_of, target, tol=REF_TOL, steps=REF_STEPS, c_per_s=C_PER_S):
    """Added load on ref (F) that gives the 20 to 80 % time `target` at the pin, by secant steps from
    none; rise_of(cap) returns (rise time, delay). Returns the load, its rise time and delay. A target
    faster than the unloaded cell, or a search that does not settle, raises."""
    points = [(0.0, *rise_of(0.0))]
    if not all(np.isfinite(points[0][1:])):
        raise measure.MeasureError(f"ref's edge is not finite: {points[0]}")
    if points[0][1] > target + tol:
        raise measure.MeasureError(f"{REF_CELL} gives ref {points[0][1] * 1e12:.1f} ps unloaded, slower "
                                   f"than {target * 1e12:.0f} ps")
    cap = (target - points[0][1]) * c_per_s
    for _ in range(steps):
        if abs(points[-1][1] - target) <= tol:
            return points[-1]
        points.append((cap, *rise_of(cap)))
        if not all(np.isfinite(points[-1][1:])):
            raise measure.MeasureError(f"ref's edge is not finite: {points[-1]}")
        (c1, r1, _), (c2, r2, _) = points[-2], points[-1]
        if r2 <= r1:
            raise measure.MeasureError(f"ref's edge does not slow with its load: {points}")
        cap = max(0.0, c2 + (target - r2) * (c2 - c1) / (r2 - r1))
    if abs(points[-1][1] - target) <= tol:
        return points[-1]
    raise measure.MeasureError(f"ref's edge did not come within {tol * 1e12:.0f} ps of {target * 1e12:.0f} ps: {points}")


def timing_deck(env, osc, t_stop, out):
    """The divider chain into the PFD alone, held clear, ref at rest: the divided edges at its pins."""
    cells.require(env, ["pfd", "bias", "prescaler", "counters", "retime", "outbuf"])
    vdd = env.vdd
    lines = [f"* spe timing at {env.corner}", env.includes([ref_include()]), ".option method=trap reltol=1e-4",
             f"vsup vdd 0 {vdd}"]
    lines += ref_lines(vdd, [], 0.0)
    lines += [pump.logic(vdd, "clr", [], vdd), "xpfd vdd 0 ref div divb clr ib_pfd up upb dn dnb dns pfd"]
    lines += pump.bias_lines(["ib_pp", "ib_pi", "ib_vco", "ib_mon"])
    lines += chain_lines(env, osc)
    lines += [".control", f"tran 2p {t_stop:.6e} 0 1n", f"wrdata {out} v(div) v(divb)", ".endc", ".end"]
    return "\n".join(lines)


def chain_deck(env, osc, vi, ports, ref, t_clear, t_stop, probes, out, ref_cap=0.0):
    """The PFD into both pumps and the filter, vi held, vp on the filter with the oscillator's vp port;
    div and divb from retime after the prescaler and counters (chain_lines). ports: (i_vi, c_vp,
    i_vp); ref: centres of ref's rising source edges; t_clear: the PFD's clear released (None: held);
    ref_cap: load added on ref (edge_load)."""
    cells.require(env, ["pfd", "pump_p", "pump_i", "lpf", "bias", "prescaler", "counters", "retime", "outbuf"])
    vdd = env.vdd
    i_vi, c_vp, i_vp = ports
    clr_events = [] if t_clear is None else [(t_clear, 0.0)]
    lines = [f"* spe at {env.corner}, vi {vi:.4f} V", env.includes([pump.WIRING, ref_include()]),
             # reltol 2e-4: the default stalled at simultaneous ref and div edges in pump_i's follower,
             # and 1e-3 moved the offsets read at the pins by 5 ps; 2e-4 moved the zero by 0.25 ps
             # against 1e-4 and takes 16 % less CPU (ff, vi 0.916 V)
             ".option method=trap reltol=2e-4 abstol=1e-14",
             f"vsup vdd 0 {vdd}", f"vsp vddp 0 {vdd}", f"vsi vddi 0 {vdd}"]
    lines += ref_lines(vdd, ref, ref_cap)
    lines += [pump.logic(vdd, "cp_en", [], vdd),
              pump.logic(vdd, "loop_en", [], vdd),
              pump.logic(vdd, "clr", clr_events, vdd),
              f"{pump.WIRED} vdd vddp vddi 0 ref div divb clr dns ib_pp ib_pi ib_pfd {pump.trim_nets(vdd)} cp_en vpo vio pfd_pumps",
              "vprp vpo vp 0", "vpri vio vi 0",
              "xlpf vdd 0 vp vi vcm vpre loop_en lpf"]
    lines += pump.bias_lines(["ib_vco", "ib_mon"])
    lines += ["* ---- vi held, vp on the filter with the oscillator's port",
              f"vhold vi 0 {vi:.6f}",
              f"ivco_vi vi 0 {i_vi:.6g}",
              f"cvco_vp vp 0 {c_vp:.5e}",
              f"ivco_vp vp 0 {i_vp:.6g}",
              "cw_vp vp 0 10f", "cw_vi vi 0 10f",
              # vp and pump_p's replica node start near their rest: from 0 V the first Newton step
              # overflowed the body expression of pump_p's resistor between vr and vrz (a kit
              # res_xhigh_po) in 6 of 10 tt samples and 2 of 10 at ff (issue 34)
              f".nodeset v(vp)={vdd / 2:.4f} v({pump.NODE['vr']})={vdd / 2:.4f} v({pump.WIRED}.xpp.vrz)={vdd / 2:.4f}"]
    lines += chain_lines(env, osc)
    lines += [".control",
              f"tran 2p {t_stop:.6e} 0 1n",
              f"wrdata {out} " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def port_loads(env, vis, name="spe_ports"):
    """vpre, and the capacitance and DC current of the vi and vp ports at each of `vis`."""
    out = spice.run(port_deck(env, vis), name, env.dir)
    vpre = spice.meas(out, "vpre_v")
    if not (np.isfinite(vpre) and 0 < vpre < env.vdd):
        raise SimError(f"vpre {vpre!r} V is not inside the supply")
    i_vi, i_vp = port_currents(out, len(vis))
    c_vi, c_vp = [], []
    for k in range(len(vis)):
        for port, dest in (("vi", c_vi), ("vp", c_vp)):
            row = np.loadtxt(env.dir / f"port_{port}_{k}.txt", ndmin=2)
            if row.shape[0] != 1 or row.shape[1] < 5:
                raise SimError(f"garbled AC output of port {port}")
            # wrdata of complex vectors: frequency, then real and imaginary parts of each
            dest.append(capacitance(complex(row[0, 1], row[0, 2]), complex(row[0, 3], row[0, 4]), pump.F_REF))
    return vpre, c_vi, c_vp, i_vi, i_vp


def oscillator(env, vpre, window):
    """The band nearest 2.4 GHz at vpre (the calibration's pick) and each neighbour of it that runs at
    2.4 GHz inside the flagged window (vi's search margin included), where the loop may also settle.
    For each: (tag, band, vi at 2.4 GHz with vp at vcm, (output common mode, amplitude a side), f).
    A neighbour outside the window is returned as (tag, band, None, None, None)."""
    folder = env.dir / "osc"
    centre = {}

    def at_vpre(bands):
        with ThreadPoolExecutor(JOBS) as pool:
            runs = list(pool.map(lambda b: vco.measure_point(env, folder, f"spe_band{b}", b, vpre, 0.0), bands))
        centre.update(zip(bands, runs))
        return [r["f"] for r in runs]

    band, _ = nearest_band(at_vpre, F_OSC)
    tags = neighbours(band)
    missing = [b for b in tags.values() if b not in centre]
    if missing:
        at_vpre(missing)
    span = (window[0] - VI_MARGIN, window[1] + VI_MARGIN)

    def locked(item):
        tag, b = item
        runs = [centre[b]]

        def at_vi(vi):
            runs.append(vco.measure_point(env, folder, f"spe_b{b}_vi{len(runs)}", b, vi, 0.0,
                                          start=centre[b]["state"]))
            return runs[-1]["f"]

        try:
            vi, _ = lock_vi(at_vi, vpre, centre[b]["f"], F_OSC, span)
        except OutsideWindow:
            if tag == "lock":
                raise
            return tag, b, None, None, None
        return tag, b, vi, (runs[-1]["out_cm"], runs[-1]["out_amp"]), runs[-1]["f"]

    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(locked, tags.items()))


def timing(env, osc):
    """The divided edges from the second after the release at the PFD's pins, one for each of
    OFFSETS, and div's rise after divb's fall (s). The periods are measured, not assumed: the clock
    converters still settle by 5 to 15 ps a period there."""
    t_rel = release_time()
    start = t_rel + LATENCY
    count = len(OFFSETS)
    spice.run(timing_deck(env, osc, start + count * pump.T_REF, "timing.txt"), "spe_timing", env.dir)
    d = spice.read_wrdata(env.dir / "timing.txt", ["div", "divb"])
    t = d["time"]
    level = env.vdd / 2
    div = first_edges(t, d["div"], level, start, count)
    if np.any(np.abs(np.diff(div) - pump.T_REF) > PAIR):
        raise SimError(f"divided edges {np.diff(div) * 1e9} ns apart, not a period")
    divb = measure.crossings(t, d["divb"], level, "fall", after=start)
    skew = float(np.mean(measure.phase_errors(div, divb, PAIR)))
    return div, skew


def point(env, osc, vi, ports, div, ref, tag):
    """pump_i's net charge into the held vi in a cycle at each of OFFSETS, and the zero of its
    parabola; a zero beyond their reach is measured again with offsets about it. ref: (added load,
    delay from source to pin) from edge_load. Returns the zero, the slope there, the offsets read at
    the pins and ref's 20 to 80 % time at the PFD's pin in the same run."""
    cap, delay = ref
    offsets = np.asarray(OFFSETS)
    placed = offsets
    bounds = np.append(div, div[-1] + pump.T_REF) - T_QUIET
    for attempt in range(2):
        name = f"{tag}{attempt}"
        deck = chain_deck(env, osc, vi, ports, ref_centres(div, placed, delay), div[0] - T_CLEAR,
                          bounds[-1] + 0.5e-9, ["v(div)", "v(ref)", "i(vhold)"], f"point_{name}.txt",
                          ref_cap=cap)
        spice.run(deck, f"spe_{name}", env.dir)
        d = spice.read_wrdata(env.dir / f"point_{name}.txt", ["div", "ref", "i"])
        t = d["time"]
        level = env.vdd / 2
        count = len(offsets)
        pins = measure.phase_errors(first_edges(t, d["ref"], level, bounds[0], count),
                                    first_edges(t, d["div"], level, bounds[0], count), PAIR)
        rise = rise_time(t, d["ref"], env.vdd, bounds[0])
        # vhold takes whatever the circuit drives into vi: pump_i, the filter's switch, the port
        charge = pump.charge_per_cycle(t, d["i"], bounds)
        try:
            zero, slope = zero_offset(pins, charge)
            return near_zero(zero, pins), slope, pins, rise
        except measure.MeasureError:
            if attempt:
                raise
            # where to look again: the parabola's zero, else the straight line's, which place the
            # offsets only; each cycle's divided edge lands as far from its estimate as in the
            # first run (the same deck to its operating point), so the placement takes that off
            try:
                again = zero_offset(pins, charge)[0]
            except measure.MeasureError:
                slope, icept = np.polyfit(pins, charge, 1)
                again = -icept / slope
            offsets = np.asarray(recentred(again))
            placed = offsets - (pins - placed)


def main(argv):
    ends = argv == ["--ends"]
    if argv and not ends:
        raise SimError(f"unknown arguments {argv}; the only one is --ends")
    env = spice.Env()
    require_ref()
    window = cells.window(env.vdd)
    vis = [window[0], env.vdd / 2, window[1]]
    vpre, _, c_vp, i_vi, i_vp = port_loads(env, vis)
    locks = oscillator(env, vpre, window)
    near = locks[0][3]
    inside = [lk for lk in locks if lk[2] is not None]
    _, _, _, i_vi_lock, i_vp_lock = port_loads(env, [lk[2] for lk in inside], "spe_ports_lock")
    # (tag, vi, (i_vi, c_vp, i_vp), oscillator levels): the window's points run on the calibration's
    # band's levels, each lock point on its own band's; c_vp at mid-window for all
    points = [(tag, vis[k], (i_vi[k], c_vp[1], i_vp[k]), near) for k, tag in enumerate(TAGS)]
    points += [(lk[0], lk[2], (i, c_vp[1], j), lk[3]) for lk, i, j in zip(inside, i_vi_lock, i_vp_lock)]
    div, skew = timing(env, near)

    ends_run = (0, 1) if ends else (0,)
    edges = {}
    for e in ends_run:
        tries = iter(range(REF_STEPS + 2))
        edges[e] = edge_load(lambda c: ref_edge(env, c, f"spe_ref{e}_{next(tries)}"), REF_RANGE[e])
    if ends:
        jobs = [(f"{p[0]}_{END_TAGS[e]}", p, e) for p in points if p[0].startswith("lock") for e in ends_run]
    else:
        jobs = [(p[0], p, 0) for p in points]

    def one(job):
        label, (tag, vi, ports, osc), e = job
        cap, _, delay = edges[e]
        try:
            return point(env, osc, vi, ports, div, (cap, delay), label)
        except measure.MeasureError as exc:
            raise SimError(f"{label} (vi {vi:.3f} V): {exc}") from exc

    with ThreadPoolExecutor(JOBS) as pool:
        res = dict(zip([j[0] for j in jobs], pool.map(one, jobs)))

    figure("spe_ends_ps" if ends else "spe_ps", worst_spe(res, [j[0] for j in jobs]) * 1e12)
    for label, r in res.items():
        figure(f"spe_{label}_ps", r[0] * 1e12)
        # net charge a cycle against the offset, C/s: the pump's gain there
        figure(f"slope_{label}_ua", -r[1] * 1e6)
        # ref's edge at the PFD's pin in that run
        figure(f"ref_{label}_2080_ps", r[3] * 1e12)
    if ends:
        for lk in inside:
            figure(f"edge_shift_{lk[0]}_ps", (res[f"{lk[0]}_slow"][0] - res[f"{lk[0]}_fast"][0]) * 1e12)
    for tag, vi, _, _ in points:
        figure(f"vi_{tag}_v", vi)
    for tag, band, vi, osc, f in locks:
        figure(f"band_{tag}", band, "d")
        # 1 when the band runs at 2.4 GHz inside the flagged window and its point is read
        figure(f"{tag}_read", int(vi is not None), "d")
        if vi is not None:
            figure(f"f_{tag}_ghz", f / 1e9)
            figure(f"osc_cm_{tag}_v", osc[0])
            figure(f"osc_amp_{tag}_v", osc[1])
    for e in ends_run:
        figure(f"ref_load_{END_TAGS[e]}_ff", edges[e][0] * 1e15)
    figure("div_edge_ns", (div[0] - release_time()) * 1e9)
    figure("div_rise_after_divb_ps", -skew * 1e12)
    figure("c_vp_pf", c_vp[1] * 1e12)
    for tag, _, (i, _, j), _ in points:
        # + 0.0: a port on gates alone reads -0 otherwise
        figure(f"i_vi_{tag}_na", i * 1e9 + 0.0)
        figure(f"i_vp_{tag}_na", j * 1e9 + 0.0)
    print(f"spe bench CPU {pump.cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimError, measure.MeasureError) as exc:
        print(f"spe bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
