# ----------------------------------------------------------------------------
# noise_edges.py   Timing noise of the edges into the PFD
# ----------------------------------------------------------------------------
# Run by hand: a configuration outside signoff/ that includes signoff/cusp_fabric.toml and names this
# script as a command bench with every cell, then signoff sim CONFIG edge_noise --corner tt.
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

from cusp import measure as waves  # noqa: E402
from cusp.cells import require  # noqa: E402
from cusp.spice import Env, SimError, cpu_seconds, figure, load_columns, run  # noqa: E402

F_REF      = 100e6
F_OSC      = 2.4e9       # Hz, the prescaler's input in lock
OSC_AMP    = 0.3         # V a side, the divider bench's oscillator stand-in at the prescaler's input
OSC_RS     = 50.0        # ohm a side
EDGE       = 40e-12      # s, bench logic edges
RELEASE    = 0.1e-9      # s, divider reset released; the first divided edge follows near 3 ns
CLR_OFF    = 1.5e-9      # s, the PFD held clear until then, so both sides start armed
REF_AT     = 3.2e-9      # s, ref's rising edge at its pin, beside the first divided edge
T_STOP     = 5e-9        # s, past the divided edge's dn
T_STEP     = 2e-12       # s, printed step: 20 points over the fastest PFD edge
T_MAX      = 20e-12      # s, largest internal step (20 a cycle at 2.4 GHz); edges get less by trtol
SPAN       = 0.3e-9      # s, each side of a crossing for its edge's swing
NOISE_FROM = 1e3         # Hz, .noise grid, 5 points a decade
NOISE_TO   = 1e11
LEAD       = 600e-12     # s, span before a crossing over which its node's hold is traced
TRACE      = 21          # bias points over that span
HELD       = 0.05        # largest kernel at the span's start: charge older than the span is gone
KERNEL_DT  = 0.5e-12     # s, the hold kernel resampled for its transform
F_CAP      = 3e11        # Hz, kernel transform's top; above it the rest follows from Parseval
DENSE      = 50          # points a decade in the kernel's spectrum
GONE       = 1e-6        # kernel left out of the transform below this
FFT_STEP   = 20e6        # Hz, frequency step of the kernel's transform
WEIGHT     = 1.0         # share of a stage's edge shift that reaches the pump switches
BAND       = 2e6         # Hz, the loop's bandwidth: offsets up to it for a figure of their own

# ---- stages on the two edge paths
# (cell, output net, how its crossing is found): "after" takes the first crossing after the path's
# anchor edge, "before NET" the last crossing before NET's crossing (CELL.NET in another cell). ref's
# anchor is ref rising at its pin; div's is the retime slave's s rising, the divided edge.
STAGES = {
    "reference": [("pfd", n, "after") for n in ("ref_ab", "ref_i", "xr_ab", "rn", "rp")],
    "pfd": [("pfd", n, "after") for n in (
        "ui", "uib", "bu_i", "bu_ib", "bu_t0", "bu_t1", "bu_c0", "bu_c1", "bu_na", "bu_no",
        "bu_m", "bu_mb", "up", "upb",
        "di", "dib", "bd_i", "bd_ib", "bd_t0", "bd_t1", "bd_c0", "bd_c1", "bd_na", "bd_no",
        "bd_m", "bd_mb", "dn", "dnb")],
    "retime": [("retime", "cp_o1", "before cp_o2"), ("retime", "cp_o2", "before sb"),
               ("retime", "cn_o1", "before cn_o2"), ("retime", "cn_o2", "before sb"),
               ("retime", "sb", "before s"), ("retime", "s", "anchor"),
               ("retime", "x_ab", "after"), ("retime", "divb", "after"), ("retime", "div", "after"),
               ("pfd", "div_ab", "after"), ("pfd", "div_i", "after"),
               ("pfd", "xd_ab", "after"), ("pfd", "dm", "after"), ("pfd", "dp", "after")],
    # the retime's clock: FF2's slave latch (q2) and the output buffer after it (pp, pn)
    "prescaler": [("prescaler", "q2p", "before outp"), ("prescaler", "outp", "before retime.cp_o1")],
}
# CML stages: the crossing is of the p output minus its partner
PAIRS = {("prescaler", "q2p"): "q2n", ("prescaler", "outp"): "outn"}
# AC-coupled clock inputs: their bias resistor's noise moves the drive of the inverter they feed
NODES = {"retime": [("retime", "cp_in", "cp_o1"), ("retime", "cn_in", "cn_o1")]}
CLOCK_INPUTS = ("cp_in", "cn_in")   # on clkp (pp) and clkn (pn)
PATH = {"reference": "ref", "pfd": None, "retime": "div", "prescaler": "div"}
PFD_SIDE = {"u": "ref", "d": "div"}

