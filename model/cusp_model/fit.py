# ----------------------------------------------------------------------------
# fit.py   Oscillator fits from the block benches
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """Bench data that cannot be fitted."""


# f(vi, vp) = f0 + k1 (vi - vmid) + k2 (vi - vmid)^2 + K_P (vp - vcm)
# f0, k1, k2 by least squares over vi at vp = vcm; K_P from two vp points or more at vmid.
# Gains keep their sign: k1 and K_P are negative when f falls with the controls.
@dataclass
class VcoFit:
    vmid: float
    vcm: float
    f0: float      # Hz at vi = vmid, vp = vcm
    k1: float      # Hz/V
    k2: float      # Hz/V^2
    kp: float      # Hz/V, proportional control
    rms_err: float  # Hz, residual of the vi fit

    def f(self, vi, vp):
        x = np.asarray(vi, dtype=float) - self.vmid
        return self.f0 + self.k1 * x + self.k2 * x * x + self.kp * (np.asarray(vp, dtype=float) - self.vcm)

    def ki(self, vi):
        """Integral gain df/dvi at vi (Hz/V, signed)."""
        return self.k1 + 2 * self.k2 * (np.asarray(vi, dtype=float) - self.vmid)

    def vi_for(self, f_target, vp=None):
        """The vi inside the fitted span that gives f_target (with vp at vcm unless given)."""
        vp = self.vcm if vp is None else vp
        c = self.f0 + self.kp * (vp - self.vcm) - f_target
        if abs(self.k2) < 1e-6 * max(abs(self.k1), 1.0):
            if self.k1 == 0:
                raise FitError("flat tuning curve: no vi gives the target")
            return self.vmid - c / self.k1
        disc = self.k1 ** 2 - 4 * self.k2 * c
        if disc < 0:
            raise FitError("the target frequency is not reached by the fitted curve")
        r = np.array([(-self.k1 + s * np.sqrt(disc)) / (2 * self.k2) for s in (1, -1)])
        x = r[np.argmin(np.abs(r))]  # the root nearest vmid: the monotonic branch
        return float(self.vmid + x)

    def spice_expr(self, vi="v(vi)", vp="v(vp)"):
        """The fitted frequency as an ngspice B-source expression (Hz)."""
        return (f"({self.f0:.9e} + {self.k1:.9e}*({vi}-{self.vmid:.6f})"
                f" + {self.k2:.9e}*({vi}-{self.vmid:.6f})*({vi}-{self.vmid:.6f})"
                f" + {self.kp:.9e}*({vp}-{self.vcm:.6f}))")


def fit_vco(vi_pts, f_vi, vmid, vcm, vp_pts=None, f_vp=None):
    """Fits one band. vi_pts/f_vi: frequency over vi at vp = vcm (three points or more);
    vp_pts/f_vp: frequency at vi = vmid over vp (two points or more), for K_P."""
    vi = np.asarray(vi_pts, dtype=float)
    fv = np.asarray(f_vi, dtype=float)
    if vi.size < 3 or vi.size != fv.size or not np.all(np.isfinite(fv)) or not np.all(np.isfinite(vi)):
        raise FitError("need three finite (vi, f) points or more")
    if np.unique(vi).size < 3:
        raise FitError("need three distinct vi")
    c2, c1, c0 = np.polyfit(vi - vmid, fv, 2)
    res = fv - np.polyval([c2, c1, c0], vi - vmid)
    kp = 0.0
    if vp_pts is not None:
        vp = np.asarray(vp_pts, dtype=float)
        fp = np.asarray(f_vp, dtype=float)
        if vp.size < 2 or vp.size != fp.size or np.unique(vp).size < 2:
            raise FitError("need two distinct (vp, f) points or more")
        kp = float(np.polyfit(vp, fp, 1)[0])
    return VcoFit(vmid=vmid, vcm=vcm, f0=float(c0), k1=float(c1), k2=float(c2), kp=kp,
                  rms_err=float(np.sqrt(np.mean(res ** 2))))


def nearest_band(f_by_band, f_target):
    """The band code whose frequency (at mid-window) is nearest f_target."""
    f = np.asarray(f_by_band, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)):
        raise FitError("no finite band frequency")
    return int(np.argmin(np.abs(f - f_target)))
