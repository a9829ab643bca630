# ----------------------------------------------------------------------------
# test_spe.py   Static phase error measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import spe
from cusp.measure import MeasureError

I_I = 25e-6


def charges(offsets, zero):
    """Net charge of a 25 uA pump whose up pulse is longer by the offset, zero at `zero`."""
    return I_I * (np.asarray(offsets) - zero)


def test_zero_offset_known_answer_and_sign():
    x = [-20e-12, 0.0, 20e-12]
    z, slope = spe.zero_offset(x, charges(x, 7e-12))
    assert z == pytest.approx(7e-12, abs=1e-15)
    assert slope == pytest.approx(I_I, rel=1e-9)
    z, _ = spe.zero_offset(x, charges(x, -12e-12))
    assert z == pytest.approx(-12e-12, abs=1e-15)


def test_zero_offset_two_points_and_order():
    z1, _ = spe.zero_offset([-20e-12, 20e-12], charges([-20e-12, 20e-12], 3e-12))
    z2, _ = spe.zero_offset([20e-12, -20e-12], charges([20e-12, -20e-12], 3e-12))
    assert z1 == pytest.approx(3e-12, abs=1e-15)
    assert z2 == pytest.approx(z1, abs=1e-15)


def test_zero_offset_falling_charge_raises():
    x = [-20e-12, 0.0, 20e-12]
    with pytest.raises(MeasureError):
        spe.zero_offset(x, -charges(x, 0.0))         # charge falls as div lags: a swapped sign


def test_zero_offset_garbled_raises():
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 0.0], [1e-15, 2e-15])   # one distinct offset
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 1e-12], [1e-15])
    with pytest.raises(MeasureError):
        spe.zero_offset([0.0, 1e-12], [np.nan, 1e-15])


def test_schedule_measures_both_offsets_after_settling():
    offs, meas = spe.schedule()
    assert len(offs) == spe.SETTLE + spe.PER_STEP
    assert all(o == 0.0 for o in offs[:spe.SETTLE])
    assert all(o == spe.STEP for o in offs[spe.SETTLE:])
    zero = [k for k, o in meas if o == 0.0]
    step = [k for k, o in meas if o == spe.STEP]
    assert len(zero) == spe.MEAS_ZERO and len(step) == spe.MEAS_STEP
    assert min(zero) >= spe.SETTLE - spe.MEAS_ZERO and max(zero) == spe.SETTLE - 1
    assert max(step) == len(offs) - 1
    assert all(offs[k] == o for k, o in meas)
    assert spe.STEP > 0


def test_zero_offset_from_the_schedule():
    # a 25 uA pump on 5 pF, zero charge at -4 ps: the measured cycles' vi steps give it back
    _, meas = spe.schedule()
    x = [o for _, o in meas]
    dv = charges(x, -4e-12) / 5e-12
    z, slope = spe.zero_offset(x, dv)
    assert z == pytest.approx(-4e-12, abs=1e-15)
    assert slope == pytest.approx(I_I / 5e-12, rel=1e-9)


def test_capacitance_known_answer():
    f = 100e6
    w = 2 * np.pi * f
    assert spe.capacitance(1j * w * 1.2e-12, 1.0, f) == pytest.approx(1.2e-12, rel=1e-9)
    # a lossy port and a voltage that is not 1 V
    v = 0.5 + 0.2j
    assert spe.capacitance((1e-5 + 1j * w * 0.6e-12) * v, v, f) == pytest.approx(0.6e-12, rel=1e-9)


def test_capacitance_bad_input_raises():
    f = 100e6
    w = 2 * np.pi * f
    with pytest.raises(MeasureError):
        spe.capacitance(-1j * w * 1e-12, 1.0, f)            # inductive: a swapped current sign
    with pytest.raises(MeasureError):
        spe.capacitance(complex(np.nan, 1.0), 1.0, f)


def test_worst_spe_both_orders():
    a = {"lo": (-9e-12, 0, 0), "mid": (2e-12, 0, 0), "hi": (5e-12, 0, 0)}
    b = {"lo": (5e-12, 0, 0), "mid": (2e-12, 0, 0), "hi": (-9e-12, 0, 0)}
    assert spe.worst_spe(a) == pytest.approx(9e-12)
    assert spe.worst_spe(b) == pytest.approx(9e-12)
    with pytest.raises(KeyError):
        spe.worst_spe({"lo": (1e-12, 0, 0), "mid": (1e-12, 0, 0)})


def test_spe_deck_switches_each_window_point_capacitance(tmp_path):
    import pump
    from test_pump import env_with
    tl = pump.Timeline([(0.5, [0.0] * 3), (0.9, [0.0] * 3), (1.3, [0.0] * 3)], 1.8)
    deck = spe.spe_deck(env_with(tmp_path, ["pfd", "pump_p", "pump_i", "lpf", "bias"]), tl,
                        [2e-12, 1e-12, 0.5e-12], 0.6e-12, ["v(vi)"], "1n")
    for k, c in enumerate(("2.00000e-12", "1.00000e-12", "5.00000e-13")):
        assert f"cvco_vi{k} vi_port{k} 0 {c}" in deck
        assert f"sw_port{k} vi vi_port{k} s_port{k} 0 port_switch" in deck
    # the second point's capacitance goes on when its preset starts and off when the third's does
    on, off = tl.vpre[0][0], tl.vpre[1][0]
    line = next(x for x in deck.splitlines() if x.startswith("vs_port1 "))
    assert f"{on:.6e} 0 {on + pump.EDGE:.6e} 1" in line
    assert f"{off:.6e} 1 {off + pump.EDGE:.6e} 0" in line
    assert "cvco_vp vp 0 6.00000e-13" in deck
