from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dropped_lines.py"
CASES = ROOT / "tests" / "cases"


def run(*arguments, environment=None):
    return script_runs.run(SCRIPT, *arguments, environment=environment, timeout=30)


def test_clean_log_passes():
    result = run(CASES / "dropped_lines_clean.txt")
    assert result.returncode == 0, result.stderr
    assert "none in" in result.stdout


def test_kit_notes_are_not_dropped_lines():
    result = run(CASES / "dropped_lines_clean.txt")
    assert "dropped:" not in result.stdout


# LOGS THAT FAIL
# case, text in the printed lines, text in the refusal
@pytest.mark.parametrize("case, printed, refusal", [
    ("dropped_lines_capacitor.txt", "c.x21.c4f", "1 netlist lines"),
    ("dropped_lines_twice_wider.txt", "redefinition of .subckt inverter_x1", "1 netlist lines"),
    ("dropped_lines_twice_alone.txt", "redefinition of .subckt inverter_x1", "1 netlist lines"),
])
def test_dropped_line_fails(case, printed, refusal):
    result = run(CASES / case)
    assert result.returncode != 0
    assert printed in result.stdout
    assert refusal in result.stderr


def test_every_zeroed_source_is_counted():
    result = run(CASES / "dropped_lines_sources.txt")
    assert result.returncode != 0
    assert result.stdout.count("dropped:") == 2
    assert "2 netlist lines" in result.stderr


# A start value for a net that the netlist does not hold is dropped too.
def test_initial_conditions_on_missing_nets_fail():
    result = run(CASES / "dropped_lines_initial_condition.txt")
    assert result.returncode != 0
    assert "xstage.cmfb" in result.stdout and "xload.sump" in result.stdout
    assert "2 netlist lines" in result.stderr


def test_unfinished_run_fails():
    result = run(CASES / "dropped_lines_unfinished.txt")
    assert result.returncode != 0
    assert "no finished ngspice run" in result.stderr


def test_missing_log_fails():
    result = run(CASES / "dropped_lines_absent.txt")
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_run_folder_from_signoff(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "dropped_lines_sources.txt").read_text())
    result = run(environment={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert str(tmp_path / "run.log") in result.stderr


def test_no_log_and_no_run_folder_fails():
    result = run(environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# A subcircuit that two cells both carry
def test_identical_redefinition_passes():
    result = run(CASES / "dropped_lines_twice.txt")
    assert result.returncode == 0, result.stderr
    assert "identical: .subckt inverter_x1" in result.stdout
    assert "dropped:" not in result.stdout

