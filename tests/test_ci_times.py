# ----------------------------------------------------------------------------
# test_ci_times.py   Bench wall times against their time-outs
# ----------------------------------------------------------------------------
import os

import pytest

import ci_times
from ci_times import TimesError

CONFIG = """
[[bench]]
name = "pump"
command = "python3 benches/pump.py"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
minutes = 60
"""


def config(tmp_path, text=CONFIG):
    path = tmp_path / "c.toml"
    path.write_text(text)
    return path


def run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd x && python3 y\n")
    os.utime(folder / "command.log.cmd", (start, start))
    if end is not None:
        (folder / "command.log").write_text("a = 1\n")
        os.utime(folder / "command.log", (end, end))


def test_timeouts_known_answer(tmp_path):
    assert ci_times.timeouts(config(tmp_path)) == {"pump": 1800.0, "loop": 3600.0}


@pytest.mark.parametrize("text", ["", "[[bench]]\nminutes = 5\n", '[[bench]]\nname = "a"\nminutes = 0\n',
                                  '[[bench]]\nname = "a"\nminutes = "ten"\n', "not toml ["])
def test_timeouts_garbled(tmp_path, text):
    with pytest.raises(TimesError):
        ci_times.timeouts(config(tmp_path, text))


def test_timeouts_missing(tmp_path):
    with pytest.raises(TimesError):
        ci_times.timeouts(tmp_path / "none.toml")


def test_report_shares_and_largest(tmp_path):
    signoff = tmp_path / "signoff"
    run(signoff / "spec" / "pump" / "ff", 1000.0, 1000.0 + 900.0)      # half of 30 minutes
    run(signoff / "spec" / "loop" / "tt", 1000.0, 1000.0 + 720.0)      # a fifth of 60 minutes
    lines = ci_times.report(signoff, config(tmp_path))
    pump = next(line for line in lines if "pump" in line)
    loop = next(line for line in lines if "loop" in line)
    assert "50.0%" in pump and "over 40 %" in pump
    assert "20.0%" in loop and "over" not in loop
    assert lines[-1] == "largest share of a time-out: 50.0 %"


def test_report_largest_in_either_order(tmp_path):
    signoff = tmp_path / "signoff"
    run(signoff / "spec" / "loop" / "tt", 0.0, 1800.0)                 # 50 % of 60 minutes
    run(signoff / "spec" / "pump" / "tt", 0.0, 360.0)                  # 20 % of 30 minutes
    assert ci_times.report(signoff, config(tmp_path))[-1].endswith("50.0 %")


def test_report_unfinished_run(tmp_path):
    signoff = tmp_path / "signoff"
    run(signoff / "spec" / "pump" / "ss", 0.0, None)
    lines = ci_times.report(signoff, config(tmp_path))
    assert any("did not finish" in line for line in lines)


def test_report_no_runs(tmp_path):
    with pytest.raises(TimesError):
        ci_times.report(tmp_path, config(tmp_path))
