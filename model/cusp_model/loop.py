# ----------------------------------------------------------------------------
# loop.py   Small-signal loop of the PLL
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy.optimize import brentq

from .params import TRIM_NOMINAL


class LoopError(ValueError):
    """An operating point with no negative feedback."""


# L(s) = [I_P K_P R_P / (1 + s R_P C_P) + I_I K_I / (s C_I)] / (N s) x exp(-s T_d)
# K in Hz/V, so the oscillator's phase in cycles integrates K v. Currents and gains are magnitudes
# here: the sign of each path is the loop's, negative feedback. T_d is half a reference period
# (the PFD acts once a period) plus t_loop.
@dataclass
class LoopParams:
    i_p: float = 300e-6
    r_p: float = 10e3
    c_p: float = 1.6e-12
    k_p: float = 100e6
    i_i: float = 25e-6
    k_i: float = 125e6
    c_i: float = 4e-12
    n: int = 24
    f_ref: float = 100e6
    t_loop: float = 0.0  # s, oscillator to PFD

    def __post_init__(self):
        for name in ("i_p", "r_p", "c_p", "k_p", "c_i", "n", "f_ref"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} = {getattr(self, name)!r} must be a positive magnitude")
        for name in ("i_i", "k_i", "t_loop"):
            if not getattr(self, name) >= 0:
                raise LoopError(f"{name} = {getattr(self, name)!r} must be a magnitude, not negative")

    def delay_s(self):
        return 0.5 / self.f_ref + self.t_loop

    def gain(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        prop = self.i_p * self.k_p * self.r_p / (1 + s * self.r_p * self.c_p)
        integ = self.i_i * self.k_i / (s * self.c_i)
        return (prop + integ) / (self.n * s) * np.exp(-s * self.delay_s())

    def unity_gain_hz(self):
        g = lambda f: np.log(abs(self.gain(f)))  # noqa: E731
        return float(brentq(g, 1e3, self.f_ref / 2))

    def phase_margin_deg(self):
        fc = self.unity_gain_hz()
        return float(180.0 + np.degrees(np.angle(self.gain(fc))))

    def closed_loop_3db_hz(self):
        h = lambda f: abs(self.gain(f) / (1 + self.gain(f))) - 1 / np.sqrt(2)  # noqa: E731
        return float(brentq(h, self.unity_gain_hz() / 2, self.f_ref / 2))

    def zero_hz(self):
        return self.i_i * self.k_i / (2 * np.pi * self.i_p * self.r_p * self.k_p * self.c_i)

    def pole_hz(self):
        return 1 / (2 * np.pi * self.r_p * self.c_p)

    # ---- phase-step response
    # The error e = t(div) - t(ref) after a unit step at t = 0, E(s) = 1 / (s (1 + L(s))), from the
    # loop's own equations with the pumps' mean current I f_ref e delayed by T_d:
    #   C_P dx/dt = I_P f_ref e(t - T_d) - x / R_P
    #   C_I dy/dt = I_I f_ref e(t - T_d)
    #   de/dt     = -(K_P x + K_I y) / (N f_ref)
    def phase_step_error(self, times):
        times = np.asarray(times, dtype=float)
        h = min(self.r_p * self.c_p, 1 / (2 * np.pi * self.unity_gain_hz())) / 50
        delay = self.delay_s()

        # A delay under a hundredth of a step is taken as none; any other gets 50 steps or more.
        if delay < 0.01 * h:
            delay = 0.0
        else:
            h = min(h, delay / 50)
        steps = int(np.ceil(max(times.max(), 0.0) / h)) + 1
        error = step_error(h, steps, delay, self.i_p * self.f_ref / self.c_p, self.r_p * self.c_p,
                           self.i_i * self.f_ref / self.c_i, self.k_p / (self.n * self.f_ref),
                           self.k_i / (self.n * self.f_ref))
        return np.interp(times, np.arange(steps + 1) * h, error)


# ---- RK4 on the step response's equations
# dx/dt = proportional u - x / tau,  dy/dt = integral u,  de/dt = -(k_x x + k_y y),  u = e(t - delay)
@njit(cache=True)
def step_error(h, steps, delay, proportional, tau, integral, k_x, k_y):
    error = np.zeros(steps + 1)
    error[0] = 1.0

    def delayed(t):
        if t < delay:
            return 0.0
        position = (t - delay) / h
        k = min(int(position), steps - 1)
        return error[k] + (position - k) * (error[k + 1] - error[k])

    def slope(x, y, e, u):
        return proportional * u - x / tau, integral * u, -(k_x * x + k_y * y)

    x, y, e = 0.0, 0.0, 1.0
    for k in range(steps):
        t = k * h
        # with no delay the input is the state's own error
        u0 = delayed(t) if delay > 0 else e
        dx1, dy1, de1 = slope(x, y, e, u0)
        x2, y2, e2 = x + h / 2 * dx1, y + h / 2 * dy1, e + h / 2 * de1
        u1 = delayed(t + h / 2) if delay > 0 else e2
        dx2, dy2, de2 = slope(x2, y2, e2, u1)
        x3, y3, e3 = x + h / 2 * dx2, y + h / 2 * dy2, e + h / 2 * de2
        u2 = u1 if delay > 0 else e3
        dx3, dy3, de3 = slope(x3, y3, e3, u2)
        x4, y4, e4 = x + h * dx3, y + h * dy3, e + h * de3
        u3 = delayed(t + h) if delay > 0 else e4
        dx4, dy4, de4 = slope(x4, y4, e4, u3)
        x += h / 6 * (dx1 + 2 * dx2 + 2 * dx3 + dx4)
        y += h / 6 * (dy1 + 2 * dy2 + 2 * dy3 + dy4)
        e += h / 6 * (de1 + 2 * de2 + 2 * de3 + de4)
        error[k + 1] = e
    return error


# ---- operating point from the parameter file
# t_loop is the divider's delay from the oscillator's phase to the divided edge. The PFD's reset
# pulse is left out: both pumps carry it together, so the net charge still starts at the earlier edge.
# Each pump's current is its static one times its gain at the lock point (the slope of its net
# charge against offset there), unless `static` asks for the static currents alone.
# The PFD's up (divided edge late) drives the pumps' dn current, which raises f only when f falls
# with the control: the gain each path feeds back is -K. A file whose f rises with vp or vi makes
# this loop run away, and has no bandwidth or margin.
def from_params(params, band, vi, trim=TRIM_NOMINAL, static=False):
    i_p = 0.5 * (params.i_up("pump_p", params.vcm, trim) + params.i_dn("pump_p", params.vcm, trim))
    i_i = 0.5 * (params.i_up("pump_i", vi) + params.i_dn("pump_i", vi))
    if not static:
        i_p, i_i = i_p * params.gain_p, i_i * params.gain_i
    k_p = -float(params.k_p[band])
    k_i = -float(params.k_i(band, vi))
    if not (k_p > 0 and k_i >= 0):
        raise LoopError(f"band {band}: K_P {-k_p / 1e6:.1f} and K_I {-k_i / 1e6:.1f} MHz/V at "
                        f"{vi:.3f} V; the pumps' wiring wants f to fall with vp and vi")
    return LoopParams(i_p=float(i_p), r_p=params.r_p, c_p=params.c_p, k_p=k_p,
                      i_i=float(i_i), k_i=k_i, c_i=params.c_i,
                      n=params.n, f_ref=params.f_ref, t_loop=params.div_delay_s)
