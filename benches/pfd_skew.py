# ----------------------------------------------------------------------------
# pfd_skew.py   Drawn PFD into the pumps: steering skew
# ----------------------------------------------------------------------------
# Run: make netlist layout pex && signoff sim signoff/pfd.toml pfd_skew --corner tt
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cusp import cells, measure as waves  # noqa: E402
from cusp.spice import Env, SimError, cpu_seconds, figure, read_wrdata  # noqa: E402
import blocks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The pumps and the bias cell load the PFD as in the loop: the drawn pumps as the loop simulates them
# (build/pex), the rest from their schematics. The bias cell's unused outputs end in their own
# blocks' ib diodes, which blocks.bias_lines copies out of those blocks' netlists.
LOAD_CELLS = {"pump_p": "build/pex", "pump_i": "build/pex", "bias": "build/netlist", "vco": "build/netlist",
              "prescaler": "build/netlist", "outbuf": "build/netlist", "vimon": "build/netlist"}


def worst_skew(t, steer_up, steer_dn, ref_edges, div_edges, window_s):
    """Largest |skew| of the pairs of edges, each timed alone by blocks.pfd_timing."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or ref.shape != div.shape:
        raise waves.MeasureError("need pairs of ref and div edges")
    skews = [blocks.pfd_timing(t, steer_up, steer_dn, 0.0, ref[i:i + 1], div[i:i + 1], window_s)[1]
             for i in range(ref.size)]
    return max(skews, key=abs)


def cells_file(env):
    """The signoff netlist (the extracted PFD) with the loads' netlists after it."""
    others = {cell: ROOT / folder / f"{cell}.spice" for cell, folder in LOAD_CELLS.items()}
    return cells.netlist_with(env, others, env.dir / "pfd_skew_cells.spice")


def main():
    wall = time.time()
    env = Env()
    env.netlist = cells_file(env)
    timing = blocks.measure_pfd(env, env.dir)

    w = read_wrdata(env.dir / "blocks_pfd.dat", ["ref", "div", "up", "dn", "upb", "dnb", "ipfd"])
    t, mid = w["time"], env.vdd / 2
    try:
        ref = waves.crossings(t, w["ref"], mid, "rise")[1:]
        div = waves.crossings(t, w["div"], mid, "rise")[1:]
        worst = worst_skew(t, w["up"] - w["upb"], w["dn"] - w["dnb"], ref, div, blocks.PFD_WINDOW)
    except waves.MeasureError as exc:
        raise SimError(f"pfd_skew: {exc}") from exc

    figure("skew_ps", abs(worst) * 1e12)
    figure("skew_signed_ps", worst * 1e12)
    figure("skew_mean_ps", timing["skew_s"] * 1e12)
    figure("skew_true_ps", timing["skew_true_s"] * 1e12)
    figure("skew_b_ps", timing["skew_b_s"] * 1e12)
    figure("reset_ps", timing["reset_s"] * 1e12)
    figure("latency_ps", timing["latency_s"] * 1e12)
    figure("pin_offset_ps", timing["input_skew_s"] * 1e12)
    figure("power_mw", timing["power_w"] * 1e3)
    print(f"# pfd_skew {cpu_seconds():.0f} CPU s, {time.time() - wall:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"pfd_skew: {exc}", file=sys.stderr)
        sys.exit(1)
