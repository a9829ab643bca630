# ----------------------------------------------------------------------------
# edges.py   Edge-by-edge model of the closed loop
# ----------------------------------------------------------------------------
import math
from collections import deque
from dataclasses import dataclass

import numpy as np
from numba import njit

from .params import BANDS, TRIM_CODES, TRIM_NOMINAL

# Inside a pump pulse the currents follow vp and vi, so the pulse is cut into steps that move
# either by at most DV_STEP; vp and vi then stop where the pump tables fall to zero.
DV_STEP    = 2e-3     # V
LKW_OUT_S  = 1e-9     # s after ref, or at the window's late end if that is later
PFD_OUT_S  = 50e-12   # s from a dn latch change to the dn output

# ---- stop reasons of an analog step
END     = 0
DIVIDED = 1


# ---- free run: no pump current

@njit(cache=True)
def phase_free(s, phase, f_vi, k_p, x0, tau):
    return phase + f_vi * s + k_p * x0 * tau * (1.0 - math.exp(-s / tau))


@njit(cache=True)
def free_run(duration, phase, target, vp, vi, vcm, tau, vi_grid, f_row, k_p):
    # x = vp - vcm decays as x0 exp(-s/tau), so the phase integrates exactly
    f_vi = np.interp(vi, vi_grid, f_row)
    x0 = vp - vcm
    end_phase = phase_free(duration, phase, f_vi, k_p, x0, tau)
    if end_phase < target:
        return duration, end_phase, vcm + x0 * math.exp(-duration / tau), END

    # divided edge inside: Newton on the rising phase, kept inside its bracket
    low, high = 0.0, duration
    f0 = f_vi + k_p * x0
    s = (target - phase) / f0 if f0 > 0 else 0.5 * duration
    for _ in range(100):
        if not low < s < high:
            s = 0.5 * (low + high)
        g = phase_free(s, phase, f_vi, k_p, x0, tau) - target
        if g > 0:
            high = s
        else:
            low = s
        f_s = f_vi + k_p * x0 * math.exp(-s / tau)
        s_new = s - g / f_s if f_s > 0 else 0.5 * (low + high)
        if abs(s_new - s) <= 1e-22 + 1e-15 * s:
            s = s_new
            break
        s = s_new
    s = min(max(s, 0.0), duration)
    return s, target, vcm + x0 * math.exp(-s / tau), DIVIDED


# ---- PFD pulses near lock
# The difference of the pulses' widths that each pump sees is the edges' own difference d plus
# (gain - 1) span tanh(d / span): its slope against d is the pump's gain at the lock point, and the
# static current's one offset far off.

def excess_s(gain, span, d):
    return (gain - 1.0) * span * math.tanh(d / span)


# ---- pump pulse: currents at the present voltages
# Frequency falls with vp and vi, so the PFD's up drives each pump's dn (sink) current and its dn
# the pump's up (source) current. up and dn here are the PFD's outputs as each pump's switches take
# them (_p, _i).

@njit(cache=True)
def pump_currents(vp, vi, up_p, dn_p, up_i, dn_i, gain, p_v, p_up, p_dn, i_v, i_up, i_dn):
    i_p = gain * (dn_p * np.interp(vp, p_v, p_up) - up_p * np.interp(vp, p_v, p_dn))
    i_i = dn_i * np.interp(vi, i_v, i_up) - up_i * np.interp(vi, i_v, i_dn)
    return i_p, i_i


@njit(cache=True)
def pump_step(h, vp, vi, i_p, i_i, vcm, r_p, tau, c_i, vi_grid, f_row, k_p):
    # exact R_P C_P response to i_p held over the step; vi a ramp; phase exact on the
    # proportional path, trapezoidal on the integral path (f is linear in vi between grid points)
    x = vp - vcm
    x_end = i_p * r_p
    decay = math.exp(-h / tau)
    x1 = x_end + (x - x_end) * decay
    vi1 = vi + i_i * h / c_i
    f_integral = 0.5 * (np.interp(vi, vi_grid, f_row) + np.interp(vi1, vi_grid, f_row))
    dphase = f_integral * h + k_p * (x_end * h + (x - x_end) * tau * (1.0 - decay))
    return vcm + x1, vi1, dphase