# ---- where each cell's nets sit in the transient deck
PORT_NETS = {
    "pfd": {"vdd": "vdd", "vss": "0", "ref": "ref", "div": "div", "divb": "divb", "clr": "clr",
            "up": "xfp.up", "upb": "xfp.upb", "dn": "xfp.dn", "dnb": "xfp.dnb", "dns": "dns"},
    "retime": {"vdd": "vdd", "vss": "0", "d": "pulse", "clkp": "pp", "clkn": "pn", "ref": "ref",
               "div": "div", "divb": "divb", "div_out": "div_out", "lkw": "lkw"},
    "prescaler": {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "mc": "mc", "rst": "rst",
                  "ib": "ib_pre", "outp": "pp", "outn": "pn"},
}
INSTANCE = {"pfd": "xfp.xpfd", "retime": "xrt", "prescaler": "xpre"}
RAILS = ("vdd", "vss")


# ---------------------------------------------------------------- measurements (tests/test_noise_edges.py)

def edge_sigma(s_v, bandwidth, slew):
    """Edge time noise (s rms) of a crossing: voltage noise S_v (V^2/Hz) over a noise bandwidth (Hz),
    divided by the slew (V/s) at the crossing."""
    s_v, bandwidth, slew = float(s_v), float(bandwidth), float(slew)
    if not (np.isfinite(s_v) and np.isfinite(bandwidth) and np.isfinite(slew)):
        raise waves.MeasureError("noise, bandwidth or slew not finite")
    if s_v < 0 or bandwidth <= 0 or slew == 0:
        raise waves.MeasureError("negative noise, no bandwidth or no slew")
    return float(np.sqrt(s_v * bandwidth) / abs(slew))


def hold_kernel(times, conductance, capacitance):
    """How much of a unit charge put on a node at each of `times` is left at the last time (the
    crossing): exp(-integral of g/C up to the crossing). The node's own conductance g (S, signed: a
    regenerating latch has g < 0) restores it; on a rail it is large, so early charge is gone."""
    times = np.asarray(times, dtype=float)
    g = np.asarray(conductance, dtype=float)
    if times.ndim != 1 or times.shape != g.shape or times.size < 2 or np.any(np.diff(times) <= 0):
        raise waves.MeasureError("need rising times with one conductance each")
    if not (np.all(np.isfinite(g)) and np.isfinite(capacitance) and capacitance > 0):
        raise waves.MeasureError("conductance or capacitance not finite, or no capacitance")
    segments = (g[1:] + g[:-1]) / 2 * np.diff(times) / capacitance
    return np.exp(-np.concatenate((np.cumsum(segments[::-1])[::-1], [0.0])))


def kernel_gain(f, times, kernel):
    """|H(f)|^2 of the hold kernel (s^2): the charge at the crossing per unit noise current."""
    times = np.asarray(times, dtype=float)
    kernel = np.asarray(kernel, dtype=float)
    start = times[np.argmax(kernel > GONE * kernel.max())]
    fine = np.arange(times[-1], start - KERNEL_DT / 2, -KERNEL_DT)[::-1]
    h = np.interp(fine, times, kernel) * KERNEL_DT
    h[[0, -1]] /= 2
    size = 2 ** int(np.ceil(np.log2(max(fine.size, 1 / (FFT_STEP * KERNEL_DT)))))
    spectrum = np.abs(np.fft.rfft(h, size)) ** 2
    return np.interp(np.asarray(f, dtype=float), np.fft.rfftfreq(size, KERNEL_DT), spectrum)


def kernel_spread(times, kernel):
    """Integrals of the kernel and of its square (s): the low-offset gain is the first squared, and
    the one-sided white integral of |H|^2 is half the second (Parseval)."""
    return float(np.trapezoid(kernel, times)), float(np.trapezoid(np.asarray(kernel) ** 2, times))


