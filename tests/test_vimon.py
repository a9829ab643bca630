# ----------------------------------------------------------------------------
# test_vimon.py   Trip-point, margin and load measurements of vimon
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import vimon as b
from cusp.measure import MeasureError

T_START = 1e-6
T_TURN = 11e-6
T_END = 21e-6


def ramp_run(up_trip, down_trip, active_high=True, step=1e-9, vdd=1.8):
    """A vi ramp 0.3 -> 1.5 -> 0.3 V and an ideal flag that switches at up_trip on the way up and at
    down_trip on the way down (high above the trip when active_high, as vi_hi)."""
    t = np.arange(0.0, T_END + step / 2, step)
    vi = np.interp(t, [0.0, T_START, T_TURN, T_END], [0.3, 0.3, 1.5, 0.3])
    rising = t <= T_TURN
    above = np.where(rising, vi >= up_trip, vi > down_trip)
    flag = np.where(above == active_high, vdd, 0.0)
    return t, vi, flag


# ---- trip points

def test_trip_points_known_answer_high_flag():
    t, vi, flag = ramp_run(1.323, 1.301)
    up, down = b.trip_points(t, vi, flag, 0.9, T_START, T_TURN, "rise")
    assert up == pytest.approx(1.323, abs=2e-4)
    assert down == pytest.approx(1.301, abs=2e-4)


def test_trip_points_known_answer_low_flag():
    t, vi, flag = ramp_run(0.499, 0.476, active_high=False)
    up, down = b.trip_points(t, vi, flag, 0.9, T_START, T_TURN, "fall")
    assert up == pytest.approx(0.499, abs=2e-4)
    assert down == pytest.approx(0.476, abs=2e-4)


def test_trip_points_swapped_polarity_raises():
    t, vi, flag = ramp_run(0.499, 0.476, active_high=False)
    with pytest.raises(MeasureError):
        b.trip_points(t, vi, flag, 0.9, T_START, T_TURN, "rise")


def test_trip_points_chatter_raises():
    t, vi, flag = ramp_run(1.323, 1.301)
    k = np.searchsorted(t, 8e-6)
    flag[k:k + 5] = 1.8 - flag[k:k + 5]          # a glitch on the way up
    with pytest.raises(MeasureError):
        b.trip_points(t, vi, flag, 0.9, T_START, T_TURN, "rise")


def test_trip_points_flag_that_never_moves_raises():
    t, vi, _ = ramp_run(1.323, 1.301)
    with pytest.raises(MeasureError):
        b.trip_points(t, vi, np.zeros_like(t), 0.9, T_START, T_TURN, "rise")


def test_trip_points_garbled_input_raises():
    t, vi, flag = ramp_run(1.323, 1.301)
    with pytest.raises(MeasureError):
        b.trip_points(t, vi[:-3], flag, 0.9, T_START, T_TURN, "rise")
    bad = vi.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        b.trip_points(t, bad, flag, 0.9, T_START, T_TURN, "rise")
    with pytest.raises(MeasureError):
        b.trip_points(t, vi, flag, 0.9, T_TURN, T_START, "rise")
    with pytest.raises(MeasureError):
        b.trip_points(t, np.full_like(vi, 0.9), flag, 0.9, T_START, T_TURN, "rise")


# ---- margins

def test_margins_known_answer():
    lo, hi = b.window_margins_mv((0.499, 0.476), (1.323, 1.301), 0.315, 1.513)
    assert lo == pytest.approx(161.0, abs=1e-6)
    assert hi == pytest.approx(190.0, abs=1e-6)


def test_margins_pick_the_outer_trips_in_both_orders():
    a = b.window_margins_mv((0.476, 0.499), (1.301, 1.323), 0.45, 1.35)
    c = b.window_margins_mv((0.499, 0.476), (1.323, 1.301), 0.45, 1.35)
    assert a == pytest.approx(c)
    assert a[0] == pytest.approx(26.0, abs=1e-6)
    assert a[1] == pytest.approx(27.0, abs=1e-6)


def test_margins_negative_when_a_trip_lies_outside():
    lo, hi = b.window_margins_mv((0.4525, 0.474), (1.2579, 1.236), 0.46, 1.25)
    assert lo == pytest.approx(-7.5, abs=1e-6)
    assert hi == pytest.approx(-7.9, abs=1e-6)


def test_margins_garbled_input_raises():
    with pytest.raises(MeasureError):
        b.window_margins_mv((), (1.3,), 0.45, 1.35)
    with pytest.raises(MeasureError):
        b.window_margins_mv((0.48,), (1.3,), 1.35, 0.45)
    with pytest.raises(MeasureError):
        b.window_margins_mv((0.48, np.nan), (1.3,), 0.45, 1.35)
    with pytest.raises(MeasureError):
        b.window_margins_mv((1.32,), (0.48,), 0.45, 1.35)


# ---- load on vi

LOAD_OUT = """Doing analysis at TEMP = 25.000000
vimon_point 0.3000 0 8.5E-15
vimon_point 0.4500 1E-12 9.8E-15
vimon_point 0.5000 0 19.0E-15
vimon_point 0.9000 -3E-12 6.8E-15
vimon_point 1.3000 0 12.0E-15
vimon_point 1.4000 0 8.4E-15
vimon_supply 2.3E-05
"""


def test_parse_points_known_answer():
    vi, i_dc, c_in = b.parse_points(LOAD_OUT)
    assert vi.tolist() == [0.3, 0.45, 0.5, 0.9, 1.3, 1.4]
    assert i_dc[3] == pytest.approx(-3e-12)
    assert c_in[2] == pytest.approx(19e-15)


def test_parse_points_missing_or_garbled_raises():
    with pytest.raises(MeasureError):
        b.parse_points("vimon_supply 2.3E-05\n")
    with pytest.raises(MeasureError):
        b.parse_points("vimon_point 0.3000 0 fail\n")
    with pytest.raises(MeasureError):
        b.parse_points("vimon_point 0.3000 nan 8E-15\n")


def test_vi_load_drops_points_in_the_hysteresis_bands():
    vi, i_dc, c_in = b.parse_points(LOAD_OUT)
    c, i = b.vi_load(vi, i_dc, c_in, [(0.476, 0.499), (1.301, 1.323)], 0.01)
    assert c == pytest.approx(9.8e-15)        # 0.5 V and 1.3 V lie in the bands
    assert i == pytest.approx(3e-12)


def test_vi_load_bands_in_both_orders():
    vi, i_dc, c_in = b.parse_points(LOAD_OUT)
    bands = [(0.476, 0.499), (1.301, 1.323)]
    assert b.vi_load(vi, i_dc, c_in, bands, 0.01) == b.vi_load(vi, i_dc, c_in, bands[::-1], 0.01)


def test_vi_load_garbled_input_raises():
    vi, i_dc, c_in = b.parse_points(LOAD_OUT)
    with pytest.raises(MeasureError):
        b.vi_load(vi, i_dc[:-1], c_in, [(0.476, 0.499)], 0.01)
    with pytest.raises(MeasureError):
        b.vi_load(vi, i_dc, c_in, [(0.499, 0.476)], 0.01)
    with pytest.raises(MeasureError):
        b.vi_load(vi, i_dc, c_in, [(0.2, 1.45)], 0.01)
