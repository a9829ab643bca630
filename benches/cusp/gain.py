# ----------------------------------------------------------------------------
# gain.py   Pumps' net charge against offset, lock-point gain
# ----------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError, crossings

# ---- offsets of the one run (div minus ref, s), one cycle each
# The lead cycles start the PFD from its clear. The near points give the lock point and the slope;
# the far ones the offset span over which the slope exceeds the static current. REPEAT follows the
# longest pulses of either sign, so that its three cycles show how far a cycle's charge depends on
# the cycle before it.
LEAD     = (0.0, 0.0)
NEAR     = tuple(k * 5e-12 for k in range(-6, 7))
REPEAT   = 10e-12
FAR      = (-100e-12, 100e-12, -300e-12, 300e-12, -1e-9, REPEAT, 1e-9, REPEAT)
OFFSETS  = LEAD + NEAR + FAR

T_REF    = 10e-9
T_FIRST  = 5e-9       # first reference edge; the PFD is cleared until T_CLEAR
T_CLEAR  = 2e-9
T_QUIET  = 3e-9       # cycle bound before each reference edge

FIT_SPAN = 15e-12     # points within this of pump_i's zero take part in the local fit
FIT_MIN  = 4
SPANS    = np.geomspace(5e-12, 2e-9, 400)   # candidate spans of the gain's shape


# ---------------------------------------------------------------- schedule

def schedule(offsets=OFFSETS, t_first=T_FIRST):
    """Reference edges, divided edges and the cycle bounds around them (one bound more than edges)."""
    off = np.asarray(offsets, dtype=float)
    if off.ndim != 1 or off.size == 0 or not np.all(np.isfinite(off)):
        raise MeasureError("offsets must be a flat list of finite numbers")
    if np.any(np.abs(off) >= T_QUIET):
        raise MeasureError("an offset reaches past the cycle bound")
    ref = t_first + T_REF * np.arange(off.size)
    bounds = np.append(ref, ref[-1] + T_REF) - T_QUIET
    return ref, ref + off, bounds


# ---------------------------------------------------------------- waveforms

def cycle_charges(t, i, bounds):
    """Integral of i over each interval between consecutive bounds (trapezoids, ends interpolated)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    b = np.asarray(bounds, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("need rising times with one current each")
    if not np.all(np.isfinite(i)):
        raise MeasureError("current holds a value that is not finite")
    if b.ndim != 1 or b.size < 2 or np.any(np.diff(b) <= 0) or b[0] < t[0] or b[-1] > t[-1]:
        raise MeasureError("cycle bounds must rise and lie inside the waveform")
    q = np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    at = np.interp(b, t, q)
    return np.diff(at)


def pin_offsets(t, ref, div, level, ref_edges, div_edges, window):
    """div's rising crossing minus ref's at `level`, for each pair of scheduled edges; each pin's
    crossing must lie within `window` of its scheduled edge."""
    if len(ref_edges) != len(div_edges) or len(ref_edges) == 0:
        raise MeasureError("need pairs of scheduled ref and div edges")
    rises = [crossings(t, ref, level, "rise"), crossings(t, div, level, "rise")]
    out = []
    for pair in zip(ref_edges, div_edges):
        found = []
        for wave, at in zip(rises, pair):
            near = wave[np.abs(wave - at) <= window]
            if near.size != 1:
                raise MeasureError(f"{near.size} rising edges within {window:.3g} s of {at:.4g} s")
            found.append(near[0])
        out.append(found[1] - found[0])
    return np.asarray(out)


# ---------------------------------------------------------------- lock point and slope

def local_fit(offsets, charges, centre, span=FIT_SPAN):
    """Quadratic through the points within span of centre; its coefficients, highest first."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    near = np.abs(x - centre) <= span
    if np.count_nonzero(near) < FIT_MIN:
        raise MeasureError(f"{np.count_nonzero(near)} points within {span * 1e12:.3g} ps of "
                           f"{centre * 1e12:.3g} ps, {FIT_MIN} needed")
    # offsets in ps keep the fit well scaled
    return np.polyfit((x[near] - centre) * 1e12, q[near], 2)


def lock_point(offsets, charges_i):
    """Offset (s) at which pump_i's net charge a cycle is zero, and the charge's slope there (C/s).

    A later divided edge lengthens the PFD's up pulse, which drives the pumps' dn switches, so the
    charge must fall through zero exactly once over the points; a rising one is a swapped pump."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges_i, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or x.size < FIT_MIN:
        raise MeasureError(f"need {FIT_MIN} or more offsets with one charge each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("an offset or charge is not finite")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two charges at one offset")
    falls = np.nonzero((q[:-1] > 0) & (q[1:] <= 0))[0]
    rises = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if rises.size:
        raise MeasureError("pump_i's charge rises with the offset: the pumps take up and dn unswapped")
    if falls.size != 1:
        raise MeasureError(f"pump_i's charge crosses zero {falls.size} times over "
                           f"{x[0] * 1e12:.3g} to {x[-1] * 1e12:.3g} ps")
    k = falls[0]
    guess = x[k] - q[k] * (x[k + 1] - x[k]) / (q[k + 1] - q[k])
    a, b, c = local_fit(x, q, guess)
    roots = np.roots([a, b, c]) if abs(a) > 1e-12 * abs(b) else np.array([-c / b])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasureError("the local fit has no zero")
    root = roots[np.argmin(np.abs(roots))]
    zero = guess + root * 1e-12
    # the fit's zero may leave the bracket only by its own scatter, read as an offset
    tol = fit_scatter(x, q, guess, (a, b, c)) / max(abs(2 * a * root + b), 1e-300) * 1e-12
    if not x[k] - tol <= zero <= x[k + 1] + tol:
        raise MeasureError(f"the local fit's zero {zero * 1e12:.3g} ps lies outside its bracket "
                           f"{x[k] * 1e12:.3g} to {x[k + 1] * 1e12:.3g} ps by more than its "
                           f"scatter ({tol * 1e12:.3g} ps)")
    return float(zero), slope_at(x, q, zero)


def fit_scatter(offsets, charges, centre, coeffs, span=FIT_SPAN):
    """Root-mean-square residual (C) of the local quadratic over its points, per degree of freedom."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    near = np.abs(x - centre) <= span
    res = q[near] - np.polyval(coeffs, (x[near] - centre) * 1e12)
    return float(np.sqrt(np.sum(res ** 2) / max(res.size - 3, 1)))