def noise_grid(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise waves.MeasureError("need a spectrum of two or more frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s < 0):
        raise waves.MeasureError("spectrum holds a frequency or value that is not finite, or negative")
    if np.any(np.diff(f) <= 0):
        raise waves.MeasureError("spectrum frequencies do not increase")
    return f, s


def log_interp(x, f, s):
    """s(x) from the spectrum (f, s), straight in log-log, held at its end values beyond it."""
    x = np.clip(np.asarray(x, dtype=float), f[0], f[-1])
    return np.exp(np.interp(np.log(x), np.log(f), np.log(np.maximum(s, 1e-300))))


def crossing_psd(f, s_i, current, times, kernel):
    """Time noise (s^2/Hz) of a crossing on a dense grid up to F_CAP, and the white rest above it.

    The noise current S_i (A^2/Hz, at the crossing's bias) is held back by the node's kernel and the
    charge left at the crossing is divided by the current that drives the edge. The spectrum is held
    at its last value above its own grid; what |H|^2 holds above F_CAP is taken whole, as the
    difference of its Parseval integral and the part below.
    """
    f, s_i = noise_grid(f, s_i)
    if not (np.isfinite(current) and current != 0):
        raise waves.MeasureError(f"no drive current at the crossing: {current}")
    x = np.geomspace(f[0], F_CAP, int(DENSE * np.log10(F_CAP / f[0])) + 2)
    gain = kernel_gain(x, times, kernel)
    _, square = kernel_spread(times, kernel)
    rest = max(square / 2 - np.trapezoid(gain, x), 0.0)
    return x, log_interp(x, f, s_i) * gain / current ** 2, float(s_i[-1] * rest / current ** 2)


def sampled_psd(f_out, f, s_y, f_ref=F_REF):
    """One-sided PSD of the time noise of an edge sampled once a reference period.

    s_y is the continuous time noise (s^2/Hz) on grid f. Below f_ref/2 the low part is seen directly
    and every band above f_ref/2 folds down onto it; a smooth spectrum folds to a flat floor,
    (2/f_ref) times its integral above f_ref/2. White noise of variance sigma^2 gives
    S_t = 2 sigma^2 / f_ref, and S_t over 0..f_ref/2 integrates to the edge's variance.
    """
    f, s_y = noise_grid(f, s_y)
    f_out = np.asarray(f_out, dtype=float)
    if f_out.size == 0 or np.any(~np.isfinite(f_out)) or np.any(f_out <= 0) or np.any(f_out > f_ref / 2):
        raise waves.MeasureError("offsets must lie above 0 and at most f_ref/2")
    if f[0] > f_out.min() or f[-1] < f_ref / 2:
        raise waves.MeasureError("spectrum does not cover the offsets and f_ref/2")
    above = f >= f_ref / 2
    x = np.concatenate(([f_ref / 2], f[above]))
    y = np.concatenate(([np.interp(f_ref / 2, f, s_y)], s_y[above]))
    floor = 2.0 / f_ref * np.trapezoid(y, x)
    return np.interp(f_out, f, s_y) + floor


def rms_over(f, s):
    """sqrt of the integral of a PSD over its grid (trapezoids)."""
    f, s = noise_grid(f, s)
    return float(np.sqrt(np.trapezoid(s, f)))


def edge_shape(t, v, t_cross, level):
    """Slew (V/s, signed) at a crossing, and the time from the edge leaving its start (10 % of its
    local swing) to the crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.searchsorted(t, t_cross)
    if k <= 0 or k >= t.size:
        raise waves.MeasureError(f"crossing at {t_cross:.4g} s lies outside the waveform")
    slew = (v[k] - v[k - 1]) / (t[k] - t[k - 1])
    if slew == 0:
        raise waves.MeasureError(f"no slope at the crossing at {t_cross:.4g} s")
    before = (t >= t_cross - SPAN) & (t <= t_cross)
    after = (t >= t_cross) & (t <= t_cross + SPAN)
    if slew > 0:
        start, end = v[before].min(), v[after].max()
    else:
        start, end = v[before].max(), v[after].min()
    if not (min(start, end) < level < max(start, end)):
        raise waves.MeasureError(f"edge at {t_cross:.4g} s does not swing through {level:.3g} V")
    ten = start + 0.1 * (end - start)
    edge = "rise" if slew > 0 else "fall"
    left = waves.crossings(t[before], v[before], ten, edge)
    if left.size == 0:
        raise waves.MeasureError(f"edge at {t_cross:.4g} s has no start within {SPAN:.3g} s")
    window = t_cross - left[-1]
    if not window > 0:
        raise waves.MeasureError(f"edge at {t_cross:.4g} s has no window")
    return float(slew), float(window)


def crossing_of(t, v, level, rule, anchor, before=None):
    """The stage's crossing: the first after `anchor`, or the last before `before`."""
    both = waves.crossings(t, v, level, "both")
    if rule == "after":
        found = both[both > anchor]
        if found.size == 0:
            raise waves.MeasureError(f"no crossing after {anchor:.4g} s")
        return float(found[0])
    found = both[both < before]
    if found.size == 0:
        raise waves.MeasureError(f"no crossing before {before:.4g} s")
    return float(found[-1])


def largest(values):
    """Name and value of the largest entry of a dict (the leading noise contributor)."""
    if not values:
        raise waves.MeasureError("nothing to pick from")
    items = [(k, float(v)) for k, v in values.items()]
    if not all(np.isfinite(v) for _, v in items):
        raise waves.MeasureError("a value that is not finite")
    return max(items, key=lambda kv: kv[1])


def printed(out, names):
    """Values that a deck printed as `name = number`, every one of `names` required."""
    found = {m.group(1).lower(): float(m.group(2)) for m in
             re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M)}
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimError(f"{len(missing)} values not printed, {missing[0]} first")
    return {n: found[n.lower()] for n in names}


def read_noise(path):
    """An ngspice wrdata of onoise_spectrum (V/sqrt(Hz)) as (f, V^2/Hz)."""
    path = Path(path)
    data = load_columns(path)
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise SimError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not a noise spectrum")
    try:
        return noise_grid(data[:, 0], data[:, 1] ** 2)
    except waves.MeasureError as exc:
        raise SimError(f"{path}: {exc}") from exc


# ---------------------------------------------------------------- cells

def cell_body(netlist_text, cell):
    """Elements of .subckt CELL, continuation lines joined: (kind, name, nodes, line)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise SimError(f"cell missing from the netlist: {cell}")
    lines = m.group(0).replace("\n+", " ").splitlines()[1:-1]
    out = []
    for ln in lines:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        head = f[0][0].upper()
        if head == "X":
            model = next((w for w in f[1:] if w.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                raise SimError(f"{cell}: element of no kit device: {ln[:60]}")
            nodes = [w.lower() for w in f[1:f.index(model)]]
            kind = "fet" if "fet" in model.lower() else ("res" if "res" in model.lower() else "cap")
            out.append((kind, f[0], nodes, ln))
        elif head == "C":
            out.append(("c", f[0], [w.lower() for w in f[1:3]], ln))
        elif head in "RLVIEGHFBD":
            out.append(("other", f[0], [], ln))
    return out


def stage_devices(elements, net):
    """The gate that drives `net`: every transistor channel-connected to it between the rails, a
    resistor or capacitor on those nodes, and the capacitors among them. Returns (lines, internal
    nodes, held nodes); held nodes are the stage's inputs, set from the transient."""
    inside = {net}
    fets = [e for e in elements if e[0] == "fet"]
    grown = True
    while grown:
        grown = False
        for _, _, (d, g, s, b), _ in fets:
            for a, c in ((d, s), (s, d)):
                if a in inside and c not in inside and c not in RAILS:
                    inside.add(c)
                    grown = True
    chosen, held = [], set()
    for kind, name, nodes, line in elements:
        if kind == "fet":
            d, g, s, b = nodes
            if d in inside or s in inside:
                chosen.append(line)
                held |= {x for x in (g, b) if x not in inside and x not in RAILS}
        elif kind in ("res", "cap"):
            ends = nodes[:2]
            if any(x in inside for x in ends):
                chosen.append(line)
                held |= {x for x in nodes if x not in inside and x not in RAILS}
    if not chosen:
        raise SimError(f"no transistor drives {net}")
    known = inside | held | set(RAILS)
    for kind, name, nodes, line in elements:
        if kind == "c" and all(x in known for x in nodes) and any(x in inside for x in nodes):
            chosen.append(line)
    return chosen, inside - {net}, sorted(held)


def pair_devices(elements, net, partner):
    """A CML stage: the gate that drives `net` must also drive `partner`, its other output. Returns
    (lines, internal nodes without the partner, held nodes)."""
    lines, inside, held = stage_devices(elements, net)
    if partner not in inside:
        raise SimError(f"{partner} is not driven by the stage at {net}")
    return lines, inside - {partner}, held


def stage_output(waves_by_probe, stage, vdd):
    """The waveform whose crossing times a stage, and its level: a gate's output at vdd/2, a CML
    stage's outputs as p minus n at 0."""
    nets = [stage["net"], stage["partner"]] if stage["kind"] == "cml" else [stage["net"]]
    names = [probe_name(stage["cell"], n) for n in nets]
    missing = [n for n in names if n not in waves_by_probe]
    if missing:
        raise waves.MeasureError(f"no waveform of {missing[0]}")
    if stage["kind"] == "cml":
        return waves_by_probe[names[0]] - waves_by_probe[names[1]], 0.0
    return waves_by_probe[names[0]], vdd / 2


def node_devices(elements, node, driven):
    """An AC-coupled input's bias network: the resistor and capacitors on the node, their far ends
    held. The gate it drives is held too, so the gate's own noise is counted once, in its stage."""
    lines, held = [], set()
    for kind, name, nodes, line in elements:
        if kind in ("res", "cap", "c") and node in nodes[:2]:
            lines.append(line)
            held |= {x for x in nodes if x != node and x not in RAILS}
    if not any(e[0] == "res" and node in e[2][:2] for e in elements):
        raise SimError(f"{node} has no bias resistor")
    if driven not in held:
        raise SimError(f"{node}'s resistor does not reach {driven}")
    return lines, {node}, sorted(held)


def probe_name(cell, net):
    port = PORT_NETS[cell].get(net)
    return port if port is not None else f"{INSTANCE[cell]}.{net}"


# ---------------------------------------------------------------- decks

def clock_op_deck(env, name):
    """The prescaler held in reset into the retime's clock inputs: their operating point alone."""
    import blocks

    vdd = env.vdd
    wires = blocks.wire_values(["pp", "pn", "pulse", "mc"])
    shown = [f"v({INSTANCE['retime']}.{n})" for n in CLOCK_INPUTS] + ["v(pp)", "v(pn)"]
    return f"""{blocks.header(env, "edge noise: the retime's clock inputs at reset")}
{blocks.bias_lines(env, {"ib_pre"})}
Vsp sp 0 {vdd - 0.4:.4f}
Vsn sn 0 {vdd - 0.4:.4f}
Rsp sp inp {OSC_RS}
Rsn sn inn {OSC_RS}
Vrst rst 0 {vdd}
Vrstb rstb 0 0
Vref ref 0 0
Xpre vdd 0 inp inn mc rst ib_pre pp pn prescaler
Xcnt vdd 0 pp pn rstb mc pulse counters
Xrt vdd 0 pulse pp pn ref div divb div_out lkw retime
{chr(10).join(f"Cw_{n} {n} 0 {v}" for n, v in wires.items())}
.control
op
{chr(10).join(f"let op_{k} = {v}" for k, v in enumerate(shown))}
{chr(10).join(f"print op_{k}" for k in range(len(shown)))}
.endc
.end
"""


def transient_deck(env, name, probes, start):
    """The divided and reference edges into the PFD; `start` holds the clock inputs' charge at
    t = 0 ({node: volts})."""
    import blocks

    vdd = env.vdd
    bits = [(blocks.TRIM_NOM >> i) & 1 for i in range(4)]
    wires = blocks.wire_values(["ref", "div", "divb", "pp", "pn", "pulse", "mc", "dns"])
    saved = " ".join(f"v({p})" for p in probes)
    analysis = "\n".join([".ic " + " ".join(f"v({INSTANCE['retime']}.{n})={v:.6f}" for n, v in start.items()),
                          f".tran {T_STEP:.3e} {T_STOP:.4e} 0 {T_MAX:.3e}", f".save {saved}",
                          ".control", "run", f"wrdata {name}.dat {saved}", ".endc"])
    title = "edge noise: the divided and reference edges into the PFD"
    return f"""{blocks.header(env, title, extra=["spice/pfd_pumps.spice"])}
{blocks.bench_driver()}
{blocks.hd_cell(blocks.HD_FLOP)}
{blocks.bias_lines(env, {"ib_pp", "ib_pi", "ib_pre", "ib_pfd"})}
* the oscillator's outputs as the divider bench drives the prescaler
Vsp sp 0 sin({vdd - 0.4:.4f} {OSC_AMP} {F_OSC:.6e} 0 0 0)
Vsn sn 0 sin({vdd - 0.4:.4f} {OSC_AMP} {F_OSC:.6e} 0 0 180)
Rsp sp inp {OSC_RS}
Rsn sn inn {OSC_RS}
Vrst rst 0 pwl(0 {vdd} {RELEASE - EDGE / 2:.4e} {vdd} {RELEASE + EDGE / 2:.4e} 0)
Vrstb rstb 0 pwl(0 0 {RELEASE - EDGE / 2:.4e} 0 {RELEASE + EDGE / 2:.4e} {vdd})
Xpre vdd 0 inp inn mc rst ib_pre pp pn prescaler
Xcnt vdd 0 pp pn rstb mc pulse counters
Xrt vdd 0 pulse pp pn ref div divb div_out lkw retime
* ref from a bench source through one kit inverter (the source is inverted)
Vs_ref s_ref 0 pwl(0 {vdd} {REF_AT - EDGE / 2:.4e} {vdd} {REF_AT + EDGE / 2:.4e} 0)
Xd_ref s_ref ref vdd 0 bdrv
Vclr clr 0 pwl(0 {vdd} {CLR_OFF - EDGE / 2:.4e} {vdd} {CLR_OFF + EDGE / 2:.4e} 0)
{chr(10).join(f"Vt{i} t{i} 0 {vdd if b else 0}" for i, b in enumerate(bits))}
Xfp vdd vdd vdd 0 ref div divb clr dns ib_pp ib_pi ib_pfd t0 t1 t2 t3 vdd vp vi pfd_pumps
Vvp vp vcm 0
Vvi vi vpre 0
{chr(10).join(f"Cw_{n} {n} 0 {v}" for n, v in wires.items())}
* the logic's flops on div_out, lkw and dns
{blocks.logic_clock("div_out", "gray_div")}
{blocks.logic_input("lkw", "ref", "sync_lkw")}
{blocks.logic_input("dns", "div_out", "watch_dn")}
.options method=trap
{analysis}
.end
"""


def stage_subckt(k, p):
    return [f".subckt stage{k} {' '.join(['vdd', 'vss'] + p['held'] + p['free'])}"] + p["lines"] + [".ends"]


def noise_deck(env, name, parts):
    """Every stage as its own subcircuit, inputs held at the crossing, in one deck; one .noise each.
    A gate's output is held at its crossing voltage and its noise current read through a CCVS; a CML
    stage's two outputs likewise, its noise the difference of the two currents; a node's voltage is
    read directly."""
    vdd = env.vdd
    body = [f"* {name}: stage noise at each crossing, corner {env.corner}", env.includes(),
            f".temp {env.temp}", f"Vdd vdd 0 {vdd}"]
    control, currents = [], ["op"]
    for k, p in enumerate(parts):
        body += stage_subckt(k, p)
        nets = ["vdd", "0"] + [f"h{k}_{x}" for x in p["held"]] + [f"f{k}_{x}" for x in p["free"]]
        body.append(f"Xst{k} {' '.join(nets)} stage{k}")
        for x in p["held"]:
            # the first held input carries the .noise analysis' nominal ac input
            ac = " ac 1" if x == p["held"][0] else ""
            body.append(f"Vh{k}_{x} h{k}_{x} 0 dc {p['volts'][x]:.6f}{ac}")
        ref_source = f"vh{k}_{p['held'][0]}"
        if p["kind"] == "gate":
            out = p["free"][0]
            body += [f"Vo{k} f{k}_{out} 0 dc {p['volts'][out]:.6f}", f"Hs{k} s{k} 0 Vo{k} 1"]
            currents += [f"let ihold{k} = vo{k}#branch", f"print ihold{k}"]
            probe = f"v(s{k})"
        elif p["kind"] == "cml":
            if len(p["free"]) < 2:
                raise SimError(f"CML stage {k} has no second output")
            out, partner = p["free"][:2]
            body += [f"Vo{k} f{k}_{out} 0 dc {p['volts'][out]:.6f}", f"Hs{k} s{k} 0 Vo{k} 1",
                     f"Vn{k} f{k}_{partner} 0 dc {p['volts'][partner]:.6f}", f"Hn{k} n{k} 0 Vn{k} 1"]
            currents += [f"let ihold{k} = vo{k}#branch - vn{k}#branch", f"print ihold{k}"]
            probe = f"v(s{k},n{k})"
        else:
            probe = f"v(f{k}_{p['node']})"
        # each noise run leaves its totals' plot current; its spectrum is the plot before
        control += [f"noise {probe} {ref_source} dec 5 {NOISE_FROM:.3e} {NOISE_TO:.3e}",
                    "setplot previous", f"wrdata {name}_{k}.dat onoise_spectrum"]
    # each node's gain into the gate it drives: the gate's output current per volt on the node
    gains = ["ac lin 1 1e3 1e3"]
    for k, p in enumerate(parts):
        if p["kind"] == "node":
            j = p["gate"]
            if parts[j]["held"][0] != p["node"]:
                raise SimError(f"{p['node']} is not the ac input of the gate at {parts[j]['net']}")
            gains += [f"let gm{k} = mag(vo{j}#branch)", f"print gm{k}"]
    # each gate's own output conductance along its edge: all held sources set to one traced bias
    # at a time, 1 V ac on the outputs alone (a CML stage's 1 V differential, half a side)
    trace = [f"alter {src} acmag=0" for src in sources_with_ac(parts)]
    for k, p in enumerate(parts):
        if p["kind"] == "gate":
            trace.append(f"alter vo{k} acmag=1")
        elif p["kind"] == "cml":
            trace += [f"alter vo{k} acmag=0.5", f"alter vn{k} acmag=0.5", f"alter vn{k} acphase=180"]
    for j in range(TRACE):
        for k, p in enumerate(parts):
            if p["kind"] == "node":
                continue
            trace += [f"alter vh{k}_{x} dc={p['trace'][x][j]:.6f}" for x in p["held"]]
            trace.append(f"alter vo{k} dc={p['trace'][p['free'][0]][j]:.6f}")
            if p["kind"] == "cml":
                trace.append(f"alter vn{k} dc={p['trace'][p['free'][1]][j]:.6f}")
        trace.append("ac lin 1 1e3 1e3")
        # the source's current flows into its + node, so the gate draws minus that
        for k, p in enumerate(parts):
            if p["kind"] == "gate":
                trace += [f"let g{k}_{j} = -real(vo{k}#branch)", f"print g{k}_{j}"]
            elif p["kind"] == "cml":
                trace += [f"let g{k}_{j} = -real(vo{k}#branch - vn{k}#branch)", f"print g{k}_{j}"]
    return "\n".join(body + [".control"] + currents + gains + control + trace + [".endc", ".end"]) + "\n"


def sources_with_ac(parts):
    return [f"vh{k}_{p['held'][0]}" for k, p in enumerate(parts)]


# ---------------------------------------------------------------- the estimate

def plan(env):
    """Each stage's devices and the nets the transient must save."""
    text = env.netlist.read_text()
    elements = {c: cell_body(text, c) for c in INSTANCE}
    stages = []
    for group, rows in STAGES.items():
        for cell, net, rule in rows:
            partner = PAIRS.get((cell, net))
            if partner is None:
                lines, inside, held = stage_devices(elements[cell], net)
                stages.append(dict(kind="gate", group=group, cell=cell, net=net, rule=rule,
                                   lines=lines, held=held, free=[net] + sorted(inside)))
            else:
                lines, inside, held = pair_devices(elements[cell], net, partner)
                stages.append(dict(kind="cml", group=group, cell=cell, net=net, partner=partner,
                                   rule=rule, lines=lines, held=held,
                                   free=[net, partner] + sorted(inside)))
    for group, rows in NODES.items():
        for cell, node, driven in rows:
            lines, inside, held = node_devices(elements[cell], node, driven)
            gate = next(k for k, s in enumerate(stages) if s["kind"] == "gate" and s["cell"] == cell
                        and s["net"] == driven)
            stages.append(dict(kind="node", group=group, cell=cell, net=node, driven=driven, gate=gate,
                               lines=lines, held=held, free=[node] + sorted(inside - {node}), node=node))
    return stages


def side_of(stage):
    """Which input edge a stage belongs to: the PFD's up side to ref, its dn side and the retime to div."""
    group = stage["group"]
    if PATH[group]:
        return PATH[group]
    return PFD_SIDE[stage["net"][1]] if stage["net"][:2] in ("bu", "bd") else (
        "ref" if stage["net"] in ("ui", "uib", "up", "upb") else "div")


def crossings_in(waves_by_probe, stages, vdd):
    """Each stage's crossing time from the transient."""
    t = waves_by_probe["time"]
    mid = vdd / 2
    ref_at = waves.crossings(t, waves_by_probe["ref"], mid, "rise", after=CLR_OFF)
    if ref_at.size == 0:
        raise waves.MeasureError("ref never rose at the PFD's pin")
    s_rise = waves.crossings(t, waves_by_probe[probe_name("retime", "s")], mid, "rise", after=CLR_OFF)
    if s_rise.size == 0:
        raise waves.MeasureError("no divided edge: the retime's s never rose")
    anchor = {"ref": float(ref_at[0]), "div": float(s_rise[0])}
    at = {}
    gates = {(s["cell"], s["net"]): s for s in stages if s["kind"] in ("gate", "cml")}

    def find(key):
        if key in at:
            return at[key]
        if key not in gates:
            raise waves.MeasureError(f"no stage at {key[0]}.{key[1]} to time a crossing from")
        s = gates[key]
        rule = s["rule"]
        out, level = stage_output(waves_by_probe, s, vdd)
        if rule == "anchor":
            at[key] = anchor["div"]
        elif rule == "after":
            at[key] = crossing_of(t, out, level, "after", anchor[side_of(s)])
        else:
            target = rule.split()[1]
            later = find(tuple(target.split(".")) if "." in target else (s["cell"], target))
            at[key] = crossing_of(t, out, level, "before", None, before=later)
        return at[key]

    for key in gates:
        find(key)
    return at, anchor


def edge_noise(env, folder, f_hz):
    """Time noise of the reference, PFD, retime and prescaler edges, referred to the PFD's input.

    Returns dict(sources={group: S_t (s^2/Hz) at f_hz}, figures={name: value}).
    """
    res = estimate(env, folder, f_hz)
    return dict(sources=res["sources"], figures=res["figures"])


def estimate(env, folder, f_hz):
    """edge_noise's result with each stage's crossing, bias and share (stages, lead)."""
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.ndim != 1 or f_hz.size < 2 or np.any(np.diff(f_hz) <= 0) or f_hz[-1] > F_REF / 2:
        raise SimError("offsets must rise, two or more, up to f_ref/2")
    require(env, ["pfd", "pump_p", "pump_i", "bias", "prescaler", "counters", "retime", "vco", "outbuf",
                  "vimon"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stages = plan(env)

    # ---- transient: every stage's crossing, slew and inputs
    probes = {"ref"}
    for s in stages:
        for n in s["held"] + s["free"]:
            probes.add(probe_name(s["cell"], n))
        if s["kind"] == "node":
            probes.add(probe_name(s["cell"], s["driven"]))
    probes.discard("vdd")
    probes.discard("0")
    probes = sorted(probes)
    # The clock inputs are AC-coupled and settle over about 8 ns once the prescaler runs, from the
    # one-sided reset levels of pp and pn to their mean. Each coupling capacitor starts with the
    # charge it holds in steady running instead: its input moved by half the outputs' difference.
    name = "edge_op"
    held = printed(run(clock_op_deck(env, name), name, folder), [f"op_{k}" for k in range(4)])
    split = (held["op_2"] - held["op_3"]) / 2
    start = {CLOCK_INPUTS[0]: held["op_0"] + split, CLOCK_INPUTS[1]: held["op_1"] - split}
    name = "edge_tran"
    run(transient_deck(env, name, probes, start), name, folder)
    from cusp.spice import read_wrdata
    w = read_wrdata(folder / f"{name}.dat", probes)
    w["vdd"] = np.full_like(w["time"], env.vdd)
    w["0"] = np.zeros_like(w["time"])
    t, mid = w["time"], env.vdd / 2
    try:
        at, anchor = crossings_in(w, stages, env.vdd)
        for s in stages:
            if s["kind"] in ("gate", "cml"):
                s["t"] = at[(s["cell"], s["net"])]
                out, level = stage_output(w, s, env.vdd)
                s["slew"], s["window"] = edge_shape(t, out, s["t"], level)
                # bias points crowd towards the crossing, where the hold changes fastest
                s["times"] = s["t"] - LEAD * np.linspace(1, 0, TRACE) ** 2
                outputs = s["free"][:2] if s["kind"] == "cml" else s["free"][:1]
                s["trace"] = {n: np.interp(s["times"], t, w[probe_name(s["cell"], n)])
                              for n in s["held"] + outputs}
            else:
                s["t"] = at[(s["cell"], s["driven"])]
                node = w[probe_name(s["cell"], s["net"])]
                k = np.searchsorted(t, s["t"])
                s["slew"] = float((node[k] - node[k - 1]) / (t[k] - t[k - 1]))
            s["volts"] = {n: float(np.interp(s["t"], t, w[probe_name(s["cell"], n)]))
                          for n in s["held"] + s["free"]}
            if s["kind"] == "gate":
                s["volts"][s["net"]] = mid
            elif s["kind"] == "cml":
                s["volts"][s["net"]] = s["volts"][s["partner"]] = (
                    s["volts"][s["net"]] + s["volts"][s["partner"]]) / 2
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc

    # ---- .noise at each crossing's bias
    name = "edge_noise"
    out = run(noise_deck(env, name, stages), name, folder)
    driven = [k for k, s in enumerate(stages) if s["kind"] in ("gate", "cml")]
    wanted = [f"ihold{k}" for k in driven]
    wanted += [f"g{k}_{j}" for k in driven for j in range(TRACE)]
    wanted += [f"gm{k}" for k, s in enumerate(stages) if s["kind"] == "node"]
    values = printed(out, wanted)
    per_stage = {}
    sources = {g: np.zeros_like(f_hz) for g in STAGES}
    white = {g: 0.0 for g in STAGES}
    for k, s in enumerate(stages):
        f, spectrum = read_noise(folder / f"{name}_{k}.dat")
        try:
            if s["kind"] in ("gate", "cml"):
                s["current"] = abs(values[f"ihold{k}"])
                s["load"] = s["current"] / abs(s["slew"])
                s["g"] = np.array([values[f"g{k}_{j}"] for j in range(TRACE)])
                s["kernel"] = hold_kernel(s["times"], s["g"], s["load"])
                if s["kernel"][0] > HELD:
                    raise waves.MeasureError(f"node still holds {s['kernel'][0]:.2f} of its charge "
                                             f"{LEAD * 1e12:.0f} ps before the crossing")
                x, s_y, rest = crossing_psd(f, spectrum, s["current"], s["times"], s["kernel"])
                # thermal part alone (the spectrum's floor, flicker gone): node voltage at the
                # crossing over the kernel's noise bandwidth, against the slew
                plain, square = kernel_spread(s["times"], s["kernel"])
                s["span"] = square
                s["white"] = edge_sigma(spectrum.min() * (plain / s["load"]) ** 2, square / (2 * plain ** 2),
                                        s["slew"])
                white[s["group"]] += WEIGHT * s["white"] ** 2
            else:
                # the node's slow noise moves the gate's drive by gm v, held as the gate's own charge
                gate = stages[s["gate"]]
                s["gm"] = values[f"gm{k}"]
                s["current"], s["load"], s["span"] = gate["current"], gate["load"], gate["span"]
                x, s_y, rest = crossing_psd(f, spectrum * s["gm"] ** 2, s["current"], gate["times"],
                                            gate["kernel"])
            s_t = sampled_psd(f_hz, x, s_y) + 2.0 / F_REF * rest
        except waves.MeasureError as exc:
            raise SimError(f"{s['cell']} {s['net']}: {exc}") from exc
        sources[s["group"]] += WEIGHT * s_t
        per_stage[f"{s['cell']}.{s['net']}"] = rms_over(f_hz, s_t)
        s["rms"] = per_stage[f"{s['cell']}.{s['net']}"]

    figures = {}
    for g, s_t in sources.items():
        figures[f"edge_{g}_fs"] = rms_over(f_hz, s_t) * 1e15
    total = sum(sources.values())
    figures["edge_total_fs"] = rms_over(f_hz, total) * 1e15
    inside = f_hz <= BAND
    if np.count_nonzero(inside) >= 2:
        figures["edge_total_2mhz_fs"] = rms_over(f_hz[inside], total[inside]) * 1e15
    for g, variance in white.items():
        figures[f"edge_{g}_thermal_fs"] = np.sqrt(variance) * 1e15
    for s in stages:
        if s["kind"] != "node" and s["net"] in ("rp", "up", "s", "div", "dp", "dn", "outp"):
            figures[f"slew_{s['cell']}_{s['net']}_v_per_ns"] = abs(s["slew"]) * 1e-9
    lead, value = largest(per_stage)
    figures["edge_lead_fs"] = value * 1e15
    return dict(sources=sources, figures=figures, stages=stages, lead=lead)


def offsets():
    """The jitter row's offsets: 10 kHz to 50 MHz, 20 points a decade."""
    return np.geomspace(1e4, 5e7, int(20 * np.log10(5e7 / 1e4)) + 1)


def main():
    wall = time.time()
    env = Env()
    res = estimate(env, env.dir, offsets())
    for s in res["stages"]:
        extra = (f"I {s['current'] * 1e6:7.1f} uA  C {s['load'] * 1e15:5.1f} fF  "
                 f"held {s['span'] * 1e12:5.1f} ps")
        if s["kind"] != "node":
            extra += f"  edge {s['window'] * 1e12:5.1f} ps"
        if s["kind"] == "node":
            extra += f"  gm into {s['driven']} {s['gm'] * 1e6:.1f} uS"
        else:
            extra += (f"  g {s['g'][0] * 1e3:6.3f} to {s['g'][-1] * 1e3:6.3f} mS  "
                      f"thermal {s['white'] * 1e15:5.1f} fs")
        print(f"# {s['group']:9s} {s['cell']:6s} {s['net']:6s} t {s['t'] * 1e9:7.4f} ns  "
              f"slew {s['slew'] * 1e-9:7.2f} V/ns  {extra}  {s['rms'] * 1e15:7.2f} fs", file=sys.stderr)
    print(f"# largest: {res['lead']}", file=sys.stderr)
    for k, v in res["figures"].items():
        figure(k, v)
    print(f"# edge noise {cpu_seconds():.1f} CPU s, {time.time() - wall:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except SimError as exc:
        print(f"edge noise failed: {exc}", file=sys.stderr)
        status = 1
    sys.exit(status)
