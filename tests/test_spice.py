# ----------------------------------------------------------------------------
# test_spice.py   ngspice outputs that fail a run; start-up lines
# ----------------------------------------------------------------------------
import pytest

from cusp import spice
from cusp.spice import failures

STEPPING = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node xpp.xrz.x0.t1

Warning: source stepping failed
"""


def test_singular_matrix_passes_when_a_later_method_finds_the_op():
    assert failures(STEPPING + "Note: Transient op started\nNote: Transient op finished successfully\n") == []


def test_singular_matrix_fails_when_no_method_finds_the_op():
    bad = failures(STEPPING + "Note: Transient op started\n")
    assert bad == ["Warning: singular matrix:  check node xpp.xrz.x0.t1"]


def test_singular_matrix_after_the_op_fails():
    out = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x1\n"
    assert failures(out) == ["Warning: singular matrix:  check node x1"]


def test_timestep_too_small_fails_even_after_the_op():
    out = "Note: Transient op finished successfully\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(failures(out)) == 1


def test_clean_output_passes():
    assert failures("No. of Data Rows : 6041\nNote: Simulation executed from .control section\n") == []


def test_control_init_heads_the_control_section():
    deck = "* title\nv1 a 0 1\n.control\nop\n.endc\n.end"
    lines = spice.control_init(deck).splitlines()
    at = lines.index(".control")
    assert lines[at + 1] == "set num_threads=1"
    assert lines.index("op") > lines.index("set numdgt=10") > at
    assert not any("ngbehavior" in ln for ln in lines)


def test_control_init_without_control_fails():
    with pytest.raises(spice.SimError):
        spice.control_init("* title\nv1 a 0 1\n.op\n.end")


def test_run_without_hsa_takes_one_thread(tmp_path):
    deck = "* one thread\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\necho threads = $num_threads\n.endc\n.end"
    out = spice.run(deck, "threads", tmp_path, hsa=False)
    assert "threads = 1" in out
