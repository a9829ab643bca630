# ----------------------------------------------------------------------------
# test_params.py   Parameter file: checks and evaluation
# ----------------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from cusp_model.params import ParamsError, load_params, parse_params

CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"


@pytest.fixture
def tree():
    return json.loads(CASE.read_text())


def garbled(tree, path, value):
    tree = copy.deepcopy(tree)
    *parents, last = path.split(".")
    node = tree
    for key in parents:
        node = node[key]
    if value is None:
        del node[last]
    else:
        node[last] = value
    return tree


# ---- the tt case

def test_case_loads_and_covers_target():
    p = load_params(CASE)
    assert p.n == 24 and p.f_ref == 1e8
    assert p.tuning_sign == -1 and np.all(p.k_p < 0)
    ranges = [p.band_range_hz(b) for b in range(8)]
    assert any(lo < 2.4e9 < hi for lo, hi in ranges)
    for (lo, hi), (next_lo, next_hi) in zip(ranges, ranges[1:]):
        assert lo < next_lo < hi < next_hi
        assert (hi - next_lo) / (hi - lo) > 0.3


# ---- evaluation, known answers

def test_frequency_interpolates_and_clamps(tree):
    tree = garbled(tree, "vco.vi_v", [0.4, 0.9, 1.4])
    tree["vco"]["f_hz"] = [[2.3e9, 2.35e9, 2.45e9]] * 8
    tree["vco"]["kp_hz_per_v"] = [100e6] * 8
    p = parse_params(tree)
    assert p.f_hz(2, 0.65) == pytest.approx(2.325e9)
    assert p.f_hz(2, 0.65, vp=1.0) == pytest.approx(2.325e9 + 10e6)
    assert p.f_hz(2, 0.65, vp=0.8) == pytest.approx(2.325e9 - 10e6)
    # held, not extrapolated, outside the grid
    assert p.f_hz(2, 0.1) == pytest.approx(2.3e9)
    assert p.f_hz(2, 1.7) == pytest.approx(2.45e9)
    assert p.k_i(2, 0.6) == pytest.approx(100e6)
    assert p.k_i(2, 1.2) == pytest.approx(200e6)
    assert p.k_i(2, 0.9) == pytest.approx(150e6)
    assert p.k_i(2, 1.6) == 0.0
    assert p.vi_for(2, 2.4e9) == pytest.approx(1.15)
    with pytest.raises(ParamsError):
        p.vi_for(2, 2.5e9)


def test_falling_row_by_frequency(tree):
    # the same curve as above mirrored about 0.9 V: f falls with vi and vp
    tree = garbled(tree, "vco.vi_v", [0.4, 0.9, 1.4])
    tree["window_v"] = [0.5, 1.3]
    tree["vco"]["f_hz"] = [[2.45e9, 2.35e9, 2.3e9]] * 8
    tree["vco"]["kp_hz_per_v"] = [-100e6] * 8
    p = parse_params(tree)
    assert p.tuning_sign == -1
    assert p.f_hz(2, 1.15) == pytest.approx(2.325e9)
    assert p.f_hz(2, 1.15, vp=1.0) == pytest.approx(2.325e9 - 10e6)
    assert p.k_i(2, 0.6) == pytest.approx(-200e6)
    assert p.k_i(2, 1.2) == pytest.approx(-100e6)
    assert p.vi_for(2, 2.4e9) == pytest.approx(0.65)
    assert p.vi_for(2, 2.31e9) == pytest.approx(1.3)
    # lowest, highest by frequency: the window's high end, then its low end
    assert p.band_range_hz(2) == pytest.approx((2.31e9, 2.43e9))
    assert p.vi_lowest(2) == 1.3
    with pytest.raises(ParamsError):
        p.vi_for(2, 2.46e9)

    rising = parse_params(garbled(garbled(tree, "vco.f_hz", [[2.3e9, 2.35e9, 2.45e9]] * 8),
                                  "vco.kp_hz_per_v", [100e6] * 8))
    assert rising.tuning_sign == 1
    assert rising.band_range_hz(2) == pytest.approx((2.31e9, 2.43e9))
    assert rising.vi_lowest(2) == 0.5


@pytest.mark.parametrize("rows, kp", [
    ([[2.45e9, 2.35e9, 2.35e9]] * 8, -100e6),                        # flat step
    ([[2.45e9, 2.35e9, 2.4e9]] * 8, -100e6),                         # turns over
    ([[2.45e9, 2.35e9, 2.3e9]] * 7 + [[2.3e9, 2.35e9, 2.45e9]], -100e6),  # one band rises
    ([[2.45e9, 2.35e9, 2.3e9]] * 8, 100e6),                          # K_P against K_I
    ([[2.45e9, 2.35e9, 2.3e9]] * 8, 0.0),
])
def test_mixed_polarity_fails(tree, rows, kp):
    tree = garbled(tree, "vco.vi_v", [0.4, 0.9, 1.4])
    tree["window_v"] = [0.5, 1.3]
    tree["vco"]["f_hz"] = rows
    tree["vco"]["kp_hz_per_v"] = [kp] * 8
    with pytest.raises(ParamsError):
        parse_params(tree)