@njit(cache=True)
def pump_run(duration, phase, target, vp, vi, up_p, dn_p, up_i, dn_i, gain, vcm, r_p, c_p, c_i, vdd,
             p_v, p_up, p_dn, i_v, i_up, i_dn, vi_grid, f_row, k_p, flag_lo, flag_hi):
    # returns elapsed, phase, vp, vi, stop reason, and the offset of a vi flag crossing (or -1)
    tau = r_p * c_p
    s = 0.0
    flag_at = -1.0
    while s < duration:
        i_p, i_i = pump_currents(vp, vi, up_p, dn_p, up_i, dn_i, gain, p_v, p_up, p_dn, i_v, i_up, i_dn)
        rate = max(abs(i_p - (vp - vcm) / r_p) / c_p, abs(i_i) / c_i)
        h = duration - s
        if rate * h > DV_STEP:
            h = DV_STEP / rate
        vp1, vi1, dphase = pump_step(h, vp, vi, i_p, i_i, vcm, r_p, tau, c_i, vi_grid, f_row, k_p)

        # divided edge inside the step
        stop = END
        if phase + dphase >= target and dphase > 0:
            h = h * (target - phase) / dphase
            vp1, vi1, dphase = pump_step(h, vp, vi, i_p, i_i, vcm, r_p, tau, c_i,
                                         vi_grid, f_row, k_p)
            stop = DIVIDED

        # vi flag thresholds crossed inside the step
        for threshold in (flag_lo, flag_hi):
            if flag_at < 0 and (vi < threshold) != (vi1 < threshold) and vi1 != vi:
                flag_at = s + h * (threshold - vi) / (vi1 - vi)

        # a node never passes the rails (the drains' junctions)
        vp = min(max(vp1, 0.0), vdd)
        vi = min(max(vi1, 0.0), vdd)
        s = duration if h >= duration - s and stop == END else s + h
        if stop == DIVIDED:
            return s, target, vp, vi, DIVIDED, flag_at
        phase += dphase
    return s, phase, vp, vi, END, flag_at


# ---- trace per reference edge

@dataclass
class Trace:
    t: np.ndarray
    error_s: np.ndarray
    vi: np.ndarray
    vp: np.ndarray

    def __getitem__(self, name):
        return getattr(self, name)


# ---- the loop

CONTROLS = {"band": BANDS, "trim": TRIM_CODES, "loop_en": 2, "cp_en": 2, "pfd_clr": 2,
            "div_rst": 2, "pdn": 2}


