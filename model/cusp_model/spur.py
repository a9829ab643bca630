# ----------------------------------------------------------------------------
# spur.py   Reference spur: published relation and the model's spectrum
# ----------------------------------------------------------------------------
import dataclasses
import math
from numbers import Real

import numpy as np
from scipy.special import j0, j1

from .edges import Loop
from .loop import from_params
from .params import TRIM_NOMINAL, PumpTable

SAMPLES        = 4096      # points over the reference period
SETTLE_PERIODS = 600       # reference periods of lock before the period is read
STEADY_S       = 0.05e-12  # s, largest spread of the phase error over the last 20 periods
MISMATCH_S     = 20e-12    # s, delay mismatch of the paired-pulse check
DIFFERENCE     = 0.05      # pump_p's up/dn ratio against pump_i's, net-charge check
FLOOR_MARGIN   = 30.0      # dB, least height of each check's spur above the model's floor
BESSEL_LIMIT   = 2.4048    # rad, first zero of J0


class SpurError(ValueError):
    """An input that the spur relation or the spectrum cannot use."""


def _value(name, value, zero=False, signed=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SpurError(f"{name} is not a finite number: {value!r}")
    value = float(value)
    if signed:
        return abs(value)
    if value < 0 or (value == 0 and not zero):
        raise SpurError(f"{name} = {value!r} must be a positive magnitude")
    return value


def _dbc(amplitude):
    return 20 * math.log10(amplitude) if amplitude > 0 else -math.inf


# ---------------------------------------------------------------- the relation

# Paired pulses: I for dt_d at the edge and -I for dt_d a turn-on later put I dt_d f_ref
# (j 2 pi f_ref dt_on) into the current's fundamental, and R_P's impedance there is R_P f_p / f_ref.
# With I R_P K_P = 2 pi N f_c the sideband, half the modulation index, is the term below.
def paired_pulse_dbc(n, f_c, f_ref, f_p, delay_mismatch_s, turn_on_s):
    n = _value("N", n)
    f_c = _value("f_c", f_c)
    f_ref = _value("f_ref", f_ref)
    f_p = _value("f_p", f_p)
    delay = _value("delay mismatch", delay_mismatch_s, signed=True)
    turn_on = _value("turn-on time", turn_on_s)
    return _dbc((2 * math.pi) ** 2 * n * f_c * f_ref * delay * turn_on) - _dbc(f_ref / f_p)


# A net charge Q a cycle puts 2 Q f_ref into the fundamental, which C_P alone integrates above the
# pole, so the index is K_P Q / (pi f_ref C_P). This is K_P Q R_P less 20 log10(f_ref / f_p).
def net_charge_dbc(k_p, charge_c, f_ref, c_p):
    k_p = _value("K_P", k_p)
    charge = _value("net charge", charge_c, signed=True)
    f_ref = _value("f_ref", f_ref)
    c_p = _value("C_P", c_p)
    return _dbc(k_p * charge / (2 * math.pi * f_ref * c_p))


# The paired pulses' fundamental lies in quadrature with that of a net charge at the same edge,
# so the two terms add as powers.
def combined_dbc(*terms):
    if not terms:
        raise SpurError("no spur terms to combine")
    power = 0.0
    for term in terms:
        if isinstance(term, bool) or not isinstance(term, Real) or math.isnan(term) \
                or term == math.inf:
            raise SpurError(f"spur term {term!r} is not a level in dBc")
        power += 10 ** (term / 10) if term > -math.inf else 0.0
    return 10 * math.log10(power) if power > 0 else -math.inf


def relation_dbc(loop, delay_mismatch_s, turn_on_s, charge_c):
    """Both terms and their sum (dBc) for a LoopParams; f_c is its unity-gain frequency."""
    f_c = loop.unity_gain_hz()
    paired = paired_pulse_dbc(loop.n, f_c, loop.f_ref, loop.pole_hz(), delay_mismatch_s, turn_on_s)
    net = net_charge_dbc(loop.k_p, charge_c, loop.f_ref, loop.c_p)
    return dict(paired=paired, net=net, total=combined_dbc(paired, net), f_c=f_c)


# ---------------------------------------------------------------- spectrum of the phase

def spur_dbc(times, vi, vp, params, band):
    """Spur at f_ref (dBc) of the band steered by vi(t) and vp(t), and the modulation index (rad).

    times runs over exactly one reference period, evenly, with both ends; the phase is taken
    through the fitted f(vi) and K_P, its drift over the period removed.
    """
    t, vi, vp = (np.asarray(x, dtype=float) for x in (times, vi, vp))
    if t.ndim != 1 or t.size < 65 or vi.shape != t.shape or vp.shape != t.shape:
        raise SpurError("need 65 or more times, with one vi and one vp each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vi)) and np.all(np.isfinite(vp))):
        raise SpurError("a time, vi or vp is not finite")
    period = 1.0 / params.f_ref
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * period / step.size:
        raise SpurError("times are not evenly spaced and rising")
    if abs(t[-1] - t[0] - period) > 1e-6 * period:
        raise SpurError(f"times span {(t[-1] - t[0]) * 1e9:.4g} ns, not one reference period")
    if not isinstance(band, (int, np.integer)) or not 0 <= band < len(params.f_grid):
        raise SpurError(f"no band {band!r}")

    f = params.f_hz(band, vi, vp)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * step)))
    phase -= phase[-1] * (t - t[0]) / (t[-1] - t[0])
    m = t.size - 1
    index = float(abs(2.0 / m * np.sum(phase[:m] * np.exp(-2j * np.pi * np.arange(m) / m))))
    if index >= BESSEL_LIMIT:
        raise SpurError(f"modulation index {index:.3g} rad: no carrier to hold a spur against")
    return _dbc(j1(index) / j0(index)), index


