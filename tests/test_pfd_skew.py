# ----------------------------------------------------------------------------
# test_pfd_skew.py   Known answers for the drawn PFD's skew measure
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from cusp.measure import MeasureError
import blocks
from pfd_skew import worst_skew

STEP = 1e-12
T_END = 32e-9


def steering(starts, width=150e-12, edge=20e-12):
    """A differential output (true minus complement) that swings +-1.8 V around each start."""
    t = np.arange(0.0, T_END, STEP)
    v = np.full_like(t, -1.8)
    for s in starts:
        rise = np.clip((t - s) / edge + 0.5, 0.0, 1.0)
        fall = np.clip((t - s - width) / edge + 0.5, 0.0, 1.0)
        v += 3.6 * (rise - fall)
    return t, v


def test_worst_skew_known_answer():
    ref = [10e-9, 20e-9]
    # dn 3 ps late at the first pair, 4 ps early at the second
    t, up = steering([r + 100e-12 for r in ref])
    _, dn = steering([ref[0] + 103e-12, ref[1] + 96e-12])
    assert worst_skew(t, up, dn, ref, ref, 1e-9) == pytest.approx(-4e-12, abs=0.2e-12)


def test_worst_skew_either_order():
    ref = [10e-9, 20e-9]
    t, up = steering([r + 100e-12 for r in ref])
    _, dn = steering([ref[0] + 96e-12, ref[1] + 103e-12])
    assert worst_skew(t, up, dn, ref, ref, 1e-9) == pytest.approx(-4e-12, abs=0.2e-12)
    _, dn = steering([ref[0] + 106e-12, ref[1] + 98e-12])
    assert worst_skew(t, up, dn, ref, ref, 1e-9) == pytest.approx(6e-12, abs=0.2e-12)


def test_worst_skew_times_each_output_from_its_own_input():
    ref = [10e-9, 20e-9]
    div = [r + 30e-12 for r in ref]
    t, up = steering([r + 100e-12 for r in ref])
    _, dn = steering([d + 102e-12 for d in div])
    assert worst_skew(t, up, dn, ref, div, 1e-9) == pytest.approx(2e-12, abs=0.2e-12)


def test_worst_skew_takes_a_slow_pfd_in_the_bench_window():
    # outputs 1.2 ns after their inputs, as the drawn PFD at ss
    ref = [12e-9, 22e-9]
    t, up = steering([r + 1.2e-9 for r in ref])
    _, dn = steering([ref[0] + 1.2e-9 - 2e-12, ref[1] + 1.2e-9 + 5e-12])
    assert worst_skew(t, up, dn, ref, ref, blocks.PFD_WINDOW) == pytest.approx(5e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        worst_skew(t, up, dn, ref, ref, 1e-9)


def test_worst_skew_missing_pulse_raises():
    ref = [10e-9, 20e-9]
    t, up = steering([ref[0] + 100e-12])
    _, dn = steering([r + 100e-12 for r in ref])
    with pytest.raises(MeasureError):
        worst_skew(t, up, dn, ref, ref, 1e-9)


def test_worst_skew_unpaired_edges_raise():
    t, up = steering([10.1e-9])
    with pytest.raises(MeasureError):
        worst_skew(t, up, up, [10e-9, 20e-9], [10e-9], 1e-9)
    with pytest.raises(MeasureError):
        worst_skew(t, up, up, [], [], 1e-9)