def test_pump_currents_and_trim():
    p = load_params(CASE)
    assert p.i_up("pump_p", 0.9) == pytest.approx(288.9e-6)
    assert p.i_up("pump_p", 0.9, trim=15) == pytest.approx(2 * 288.9e-6)
    assert p.i_dn("pump_p", 0.9, trim=0) == pytest.approx(0.5 * 288.9e-6)
    assert p.i_up("pump_i", 0.9, trim=15) == pytest.approx(48.2e-6)
    # compliance: up falls to zero near vdd, dn near vss, each one only
    assert p.i_up("pump_p", 1.7) == 0.0 and p.i_dn("pump_p", 1.7) > 0
    assert p.i_dn("pump_i", 0.1) == 0.0 and p.i_up("pump_i", 0.1) > 0
    with pytest.raises(ParamsError):
        p.i_up("pump_x", 0.9)


# ---- garbled files fail

@pytest.mark.parametrize("path, value", [
    ("vco.kp_hz_per_v", None),
    ("pfd", None),
    ("lpf.c_i_f", None),
    ("vco.kp_hz_per_v", [100e6] * 7),
    ("pump_p.trim_gain", [1.0] * 15),
    ("trim_table", [5] * 9),
    ("window_v", [0.5]),
    ("vco.vi_v", [0.45, 0.63, 0.81, 0.81, 1.17, 1.35]),
    ("vco.vi_v", [0.45, 0.63, 0.99, 0.81, 1.17, 1.35]),
    ("vco.vi_v", [0.60, 0.70, 0.81, 0.99, 1.17, 1.35]),
    ("pump_i.v", [0.0, 0.15, 0.45, 0.90, 0.90, 1.65, 1.80]),
    ("pump_p.i_up_a", [288.9e-6] * 6 + [-1e-6]),
    ("pump_i.i_dn_a", [48.2e-6] * 6),
    ("pump_p.trim_gain", [0.5 + 0.1 * c for c in range(15)] + [float("nan")]),
    ("pump_p.trim_gain", [1.0 + 0.1 * c for c in range(16)]),
    ("pfd.reset_s", float("inf")),
    ("pfd.reset_s", -1e-12),
    ("pfd.skew_s", "2 ps"),
    ("lpf.r_p_ohm", 0.0),
    ("lkw.late_s", -2e-9),
    ("trim_table", [5, 5, 5, 5, 5, 5, 5, 16]),
    ("trim_table", [5, 5, 5, 5, 5, 5, 5, 4.5]),
    ("n", 24.5),
    ("source", 3),
])
def test_garbled_file_fails(tree, path, value):
    with pytest.raises(ParamsError):
        parse_params(garbled(tree, path, value))


def test_garbled_band_table_fails(tree):
    short = copy.deepcopy(tree)
    short["vco"]["f_hz"] = short["vco"]["f_hz"][:7]
    ragged = copy.deepcopy(tree)
    ragged["vco"]["f_hz"][3] = ragged["vco"]["f_hz"][3][:5]
    not_finite = copy.deepcopy(tree)
    not_finite["vco"]["f_hz"][7][2] = float("nan")
    for case in (short, ragged, not_finite):
        with pytest.raises(ParamsError):
            parse_params(case)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        load_params(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(CASE.read_text()[:-20])
    with pytest.raises(ParamsError):
        load_params(broken)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParamsError):
        load_params(listed)


def test_valid_file_still_parses(tree):
    p = parse_params(tree)
    assert np.all(np.diff(p.f_grid, axis=1) < 0)


@pytest.mark.parametrize("path, value", [
    ("pfd.gain_p", None),
    ("pfd.gain_i", None),
    ("pfd.span_p_s", None),
    ("pfd.span_i_s", None),
    ("pfd.gain_p", 0.0),
    ("pfd.gain_i", -1.6),
    ("pfd.gain_i", float("nan")),
    ("pfd.span_p_s", 0.0),
    ("pfd.span_i_s", "150 ps"),
])
def test_garbled_gain_fails(tree, path, value):
    with pytest.raises(ParamsError):
        parse_params(garbled(tree, path, value))


def test_gains_read_back(tree):
    tree["pfd"].update(gain_p=2.2, gain_i=1.6, span_p_s=100e-12, span_i_s=150e-12)
    p = parse_params(tree)
    assert (p.gain_p, p.gain_i, p.span_p_s, p.span_i_s) == (2.2, 1.6, 100e-12, 150e-12)
