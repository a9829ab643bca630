# ----------------------------------------------------------------------------
# params.py   The model's parameter file, read and checked
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS = 8
TRIM_CODES = 16
TRIM_NOMINAL = 5


class ParamsError(ValueError):
    """A parameter file that the model cannot use."""


# ---- checked readers

def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamsError(f"missing key {path}")
        node = node[key]
    return node


def _number(tree, path, positive=False, nonnegative=False):
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{path} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{path} must be positive: {value}")
    if nonnegative and value < 0:
        raise ParamsError(f"{path} must not be negative: {value}")
    return float(value)


def _array(tree, path, length=None, rising=False, nonnegative=False, positive=False):
    value = _get(tree, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{path} is not an array of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ParamsError(f"{path} is not a flat list of numbers")
    if length is not None and array.size != length:
        raise ParamsError(f"{path} has {array.size} values, needs {length}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{path} holds a value that is not finite")
    if rising and (array.size < 2 or np.any(np.diff(array) <= 0)):
        raise ParamsError(f"{path} must rise strictly (two points or more)")
    if nonnegative and np.any(array < 0):
        raise ParamsError(f"{path} holds a negative value")
    if positive and np.any(array <= 0):
        raise ParamsError(f"{path} holds a value that is not positive")
    return array


def monotonic(values):
    step = np.diff(np.asarray(values, dtype=float))
    return step.size > 0 and (np.all(step > 0) or np.all(step < 0))


# ---- pump tables

@dataclass(frozen=True)
class PumpTable:
    v: np.ndarray
    i_up: np.ndarray
    i_dn: np.ndarray

    # Outside the table the end currents are held (np.interp clamps), never extrapolated. The
    # tables should reach the rails, where I(v) has fallen to zero, so that vp and vi stop at the
    # pumps' compliance inside the table.
    def up(self, v):
        return np.interp(v, self.v, self.i_up)

    def dn(self, v):
        return np.interp(v, self.v, self.i_dn)


def _pump(tree, name):
    v = _array(tree, f"{name}.v", rising=True)
    i_up = _array(tree, f"{name}.i_up_a", length=v.size, nonnegative=True)
    i_dn = _array(tree, f"{name}.i_dn_a", length=v.size, nonnegative=True)
    return PumpTable(v=v, i_up=i_up, i_dn=i_dn)


# ---- parameter set

@dataclass(frozen=True)
class Params:
    source: str
    corner: str
    vdd: float
    f_ref: float
    n: int
    vcm: float
    vpre: float
    window: tuple
    vi_grid: np.ndarray        # V, rising
    f_grid: np.ndarray         # Hz, [band, vi] at vp = vcm, strictly monotonic in vi
    k_p: np.ndarray            # Hz/V, per band, the same sign as the rows' slope
    pump_p: PumpTable          # at trim code 5
    trim_gain: np.ndarray
    pump_i: PumpTable
    reset_s: float
    skew_s: float
    gain_p: float              # each pump's slope of net charge against offset at the lock point,
    gain_i: float              # over its static current
    span_p_s: float            # s, offset over which the slope falls back to the static current
    span_i_s: float
    r_p: float
    c_p: float
    c_i: float
    div_delay_s: float
    div_width_s: float
    lkw_early_s: float
    lkw_late_s: float
    trim_table: tuple
    # The file's skew is carried on turn-on alone, so lock absorbs it; a delay mismatch on both
    # edges (paired pulses) is set only by the spur relation's check.
    mismatch_s: float = 0.0    # s, dn's switch after up's on both edges

    # ---- oscillator
    # f(vi) is linear between grid points and held at the end values outside the grid: no linear
    # extrapolation, since vi stops at the pumps' compliance anyway and the grid covers the window.
    def f_hz(self, band, vi, vp=None):
        f = np.interp(vi, self.vi_grid, self.f_grid[band])
        if vp is not None:
            f = f + self.k_p[band] * (np.asarray(vp, dtype=float) - self.vcm)
        return f

    @property
    def tuning_sign(self):
        """-1 when f falls with vi and vp (the product's polarity), +1 when it rises."""
        return int(np.sign(self.f_grid[0, -1] - self.f_grid[0, 0]))

    def k_i(self, band, vi):
        """df/dvi (Hz/V, signed) of the interpolated curve; the mean of both sides at a grid point."""
        slope = np.diff(self.f_grid[band]) / np.diff(self.vi_grid)
        vi = np.asarray(vi, dtype=float)
        below = np.clip(np.searchsorted(self.vi_grid, vi, side="left") - 1, 0, slope.size - 1)
        above = np.clip(np.searchsorted(self.vi_grid, vi, side="right") - 1, 0, slope.size - 1)
        inside = (vi >= self.vi_grid[0]) & (vi <= self.vi_grid[-1])
        return np.where(inside, 0.5 * (slope[below] + slope[above]), 0.0)

    def vi_for(self, band, f_hz):
        """The vi (V) at which the band runs at f_hz with vp at vcm, on a rising or falling curve."""
        curve, grid = self.f_grid[band], self.vi_grid
        if not monotonic(curve):
            raise ParamsError(f"band {band}: f(vi) is not strictly monotonic, no unique vi")
        if curve[-1] < curve[0]:
            curve, grid = curve[::-1], grid[::-1]
        if not curve[0] <= f_hz <= curve[-1]:
            raise ParamsError(f"band {band} does not reach {f_hz / 1e9:.4f} GHz on its grid")
        return float(np.interp(f_hz, curve, grid))

    def band_range_hz(self, band):
        """The band's lowest and highest frequency over the window, vp at vcm."""
        ends = sorted(float(self.f_hz(band, v)) for v in self.window)
        return ends[0], ends[1]

    def vi_lowest(self, band):
        """The window end at which the band runs slowest."""
        lo, hi = self.window
        return lo if self.f_hz(band, lo) < self.f_hz(band, hi) else hi

    # ---- pumps
    def i_up(self, pump, v, trim=TRIM_NOMINAL):
        if pump == "pump_p":
            return self.trim_gain[trim] * self.pump_p.up(v)
        if pump == "pump_i":
            return self.pump_i.up(v)
        raise ParamsError(f"no pump named {pump!r}")

    def i_dn(self, pump, v, trim=TRIM_NOMINAL):
        if pump == "pump_p":
            return self.trim_gain[trim] * self.pump_p.dn(v)
        if pump == "pump_i":
            return self.pump_i.dn(v)
        raise ParamsError(f"no pump named {pump!r}")


# ---- parser

def parse_params(tree):
    if not isinstance(tree, dict):
        raise ParamsError("the parameter file is not a JSON object")
    source = _get(tree, "source")
    corner = _get(tree, "corner")
    if not isinstance(source, str) or not isinstance(corner, str):
        raise ParamsError("source and corner must be text")

    vdd = _number(tree, "vdd", positive=True)
    n = _number(tree, "n", positive=True)
    if n != int(n):
        raise ParamsError(f"n must be a whole number: {n}")

    window = _array(tree, "window_v", length=2, rising=True)
    vi_grid = _array(tree, "vco.vi_v", rising=True)
    if vi_grid[0] > window[0] or vi_grid[-1] < window[1]:
        raise ParamsError(f"vco.vi_v ({vi_grid[0]}..{vi_grid[-1]} V) does not cover the window")
    rows = _get(tree, "vco.f_hz")
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise ParamsError(f"vco.f_hz needs {BANDS} bands")
    f_grid = np.array([_array({"row": row}, "row", length=vi_grid.size, positive=True)
                       for row in rows])

    # One polarity for every band and both controls: the two varactor pairs are the same device.
    signs = set()
    for band, row in enumerate(f_grid):
        if not monotonic(row):
            raise ParamsError(f"vco.f_hz band {band} is not strictly monotonic in vi")
        signs.add(np.sign(row[-1] - row[0]))
    if len(signs) != 1:
        raise ParamsError("vco.f_hz: bands rise and fall with vi, one polarity is needed")
    k_p = _array(tree, "vco.kp_hz_per_v", length=BANDS)
    if np.any(np.sign(k_p) != signs.pop()):
        raise ParamsError("vco.kp_hz_per_v must be nonzero with the sign of f(vi)'s slope")

    trim_table = _array(tree, "trim_table", length=BANDS)
    if np.any(trim_table != np.round(trim_table)) or np.any(trim_table < 0) \
            or np.any(trim_table >= TRIM_CODES):
        raise ParamsError("trim_table codes must be whole numbers 0..15")

    trim_gain = _array(tree, "pump_p.trim_gain", length=TRIM_CODES, positive=True)
    if abs(trim_gain[TRIM_NOMINAL] - 1.0) > 1e-6:
        raise ParamsError(f"pump_p.trim_gain[{TRIM_NOMINAL}] must be 1: the tables are at that code")

    early = _number(tree, "lkw.early_s")
    late = _number(tree, "lkw.late_s")
    if late <= early:
        raise ParamsError("lkw.late_s must be later than lkw.early_s")

    return Params(
        source=source,
        corner=corner,
        vdd=vdd,
        f_ref=_number(tree, "f_ref_hz", positive=True),
        n=int(n),
        vcm=_number(tree, "vcm_v", positive=True),
        vpre=_number(tree, "vpre_v", positive=True),
        window=(float(window[0]), float(window[1])),
        vi_grid=vi_grid,
        f_grid=f_grid,
        k_p=k_p,
        pump_p=_pump(tree, "pump_p"),
        trim_gain=trim_gain,
        pump_i=_pump(tree, "pump_i"),
        reset_s=_number(tree, "pfd.reset_s", nonnegative=True),
        skew_s=_number(tree, "pfd.skew_s"),
        gain_p=_number(tree, "pfd.gain_p", positive=True),
        gain_i=_number(tree, "pfd.gain_i", positive=True),
        span_p_s=_number(tree, "pfd.span_p_s", positive=True),
        span_i_s=_number(tree, "pfd.span_i_s", positive=True),
        r_p=_number(tree, "lpf.r_p_ohm", positive=True),
        c_p=_number(tree, "lpf.c_p_f", positive=True),
        c_i=_number(tree, "lpf.c_i_f", positive=True),
        div_delay_s=_number(tree, "div.delay_s", nonnegative=True),
        div_width_s=_number(tree, "div.width_s", positive=True),
        lkw_early_s=early,
        lkw_late_s=late,
        trim_table=tuple(int(code) for code in trim_table),
    )


def load_params(path):
    try:
        tree = json.loads(Path(path).read_text())
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    return parse_params(tree)
