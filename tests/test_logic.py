import shutil
import subprocess
from pathlib import Path

import pytest

from rake import logic
from rake.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def output(name):
    return (CASES / name).read_text()


def patched_rtl(tmp_path, patch):
    """A copy of rtl/ with one deliberate test bug applied."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with open(patch) as text:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=text, check=True)
    return tmp_path / "rtl"


# parsing
def test_known_answers():
    assert logic.figure(output("logic_bench.txt"), "failures") == 3
    assert logic.figure(output("logic_reset.txt"), "unknown_outputs") == 2


def test_a_finished_run_is_seen():
    assert logic.finished(output("logic_bench.txt"))
    assert not logic.finished(output("logic_unfinished.txt"))


def test_a_garbled_line_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        logic.figure(output("logic_garbled.txt"), "failures")


def test_a_missing_line_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        logic.figure(output("logic_reset.txt"), "failures")


def test_two_lines_fail():
    with pytest.raises(MeasurementError, match="2 times"):
        logic.figure(output("logic_twice.txt"), "failures")


# runs
def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(MeasurementError, match="not on the path"):
        logic.run(tmp_path)


def test_a_compile_error_fails(tmp_path):
    shutil.copytree(ROOT / "rtl" / "tb", tmp_path / "rtl" / "tb")
    (tmp_path / "rtl" / "rake_cal.sv").write_text("module rake_cal (\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        logic.run(tmp_path / "run", tmp_path / "rtl")


def test_the_logic_passes(tmp_path):
    figures, reports = logic.run(tmp_path)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert reports == []


def test_a_vote_threshold_of_eight_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, ROOT / "tests" / "faults" / "vote_threshold_eight.patch")
    figures, reports = logic.run(tmp_path / "run", rtl)
    assert figures["failures"] > 0
    assert any("8 of 16" in line for line in reports)


def test_an_unreset_code_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, CASES / "code_without_reset.patch")
    figures, _ = logic.run(tmp_path / "run", rtl)
    assert figures["unknown_outputs"] > 0