# ---------------------------------------------------------------- the model in lock

def locked(params, band, trim=TRIM_NOMINAL, periods=SETTLE_PERIODS):
    """The model started in lock at N f_ref in the band and run for periods of the reference."""
    f_lock = params.n * params.f_ref
    params = dataclasses.replace(params, vpre=params.vi_for(band, f_lock))
    period = 1.0 / params.f_ref

    # the PFD is held clear through the first ref edge, and the divided edge meets the second
    t0 = 2 * period - params.div_delay_s - params.n / f_lock
    loop = Loop(params, t0=t0, band=band, trim=trim, pfd_clr=1)
    loop.run_until(1.5 * period)
    loop.set(pfd_clr=0)
    loop.run_until((periods + 2) * period)

    errors = loop.trace.error_s[-20:]
    if errors.size < 20 or not np.all(np.isfinite(errors)) or np.ptp(errors) > STEADY_S:
        raise SpurError(f"the model is not in steady lock after {periods} periods "
                        f"(phase error spread {np.ptp(errors) * 1e12:.3g} ps)")
    return loop


def model_period(loop, samples=SAMPLES):
    """vi and vp over one reference period from half a period before a ref edge, read from the
    model's own updates at each time."""
    period = 1.0 / loop.params.f_ref
    start = loop.next_reference_s - 0.5 * period
    if start < loop.t:
        start += period
    times = start + np.arange(samples + 1) * (period / samples)
    vi, vp = np.empty(times.size), np.empty(times.size)
    for k, t in enumerate(times):
        loop.run_until(t)
        vi[k], vp[k] = loop.vi, loop.vp
    return times, vi, vp


def model_spur_dbc(params, band, trim=TRIM_NOMINAL):
    loop = locked(params, band, trim)
    times, vi, vp = model_period(loop)
    return spur_dbc(times, vi, vp, loop.params, band)[0]


# ---------------------------------------------------------------- the checks' pump cases

def matched_pumps(params):
    """Each pump's up and dn tables replaced by their mean: no net charge at any voltage."""
    def matched(table):
        mean = 0.5 * (table.i_up + table.i_dn)
        return PumpTable(v=table.v, i_up=mean, i_dn=mean.copy())
    return dataclasses.replace(params, pump_p=matched(params.pump_p), pump_i=matched(params.pump_i))


def unequal_pump_p(params, difference):
    """pump_p's up over dn raised by difference against pump_i's matched pair, its mean kept."""
    table = matched_pumps(params).pump_p
    pump_p = PumpTable(v=table.v, i_up=table.i_up * (1 + 0.5 * difference),
                       i_dn=table.i_dn * (1 - 0.5 * difference))
    return dataclasses.replace(matched_pumps(params), pump_p=pump_p)


def relation_check(params, band, trim=TRIM_NOMINAL, mismatch_s=MISMATCH_S, difference=DIFFERENCE):
    """The model's spur against each term of the relation, in lock at N f_ref in the band.

    Paired pulses: both pumps matched, dn's switches mismatch_s after up's on both edges, the
    turn-on the PFD's reset. Net charge: pump_p's up and dn difference apart, pump_i matched, so
    lock leaves both switches on for the reset and Q = difference I_P t_reset.
    """
    vi = params.vi_for(band, params.n * params.f_ref)
    matched = matched_pumps(params)
    floor = model_spur_dbc(matched, band, trim)

    # The relation's pulses carry each pump's static current, so its f_c is the static-current
    # loop's; the model's lock gain acts only on the width difference, zero in lock here.
    paired = dataclasses.replace(matched, mismatch_s=mismatch_s)
    loop = from_params(paired, band, vi, trim, static=True)
    paired_relation = relation_dbc(loop, mismatch_s, params.reset_s, 0.0)["paired"]
    paired_model = model_spur_dbc(paired, band, trim)

    unequal = unequal_pump_p(params, difference)
    loop = from_params(unequal, band, vi, trim, static=True)
    charge = difference * loop.i_p * params.reset_s
    net_relation = relation_dbc(loop, 0.0, params.reset_s, charge)["net"]
    net_model = model_spur_dbc(unequal, band, trim)

    if min(paired_model, net_model) < floor + FLOOR_MARGIN:
        raise SpurError(f"a check's spur lies within {FLOOR_MARGIN:g} dB of the model's floor "
                        f"({floor:.1f} dBc)")
    return dict(
        floor_dbc=floor, charge_c=charge, f_c=loop.unity_gain_hz(), f_p=loop.pole_hz(),
        paired_model_dbc=paired_model, paired_relation_dbc=paired_relation,
        paired_err_db=abs(paired_model - paired_relation),
        net_model_dbc=net_model, net_relation_dbc=net_relation,
        net_err_db=abs(net_model - net_relation),
    )


def relation_figures(params, band, trim=TRIM_NOMINAL):
    """The blocks bench's figures: each check's error (dB) with the model's and the relation's dBc."""
    check = relation_check(params, band, trim)
    return {
        "spur_relation_err_db":         check["paired_err_db"],
        "spur_relation_model_dbc":      check["paired_model_dbc"],
        "spur_relation_calc_dbc":       check["paired_relation_dbc"],
        "spur_netcharge_err_db":        check["net_err_db"],
        "spur_netcharge_model_dbc":     check["net_model_dbc"],
        "spur_netcharge_calc_dbc":      check["net_relation_dbc"],
    }