class Loop:
    # Controls not given start closed and running (band 0, trim 5, pumps on, PFD and divider
    # released, bias up), so that a bare Loop(params) tracks. The reference starts running on the
    # grid of whole periods from time 0.
    def __init__(self, params, t0=0.0, **controls):
        self.params = params

        # state: time, oscillator cycles since the last divided edge, control voltages
        self.t = float(t0)
        self.phase = 0.0
        self.vi = params.vpre
        self.vp = params.vcm

        self.band = 0
        self.trim = TRIM_NOMINAL
        self.loop_en = 1
        self.cp_en = 1
        self.pfd_clr = 0
        self.div_rst = 0
        self.pdn = 0

        # PFD latches, the times their edges arrive with the skew, and the times their pump
        # switches turn on and off (off: pump_p's, pump_i's)
        self.up = False
        self.dn = False
        self.up_at = math.inf
        self.dn_at = math.inf
        self.up_on_at = math.inf
        self.dn_on_at = math.inf
        self.up_off_at = [math.inf, math.inf]
        self.dn_off_at = [math.inf, math.inf]
        self.reset_at = math.inf

        # reference edge k at ref_origin + k / f_ref, ref_index the next k; no origin while stopped
        self.ref_origin = 0.0
        self.ref_index = math.floor(self.t * params.f_ref) + 1

        # scheduled edges and outputs
        self.div_arrivals = deque()
        self.div_falls = deque()
        self.dn_outputs = deque()
        self.lkw_samples = deque()
        self.errors_due = deque()
        self.div_edges = deque(maxlen=8)

        self.trace_rows = []
        self.vi_lo, self.vi_hi = self.flags()
        self.outbox = [(self.t, "div_out", 0), (self.t, "lkw", 0), (self.t, "dn", 0),
                       (self.t, "vi_lo", self.vi_lo), (self.t, "vi_hi", self.vi_hi)]
        self.set(**controls)

    # ---- controls
    def set(self, **controls):
        for name, value in controls.items():
            if name not in CONTROLS:
                raise ValueError(f"no control named {name!r}")
            if not isinstance(value, (int, np.integer)) or not 0 <= value < CONTROLS[name]:
                raise ValueError(f"{name} = {value!r} is not a code 0..{CONTROLS[name] - 1}")
        for name, value in controls.items():
            setattr(self, name, int(value))

        if self.pfd_clr:
            self.clear_pfd(self.t)
        if self.div_rst or self.pdn:
            self.phase = 0.0
            self.div_arrivals.clear()
        if not self.loop_en:
            self.vp = self.params.vcm
            self.vi = self.params.vpre
            self.update_flags(self.t)

    # A switch whose delayed turn-on comes at or after its turn-off never turns on. The excess
    # widths (one a pump) keep the earlier edge's switches on that long after the reset, up's when
    # positive.
    def clear_pfd(self, time, excess=(0.0, 0.0)):
        mismatch = self.params.mismatch_s
        if self.dn:
            self.dn_outputs.append((time + PFD_OUT_S, 0))
            self.dn_off_at = [time + max(0.0, mismatch) + max(0.0, -x) for x in excess]
        if self.up:
            self.up_off_at = [time + max(0.0, -mismatch) + max(0.0, x) for x in excess]
        if self.up_on_at >= max(self.up_off_at):
            self.up_on_at = math.inf
        if self.dn_on_at >= max(self.dn_off_at):
            self.dn_on_at = math.inf
        self.up = self.dn = False
        self.reset_at = math.inf

    # ---- reference input
    @property
    def reference_running(self):
        return self.ref_origin is not None

    @property
    def next_reference_s(self):
        if self.ref_origin is None:
            return math.inf
        return self.ref_origin + self.ref_index / self.params.f_ref

    # Every edge up to self.t has been taken by run_until, so stopping drops only later ones.
    def stop_reference(self):
        if self.ref_origin is None:
            raise ValueError("stop_reference: the reference is already stopped")
        self.ref_origin = None
        self.ref_index = None

    def start_reference(self, t_first):
        if self.ref_origin is not None:
            raise ValueError("start_reference: the reference is already running")
        t_first = float(t_first)
        if not math.isfinite(t_first) or t_first < self.t:
            raise ValueError(f"start_reference({t_first}) is before the model's time {self.t}")
        self.ref_origin = t_first
        self.ref_index = 0

    # ---- state
    @property
    def f_hz(self):
        p = self.params
        return float(p.f_hz(self.band, self.vi, self.vp))

    @property
    def phase_error_s(self):
        # the latest reference edge whose half period after it has passed
        if not self.trace_rows or math.isnan(self.trace_rows[-1][1]):
            return None
        return self.trace_rows[-1][1]

    @property
    def trace(self):
        rows = np.array(self.trace_rows, dtype=float).reshape(-1, 4)
        return Trace(t=rows[:, 0], error_s=rows[:, 1], vi=rows[:, 2], vp=rows[:, 3])

    def flags(self):
        low, high = self.params.window
        return int(self.vi < low), int(self.vi > high)

    def update_flags(self, t):
        vi_lo, vi_hi = self.flags()
        if vi_lo != self.vi_lo:
            self.outbox.append((t, "vi_lo", vi_lo))
        if vi_hi != self.vi_hi:
            self.outbox.append((t, "vi_hi", vi_hi))
        self.vi_lo, self.vi_hi = vi_lo, vi_hi

    # ---- event scheduling
    def next_event(self):
        candidates = [
            (self.up_on_at if self.up_on_at > self.t else math.inf, 0, self.pump_turn_on),
            (self.dn_on_at if self.dn_on_at > self.t else math.inf, 0, self.pump_turn_on),
            (min((x for x in self.up_off_at + self.dn_off_at if x > self.t), default=math.inf), 0,
             self.pump_turn_on),
            (self.reset_at, 1, self.pfd_reset),
            (self.div_arrivals[0] if self.div_arrivals else math.inf, 2, self.divided_edge),
            (self.next_reference_s, 3, self.reference_edge),
            (self.div_falls[0] if self.div_falls else math.inf, 4, self.divided_fall),
            (self.dn_outputs[0][0] if self.dn_outputs else math.inf, 5, self.dn_output),
            (self.lkw_samples[0][0] if self.lkw_samples else math.inf, 6, self.lkw_sample),
            (self.errors_due[0][0] if self.errors_due else math.inf, 7, self.resolve_error),
        ]
        time, _, action = min(candidates, key=lambda c: (c[0], c[1]))
        return time, action

    def run_until(self, t_end):
        if t_end < self.t:
            raise ValueError(f"run_until({t_end}) is before the model's time {self.t}")
        while True:
            time, action = self.next_event()
            if not self.advance(min(time, t_end)):
                continue
            if time > t_end:
                break
            action(time)
        events, self.outbox = self.outbox, []
        events.sort(key=lambda event: event[0])
        return events

    # ---- PFD
    # A delayed switch edge only ends the analog interval; the switch state is read from time.
    def pump_turn_on(self, time):
        pass

    # Skew delays dn's turn-on against up's for the same edge (up's when negative), and both
    # switches turn off together at the end of the reset pulse. A delay mismatch delays dn's switch
    # on both edges (up's when negative), so the pumps see paired pulses.
    def reference_edge(self, time):
        p = self.params
        self.ref_index += 1
        self.lkw_samples.append((time + max(LKW_OUT_S, p.lkw_late_s), time))
        self.errors_due.append((time + 0.5 / p.f_ref, time, self.vi, self.vp))
        if self.pfd_clr or self.up:
            return
        self.up = True
        self.up_at = time + max(0.0, -p.skew_s)
        self.up_on_at = self.up_at + max(0.0, -p.mismatch_s)
        self.up_off_at = [math.inf, math.inf]
        if self.dn:
            self.reset_at = time + p.reset_s

    def divided_edge(self, time):
        p = self.params
        self.div_arrivals.popleft()
        self.div_edges.append(time)
        self.outbox.append((time, "div_out", 1))
        self.div_falls.append(time + p.div_width_s)
        if self.pfd_clr or self.dn:
            return
        self.dn = True
        self.dn_at = time + max(0.0, p.skew_s)
        self.dn_on_at = self.dn_at + max(0.0, p.mismatch_s)
        self.dn_off_at = [math.inf, math.inf]
        self.dn_outputs.append((time + PFD_OUT_S, 1))
        if self.up:
            self.reset_at = time + p.reset_s

    # d > 0 when the divided edge is late, so up's pulse is the longer
    def pfd_reset(self, time):
        p = self.params
        d = self.dn_at - self.up_at
        self.clear_pfd(time, (excess_s(p.gain_p, p.span_p_s, d), excess_s(p.gain_i, p.span_i_s, d)))

    # ---- outputs
    def divided_fall(self, time):
        self.div_falls.popleft()
        self.outbox.append((time, "div_out", 0))

    def dn_output(self, time):
        _, level = self.dn_outputs.popleft()
        self.outbox.append((time, "dn", level))

    def lkw_sample(self, time):
        p = self.params
        _, ref_time = self.lkw_samples.popleft()
        inside = any(p.lkw_early_s <= edge - ref_time <= p.lkw_late_s for edge in self.div_edges)
        self.outbox.append((time, "lkw", int(inside)))

    def resolve_error(self, time):
        _, ref_time, vi, vp = self.errors_due.popleft()
        half = 0.5 / self.params.f_ref
        near = [edge - ref_time for edge in self.div_edges if -half < edge - ref_time <= half]
        error = min(near, key=abs) if near else math.nan
        self.trace_rows.append((ref_time, error, vi, vp))

    # ---- analog state up to `target`; False when a divided edge cut the interval short
    def advance(self, target):
        p = self.params
        while self.t < target:
            duration = target - self.t
            tau = p.r_p * p.c_p

            # bias down: oscillator and divider stopped, pumps off
            if self.pdn:
                if self.loop_en:
                    self.vp = p.vcm + (self.vp - p.vcm) * math.exp(-duration / tau)
                self.t = target
                return True

            divider_target = math.inf if self.div_rst else float(p.n)
            up = [self.up_on_at <= self.t < off for off in self.up_off_at]
            dn = [self.dn_on_at <= self.t < off for off in self.dn_off_at]
            pumping = (any(up) or any(dn)) and self.cp_en and self.loop_en
            f_row = p.f_grid[self.band]
            k_p = float(p.k_p[self.band])

            if pumping:
                elapsed, phase, vp, vi, stop, flag_at = pump_run(
                    duration, self.phase, divider_target, self.vp, self.vi,
                    float(up[0]), float(dn[0]), float(up[1]), float(dn[1]),
                    float(p.trim_gain[self.trim]), p.vcm, p.r_p, p.c_p, p.c_i, p.vdd,
                    p.pump_p.v, p.pump_p.i_up, p.pump_p.i_dn,
                    p.pump_i.v, p.pump_i.i_up, p.pump_i.i_dn,
                    p.vi_grid, f_row, k_p, p.window[0], p.window[1])
            else:
                elapsed, phase, vp, stop = free_run(
                    duration, self.phase, divider_target, self.vp, self.vi, p.vcm, tau,
                    p.vi_grid, f_row, k_p)
                vi, flag_at = self.vi, -1.0

            start = self.t
            self.t = target if stop == END else start + elapsed
            self.phase, self.vp, self.vi = phase, vp, vi
            if flag_at >= 0:
                self.update_flags(start + flag_at)
            if self.div_rst:
                self.phase = 0.0
            if stop == DIVIDED:
                self.phase = 0.0
                self.div_arrivals.append(self.t + p.div_delay_s)
                return False
        return True
