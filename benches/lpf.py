#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lpf.py   Filter values and the proportional pole
# ----------------------------------------------------------------------------
# Run: make netlist && signoff sim signoff/cusp_fabric.toml lpf --corner tt
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from cusp import measure, spice  # noqa: E402
from cusp.cells import require  # noqa: E402
from cusp.spice import SimError, cpu_seconds, figure  # noqa: E402

CELLS = ["lpf", "bias", "pump_p", "pump_i", "vco", "prescaler", "outbuf", "vimon"]   # the last three: bias loads
PORT_BAND = 0            # the oscillator's vp port as the blocks bench takes it: band 0, vi at vpre


def pole_hz(r_p, c_p):
    """Proportional path's pole, 1 / (2 pi R_P C_P), with C_P the whole capacitance on vp."""
    r, c = float(r_p), float(c_p)
    if not (np.isfinite(r) and np.isfinite(c) and r > 0 and c > 0):
        raise measure.MeasureError(f"R_P {r:.3g} ohm and C_P {c:.3g} F must be positive")
    return 1.0 / (2 * np.pi * r * c)


def main():
    env = spice.Env()
    require(env, CELLS)
    lpf = blocks.measure_lpf(env, env.dir)
    c_vp, _ = blocks.measure_ports(env, env.dir, PORT_BAND, [0.0])
    c_p = lpf["c_p"] + c_vp[0]
    figure("r_p_kohm", lpf["r_p"] / 1e3)
    figure("c_p_pf", lpf["c_p"] * 1e12)
    figure("c_vp_pf", c_vp[0] * 1e12)
    figure("c_i_pf", lpf["c_i"] * 1e12)
    figure("pole_mhz", pole_hz(lpf["r_p"], c_p) / 1e6)
    print(f"lpf bench CPU {cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as exc:
        print(f"lpf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
