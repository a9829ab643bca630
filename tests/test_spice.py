# ----------------------------------------------------------------------------
# test_spice.py   Which ngspice outputs fail a run
# ----------------------------------------------------------------------------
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
