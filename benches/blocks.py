# ----------------------------------------------------------------------------
# blocks.py   Every block at the corner, the model's rows
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT / "benches", ROOT / "model"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from cusp import gain as lock_gain  # noqa: E402
from cusp import jitter  # noqa: E402
from cusp import measure as waves  # noqa: E402
from cusp.cells import require, window  # noqa: E402
from cusp.spice import Env, SimError, figure, load_columns, meas, read_wrdata, run  # noqa: E402
from cusp.spice import cpu_seconds  # noqa: E402
from cusp_model.params import monotonic  # noqa: E402

F_REF      = 100e6
N_DIV      = 24
F_TARGET   = 2.4e9
BW_TARGET  = 2.0e6     # Hz, loop bandwidth the trim aims at
TRIM_CODES = 16
TRIM_NOM   = 5         # pump_p code of the tables
VP_STEP    = 0.1       # V, K_P from vp = vcm -+ VP_STEP
GRID_EDGE  = 0.01      # V, grid ends beyond the flagged window
EDGE       = 40e-12    # s, bench logic edges
PARALLEL   = 2         # ngspice processes at once

HD_LIB = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HD_FLOP = "sky130_fd_sc_hd__dfrtp_1"


# ---------------------------------------------------------------- measurements (tests/test_blocks.py)

