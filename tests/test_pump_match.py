# ----------------------------------------------------------------------------
# test_pump_match.py   Match window worst and the bench's cell netlist
# ----------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

import pump_match as pm
from cusp.measure import MeasureError
from cusp.spice import SimError

V = np.round(np.arange(0.2, 1.601, 0.02), 10)


def test_worst_known_answer_interpolates_the_ends():
    # 10 % a volt about 0.9 V: 4.5 % at both 0.45 and 1.35 V, which fall between sweep points
    mis = 10.0 * (V - 0.9)
    assert pm.worst_in_window(V, mis, 0.45, 1.35) == pytest.approx(4.5, abs=1e-9)
    assert pm.worst_in_window(V, mis, 0.45, 1.25) == pytest.approx(4.5, abs=1e-9)
    assert pm.worst_in_window(V, 2 * mis, 0.45, 1.35) == pytest.approx(9.0, abs=1e-9)


def test_worst_is_a_magnitude_in_both_orders():
    mis = np.zeros_like(V)
    mis[V < 0.6] = -3.0
    mis[V > 1.2] = 1.0
    assert pm.worst_in_window(V, mis, 0.45, 1.35) == pytest.approx(3.0)
    assert pm.worst_in_window(V, -mis[::-1], 0.45, 1.35) == pytest.approx(3.0)
    flipped = np.where(V < 0.6, 1.0, np.where(V > 1.2, -3.0, 0.0))
    assert pm.worst_in_window(V, flipped, 0.45, 1.35) == pytest.approx(3.0)


def test_worst_ignores_points_outside_the_window():
    mis = np.where((V < 0.4) | (V > 1.4), 50.0, 0.5)
    assert pm.worst_in_window(V, mis, 0.45, 1.35) == pytest.approx(0.5)


@pytest.mark.parametrize("v, mis, lo, hi", [
    (V, np.full(V.size - 1, 0.1), 0.45, 1.35),                 # lengths differ
    (V[::-1], np.zeros_like(V), 0.45, 1.35),                   # decreasing sweep
    (V, np.where(V > 1.0, np.nan, 0.1), 0.45, 1.35),           # not finite
    (V, np.zeros_like(V), 0.1, 1.35),                          # window below the sweep
    (V, np.zeros_like(V), 0.45, 1.7),                          # window above the sweep
    (V, np.zeros_like(V), 1.35, 0.45),                         # empty window
    (V[:1], np.zeros(1), 0.2, 0.2),                            # one point
])
def test_worst_refuses_garbled_input(v, mis, lo, hi):
    with pytest.raises(MeasureError):
        pm.worst_in_window(v, mis, lo, hi)


def subckt(cell):
    return f".subckt {cell} {pm.cells.PORTS[cell]}\n.ends\n"


def env_with(tmp_path, text):
    path = tmp_path / "signoff.spice"
    path.write_text(text)
    return SimpleNamespace(netlist=path)


def test_cell_netlist_takes_the_others_from_the_schematics(tmp_path, monkeypatch):
    schematics = tmp_path / "netlist"
    schematics.mkdir()
    for c in ("bias", "pump_p"):
        (schematics / f"{c}.spice").write_text(subckt(c))
    monkeypatch.setattr(pm, "SCHEMATICS", schematics)
    text = pm.cell_netlist(env_with(tmp_path, subckt("pump_i")), "pump_i", tmp_path).read_text()
    for c in ("pump_i", "bias", "pump_p"):
        assert pm.cells.ports_in(text, c) == pm.cells.PORTS[c]


def test_cell_netlist_refuses_a_missing_cell_or_schematic(tmp_path, monkeypatch):
    monkeypatch.setattr(pm, "SCHEMATICS", tmp_path / "none")
    with pytest.raises(SimError):
        pm.cell_netlist(env_with(tmp_path, subckt("pump_p")), "pump_i", tmp_path)
    with pytest.raises(SimError):
        pm.cell_netlist(env_with(tmp_path, subckt("pump_i")), "pump_i", tmp_path)
    with pytest.raises(SimError):
        pm.cell_netlist(env_with(tmp_path, subckt("pump_i")), "pfd", tmp_path)


def test_cell_netlist_refuses_a_second_definition(tmp_path):
    env = env_with(tmp_path, subckt("pump_i") + subckt("bias"))
    with pytest.raises(SimError):
        pm.cell_netlist(env, "pump_i", tmp_path)
