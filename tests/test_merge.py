# ----------------------------------------------------------------------------
# test_merge.py   Merging an extracted netlist's parallel fingers
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge as mg  # noqa: E402

HEAD = ".subckt cell vdd vss a y\n"
TAIL = ".ends cell\n"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


def fets(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(w.split("=", 1) for w in words[6:])


def test_three_fingers_one_device():
    text = HEAD + "".join(
        f"X{k} y a vss vss {N} ad=0.2 pd=1.5 as=0.1 ps=1.2 w=1 l=0.15\n" for k in range(3)) + TAIL
    out, before, after = mg.merge(text)
    assert (before, after) == (3, 1)
    (x,) = fets(out)
    p = params(x)
    assert x[1:6] == ["y", "a", "vss", "vss", N]
    assert p["mult"] == "3" and p["m"] == "3"
    assert float(p["ad"]) == pytest.approx(0.2) and float(p["as"]) == pytest.approx(0.1)


def test_drain_and_source_swapped_still_parallel_and_areas_follow():
    text = HEAD + (f"X1 y a vss vss {N} ad=0.3 pd=2 as=0.1 ps=1 w=1 l=0.15\n"
                   f"X2 vss a y vss {N} ad=0.1 pd=1 as=0.5 ps=3 w=1 l=0.15\n") + TAIL
    out, before, after = mg.merge(text)
    assert after == 1
    p = params(fets(out)[0])
    # drain y: 0.3 and 0.5, source vss: 0.1 and 0.1
    assert float(p["ad"]) == pytest.approx(0.4)
    assert float(p["as"]) == pytest.approx(0.1)
    assert float(p["pd"]) == pytest.approx(2.5)


def test_source_put_on_the_bulk_net():
    text = HEAD + f"X1 vss a y vss {N} ad=0.1 pd=1 as=0.5 ps=3 w=1 l=0.15\n" + TAIL
    x = fets(mg.merge(text)[0])[0]
    p = params(x)
    assert x[1:5] == ["y", "a", "vss", "vss"]
    assert float(p["ad"]) == pytest.approx(0.5) and float(p["as"]) == pytest.approx(0.1)


@pytest.mark.parametrize("other", [
    f"X2 y vdd vss vss {N} w=1 l=0.15",     # other gate
    f"X2 y a vss vss {N} w=2 l=0.15",       # other width
    f"X2 y a vss vss {N} w=1 l=0.5",        # other length
    f"X2 y a vdd vss {N} w=1 l=0.15",       # other source
    f"X2 y a vss vdd {P} w=1 l=0.15",       # other type
])
def test_not_parallel_kept_apart(other):
    text = HEAD + f"X1 y a vss vss {N} w=1 l=0.15\n" + other + "\n" + TAIL
    out, before, after = mg.merge(text)
    assert (before, after) == (2, 2)
    assert all(params(x)["m"] == "1" for x in fets(out))


def test_capacitors_and_resistors_kept():
    text = HEAD + ("C0 y vss 1.5f\nX9 y a sky130_fd_pr__res_xhigh_po_0p69 l=4.75\n"
                   f"X1 y a vss vss {N} w=1 l=0.15\n") + TAIL
    out, _, _ = mg.merge(text)
    assert "C0 y vss 1.5f" in out and "X9 y a sky130_fd_pr__res_xhigh_po_0p69 l=4.75" in out


def test_values_with_scale_suffixes():
    assert mg.value("1.5k", "") == pytest.approx(1500)
    assert mg.value("2meg", "") == pytest.approx(2e6)
    assert mg.value("0.3u", "") == pytest.approx(3e-7)
    assert mg.value("4m", "") == pytest.approx(4e-3)
    with pytest.raises(mg.NetlistError):
        mg.value("abc", "")


@pytest.mark.parametrize("bad", [
    f"X1 y a vss vss {N} w=1\n",                       # no length
    f"X1 y a vss {N} w=1 l=0.15\n",                    # a terminal missing
    f"X1 y a vss vss {N} w=1 l=0.15 m=2\n",            # already multiplied
    f"X1 y a vss vss {N} w=1 l=0.15 junk\n",           # garbled parameter
    f"X1 y a vss vss {N} ad=x w=1 l=0.15\n",           # not a number
    f"X1 y a vss vss {N} w=1\n+ l=0.15\n",             # continuation line
])
def test_garbled_netlist_refused(bad):
    with pytest.raises(mg.NetlistError):
        mg.merge(HEAD + bad + TAIL)


def test_no_subckt_refused():
    with pytest.raises(mg.NetlistError):
        mg.merge(f"X1 y a vss vss {N} w=1 l=0.15\n")


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()
