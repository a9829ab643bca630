# ----------------------------------------------------------------------------
# holdover.py   vi drift with the PFD held clear
# ----------------------------------------------------------------------------
# Run: make netlist && signoff sim signoff/cusp_fabric.toml holdover --corner ss
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402
from cusp import cells, measure, spice  # noqa: E402
from cusp.spice import SimError, cpu_seconds, figure  # noqa: E402

# ---- holdover run
# One run a window point: the release, then N_RUN divided periods with div running, then div
# stopped and the whole hold. Each divided edge costs about 25 time steps of the full deck, so a
# hold of 10 us with div running would take about 20 CPU minutes a point.
T_REL     = 200e-9          # release; bias, pumps and matching amplifier start from their DC point
T_SWAP    = 10e-9           # release to the filter's vpre pin taking the bias cell's vpre
T_START   = 200e-9          # release to the first span: vi settles from the release within 150 ns
N_LEAD    = 1               # divided periods before the first span
N_RUN     = 5               # divided periods measured with div running
T_QUIET   = 30e-9           # div stopped to the start of the hold
T_HOLD    = 10e-6           # the span the row judges
SPAN      = 10e-9           # each end of a span is vi's mean over one divided period
T_MAX     = "100n"
SWING_MAX = 0.01            # V, lp - ln: the tank must stay at its DC point
F_OUT     = 2.4e9
TAGS      = ("lo", "mid", "hi")

# ---- oscillator gain
DV_KI     = 0.05            # K_I from vi -+ DV_KI
FIRST     = 4               # first band of the walk to the one nearest F_OUT
JOBS      = 2


# ---------------------------------------------------------------- measurements

