# ----------------------------------------------------------------------------
# test_wiring.py   PFD-to-pump wiring taken from one netlist
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

import blocks
import holdover
import loop
import pump
import spe
from cusp import cells, spice

WIRING = spice.ROOT / "spice" / "pfd_pumps.spice"
LEAVES = ("pfd", "pump_p", "pump_i")


def statements(text):
    """Element lines of a netlist or deck (continuations joined, comments and control lines left
    out), each as its lower-case words."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += line[1:].split("$")[0].lower().split()
            continue
        words = line.split("$")[0].lower().split()
        if words and words[0][0] not in "*.":
            out.append(words)
    return out


def instances(text, cell):
    """Instance lines of subcircuit `cell`, parameters left off."""
    found = []
    for words in statements(text):
        if words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes and nodes[-1] == cell:
                found.append(nodes[:-1])
    return found


def includes(text):
    return [Path(m.group(1)).resolve() for m in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I)]


def body(text, cell):
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {cell}"
    return m.group(0)


def wiring_ports():
    return cells.ports_in(WIRING.read_text(), "pfd_pumps").split()


def full_env(tmp_path):
    """Every leaf as an empty subcircuit, with the ib diode that benches copy onto unused bias outputs."""
    diode = "XMN0 ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=1\n"
    text = "".join(f".subckt {c} {cells.PORTS[c]}\n{diode if ' ib ' in cells.PORTS[c] else ''}.ends {c}\n"
                   for c in cells.PORTS)
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "header.spice").write_text("* models\n")
    return spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                      "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                      "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.8"})


OSC = {"band": 3, "trim": 5, "vi_v": np.array([0.477, 0.9, 1.323]),
       "f_hz": np.array([2.44e9, 2.40e9, 2.35e9]), "kp_hz_per_v": -100e6, "vcm_v": 0.9,
       "vpre_v": 0.9, "c_vi_f": 1.5e-12, "c_vp_f": 0.9e-12}
TIMELINE = pump.Timeline([(0.5, [0.0] * 3), (0.9, [0.0] * 3), (1.3, [0.0] * 3)], 1.8)
DECKS = {
    "pump lock": lambda env: pump.lock_deck(env, TIMELINE, ["v(vp)"], "20p"),
    "spe": lambda env: spe.chain_deck(env, (1.45, 0.5), 0.9, (0.0, 0.6e-12, 0.0), [13e-9], 9e-9, 20e-9,
                                      ["v(vi)"], "x.txt"),
    "holdover": lambda env: holdover.hold_deck(env, 4, 0.9, ["v(vi)"], holdover.Timeline()),
    "blocks pfd": lambda env: blocks.pfd_deck(env, "pfd"),
    "loop settle": lambda env: loop.settle_deck(env, 1.8, OSC),
    "loop small step": lambda env: loop.settle_deck(env, 1.8, OSC, n_cycles=loop.SMALL_CYCLES,
                                                    step=loop.SMALL_STEP, name="small", vi_start=0.9),
    "blocks gain": lambda env: blocks.gain_deck(env, "gain"),
}


# ---- the netlist itself

def test_pfd_pumps_swaps_up_and_dn_at_both_pumps():
    text = body(WIRING.read_text(), "pfd_pumps")
    (pfd,) = instances(text, "pfd")
    out = dict(zip(cells.PORTS["pfd"].split(), pfd))
    for cell in ("pump_p", "pump_i"):
        (nodes,) = instances(text, cell)
        port = dict(zip(cells.PORTS[cell].split(), nodes))
        assert (port["up"], port["upb"]) == (out["dn"], out["dnb"]), cell
        assert (port["dn"], port["dnb"]) == (out["up"], out["upb"]), cell
        assert port["vss"] == "vss" and port["vdd"] in ("vddp", "vddi")
    assert out["vdd"] == "vdd"


def test_pfd_pumps_dummies_only_load_and_pairs_are_equal():
    text = body(WIRING.read_text(), "pfd_pumps")
    gates = {}
    for words in statements(text):
        if "sky130_fd_pr__pfet_01v8" in words or "sky130_fd_pr__nfet_01v8" in words:
            d, g, s, b = words[1:5]
            rail = "vdd" if "pfet" in words[5] else "vss"
            assert d == s == b == rail, words[0]
            w = float(next(x for x in words if x.startswith("w="))[2:])
            gates[g] = gates.get(g, 0.0) + w
    assert set(gates) <= {"up", "upb", "dn", "dnb"} and gates
    assert gates.get("up", 0) == gates.get("upb", 0) and gates.get("dn", 0) == gates.get("dnb", 0)


def test_pfd_pumps_carries_the_wire_loads_and_cusp_pll_does_not():
    text = body(WIRING.read_text(), "pfd_pumps")
    for net in ("up", "upb", "dn", "dnb"):
        assert re.search(rf"^Cw_{net}\s+{net}\s+vss\s+5f", text, re.M), net
    top = (spice.ROOT / "spice" / "cusp_pll.spice").read_text()
    assert not re.search(r"^Cw_(up|upb|dn|dnb)\s", top, re.M)


def test_cusp_pll_takes_its_wiring_from_pfd_pumps():
    path = spice.ROOT / "spice" / "cusp_pll.spice"
    text = path.read_text()
    assert [(path.parent / p).resolve() for p in re.findall(r"^\.include\s+(\S+)", text, re.M)] == [WIRING]
    (nodes,) = instances(body(text, "cusp_pll"), "pfd_pumps")
    assert len(nodes) == len(wiring_ports())
    port = dict(zip(wiring_ports(), nodes))
    assert port["dns"] == "dns" and port["clr"] == "pfd_clr"
    assert (port["vp"], port["vi"]) == ("vp", "vi")
    for cell in LEAVES:
        assert instances(text, cell) == [], cell


def test_pfd_takes_its_reset_current_from_the_bias_cell():
    text = (spice.ROOT / "spice" / "cusp_pll.spice").read_text()
    top = body(text, "cusp_pll")
    (bias,) = instances(top, "bias")
    (wired,) = instances(top, "pfd_pumps")
    node = dict(zip(cells.PORTS["bias"].split(), bias))["ib_pfd"]
    assert dict(zip(wiring_ports(), wired))["ib_pfd"] == node
    assert sum(words.count(node) for words in statements(top)) == 2
    (pfd,) = instances(body(WIRING.read_text(), "pfd_pumps"), "pfd")
    assert dict(zip(cells.PORTS["pfd"].split(), pfd))["ib"] == "ib_pfd"


def test_input_diode_copies_an_nfet_to_vss_and_a_pfet_to_vdd(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt pfd vdd vss ib\nXMRB ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65\n.ends\n"
        ".subckt vimon vdd vss ib\nXMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=1\n.ends\n"
        ".subckt lpf vdd vss ib\nXM1 ib ib vdd vss sky130_fd_pr__pfet_01v8 L=1 W=1\n.ends\n")
    (tmp_path / "header.spice").write_text("* models\n")
    env = spice.Env({"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                     "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run")})
    assert (blocks.input_diode(env, "pfd", "ib_pfd", "load_ib_pfd")
            == "Xload_ib_pfd ib_pfd ib_pfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65")
    assert (blocks.input_diode(env, "vimon", "ib_mon", "load_ib_mon")
            == "Xload_ib_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1")
    with pytest.raises(spice.SimError, match="lpf"):
        blocks.input_diode(env, "lpf", "ib_x", "load_ib_x")


# ---- every deck that joins the PFD to the pumps

@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_takes_its_wiring_from_pfd_pumps(tmp_path, name):
    deck = DECKS[name](full_env(tmp_path))
    assert includes(deck).count(WIRING) == 1
    wired = instances(deck, "pfd_pumps")
    assert len(wired) == 1 and len(wired[0]) == len(wiring_ports())
    for cell in LEAVES:
        assert instances(deck, cell) == [], cell


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_feeds_the_pfd_from_the_bias_cell_alone(tmp_path, name):
    deck = DECKS[name](full_env(tmp_path))
    (bias,) = instances(deck, "bias")
    (wired,) = instances(deck, "pfd_pumps")
    node = dict(zip(cells.PORTS["bias"].split(), bias))["ib_pfd"]
    assert dict(zip(wiring_ports(), wired))["ib_pfd"] == node
    assert sum(words.count(node) for words in statements(deck)) == 2


def test_ten_cycle_deck_takes_its_wiring_from_cusp_pll(tmp_path):
    deck = loop.ten_deck(full_env(tmp_path), 1.8, OSC, {}, 0.9, None, "ten_first", t_stop=1e-8)
    assert spice.ROOT / "spice" / "cusp_pll.spice" in includes(deck)
    assert WIRING not in includes(deck)
    for cell in LEAVES + ("pfd_pumps",):
        assert instances(deck, cell) == [], cell


def test_statements_and_instances_read_continuations():
    text = "* c\nXa n1 n2\n+ n3 cellx W=1\n.include x\nXb q cellx $ note\nR1 a b 1k\n"
    assert instances(text, "cellx") == [["n1", "n2", "n3"], ["q"]]
    assert instances(text, "celly") == []