def slope_at(offsets, charges, at):
    """d(charge)/d(offset) at `at` (C/s) from the local quadratic."""
    a, b, c = local_fit(offsets, charges, at)
    return float(b * 1e12)


# ---------------------------------------------------------------- shape away from lock

def excess(offset, gain, span):
    """Pulse-width difference beyond the offset's own (s): (gain - 1) span tanh(offset / span), so
    the slope is gain times the static current at the lock point and the static current far off."""
    return (gain - 1.0) * span * np.tanh(np.asarray(offset, dtype=float) / span)


def fit_span(offsets, charges, zero, level, static, gain, spans=SPANS):
    """The span (s) of excess() that best matches a pump's charges, with its rms misfit as a share of
    static x the largest |offset - zero|. The model's charge is level - static (e + excess(e)),
    e = offset - zero; every point takes part."""
    x = np.asarray(offsets, dtype=float) - zero
    q = np.asarray(charges, dtype=float)
    if x.shape != q.shape or x.size < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise MeasureError("need finite offsets with one charge each")
    if not (static > 0 and np.isfinite(gain) and gain > 0):
        raise MeasureError("the span fit needs a positive static current and gain")
    width = (level - q) / static - x
    misfit = [np.sqrt(np.mean((width - excess(x, gain, s)) ** 2)) for s in spans]
    k = int(np.argmin(misfit))
    return float(spans[k]), float(misfit[k] / np.max(np.abs(x)))


# ---------------------------------------------------------------- every figure of a run

def lock_gains(commanded, offsets, q_p, q_i, static_p, static_i):
    """Lock point, each pump's slope (A, a magnitude), gain against its static current and span of
    the gain's shape, from each cycle's commanded offset, offset at the pins and net charge (lead
    cycles left out)."""
    cmd = np.asarray(commanded, dtype=float)
    x = np.asarray(offsets, dtype=float)
    q_p = np.asarray(q_p, dtype=float)
    q_i = np.asarray(q_i, dtype=float)
    if not (cmd.shape == x.shape == q_p.shape == q_i.shape) or x.ndim != 1:
        raise MeasureError("offsets and both pumps' charges must have one value a cycle")
    for name, value in (("static_p", static_p), ("static_i", static_i)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive current: {value!r}")

    # the near points, each at its first cycle, give the lock point and slopes
    pick = np.zeros(x.size, bool)
    for offset in NEAR:
        at = np.nonzero(np.abs(cmd - offset) < 1e-15)[0]
        if at.size:
            pick[at[0]] = True
    zero, slope_i = lock_point(x[pick], q_i[pick])
    slope_p = slope_at(x[pick], q_p[pick], zero)
    if not slope_p < 0:
        raise MeasureError(f"pump_p's charge does not fall with the offset ({slope_p:.3g} A)")
    level_p = float(np.polyval(local_fit(x[pick], q_p[pick], zero), 0.0))

    out = dict(zero_s=zero, slope_p_a=-slope_p, slope_i_a=-slope_i,
               static_p_a=float(static_p), static_i_a=float(static_i), charge_p_c=level_p)
    out["gain_p"] = out["slope_p_a"] / static_p
    out["gain_i"] = out["slope_i_a"] / static_i
    out["span_p_s"], out["misfit_p"] = fit_span(x, q_p, zero, level_p, static_p, out["gain_p"])
    out["span_i_s"], out["misfit_i"] = fit_span(x, q_i, zero, 0.0, static_i, out["gain_i"])
    return out


def history(offsets, charges, repeat=REPEAT):
    """Largest spread (C) of the charges of the cycles at the repeated offset."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    same = np.abs(x - repeat) < 1e-12
    if np.count_nonzero(same) < 2:
        raise MeasureError(f"fewer than two cycles at {repeat * 1e12:.3g} ps")
    return float(np.ptp(q[same]))


# ---------------------------------------------------------------- deck parts

def logic_pwl(rises, width, vdd, edge, complement=False):
    """PWL text of a bench source whose net, one inverter on, rises at each time in `rises` and falls
    `width` later (falls and rises for the complement); the source is the net's inverse."""
    flip = (lambda v: vdd - v) if complement else (lambda v: v)
    points = [(0.0, flip(vdd))]
    for t in np.sort(np.asarray(rises, dtype=float)):
        for at, level in ((t, 0.0), (t + width, vdd)):
            points += [(at - edge / 2, flip(vdd - level)), (at + edge / 2, flip(level))]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"