def window_mean(t, v, a, b):
    """Time-weighted mean of v from a to b, the ends interpolated (any sampling)."""
    t, v = measure._check(t, v)
    if not (t[0] <= a < b <= t[-1]):
        raise measure.MeasureError("averaging window outside the waveform")
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[m], [np.interp(b, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def hold_drift(t, v, t0, hold, span=SPAN):
    """Change of v over `hold` from t0: the mean over the `span` after t0 + hold less the mean over
    the `span` after t0 (the means reject the divided edges' coupling)."""
    if not (span > 0 and hold > span):
        raise measure.MeasureError("the hold must be longer than the averaging span")
    return window_mean(t, v, t0 + hold, t0 + hold + span) - window_mean(t, v, t0, t0 + span)


def hold_figure(dv_hold, dv_run, run, hold):
    """vi's drift over `hold`: the larger in magnitude of the drift measured over the hold with div
    stopped and the drift measured over `run` with div running, taken at its rate over the hold."""
    if not (run > 0 and hold >= run):
        raise measure.MeasureError("the run with div running must be positive and no longer than the hold")
    return measure.worst_abs([dv_hold, dv_run * hold / run])


def drift_ppm(dv, ki, f_out=F_OUT):
    """Frequency drift (ppm of f_out, a magnitude) that a vi change dv makes through K_I (Hz/V,
    negative when f falls with vi)."""
    if not (np.isfinite(dv) and np.isfinite(ki) and np.isfinite(f_out)):
        raise measure.MeasureError("drift, gain and frequency must be finite")
    if ki == 0 or not f_out > 0:
        raise measure.MeasureError(f"K_I {ki:.3g} Hz/V and f {f_out:.3g} Hz: no drift to take")
    return abs(dv * ki) / f_out * 1e6


def one_sign(gains):
    """The gains, checked nonzero and of one sign: f(vi) monotonic over the points."""
    k = np.asarray(gains, dtype=float)
    if k.size == 0 or not np.all(np.isfinite(k)) or not (np.all(k > 0) or np.all(k < 0)):
        raise measure.MeasureError(f"K_I {', '.join(f'{x / 1e6:.1f}' for x in k)} MHz/V: "
                                   "not of one sign over the window")
    return k


def worst_ppm(results):
    """Largest |drift| (ppm) of the three window points."""
    return abs(measure.worst_abs([results[k] for k in TAGS]))


def tank_swing(t, lp, ln):
    """Half the peak-to-peak of lp - ln over the run."""
    t, lp = measure._check(t, lp)
    _, ln = measure._check(t, ln)
    return 0.5 * float(np.ptp(lp - ln))


def band_walk(f_of_band, start=FIRST, target=F_OUT, bands=8):
    """The band whose f(vi middle) is nearest target, walking from `start` one band at a time
    towards it; returns (band, {band: f}). f must rise with the band code."""
    seen = {}

    def f(k):
        if k not in seen:
            seen[k] = float(f_of_band(k))
            if not np.isfinite(seen[k]):
                raise measure.MeasureError(f"band {k}: frequency is not finite")
            lower = [j for j in seen if j < k]
            higher = [j for j in seen if j > k]
            if (lower and seen[max(lower)] >= seen[k]) or (higher and seen[min(higher)] <= seen[k]):
                raise measure.MeasureError("frequency does not rise with the band code")
        return seen[k]

    k = start
    step = 1 if f(k) < target else -1
    while 0 <= k + step < bands and (f(k) < target) == (step > 0):
        k += step
        f(k)
    near = min(seen, key=lambda j: abs(seen[j] - target))
    return near, dict(sorted(seen.items()))


# ---------------------------------------------------------------- deck

def instance(name, cell, nets):
    """A leaf's instance line in PORTS order; a port not in `nets` goes to the net of its own name."""
    return f"{name} " + " ".join(nets.get(p, p) for p in cells.PORTS[cell].split()) + f" {cell}"


def band_bits(band):
    return {f"b{i}": ("vdd" if (band >> i) & 1 else "0") for i in range(3)}


class Timeline:
    """Release, the span with div running and the hold with div stopped."""

    def __init__(self, hold=T_HOLD, n_run=N_RUN):
        self.run_start = T_REL + T_START
        self.run = n_run * pump.T_REF
        first = self.run_start - N_LEAD * pump.T_REF + pump.T_REF / 2
        n = N_LEAD + n_run + int(np.ceil(SPAN / pump.T_REF))
        self.div = first + pump.T_REF * np.arange(n)
        self.hold_start = self.div[-1] + pump.T_REF / 2 + T_QUIET
        self.hold = hold
        self.tstop = self.hold_start + hold + SPAN + 1e-9

    def div_events(self, vdd, inverse=False):
        hi, lo = (0.0, vdd) if inverse else (vdd, 0.0)
        return [(t, hi) for t in self.div] + [(t + pump.T_REF / 2, lo) for t in self.div]


def hold_deck(env, band, v_start, probes, tl, out="hold.txt"):
    """The PFD held clear with ref low and div running, then stopped, both pumps enabled, the filter
    preset to v_start and released, vimon and the oscillator on vi, the tank held at its DC point;
    every bias from the bias cell."""
    cells.require(env, ["pfd", "pump_p", "pump_i", "lpf", "vimon", "bias", "vco", "prescaler", "outbuf"])
    vdd = env.vdd
    trim = dict(zip(("t0", "t1", "t2", "t3"), pump.trim_nets(vdd).split()))
    lines = [f"* holdover at {env.corner}, vi from {v_start:.4f} V",
             env.includes(["spice/coil.spice", pump.WIRING]),
             # gmin 1e-14: ngspice puts gmin across every junction, times m, so the default 1e-12 S
             # adds 200 pA on vi at tt, 250 times the varactor junctions' own leakage; at 1e-15 the
             # first time step failed at ff (doc/notes/holdover-ff-first-step.md)
             ".option method=trap abstol=1e-14 gmin=1e-14",
             f"vsup vdd 0 {vdd}", f"vsp vddp 0 {vdd}", f"vsi vddi 0 {vdd}",
             pump.DRIVERS,
             pump.logic(vdd, "pdn", [], 0.0),
             pump.logic(vdd, "cp_en", [], vdd),
             pump.logic(vdd, "loop_en", [(T_REL, vdd)], 0.0),
             pump.logic(vdd, "clr", [], vdd),
             pump.logic(vdd, "ref", [], 0.0),
             pump.logic(vdd, "div", tl.div_events(vdd), 0.0),
             pump.logic(vdd, "divb", tl.div_events(vdd, inverse=True), vdd),
             f"{pump.WIRED} vdd vddp vddi 0 ref div divb clr dns ib_pp ib_pi ib_pfd {' '.join(trim.values())} cp_en vp vi_pi"
             " pfd_pumps",
             # the reference watch's flop on dns, clock held: its D is the load
             "cw_dns dns 0 10f", blocks.hd_cell(blocks.HD_FLOP), blocks.logic_input("dns", "0", "watch_dn"),
             instance("xlpf", "lpf", {"vss": "0", "vi": "vi_lpf", "vpre": "vpre_f"}),
             instance("xmon", "vimon", {"vss": "0", "vi": "vi_mon", "ib": "ib_mon"}),
             instance("xvco", "vco", {"vss": "0", "vi": "vi_vco", "ib": "ib_vco", **band_bits(band)}),
             # current of each block on vi, into the block
             "vpr_pi vi vi_pi 0", "vpr_lpf vi vi_lpf 0", "vpr_mon vi vi_mon 0", "vpr_vco vi vi_vco 0",
             "xcoil lp ln coil",
             # Biased, the tank leaves its DC point from numerical noise within 200 ns and then needs
             # 50 steps a cycle; the switch holds it there. vi's port sees the same DC voltages.
             "sw_tank lp ln vdd 0 tank_hold",
             ".model tank_hold sw vt=0.5 vh=0 ron=10 roff=1e12",
             "cw_vp vp 0 10f", "cw_vi vi 0 10f", "cw_lo vi_lo 0 5f", "cw_hi vi_hi 0 5f",
             "cw_lp lp 0 10f", "cw_ln ln 0 10f", "cw_op outp 0 5f", "cw_on outn 0 5f"]
    lines += pump.bias_lines([], vpre="vpre")
    lines += pump.next_stages(env)
    lines += [
        # The filter's vpre pin takes the preset level from a bench source until the release and the
        # bias cell's vpre after it, so its off switches see the holdover's real voltage across them.
        f"vs_set vset 0 {v_start:.6f}",
        f"vs_seta sseta 0 {pump.pwl([(T_REL + T_SWAP, 0.0)], 1.0)}",
        f"vs_selb sselb 0 {pump.pwl([(T_REL + T_SWAP, 1.0)], 0.0)}",
        "sw_set vpre_f vset sseta 0 select", "sw_bias vpre_f vpre sselb 0 select",
        ".model select sw vt=0.5 vh=0 ron=100 roff=1e15",
        # Without a start for vpre_f the operating point at ff, mid window, left the first time step
        # too small at vs_set (CI run of 21c570c); the node starts at the level its switch holds.
        # With pump_i's dn pfets on a well at vi it failed there again (CI run of 4a7e377) until vi
        # had the same start.
        f".nodeset v(vpre_f)={v_start:.6f} v(vi)={v_start:.6f}",
        ".control",
        f"tran 2p {tl.tstop:.6e} 0 {T_MAX}",
        f"wrdata {out} " + " ".join(probes),
        ".endc", ".end"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

PROBES = {"vi": "v(vi)", "lp": "v(lp)", "ln": "v(ln)", "vr": f"v({pump.NODE['vr']})", "vpre": "v(vpre)",
          "pump_i": "i(vpr_pi)", "lpf": "i(vpr_lpf)", "vimon": "i(vpr_mon)", "vco": "i(vpr_vco)"}
BLOCKS = ("pump_i", "lpf", "vimon", "vco")


def hold_run(env, band, tag, v_start, tl):
    """One holdover run from v_start: vi's drift with div running and over the hold, the tank's
    swing, the matching amplifier's movement before the release and each block's mean current
    from vi over the hold."""
    name = f"hold_{tag}"
    spice.run(hold_deck(env, band, v_start, list(PROBES.values()), tl, f"{name}.txt"), name, env.dir)
    d = spice.read_wrdata(env.dir / f"{name}.txt", list(PROBES))
    t = d["time"]
    h0, h1 = tl.hold_start, tl.hold_start + tl.hold
    try:
        res = dict(dv_run=hold_drift(t, d["vi"], tl.run_start, tl.run),
                   dv_hold=hold_drift(t, d["vi"], h0, tl.hold),
                   swing=tank_swing(t, d["lp"], d["ln"]),
                   settle=pump.drift(t, d["vr"], T_REL, pump.T_WATCH),
                   v0=window_mean(t, d["vi"], tl.run_start, tl.run_start + SPAN),
                   vpre=window_mean(t, d["vpre"], h0, h1),
                   current={b: window_mean(t, d[b], h0, h1) for b in BLOCKS})
        res["dv"] = hold_figure(res["dv_hold"], res["dv_run"], tl.run, tl.hold)
    except measure.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    if res["swing"] > SWING_MAX:
        raise SimError(f"{name}: the tank started ({res['swing'] * 1e3:.1f} mV), the run is not at its DC point")
    return res


def oscillator(env, vis):
    """The band nearest F_OUT at the window's middle, and K_I (Hz/V) from a pair of points around
    each of `vis` in it, measured as the vco bench measures its points."""
    mid = 0.5 * sum(cells.window(env.vdd))
    settled = {}

    def f_band(k):
        # a band's state does not settle another band's point within the vco bench's chain pass
        settled[k] = vco.measure_point(env, env.dir, f"hold_band{k}", k, mid, 0.0)
        return settled[k]["f"]

    try:
        band, f_mid = band_walk(f_band)
    except measure.MeasureError as exc:
        raise SimError(str(exc)) from exc
    points = [(band, v + s * DV_KI, 0.0) for v in vis for s in (-1, 1)]
    res = vco.measure_points(env, points, env.dir, "hold_ki", jobs=JOBS,
                             starts=[settled[band]["state"]] * len(points))
    ki = []
    try:
        for k, v in enumerate(vis):
            ki.append(float(vco.k_segments([v - DV_KI, v + DV_KI], [res[2 * k]["f"], res[2 * k + 1]["f"]])[0]))
        one_sign(ki)
    except measure.MeasureError as exc:
        raise SimError(str(exc)) from exc
    return band, f_mid, ki


def main():
    env = spice.Env()
    cells.require(env, ["pfd", "pump_p", "pump_i", "lpf", "vimon", "bias", "vco", "prescaler", "outbuf"])
    lo, hi = cells.window(env.vdd)
    vis = (lo, 0.5 * (lo + hi), hi)

    band, f_mid, ki = oscillator(env, vis)
    tl = Timeline()
    with ThreadPoolExecutor(JOBS) as ex:
        runs = list(ex.map(lambda a: hold_run(env, band, a[0], a[1], tl), zip(TAGS, vis)))

    ppm = {}
    for k, tag in enumerate(TAGS):
        try:
            ppm[tag] = drift_ppm(runs[k]["dv"], ki[k])
        except measure.MeasureError as exc:
            raise SimError(f"{tag}: {exc}") from exc

    figure("drift_ppm", worst_ppm(ppm))
    for k, tag in enumerate(TAGS):
        figure(f"drift_{tag}_mv", runs[k]["dv"] * 1e3)
        figure(f"ki_{tag}_mhz_per_v", ki[k] / 1e6)
        figure(f"ppm_{tag}", ppm[tag])
        figure(f"hold_{tag}_mv", runs[k]["dv_hold"] * 1e3)
        figure(f"running_{tag}_mv", runs[k]["dv_run"] * tl.hold / tl.run * 1e3)
        figure(f"vi_{tag}_v", runs[k]["v0"])
    figure("band", band, "d")
    figure("tank_swing_mv", max(r["swing"] for r in runs) * 1e3)
    figure("settle_mv", max(r["settle"] for r in runs) * 1e3)
    print(f"# holdover at {env.corner}: figures taken with the tank held at its DC point (not running); "
          f"band {band} (" + ", ".join(f"b{b} {f / 1e9:.4f}" for b, f in f_mid.items())
          + f" GHz at vi {vis[1]:.3f} V); bias cell vpre {runs[1]['vpre']:.4f} V", file=sys.stderr)
    print(f"# drift over {tl.hold * 1e6:.0f} us with div stopped, and with div running over "
          f"{tl.run * 1e9:.0f} ns at its rate; each point's figure is the larger", file=sys.stderr)
    for k, tag in enumerate(TAGS):
        print(f"# {tag}: mean current from vi into each block over the hold (leakage less its C dv/dt), pA: "
              + ", ".join(f"{b} {runs[k]['current'][b] * 1e12:+.3f}" for b in BLOCKS), file=sys.stderr)
    print(f"# holdover bench: cpu_s = {cpu_seconds():.1f}", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as exc:
        print(f"holdover bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