def admittance(freqs, z):
    f = np.asarray(freqs, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 3:
        raise waves.MeasureError("need three or more frequencies with one impedance each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(f <= 0) or np.any(z == 0):
        raise waves.MeasureError("impedance or frequency not finite, or zero")
    return 2 * np.pi * f, 1.0 / z


def port_basis(w, tau):
    """Columns of Y = G + jwC + C_x (jw)^2 tau / (1 + jw tau) for G, C and C_x."""
    s = 1j * w
    return np.stack([np.ones_like(s), s, s * s * tau / (1 + s * tau)], axis=1)


def port_solve(w, y, tau):
    """G, C, C_x at one lag tau, least squares relative to |Y|, and the rms misfit."""
    a = port_basis(w, tau) / np.abs(y)[:, None]
    b = y / np.abs(y)
    rows = np.vstack([a.real, a.imag])
    scale = np.linalg.norm(rows, axis=0)
    p = np.linalg.lstsq(rows / scale, np.concatenate([b.real, b.imag]), rcond=None)[0] / scale
    return p, float(np.sqrt(np.mean(np.abs(a @ p - b) ** 2)))


def fit_admittance(freqs, z, tolerance=0.05):
    """R_P's conductance and C_P from a port's impedance, with the branch that lags the port.

    Y = G + jwC + jw C_x * jw tau / (1 + jw tau). The branch is a capacitance C_x to nodes that
    follow the port through one lag tau (pump_p's vx and switch nodes behind the dummy follower,
    vcm behind its buffer); C_x < 0 is a series R-C to ground. The branch vanishes below its pole,
    so G and C are the port's values there. Least squares relative to |Y| at each frequency, the
    pole searched from a decade above the lowest frequency to a decade above the highest.
    """
    w, y = admittance(freqs, z)
    taus = 1 / np.logspace(np.log10(10 * w.min()), np.log10(10 * w.max()), 121)
    misfits = [port_solve(w, y, t)[1] for t in taus]

    # golden section on log tau between the best grid point's neighbours
    k = int(np.argmin(misfits))
    short, long = np.log(taus[min(k + 1, taus.size - 1)]), np.log(taus[max(k - 1, 0)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = long - ratio * (long - short), short + ratio * (long - short)
        if port_solve(w, y, np.exp(left))[1] < port_solve(w, y, np.exp(right))[1]:
            long = right
        else:
            short = left
    tau = float(np.exp(0.5 * (short + long)))
    (g, c, c_x), misfit = port_solve(w, y, tau)

    if not c > 0:
        raise waves.MeasureError(f"fitted capacitance not positive: {c:.3g} F")
    # a conductance under the tolerance's share of |Y| is not resolved by a fit held to it
    bottom = int(np.argmin(w))
    if not g > tolerance * np.abs(y[bottom]):
        raise waves.MeasureError(f"no conductance at {w[bottom] / (2 * np.pi):.3g} Hz: G = {g:.3g} S")
    if misfit > tolerance:
        raise waves.MeasureError(f"Y = G + jwC with a lagging branch misses the response by "
                                 f"{misfit * 100:.1f} % rms")
    return dict(g=float(g), c=float(c), c_x=float(c_x), pole_hz=1 / (2 * np.pi * tau), misfit=misfit)


def fit_capacitance(freqs, z, tolerance=0.05):
    """C of a node to ground, from Im(Y) = w C; the loss (Re Y) is left out of the fit."""
    w, y = admittance(freqs, z)
    c = float(np.sum(y.imag / w) / w.size)
    misfit = float(np.sqrt(np.mean((y.imag - w * c) ** 2 / np.abs(y) ** 2)))
    if not c > 0:
        raise waves.MeasureError(f"fitted capacitance not positive: {c:.3g} F")
    if misfit > tolerance:
        raise waves.MeasureError(f"Y = jwC misses the response by {misfit * 100:.1f} % rms")
    return c


def farthest_from(values, target):
    """The value farthest from target (the worst of several bandwidths)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise waves.MeasureError("no finite values to pick from")
    return float(v[np.argmax(np.abs(v - target))])


def least(values):
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise waves.MeasureError("no finite values to pick from")
    return float(np.min(v))


def trim_gains(currents, nominal=TRIM_NOM):
    """Current at each code over the current at the nominal code; codes must raise the current."""
    i = np.asarray(currents, dtype=float)
    if i.shape != (TRIM_CODES,) or not np.all(np.isfinite(i)) or np.any(i <= 0):
        raise waves.MeasureError(f"need {TRIM_CODES} positive currents, one a code")
    if np.any(np.diff(i) <= 0):
        raise waves.MeasureError("pump_p current does not rise with the trim code")
    return i / i[nominal]


def pfd_timing(t, up, dn, level, ref_edges, div_edges, window_s):
    """Reset and skew of the PFD's outputs, per pair of ref and div edges.

    reset: how long each output stays on after the later input edge, beyond its own delay from its
    input (the mean of up and dn); skew: dn's delay from div minus up's delay from ref (signed,
    positive = dn late). Each pulse must start and end within window_s of its input edge.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or ref.shape != div.shape:
        raise waves.MeasureError("need pairs of ref and div edges")
    resets, skews = [], []
    for r, d in zip(ref, div):
        later = max(r, d)
        times = {}
        for name, wave, edge in (("up", up, r), ("dn", dn, d)):
            rise = waves.crossings(t, wave, level, "rise", after=edge)
            if rise.size == 0 or rise[0] > edge + window_s:
                raise waves.MeasureError(f"no {name} pulse within {window_s:.3g} s of the edge at {edge:.4g} s")
            fall = waves.crossings(t, wave, level, "fall", after=rise[0])
            if fall.size == 0 or fall[0] > edge + window_s:
                raise waves.MeasureError(f"{name} pulse after {edge:.4g} s does not end within {window_s:.3g} s")
            times[name] = (rise[0] - edge, fall[0] - later)
        resets += [times["up"][1] - times["up"][0], times["dn"][1] - times["dn"][0]]
        skews.append(times["dn"][0] - times["up"][0])
    return float(np.mean(resets)), float(np.mean(skews))


def trip_points(t, vi, flag, level):
    """vi where flag rises and where it falls (first of each), linearly interpolated in time."""
    rises = waves.crossings(t, flag, level, "rise")
    falls = waves.crossings(t, flag, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise waves.MeasureError("flag never rose and fell")
    return float(np.interp(rises[0], t, vi)), float(np.interp(falls[0], t, vi))


def latest_before(starts, ends):
    """For each end, the time since the latest start edge before it."""
    s = np.asarray(starts, dtype=float)
    e = np.asarray(ends, dtype=float)
    if s.size == 0 or e.size == 0:
        raise waves.MeasureError("no edges to measure a delay between")
    k = np.searchsorted(s, e, side="left") - 1
    if np.any(k < 0):
        raise waves.MeasureError("an edge comes before every edge that could cause it")
    return e - s[k]


def divider_timing(osc_rises, pre_rises, div_rises, div_falls):
    """Oscillator edge to div_out's rising edge through the prescaler, and div_out's width.

    Each stage's delay is taken from its latest clock edge (the prescaler's output from the
    oscillator's rising crossing, div_out from the prescaler's rising output), so it holds while
    each stage is faster than its own clock period.
    """
    d = np.asarray(div_rises, dtype=float)
    if d.size < 1:
        raise waves.MeasureError("no divided edge")
    to_pre = latest_before(pre_rises, d)
    pre_at = d - to_pre
    delay = latest_before(osc_rises, pre_at) + to_pre
    falls = np.asarray(div_falls, dtype=float)
    k = np.searchsorted(falls, d, side="right")
    ended = k < falls.size
    if not np.any(ended):
        raise waves.MeasureError("no div_out pulse ends")
    width = falls[k[ended]] - d[ended]
    return float(np.mean(delay)), float(np.mean(width)), float(np.ptp(delay))


def lkw_window(sample_delay, win_start, win_end):
    """Phase errors t(div) - t(ref) for which lkw reads 1: the retime flop samples its window pulse
    (high from win_start to win_end after the divided edge) sample_delay after ref."""
    if not win_end > win_start:
        raise waves.MeasureError("window pulse does not end after it starts")
    return sample_delay - win_end, sample_delay - win_start


def trim_table_from_rtl(text):
    """The RTL's trim reset table, band 0 first, from registers.sv."""
    m = re.search(r"TRIM_RESET\s*=\s*\{([^}]*)\}", text)
    if not m:
        raise SimError("no TRIM_RESET table in the RTL")
    codes = [int(x) for x in re.findall(r"4'd(\d+)", m.group(1))]
    if len(codes) != 8 or any(c >= TRIM_CODES for c in codes):
        raise SimError(f"TRIM_RESET holds {codes}, not eight 4-bit codes")
    return codes[::-1]


def trim_for_bandwidth(bandwidth_of_code, target=BW_TARGET):
    """The code whose unity-gain frequency lies nearest target."""
    bw = np.array([bandwidth_of_code(c) for c in range(TRIM_CODES)], dtype=float)
    if not np.all(np.isfinite(bw)):
        raise waves.MeasureError("a trim code gave no bandwidth")
    return int(np.argmin(np.abs(bw - target))), bw


# ---------------------------------------------------------------- deck parts

def wire_values(nets):
    """The estimated wire loads of cusp_pll on these nets (net -> value, as written there)."""
    text = (ROOT / "spice" / "cusp_pll.spice").read_text()
    found = {m.group(1).lower(): m.group(2)
             for m in re.finditer(r"^Cw_\S+\s+(\S+)\s+vss\s+(\S+)", text, re.M | re.I)}
    missing = [n for n in nets if n not in found]
    if missing:
        raise SimError(f"cusp_pll has no wire load on {', '.join(missing)}")
    return {n: found[n] for n in nets}


def wire_loads(nets):
    """The estimated wire loads of cusp_pll on these nets, as written there."""
    return "\n".join(f"Cw_{n} {n} 0 {v}" for n, v in wire_values(nets).items())


def input_diode(env, cell, node, name):
    """The receiving cell's own ib diode on an unused bias output, copied from its netlist (an nfet
    to vss, or the PFD's pfet to vdd)."""
    text = env.netlist.read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SimError(f"cell missing from {env.netlist}: {cell}")
    m = re.search(r"^(X\S+)\s+ib\s+ib\s+(vss\s+vss|vdd\s+vdd)\s+(\S+)(.*(?:\n\+.*)*)", body.group(0), re.M | re.I)
    if not m:
        raise SimError(f"{cell}: no diode-connected ib device to load a bias output with")
    rail = "0 0" if m.group(2).lower().startswith("vss") else "vdd vdd"
    return f"X{name} {node} {node} {rail} {m.group(3)}{m.group(4)}"


# bias cell's current outputs and the block each feeds
BIAS_OWNERS = {"ib_pp": "pump_p", "ib_pi": "pump_i", "ib_vco": "vco", "ib_pre": "prescaler",
               "ib_ob": "outbuf", "ib_mon": "vimon", "ib_pfd": "pfd"}


def bias_lines(env, used):
    """The bias cell on the supply, pdn = 0; every current output it has but the bench does not
    use ends in the ib diode of its own block."""
    lines = ["Xbias vdd 0 0 ib_pp ib_pi ib_vco ib_pre ib_ob ib_mon vcm vsb vpre ib_pfd bias"]
    for node, cell in BIAS_OWNERS.items():
        if node not in used:
            lines.append(input_diode(env, cell, node, f"load_{node}"))
    return "\n".join(lines)


def hd_cell(name):
    """A sky130_fd_sc_hd cell's subcircuit, for the logic's input on an analog output."""
    if not os.environ.get("PDK_ROOT"):
        raise SimError("PDK_ROOT is not set: no standard cell netlist")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / HD_LIB
    if not lib.is_file():
        raise SimError(f"missing standard cell netlist {lib}")
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", lib.read_text(), re.M | re.S | re.I)
    if not m:
        raise SimError(f"{name} not in {lib}")
    return m.group(0)


def logic_input(node, clock, name):
    """The logic's synchroniser flop with its D on node (clocked by `clock`)."""
    return f"X{name} {clock} {node} vdd 0 0 vdd vdd {name}_q {HD_FLOP}"


def logic_clock(node, name):
    """The logic's counter flop with its clock on node."""
    return f"X{name} {node} 0 vdd 0 0 vdd vdd {name}_q {HD_FLOP}"


def bench_driver():
    return """.subckt bdrv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
.ends"""


def header(env, title, extra=()):
    return f"* {title}, corner {env.corner}\n{env.includes(extra=extra)}\n.temp {env.temp}\nVdd vdd 0 {env.vdd}"


# ---------------------------------------------------------------- vimon trip points

def vimon_deck(env, name, span):
    vdd = env.vdd
    lo, hi = span
    mid = 0.5 * vdd
    ramp = 0.5e-3 / 1e-9   # V/s: 0.5 mV/ns against comparator delays of a few ns
    t1 = (mid - lo) / ramp
    t2 = t1 + (hi - lo) / ramp
    t3 = t2 + (hi - mid) / ramp
    return f"""{header(env, "vimon trip points")}
{hd_cell(HD_FLOP)}
{bias_lines(env, {"ib_mon"})}
Vvi vi 0 pwl(0 {mid} 100n {mid} {100e-9 + t1:.6e} {lo} {100e-9 + t2:.6e} {hi} {100e-9 + t3:.6e} {mid})
Xmon vdd 0 vi ib_mon vi_lo vi_hi vimon
{wire_loads(["vi_lo", "vi_hi"])}
{logic_input("vi_lo", "0", "sync_lo")}
{logic_input("vi_hi", "0", "sync_hi")}
.options method=gear
.tran 1n {100e-9 + t3:.6e} 0 1n
.control
run
wrdata {name}.dat v(vi) v(vi_lo) v(vi_hi)
.endc
.end
"""


def measure_vimon(env, folder):
    lo, hi = window(env.vdd)
    span = (lo - 0.15, hi + 0.15)
    run(vimon_deck(env, "blocks_vimon", span), "blocks_vimon", folder)
    w = read_wrdata(folder / "blocks_vimon.dat", ["vi", "lo", "hi"])
    try:
        lo_set, lo_clear = trip_points(w["time"], w["vi"], w["lo"], env.vdd / 2)
        hi_set, hi_clear = trip_points(w["time"], w["vi"], w["hi"], env.vdd / 2)
    except waves.MeasureError as exc:
        raise SimError(f"vimon: {exc}") from exc
    if not lo_set < hi_set:
        raise SimError(f"vimon trips out of order: vi_lo at {lo_set:.3f} V, vi_hi at {hi_set:.3f} V")
    return dict(lo=lo_set, hi=hi_set, lo_clear=lo_clear, hi_clear=hi_clear)


# ---------------------------------------------------------------- pumps, DC

PUMP_STEP = 0.1    # V


def pump_state(vdd, up, dn):
    return "\n".join(f"alter v{n} dc={vdd if on else 0}" for n, on in
                     (("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn)))


def code_bit(vdd, b):
    # bit b of the swept code voltage, so that one DC sweep steps all sixteen trim codes
    c = "floor(v(code) + 0.5)"
    return f"Bt{b} t{b} 0 V = {vdd} * (floor({c} / {2 ** b}) - 2 * floor({c} / {2 ** (b + 1)}))"


def pump_dc_deck(env, name):
    vdd = env.vdd
    steps = int(np.ceil(vdd / PUMP_STEP - 1e-9))
    sweep = f"0 {vdd:.4f} {vdd / steps:.6f}"
    bits = "\n".join(code_bit(vdd, b) for b in range(4))
    return f"""{header(env, "pump currents")}
{bias_lines(env, {"ib_pp", "ib_pi"})}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vcode code 0 {TRIM_NOM}
{bits}
Xpp vdd 0 up upb dn dnb ib_pp t0 t1 t2 t3 vdd vp vbn vbnc vbp vbpc pump_p
Xpi vdd 0 up upb dn dnb ib_pi vdd vi vbn vbnc vbp vbpc pump_i
Vvp vp 0 {vdd / 2}
Vvi vi 0 {vdd / 2}
* At the default reltol the first op's gmin stepping overflows in the xhigh_po resistor's body
* source of the drawn pump_p at ff (an error, though ngspice recovers); at 1e-4 it converges
* directly, to within 0.04 % of the same currents.
.option reltol=1e-4
.control
* each output swept with the other held at its preset
op
let vcm0 = v(vcm)
let vpre0 = v(vpre)
print vcm0 vpre0
set vcm_held = $&vcm0
set vpre_held = $&vpre0
alter vvp dc = $vcm_held
alter vvi dc = $vpre_held
dc vvp {sweep}
wrdata {name}_pu.dat i(vvp)
dc vvi {sweep}
wrdata {name}_iu.dat i(vvi)
dc vcode 0 {TRIM_CODES - 1} 1
wrdata {name}_tu.dat i(vvp)
{pump_state(vdd, 0, 1)}
dc vvp {sweep}
wrdata {name}_pd.dat -i(vvp)
dc vvi {sweep}
wrdata {name}_id.dat -i(vvi)
dc vcode 0 {TRIM_CODES - 1} 1
wrdata {name}_td.dat -i(vvp)
.endc
.end
"""


def read_sweep(path):
    w = read_wrdata(path, ["i"])
    return w["time"], w["i"]


def measure_pumps(env, folder):
    name = "blocks_pump"
    out = run(pump_dc_deck(env, name), name, folder, hsa=False)
    tables = {}
    for pump, key in (("pump_p", "p"), ("pump_i", "i")):
        v, i_up = read_sweep(folder / f"{name}_{key}u.dat")
        v_dn, i_dn = read_sweep(folder / f"{name}_{key}d.dat")
        if v.size != v_dn.size or not np.allclose(v, v_dn) or v.size < 10:
            raise SimError(f"{pump}: up and down sweeps do not share their voltages")
        mid = np.argmin(np.abs(v - env.vdd / 2))
        if not (i_up[mid] > 0 and i_dn[mid] > 0):
            raise SimError(f"{pump}: up {i_up[mid]:.3g} A, down {i_dn[mid]:.3g} A at mid-supply")
        # junction leakage at the rails can give a current of pA the wrong sign; the model
        # takes none below 0, and anything larger is a failure
        if min(i_up.min(), i_dn.min()) < -1e-3 * min(i_up[mid], i_dn[mid]):
            raise SimError(f"{pump}: a current flows the wrong way ({min(i_up.min(), i_dn.min()):.3g} A)")
        tables[pump] = dict(v=v.tolist(), i_up_a=np.clip(i_up, 0, None).tolist(),
                            i_dn_a=np.clip(i_dn, 0, None).tolist())
    codes, up = read_sweep(folder / f"{name}_tu.dat")
    codes_dn, dn = read_sweep(folder / f"{name}_td.dat")
    if not (np.allclose(codes, np.arange(TRIM_CODES)) and np.allclose(codes_dn, codes)):
        raise SimError("trim sweep does not hold the sixteen codes")
    try:
        gain = trim_gains(0.5 * (up + dn))
    except waves.MeasureError as exc:
        raise SimError(f"pump_p trim: {exc}") from exc
    tables["pump_p"]["trim_gain"] = gain.tolist()
    return tables, meas(out, "vcm0"), meas(out, "vpre0")


# ---------------------------------------------------------------- PFD into the pumps

PFD_EDGES  = (2e-9, 12e-9, 22e-9)   # ref and div rise together; the first edge is not timed
PFD_WINDOW = 1 / F_REF - 2 * EDGE    # s, each pulse must start and end before the next edge
PFD_AFTER  = PFD_WINDOW              # the last edge gets the same window
PFD_STEP   = "5p"
PFD_PINS   = 1e-12                   # s, largest gap of ref and div edges at the pins (20, 50, 80 %)


def pfd_latency(t, up, dn, ref_edges, div_edges, window_s):
    """Mean delay from each input edge to the start of its own pulse (up from ref, dn from div), where
    each differential output (true minus complement) crosses zero."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or ref.shape != div.shape:
        raise waves.MeasureError("need pairs of ref and div edges")
    delays = []
    for name, wave, edges in (("up", up, ref), ("dn", dn, div)):
        for edge in edges:
            rise = waves.crossings(t, wave, 0.0, "rise", after=edge)
            if rise.size == 0 or rise[0] > edge + window_s:
                raise waves.MeasureError(f"no {name} pulse within {window_s:.3g} s of the edge at {edge:.4g} s")
            delays.append(rise[0] - edge)
    return float(np.mean(delays))


def pin_mismatch(t, ref, div, vdd):
    """div's rising edges minus ref's at 20, 50 and 80 % of vdd, the difference of largest magnitude
    (signed, positive = div late). The PFD's skew is defined for edges that reach both pins alike."""
    worst = []
    for fraction in (0.2, 0.5, 0.8):
        a = waves.crossings(t, ref, fraction * vdd, "rise")
        b = waves.crossings(t, div, fraction * vdd, "rise")
        if a.size == 0 or a.size != b.size:
            raise waves.MeasureError(f"{a.size} ref and {b.size} div edges at {fraction:.0%} of the supply")
        worst.append(float((b - a)[np.argmax(np.abs(b - a))]))
    return max(worst, key=abs)


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop (ngspice's source current is
    negative when the source delivers)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(current, dtype=float)
    if t.shape != i.shape or not start < stop or start < t[0] or stop > t[-1]:
        raise waves.MeasureError("power window outside the waveform, or empty")
    if not np.all(np.isfinite(i)):
        raise waves.MeasureError("supply current not finite")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(-vdd * np.trapezoid(ii, tt) / (stop - start))


def pfd_deck(env, name):
    vdd = env.vdd
    period = 1 / F_REF

    def source(node, invert):
        hi, lo = (vdd, 0) if invert else (0, vdd)
        return (f"Vs_{node} s_{node} 0 pulse({hi} {lo} {PFD_EDGES[0] - EDGE / 2:.4e} {EDGE} {EDGE} "
                f"{period / 2 - EDGE:.4e} {period:.4e})\nXd_{node} s_{node} {node} vdd 0 bdrv")

    # Every input carries ref's wire. With cusp_pll's lighter wire on div, div's edge reached its pin
    # 14 ps early and 20 ps steeper, which read as 7 to 9 ps of skew.
    wire = wire_values(["ref"])["ref"]
    return f"""{header(env, "PFD into the pumps", extra=["spice/pfd_pumps.spice"])}
{bench_driver()}
{bias_lines(env, {"ib_pp", "ib_pi", "ib_pfd"})}
* bench sources are inverted: each reaches its net through one kit inverter
{source("ref", True)}
{source("div", True)}
{source("divb", False)}
Vclr clr 0 0
Vpfd vpfd 0 {vdd}
Xfp vpfd vdd vdd 0 ref div divb clr dns ib_pp ib_pi ib_pfd vdd 0 vdd 0 vdd vp vi pfd_pumps
Vvp vp vcm 0
Vvi vi vpre 0
Cw_ref ref 0 {wire}
Cw_div div 0 {wire}
Cw_divb divb 0 {wire}
{wire_loads(["dns"])}
* the reference watch's flop on dns, clock held: its D is the load
{hd_cell(HD_FLOP)}
{logic_input("dns", "0", "watch_dn")}
.options method=trap
.tran {PFD_STEP} {PFD_EDGES[-1] + PFD_AFTER:.4e} 0 {PFD_STEP}
.control
run
wrdata {name}.dat v(ref) v(div) v(xfp.up) v(xfp.dn) v(xfp.upb) v(xfp.dnb) i(vpfd)
.endc
.end
"""


def measure_pfd(env, folder):
    name = "blocks_pfd"
    run(pfd_deck(env, name), name, folder)
    w = read_wrdata(folder / f"{name}.dat", ["ref", "div", "up", "dn", "upb", "dnb", "ipfd"])
    t, mid = w["time"], env.vdd / 2
    try:
        ref = waves.crossings(t, w["ref"], mid, "rise")
        div = waves.crossings(t, w["div"], mid, "rise")
        if ref.size != len(PFD_EDGES) or div.size != len(PFD_EDGES):
            raise waves.MeasureError(f"{ref.size} ref and {div.size} div edges for {len(PFD_EDGES)}")
        apart = pin_mismatch(t, w["ref"], w["div"], env.vdd)
        if abs(apart) > PFD_PINS:
            raise waves.MeasureError(f"ref and div edges {apart * 1e12:.2f} ps apart at the pins")
        # each pump steers its current where up and upb (dn and dnb) cross
        reset, skew = pfd_timing(t, w["up"] - w["upb"], w["dn"] - w["dnb"], 0.0, ref[1:], div[1:], PFD_WINDOW)
        reset_t, skew_t = pfd_timing(t, w["up"], w["dn"], mid, ref[1:], div[1:], PFD_WINDOW)
        reset_b, skew_b = pfd_timing(t, -w["upb"], -w["dnb"], -mid, ref[1:], div[1:], PFD_WINDOW)
        latency = pfd_latency(t, w["up"] - w["upb"], w["dn"] - w["dnb"], ref[1:], div[1:], PFD_WINDOW)
        # one whole period, from just before the second edge to just before the third
        power = supply_power(t, w["ipfd"], env.vdd, PFD_EDGES[1] - 0.5e-9, PFD_EDGES[2] - 0.5e-9)
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    return dict(reset_s=reset, skew_s=skew, reset_true_s=reset_t, skew_true_s=skew_t,
                reset_b_s=reset_b, skew_b_s=skew_b, latency_s=latency, input_skew_s=apart,
                power_w=power)


# ---------------------------------------------------------------- PFD and pumps at the lock point

GAIN_STEP  = "2p"
GAIN_MAX   = "50p"
GAIN_PINS  = 0.5e-9    # s, each pin's edge within this of its scheduled time


def gain_deck(env, name):
    """The PFD into both pumps with vp and vi held at vdd/2, one cycle at each offset of
    lock_gain.OFFSETS; the pumps are enabled in the operating point, so their matching amplifier
    starts settled."""
    vdd = env.vdd
    ref, div, bounds = lock_gain.schedule()
    half = 0.5 / F_REF
    wire = wire_values(["ref"])["ref"]
    sources = [("ref", lock_gain.logic_pwl(ref, half, vdd, EDGE)),
               ("div", lock_gain.logic_pwl(div, half, vdd, EDGE)),
               ("divb", lock_gain.logic_pwl(div, half, vdd, EDGE, complement=True)),
               ("clr", lock_gain.logic_pwl([lock_gain.T_CLEAR], 1e-6, vdd, EDGE, complement=True))]
    drive = "\n".join(f"Vs_{net} s_{net} 0 {text}\nXd_{net} s_{net} {net} vdd 0 bdrv"
                       for net, text in sources)
    return f"""{header(env, "PFD and pumps against offset", extra=["spice/pfd_pumps.spice"])}
{bench_driver()}
{bias_lines(env, {"ib_pp", "ib_pi", "ib_pfd"})}
* bench sources are inverted: each reaches its net through one kit inverter
{drive}
Xfp vdd vdd vdd 0 ref div divb clr dns ib_pp ib_pi ib_pfd vdd 0 vdd 0 vdd vp vi pfd_pumps
Vvp vp 0 {vdd / 2}
Vvi vi 0 {vdd / 2}
Cw_ref ref 0 {wire}
Cw_div div 0 {wire}
Cw_divb divb 0 {wire}
{wire_loads(["dns"])}
* the reference watch's flop on dns, clock held: its D is the load
{hd_cell(HD_FLOP)}
{logic_input("dns", "0", "watch_dn")}
* trtol 1: at the default the steps across the pins' edges were 50 ps long; with it the gains lie
* within 1 % of a run held to 5 ps steps (tt), at a quarter of its CPU time
.options method=trap trtol=1
.tran {GAIN_STEP} {bounds[-1] + 0.1e-9:.6e} 0 {GAIN_MAX}
.control
run
wrdata {name}.dat v(ref) v(div) i(vvp) i(vvi)
.endc
.end
"""


def static_deck(env):
    """Each pump's up and down current at vdd/2, switches held (DC), trim code 5."""
    vdd = env.vdd
    bits = [(TRIM_NOM >> b) & 1 for b in range(4)]
    trim = " ".join("vdd" if b else "0" for b in bits)
    return f"""{header(env, "pump currents at vdd/2")}
{bias_lines(env, {"ib_pp", "ib_pi"})}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xpp vdd 0 up upb dn dnb ib_pp {trim} vdd vp vbn vbnc vbp vbpc pump_p
Xpi vdd 0 up upb dn dnb ib_pi vdd vi vbn vbnc vbp vbpc pump_i
Vvp vp 0 {vdd / 2}
Vvi vi 0 {vdd / 2}
.option reltol=1e-4
.control
op
let up_p = i(vvp)
let up_i = i(vvi)
print up_p up_i
{pump_state(vdd, 0, 1)}
op
let dn_p = -i(vvp)
let dn_i = -i(vvi)
print dn_p dn_i
.endc
.end
"""


def static_currents(out):
    """Each pump's mean of its up and down current (A) from the static deck's output; both must
    be positive."""
    got = {k: meas(out, k) for k in ("up_p", "up_i", "dn_p", "dn_i")}
    bad = [k for k, v in got.items() if not v > 0]
    if bad:
        raise SimError("a pump current flows the wrong way or not at all: "
                       + ", ".join(f"{k} {got[k]:.3g} A" for k in bad))
    return 0.5 * (got["up_p"] + got["dn_p"]), 0.5 * (got["up_i"] + got["dn_i"])


def measure_gain(env, folder):
    """Each pump's net charge a cycle against the offset at the PFD's pins, its slope at pump_i's
    zero against its static current at the same port voltage (lock_gain.lock_gains), and the spread
    of the repeated offset's charge (history_p_c, history_i_c)."""
    folder = Path(folder)
    name = "blocks_gain"
    static_p, static_i = static_currents(run(static_deck(env), "blocks_static", folder, hsa=False))
    run(gain_deck(env, name), name, folder)
    w = read_wrdata(folder / f"{name}.dat", ["ref", "div", "ip", "ii"])
    ref, div, bounds = lock_gain.schedule()
    lead = len(lock_gain.LEAD)
    commanded = np.asarray(lock_gain.OFFSETS)[lead:]
    try:
        pins = lock_gain.pin_offsets(w["time"], w["ref"], w["div"], env.vdd / 2, ref, div, GAIN_PINS)[lead:]
        q_p = lock_gain.cycle_charges(w["time"], w["ip"], bounds)[lead:]
        q_i = lock_gain.cycle_charges(w["time"], w["ii"], bounds)[lead:]
        got = lock_gain.lock_gains(commanded, pins, q_p, q_i, static_p, static_i)
        got["history_p_c"] = lock_gain.history(commanded, q_p)
        got["history_i_c"] = lock_gain.history(commanded, q_i)
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    got.update(commanded=commanded.tolist(), offsets=pins.tolist(), q_p=q_p.tolist(), q_i=q_i.tolist())
    (folder / f"{name}.json").write_text(json.dumps(got, indent=1) + "\n")
    return got


# ---------------------------------------------------------------- filter and control ports, .ac

AC_BAND   = (1e5, 2e7)   # Hz, R_P and C_P: unity gain near 2 MHz, pole near 10 MHz
PORT_BAND = 5e6          # Hz, top of the capacitance fits: the varactors' channels add loss above it


def lpf_ac_deck(env, name):
    vdd = env.vdd
    lo, hi = AC_BAND
    return f"""{header(env, "filter admittance")}
{bias_lines(env, {"ib_pp", "ib_pi"})}
Vle loop_en 0 {vdd}
Xlpf vdd 0 vp vi vcm vpre loop_en lpf
* both pumps enabled and idle: their outputs load the filter
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Xpp vdd 0 up upb dn dnb ib_pp vdd 0 vdd 0 vdd vp vbn vbnc vbp vbpc pump_p
Xpi vdd 0 up upb dn dnb ib_pi vdd vi vbn vbnc vbp vbpc pump_i
{wire_loads(["vp", "vi"])}
Iacp 0 vp dc 0 ac 1
Iaci 0 vi dc 0 ac 0
.control
ac dec 10 {lo:.3e} {hi:.3e}
wrdata {name}_p.dat v(vp)
alter iacp acmag=0
alter iaci acmag=1
ac dec 10 {lo:.3e} {hi:.3e}
wrdata {name}_i.dat v(vi)
.endc
.end
"""


def vco_ac_deck(env, name, band, offsets):
    vdd = env.vdd
    lo, hi = AC_BAND
    bits = [(band >> i) & 1 for i in range(3)]
    # vi and vp held from ground at the bias cell's vpre and vcm, so that the source's own
    # return path is no part of the measured port
    runs = ["op", "let held = v(vcm)", "set vcm_held = $&held", "alter vvp dc = $vcm_held"]
    for k, dv in enumerate(offsets):
        runs += ["op", f"let held = v(vpre) + {dv:.4f}", "set vi_held = $&held",
                 "alter vvi dc = $vi_held", "alter vvi acmag=0", "alter vvp acmag=1",
                 f"ac dec 10 {lo:.3e} {hi:.3e}", f"wrdata {name}_p{k}.dat i(vvp)",
                 "alter vvi acmag=1", "alter vvp acmag=0",
                 f"ac dec 10 {lo:.3e} {hi:.3e}", f"wrdata {name}_i{k}.dat i(vvi)"]
    runs = "\n".join(runs)
    return f"""{header(env, "oscillator control ports", extra=["spice/coil.spice"])}
{bias_lines(env, {"ib_vco"})}
Vb0 b0 0 {bits[0] * vdd}
Vb1 b1 0 {bits[1] * vdd}
Vb2 b2 0 {bits[2] * vdd}
Xvco vdd 0 vi vp b0 b1 b2 vsb ib_vco outp outn lp ln vco
Xcoil lp ln coil
Vvi vi 0 dc {vdd / 2} ac 0
Vvp vp 0 dc {vdd / 2} ac 0
.control
{runs}
.endc
.end
"""


def ac_points(path, names, top=None):
    """Complex values over frequency from an ngspice wrdata of an .ac run (real, imaginary)."""
    path = Path(path)
    data = load_columns(path)
    if data.shape[0] < 3 or data.shape[1] != 1 + 2 * len(names):
        raise SimError(f"{path}: {data.shape[1]} columns for {len(names)} complex vectors")
    if top is not None:
        data = data[data[:, 0] <= top]
        if data.shape[0] < 3:
            raise SimError(f"{path}: fewer than three frequencies up to {top:.3g} Hz")
    out = {"f": data[:, 0]}
    for k, n in enumerate(names):
        out[n] = data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]
    return out


def measure_lpf(env, folder):
    name = "blocks_lpf"
    run(lpf_ac_deck(env, name), name, folder)
    p = ac_points(folder / f"{name}_p.dat", ["z"])
    i = ac_points(folder / f"{name}_i.dat", ["z"], PORT_BAND)
    try:
        port = fit_admittance(p["f"], p["z"])
        c_i = fit_capacitance(i["f"], i["z"])
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    return dict(r_p=1 / port["g"], c_p=port["c"], c_i=c_i, c_x=port["c_x"],
                pole_hz=port["pole_hz"], misfit=port["misfit"])


def measure_ports(env, folder, band, offsets):
    name = "blocks_ports"
    run(vco_ac_deck(env, name, band, offsets), name, folder)
    c_vp, c_vi = [], []
    try:
        for k in range(len(offsets)):
            p = ac_points(folder / f"{name}_p{k}.dat", ["i"], PORT_BAND)
            i = ac_points(folder / f"{name}_i{k}.dat", ["i"], PORT_BAND)
            # the sources' current flows into their + node, so the port draws -i
            c_vp.append(fit_capacitance(p["f"], -1 / p["i"]))
            c_vi.append(fit_capacitance(i["f"], -1 / i["i"]))
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    return c_vp, c_vi


# ---------------------------------------------------------------- divider and lock window

DIV_RELEASE = 2e-9      # s, div_rst falls; the tank starts at its amplitude by .ic
DIV_CYCLES  = 34        # oscillator cycles after the release: the first divided edge comes near 31
DIV_WIDTH   = 5e-9      # s, run on for the first div_out pulse to end
DIV_STEP    = "7p"      # 50 steps a cycle at 2.8 GHz
TANK_KICK   = 0.09      # V, lp - ln at t = 0
REF_FIRST   = 4e-9      # s, first ref edge (lkw's sampling delay)


def divider_deck(env, name, band, run_s):
    vdd = env.vdd
    bits = [(band >> i) & 1 for i in range(3)]
    trim = [(TRIM_NOM >> i) & 1 for i in range(4)]
    period = 1 / F_REF
    cm = 0.6 * vdd

    def level(node, on):
        return f"V{node} {node} 0 {vdd if on else 0}"

    return f"""{header(env, "divider and lock window", extra=["spice/coil.spice", "spice/cusp_pll.spice"])}
{bench_driver()}
{hd_cell(HD_FLOP)}
* loop open: vi held at vpre and vp at vcm by the filter's presets, pumps off, PFD cleared
{chr(10).join(level(f"b{i}", bits[i]) for i in range(3))}
{chr(10).join(level(f"t{i}", trim[i]) for i in range(4))}
{level("loop_en", 0)}
{level("cp_en", 0)}
{level("pdn", 0)}
{level("pfd_clr", 1)}
Vdr div_rst 0 pwl(0 {vdd} {DIV_RELEASE - EDGE / 2:.4e} {vdd} {DIV_RELEASE + EDGE / 2:.4e} 0)
Vdrb div_rstb 0 pwl(0 0 {DIV_RELEASE - EDGE / 2:.4e} 0 {DIV_RELEASE + EDGE / 2:.4e} {vdd})
* ref from a bench source through one kit inverter (the source is inverted)
Vs_ref s_ref 0 pulse({vdd} 0 {REF_FIRST - EDGE / 2:.4e} {EDGE} {EDGE} {period / 2 - EDGE:.4e} {period:.4e})
Xd_ref s_ref ref vdd 0 bdrv
Xpll vdd 0 ref b0 b1 b2 t0 t1 t2 t3 loop_en cp_en pdn pfd_clr div_rst div_rstb clk_out div_out lkw vi_lo vi_hi dns
+ cusp_pll
* the spine and the logic's inputs
Cspine clk_out 0 100f
{logic_clock("div_out", "gray_div")}
{logic_input("lkw", "ref", "sync_lkw")}
{logic_input("vi_lo", "ref", "sync_lo")}
{logic_input("vi_hi", "ref", "sync_hi")}
{logic_input("dns", "div_out", "watch_dn")}
.ic v(xpll.lp)={cm + TANK_KICK / 2:.4f} v(xpll.ln)={cm - TANK_KICK / 2:.4f}
.options method=trap
.tran {DIV_STEP} {run_s:.4e} 0 {DIV_STEP}
.control
run
wrdata {name}.dat v(xpll.lp)-v(xpll.ln) v(xpll.pp)-v(xpll.pn) v(div_out) v(xpll.div) v(ref) v(xpll.xrt.lck) v(xpll.xrt.win)
.endc
.end
"""


def measure_divider(env, folder, band, f_hz):
    name = "blocks_divider"
    run_s = DIV_RELEASE + DIV_CYCLES / f_hz + DIV_WIDTH
    run(divider_deck(env, name, band, run_s), name, folder)
    w = read_wrdata(folder / f"{name}.dat", ["osc", "pre", "div_out", "div", "ref", "lck", "win"])
    t, mid = w["time"], env.vdd / 2
    try:
        osc = waves.crossings(t, w["osc"], 0.0, "rise", after=DIV_RELEASE)
        pre = waves.crossings(t, w["pre"], 0.0, "rise", after=DIV_RELEASE)
        rises = waves.crossings(t, w["div_out"], mid, "rise", after=DIV_RELEASE)
        falls = waves.crossings(t, w["div_out"], mid, "fall", after=DIV_RELEASE)
        div = waves.crossings(t, w["div"], mid, "rise", after=DIV_RELEASE)
        if rises.size < 1 or div.size < 1:
            raise waves.MeasureError("no divided edge after the release")
        delay, width, spread = divider_timing(osc, pre, rises[:1], falls)
        div_to_out = float(rises[0] - div[0])
        # lkw is the retime flop's sample of its window pulse (win) on ref delayed (lck); the
        # flop's own setup and hold, a few tens of ps, are left out of the window's edges
        ref = waves.crossings(t, w["ref"], mid, "rise")
        lck = waves.crossings(t, w["lck"], mid, "rise")
        sample = float(np.mean(latest_before(ref, lck)))
        win_on = waves.crossings(t, w["win"], mid, "rise", after=div[0] - 1e-9)
        win_off = waves.crossings(t, w["win"], mid, "fall", after=div[0] - 1e-9)
        if win_on.size == 0 or win_off.size == 0:
            raise waves.MeasureError("no window pulse at the divided edge")
        win_off = win_off[win_off > win_on[0]]
        if win_off.size == 0:
            raise waves.MeasureError("the window pulse never ends")
        early, late = lkw_window(sample, win_on[0] - div[0], win_off[0] - div[0])
    except waves.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    return dict(delay_s=delay, width_s=width, spread_s=spread, early_s=early, late_s=late,
                sample_s=sample, div_to_out_s=div_to_out,
                first_cycles=float((rises[0] - delay - DIV_RELEASE) * f_hz))


# ---------------------------------------------------------------- oscillator

def vi_grid(window_v, vpre, span):
    """Grid ends just beyond both the flagged window and vimon's trips, vpre in the middle."""
    lo = min(window_v[0], span[0]) - GRID_EDGE
    hi = max(window_v[1], span[1]) + GRID_EDGE
    if not lo < vpre < hi:
        raise SimError(f"vpre {vpre:.3f} V lies outside the vi window {lo:.3f}..{hi:.3f} V")
    return [lo, vpre, hi]


def near_bands(f_mid, f_lo, f_hi, target=F_TARGET, count=2):
    """Bands that reach target over the window, and the `count` whose f(vpre) lies nearest it.
    f_lo and f_hi are f at the window's ends, in either order of frequency."""
    f_mid = np.asarray(f_mid, dtype=float)
    order = np.argsort(np.abs(f_mid - target))[:count]
    reach = [k for k in range(f_mid.size) if min(f_lo[k], f_hi[k]) <= target <= max(f_lo[k], f_hi[k])]
    return sorted(set(int(k) for k in order) | set(reach))


def fill_row(grid, measured):
    """A band's f on the full grid from its measured points; the model's f(vi) is linear between
    points, so a grid point between two measured ones takes exactly that line's value."""
    v = np.array(sorted(measured))
    f = np.array([measured[x] for x in v])
    if v.size < 3 or not monotonic(f):
        raise SimError(f"band needs three strictly monotonic measured points, has {dict(zip(v, f))}")
    if grid[0] < v[0] - 1e-12 or grid[-1] > v[-1] + 1e-12:
        raise SimError("grid reaches beyond the measured points")
    return np.interp(grid, v, f).tolist()


def measure_oscillator(env, folder, grid):
    import vco

    lo, mid, hi = grid
    # each band settled from a kicked tank at vpre; its other points start from that state
    centre = vco.measure_points(env, [(k, mid, 0.0) for k in range(8)], folder, "blocks_vco_")
    ends = [(k, v, 0.0) for k in range(8) for v in (lo, hi)]
    res = centre + vco.measure_points(env, ends, folder, "blocks_vco1_",
                                      starts=[centre[k]["state"] for k, _, _ in ends])
    pts = {(r["band"], round(r["vi"], 6), round(r["dvp"], 6)): r for r in res}
    f_at = lambda k, v, d=0.0: pts[(k, round(v, 6), round(d, 6))]["f"]  # noqa: E731
    near = near_bands([f_at(k, mid) for k in range(8)], [f_at(k, lo) for k in range(8)],
                      [f_at(k, hi) for k in range(8)])
    # band search picks one of the two bands nearest 2.4 GHz at vpre (which one can turn on a
    # count); both get two more vi, for K_I at the window's ends and middle
    pair = sorted(near, key=lambda k: abs(f_at(k, mid) - F_TARGET))[:2]
    quarter = [0.5 * (lo + mid), 0.5 * (mid + hi)]
    second = [(k, v, 0.0) for k in pair for v in quarter]
    second += [(k, mid, d) for k in near for d in (-VP_STEP, VP_STEP)]
    for r in vco.measure_points(env, second, folder, "blocks_vco2_",
                                starts=[centre[k]["state"] for k, _, _ in second]):
        pts[(r["band"], round(r["vi"], 6), round(r["dvp"], 6))] = r
    res += [pts[(k, round(v, 6), round(d, 6))] for k, v, d in second]

    full = sorted([lo, mid, hi] + quarter)
    rows = []
    for k in range(8):
        measured = {v: f_at(k, v) for v in full if (k, round(v, 6), 0.0) in pts}
        rows.append(fill_row(full, measured))

    # K_P acts only with the loop closed, and the loop closes only in a band that band search
    # picks, one of those measured here; every other band runs with vp held at vcm, so its entry
    # repeats the nearest measured band's value.
    kp = {k: (f_at(k, mid, VP_STEP) - f_at(k, mid, -VP_STEP)) / (2 * VP_STEP) for k in near}
    kp_row = [kp[min(near, key=lambda j: abs(j - k))] for k in range(8)]
    return dict(grid=full, rows=rows, kp=kp_row, kp_measured=kp, near=near, points=res,
                vsb=float(np.mean([r["vsb"] for r in res])))


# ---------------------------------------------------------------- every block at the corner

def rtl_trim_table():
    return trim_table_from_rtl((ROOT / "rtl" / "registers.sv").read_text())


def measure(env, folder):
    """Every block the model takes, at env's corner, into the parameter file's form.

    Returns (params, extras); extras holds the oscillator's control-port capacitances alone
    (c_vi_f at vpre, c_vp_f) and the measured f(vi, vp) of the band nearest 2.4 GHz at vpre.
    """
    require(env, ["pfd", "pump_p", "pump_i", "lpf", "vimon", "vco", "prescaler", "counters",
                  "retime", "bias", "outbuf"])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env.vdd
    flagged = window(vdd)
    offsets = [0.0, flagged[0] - vdd / 2, flagged[1] - vdd / 2]

    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {"vimon": pool.submit(measure_vimon, env, folder),
                "pumps": pool.submit(measure_pumps, env, folder),
                "pfd": pool.submit(measure_pfd, env, folder),
                "gain": pool.submit(measure_gain, env, folder),
                "lpf": pool.submit(measure_lpf, env, folder),
                "ports": pool.submit(measure_ports, env, folder, 0, offsets)}
        got = {k: j.result() for k, j in jobs.items()}
    trips = got["vimon"]
    tables, vcm, vpre = got["pumps"]
    c_vp, c_vi = got["ports"]
    lpf = got["lpf"]

    grid = vi_grid(flagged, vpre, (trips["lo"], trips["hi"]))
    osc = measure_oscillator(env, folder, grid)
    f_mid = [row[osc["grid"].index(vpre)] for row in osc["rows"]]
    band = int(np.argmin(np.abs(np.asarray(f_mid) - F_TARGET)))
    div = measure_divider(env, folder, band, f_mid[band])

    params = {
        "source": f"blocks bench, corner {env.corner}, schematic",
        "corner": env.corner, "vdd": vdd, "f_ref_hz": F_REF, "n": N_DIV,
        "vcm_v": vcm, "vpre_v": vpre,
        "window_v": [trips["lo"], trips["hi"]],
        "vco": {"vi_v": osc["grid"], "f_hz": osc["rows"], "kp_hz_per_v": osc["kp"]},
        "pump_p": tables["pump_p"],
        "pump_i": tables["pump_i"],
        "pfd": {"reset_s": got["pfd"]["reset_s"], "skew_s": got["pfd"]["skew_s"],
                "gain_p": got["gain"]["gain_p"], "gain_i": got["gain"]["gain_i"],
                "span_p_s": got["gain"]["span_p_s"], "span_i_s": got["gain"]["span_i_s"]},
        "lpf": {"r_p_ohm": lpf["r_p"], "c_p_f": lpf["c_p"] + c_vp[0], "c_i_f": lpf["c_i"] + c_vi[0]},
        "div": {"delay_s": div["delay_s"], "width_s": div["width_s"]},
        "lkw": {"early_s": div["early_s"], "late_s": div["late_s"]},
        "trim_table": rtl_trim_table(),
    }
    points = [dict(vi=r["vi"], vp=r["vcm"] + r["dvp"], f=r["f"]) for r in osc["points"] if r["band"] == band]
    extras = {
        "c_vi_f": c_vi[0], "c_vp_f": c_vp[0],
        "c_vi_ends_f": [c_vi[1], c_vi[2]], "c_vp_ends_f": [c_vp[1], c_vp[2]],
        "c_port_v": [vpre + dv for dv in offsets],
        "lpf_alone": lpf, "band": band, "band_points": points,
        "near_bands": osc["near"], "kp_measured": osc["kp_measured"], "vsb_v": osc["vsb"],
        "pfd": got["pfd"], "gain": got["gain"], "vimon": trips, "divider": div,
    }
    return params, extras


# ---------------------------------------------------------------- model rows

def loop_rows(params, band, trim, from_params, static=False):
    """Unity gain, phase margin and closed-loop -3 dB at the window's low end, middle and high end."""
    lo, hi = params.window
    rows = {}
    for tag, vi in (("lo", lo), ("mid", 0.5 * (lo + hi)), ("hi", hi)):
        loop = from_params(params, band, vi, trim, static=static)
        rows[tag] = dict(bw=loop.unity_gain_hz(), pm=loop.phase_margin_deg(),
                         f3db=loop.closed_loop_3db_hz(), vi=vi)
    return rows



def main():
    wall = time.time()
    env = Env()
    params_dict, extras = measure(env, env.dir)
    path = env.dir / "params.json"
    path.write_text(json.dumps(params_dict, indent=1) + "\n")
    print(f"# measured in {cpu_seconds():.0f} CPU s; params in {path}", file=sys.stderr, flush=True)

    from cusp_model.loop import from_params
    from cusp_model.params import ParamsError, load_params
    import logic

    try:
        params = load_params(path)
    except ParamsError as exc:
        raise SimError(f"parameter file refused by the model: {exc}") from exc
    cold = logic.cold_lock(path, env.dir / "cold_lock")
    band, trim = cold["band"], cold["trim"]
    for t_event, event in cold["events"]:
        print(f"# cold start {t_event:8.3f} us  {event}", file=sys.stderr)
    if band not in extras["near_bands"]:
        raise SimError(f"band search picked band {band}, whose K_P was not measured "
                       f"(measured: {extras['near_bands']})")
    rows = loop_rows(params, band, trim, from_params)
    bws = [rows[k]["bw"] for k in ("lo", "mid", "hi")]
    worst = ("lo", "mid", "hi")[int(np.argmax(np.abs(np.asarray(bws) - BW_TARGET)))]

    figure("bw_mhz", farthest_from(bws, BW_TARGET) / 1e6)
    figure("pm_deg", least([rows[k]["pm"] for k in ("lo", "mid", "hi")]))
    for k in ("lo", "mid", "hi"):
        figure(f"bw_{k}_mhz", rows[k]["bw"] / 1e6)
    for k in ("lo", "mid", "hi"):
        figure(f"pm_{k}_deg", rows[k]["pm"])
    figure("f3db_mhz", rows[worst]["f3db"] / 1e6)
    # the same loop with each pump's static current, beside the rows
    static = loop_rows(params, band, trim, from_params, static=True)
    figure("bw_static_mhz", farthest_from([static[k]["bw"] for k in ("lo", "mid", "hi")], BW_TARGET) / 1e6)
    figure("pm_static_deg", least([static[k]["pm"] for k in ("lo", "mid", "hi")]))
    figure("band", band, "d")
    figure("trim", trim, "d")
    figure("cal_fail", int(cold["cal_fail"]), "d")
    if env.corner == "tt":
        mid = 0.5 * sum(params.window)
        code, _ = trim_for_bandwidth(lambda c: from_params(params, band, mid, c).unity_gain_hz())
        figure("trim_2mhz", code, "d")

    # spur relation against the model's spectrum (review R8)
    from cusp_model.spur import relation_figures
    for name, value in relation_figures(params, band, trim).items():
        figure(name, value)

    print_blocks(params_dict, extras)
    if cold["lock_us"] is None:
        print(f"blocks bench: the cold start never locked ({len(cold['events'])} events)",
              file=sys.stderr)
        return 1
    figure("lock_us", cold["lock_us"])
    print(f"# model rows at {cpu_seconds():.0f} CPU s", file=sys.stderr, flush=True)

    noise_run(env, params_dict, params, band, trim, from_params)
    print(f"# blocks bench {cpu_seconds():.0f} CPU s, {time.time() - wall:.0f} s wall", file=sys.stderr)
    return 0


# ---------------------------------------------------------------- jitter estimate

NOISE_PER_DEC = 10     # source densities a decade, over the jitter band


def noise_grid():
    lo, hi = jitter.BAND_HZ
    count = int(np.ceil(np.log10(hi / lo) * NOISE_PER_DEC)) + 1
    return np.logspace(np.log10(lo), np.log10(hi), count)


def noise_run(env, params_dict, params, band, trim, from_params):
    """Every noise source at the lock point of the band that search picked, through the fitted loop:
    jitter_ps and each source's share, and the spectra in noise.json. An estimate: .noise and the
    oscillator's sensitivity, never a noiseless transient."""
    from cusp_model.params import ParamsError
    from noise_edges import edge_noise
    from noise_pumps import pump_noise
    from noise_vco import vco_noise

    try:
        vi = params.vi_for(band, F_TARGET)
    except ParamsError as exc:
        raise SimError(f"jitter: no lock point in band {band}: {exc}") from exc
    if trim != params_dict["trim_table"][band]:
        raise SimError(f"jitter: the loop runs trim {trim}, the table holds {params_dict['trim_table'][band]}")
    loop = from_params(params, band, vi, trim)
    vcm = params_dict["vcm_v"]
    f_hz = noise_grid()
    folder = env.dir / "noise"

    calls = {"pumps": (pump_noise, (env, folder, params_dict, band, vi, f_hz)),
             "oscillator": (vco_noise, (env, folder, band, vi, vcm, f_hz)),
             "edges": (edge_noise, (env, folder, f_hz))}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {k: pool.submit(fn, *args) for k, (fn, args) in calls.items()}
        got = {k: j.result() for k, j in jobs.items()}

    # the oscillator's figures carry no block name of their own (f_osc_ghz, cpu_s ...)
    sources, origin, f_osc = {}, {}, None
    for key, result in got.items():
        prefix = "vco_" if key == "oscillator" else ""
        for name, value in result.get("figures", {}).items():
            figure(name if name.startswith(prefix) else prefix + name, value)
        if key == "pumps":
            kinds = {name: result["node"][name] for name in result["sources"]}
        elif key == "oscillator":
            f_osc = result["f_osc_hz"]
            kinds = {name: "oscillator" for name in result["sources"]}
        else:
            kinds = {name: "edge" for name in result["sources"]}
        for name, kind in kinds.items():
            if name in sources:
                raise SimError(f"jitter: two sources named {name}")
            sources[name] = (kind, result["sources"][name])
            origin[name] = key

    try:
        est = jitter.estimate(loop, f_hz, sources, f_osc=f_osc)
        groups = {"pumps": ["pump_p", "pump_i"], "bias": ["bias_p", "bias_i"]}
        groups.update({key: [n for n in sources if origin[n] == key] for key in ("oscillator", "edges")
                       if key in got})
        shares = {g: jitter.root_sum_square(est["rms_s"][n] for n in names) for g, names in groups.items()}
        # the pumps again with their flicker held over each on-time (weighted d^2, not d)
        held = got["pumps"]["flicker_held"]
        held = jitter.estimate(loop, f_hz, {n: (sources[n][0], d) for n, d in held.items()})
    except jitter.JitterError as exc:
        raise SimError(f"jitter: {exc}") from exc
    if set(shares) & set(sources):
        raise SimError(f"jitter: a group and a source share a name: {set(shares) & set(sources)}")

    figure("jitter_vi_v", vi)
    for name in sources:
        figure(f"jitter_{name}_ps", est["rms_s"][name] * 1e12)
    for name, value in shares.items():
        figure(f"jitter_{name}_ps", value * 1e12)
    figure("jitter_pumps_flicker_held_ps", held["total_s"] * 1e12)
    record = {
        "run": env.dir.name, "corner": env.corner, "band": band, "trim": trim, "vi_v": vi,
        "f_osc_hz": f_osc, "locked_hz": loop.n * loop.f_ref,
        "loop": {k: float(v) for k, v in vars(loop).items()},
        "f_hz": f_hz.tolist(),
        "sources": {n: {"kind": k, "origin": origin[n], "density": list(map(float, d))}
                    for n, (k, d) in sources.items()},
        "output_f_hz": est["f"].tolist(),
        "output_s2_per_hz": {n: v.tolist() for n, v in est["output"].items()},
        "jitter_ps": {n: v * 1e12 for n, v in est["rms_s"].items()},
        "groups_ps": {n: v * 1e12 for n, v in shares.items()},
        "pumps_flicker_held_ps": held["total_s"] * 1e12,
        "total_ps": est["total_s"] * 1e12,
    }
    (env.dir / "noise.json").write_text(json.dumps(record, indent=1) + "\n")
    figure("jitter_ps", est["total_s"] * 1e12)


def print_gain(got):
    """The lock-point gain's figures (blocks and pump benches)."""
    figure("gain_p", got["gain_p"])
    figure("gain_i", got["gain_i"])
    figure("slope_p_ua", got["slope_p_a"] * 1e6)
    figure("slope_i_ua", got["slope_i_a"] * 1e6)
    figure("static_p_ua", got["static_p_a"] * 1e6)
    figure("static_i_ua", got["static_i_a"] * 1e6)
    figure("gain_lock_offset_ps", got["zero_s"] * 1e12)
    figure("gain_charge_p_fc", got["charge_p_c"] * 1e15)
    figure("gain_span_p_ps", got["span_p_s"] * 1e12)
    figure("gain_span_i_ps", got["span_i_s"] * 1e12)
    figure("gain_misfit_p_pct", got["misfit_p"] * 100)
    figure("gain_misfit_i_pct", got["misfit_i"] * 100)
    figure("gain_history_p_fc", got["history_p_c"] * 1e15)
    figure("gain_history_i_fc", got["history_i_c"] * 1e15)


def print_blocks(p, extras):
    figure("reset_ps", p["pfd"]["reset_s"] * 1e12)
    figure("skew_ps", p["pfd"]["skew_s"] * 1e12)
    print_gain(extras["gain"])
    figure("r_p_kohm", p["lpf"]["r_p_ohm"] / 1e3)
    figure("c_p_pf", p["lpf"]["c_p_f"] * 1e12)
    figure("lpf_fit_pct", extras["lpf_alone"]["misfit"] * 100)
    figure("lpf_branch_pf", extras["lpf_alone"]["c_x"] * 1e12)
    figure("lpf_branch_mhz", extras["lpf_alone"]["pole_hz"] / 1e6)
    figure("c_i_pf", p["lpf"]["c_i_f"] * 1e12)
    figure("c_vp_pf", extras["c_vp_f"] * 1e12)
    figure("c_vi_pf", extras["c_vi_f"] * 1e12)
    figure("c_vi_lo_pf", extras["c_vi_ends_f"][0] * 1e12)
    figure("c_vi_hi_pf", extras["c_vi_ends_f"][1] * 1e12)
    figure("div_delay_ns", p["div"]["delay_s"] * 1e9)
    figure("div_width_ns", p["div"]["width_s"] * 1e9)
    figure("div_first_cycles", extras["divider"]["first_cycles"])
    figure("lkw_early_ns", p["lkw"]["early_s"] * 1e9)
    figure("lkw_late_ns", p["lkw"]["late_s"] * 1e9)
    figure("vi_lo_v", p["window_v"][0])
    figure("vi_hi_v", p["window_v"][1])
    figure("vi_lo_clear_v", extras["vimon"]["lo_clear"])
    figure("vi_hi_clear_v", extras["vimon"]["hi_clear"])
    figure("vcm_v", p["vcm_v"])
    figure("vpre_v", p["vpre_v"])
    mid = p["pump_p"]["v"].index(min(p["pump_p"]["v"], key=lambda v: abs(v - p["vcm_v"])))
    figure("ip_ua", 0.5e6 * (p["pump_p"]["i_up_a"][mid] + p["pump_p"]["i_dn_a"][mid]))
    mid = p["pump_i"]["v"].index(min(p["pump_i"]["v"], key=lambda v: abs(v - p["vpre_v"])))
    figure("ii_ua", 0.5e6 * (p["pump_i"]["i_up_a"][mid] + p["pump_i"]["i_dn_a"][mid]))
    for k in extras["near_bands"]:
        figure(f"kp_b{k}_mhz_per_v", extras["kp_measured"][k] / 1e6)
    # each band's lowest and highest frequency over the grid, whichever end of vi gives it
    grid = p["vco"]["vi_v"]
    for k, row in enumerate(p["vco"]["f_hz"]):
        figure(f"f_b{k}_lo_ghz", min(row[0], row[-1]) / 1e9, ".5g")
        figure(f"f_b{k}_hi_ghz", max(row[0], row[-1]) / 1e9, ".5g")
    print("# vi grid " + ", ".join(f"{v:.4f}" for v in grid) + " V", file=sys.stderr)


if __name__ == "__main__":
    try:
        status = main()
    except SimError as exc:
        print(f"blocks bench failed: {exc}", file=sys.stderr)
        status = 1
    except Exception as exc:   # a crash in the model or the logic's run fails the bench too
        print(f"blocks bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        status = 1
    print(f"# blocks bench CPU {cpu_seconds():.1f} s", file=sys.stderr)
    sys.exit(status)
