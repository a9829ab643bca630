# ----------------------------------------------------------------------------
# pump_match.py   One pump's up and down match over its output
# ----------------------------------------------------------------------------
# Run: signoff sim signoff/pump_i.toml pump_i_match --corner tt
#      (as a command: python3 benches/pump_match.py pump_p|pump_i)
import copy
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cusp import cells, measure, spice  # noqa: E402
from cusp.spice import SimError, figure  # noqa: E402
import pump  # noqa: E402

SCHEMATICS = spice.ROOT / "build" / "netlist"
MARGIN     = 0.45      # the window's distance from each rail

# The cell under test comes from signoff's netlist (extracted once drawn); the cells around it,
# the bias and the other pump, from their schematics, as they sit in the chip.
AROUND = {"pump_p": ("bias", "pump_i"), "pump_i": ("bias", "pump_p")}
SWEEP  = {"pump_p": "p", "pump_i": "i"}


# ---------------------------------------------------------------- measurements

def worst_in_window(v, mismatch_pct, lo, hi):
    """Largest |mismatch| (%) over lo <= v <= hi, the mismatch at lo and hi interpolated linearly."""
    v = np.asarray(v, dtype=float)
    m = np.asarray(mismatch_pct, dtype=float)
    if v.ndim != 1 or v.shape != m.shape or v.size < 2 or np.any(np.diff(v) <= 0):
        raise measure.MeasureError("need increasing v and a mismatch of the same length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(m))):
        raise measure.MeasureError("sweep holds a value that is not finite")
    if not lo < hi:
        raise measure.MeasureError(f"empty window {lo} to {hi} V")
    if lo < v[0] - 1e-9 or hi > v[-1] + 1e-9:
        raise measure.MeasureError(f"window {lo:.3f} to {hi:.3f} V outside the sweep {v[0]:.3f} to {v[-1]:.3f} V")
    inside = m[(v > lo) & (v < hi)]
    ends = np.interp([lo, hi], v, m)
    return float(np.max(np.abs(np.concatenate((inside, ends)))))


# ---------------------------------------------------------------- cells

def cell_netlist(env, cell, folder):
    """One netlist file with the cell under test from signoff and the others from build/netlist."""
    if cell not in AROUND:
        raise SimError(f"no match bench for cell {cell!r}: pump_p or pump_i")
    if cells.ports_in(env.netlist.read_text(), cell) is None:
        raise SimError(f"{cell} missing from {env.netlist}")
    others = {other: SCHEMATICS / f"{other}.spice" for other in AROUND[cell]}
    return cells.netlist_with(env, others, Path(folder) / f"cells_{cell}.spice")


def measure_match(env, cell):
    """Worst |I_up/I_dn - 1| (%) of the cell over MARGIN to vdd - MARGIN, and its up current at vdd/2."""
    folder = Path(env.dir)
    run_env = copy.copy(env)
    run_env.netlist = cell_netlist(env, cell, folder)
    spice.run(pump.match_deck(run_env), "pump_match", folder, hsa=False)
    tag = SWEEP[cell]
    up = spice.read_wrdata(folder / f"match_{tag}_up.txt", ["i"])
    dn = spice.read_wrdata(folder / f"match_{tag}_dn.txt", ["i"])
    v, i_up, _, mis = pump.sweep_match(np.column_stack((up["time"], up["i"])),
                                       np.column_stack((dn["time"], dn["i"])))
    worst = worst_in_window(v, mis, MARGIN, env.vdd - MARGIN)
    return worst, float(np.interp(env.vdd / 2, v, i_up))


def main(argv):
    if len(argv) != 2:
        raise SimError("usage: pump_match.py pump_p|pump_i")
    env = spice.Env()
    worst, i_mid = measure_match(env, argv[1])
    figure("mismatch_pct", worst)
    figure("i_up_ua", i_mid * 1e6)
    print(f"pump_match bench CPU {spice.cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimError, measure.MeasureError, OSError) as exc:
        print(f"pump_match bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
