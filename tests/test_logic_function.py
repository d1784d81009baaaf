import importlib.util
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic_function.py"
CASES = ROOT / "tests" / "cases"
ONE_OF_EACH = "inverter_x1,nand2_x1,nor2_x1,sr_latch_x1"

# The script runs in this process, because each interpreter that starts
# numpy costs about a processor-second here
SPEC = importlib.util.spec_from_file_location("logic_function", SCRIPT)
logic_function = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_function)


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str


@pytest.fixture
def run(capsys):
    def script(*arguments, cells=None):
        options = ["--cells", cells] if cells else []
        try:
            logic_function.main([*options, *map(str, arguments)])
            code = 0
        except SystemExit as stop:
            code = stop.code
        printed = capsys.readouterr()
        if isinstance(code, str):
            return Result(1, printed.out, printed.err + code)
        return Result(code or 0, printed.out, printed.err)
    return script


def case(name):
    return CASES / f"logic_function_{name}.txt"


def figure(result, name):
    values = re.findall(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return float(values[0])


def cell_delays(result):
    return {cell: float(delay) for cell, delay in
            re.findall(r"^cell (\S+): \d+ wrong outputs, worst delay (\S+) ns", result.stdout, re.MULTILINE)}


def refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "wrong_outputs =" not in result.stdout


# CORRECT RUN
# One cell of each function. Every output moves 0.4 ns after its input
# edge ends and crosses VDD/2 0.45 ns after the input did, except the latch
# output that follows the other one, 1.25 ns after.
def test_correct_run_has_no_wrong_output(run):
    result = run(case("correct"), cells=ONE_OF_EACH)
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_outputs") == 0
    assert figure(result, "delay_ns") == 1.25


def test_correct_run_times_every_transition(run):
    result = run(case("correct"), cells=ONE_OF_EACH)
    assert cell_delays(result) == {"inverter_x1": 0.45, "nand2_x1": 0.45, "nor2_x1": 0.45, "sr_latch_x1": 1.25}
    assert result.stdout.count("transition ") == 11
    assert "transition sr_latch_x1 QB rises 1.2500 ns after R at 30.050 ns" in result.stdout


def test_run_folder_from_signoff(run, tmp_path, monkeypatch):
    (tmp_path / "logic_function.txt").write_text(case("correct").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = run(cells=ONE_OF_EACH)
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_outputs") == 0


# LEVELS
# inverter_x1 is high at 0.89 VDD and low at 0.09 VDD, inverter_x2 high at
# 0.91 VDD and low at 0.11 VDD, so each has one wrong sample.
def test_output_just_past_each_level_is_wrong(run):
    result = run(case("levels_past"), cells="inverter_x1,inverter_x2")
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_outputs") == 2
    assert "wrong: inverter_x1 at 9.950 ns, state 0: Y at 0.890 VDD, expected 1" in result.stdout
    assert "wrong: inverter_x2 at 20.000 ns, state 1: Y at 0.110 VDD, expected 0" in result.stdout


def test_output_just_inside_each_level_is_right(run):
    result = run(case("levels_within"), cells="inverter_x1")
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_outputs") == 0


def test_latch_that_loses_its_state_in_hold_is_wrong(run):
    result = run(case("latch_forgets"), cells="sr_latch_x1")
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_outputs") == 2
    assert result.stdout.count("state hold 1:") == 2


# WORST DELAY
# 0.25 ns and 0.45 ns on the two cells, in both orders
def test_worst_delay_is_the_larger_with_the_slower_cell_second(run):
    result = run(case("slower_second"), cells="inverter_x1,inverter_x2")
    assert figure(result, "delay_ns") == 0.45
    assert cell_delays(result) == {"inverter_x1": 0.25, "inverter_x2": 0.45}


def test_worst_delay_is_the_larger_with_the_slower_cell_first(run):
    result = run(case("slower_first"), cells="inverter_x1,inverter_x2")
    assert figure(result, "delay_ns") == 0.45
    assert cell_delays(result) == {"inverter_x1": 0.45, "inverter_x2": 0.25}


# REFUSED INPUTS
def test_missing_file_fails(run):
    refused(run(case("absent"), cells="inverter_x1"), "no waveform file")


def test_no_file_and_no_run_folder_fails(run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    refused(run(), "SIGNOFF_DIR is not set")


def test_garbled_file_fails(run):
    refused(run(case("garbled"), cells="inverter_x1"), "line 4: cannot read")


def test_truncated_file_fails(run):
    refused(run(case("truncated"), cells="inverter_x1"), "line 6: 3 values for 4 vectors")


def test_short_file_fails(run):
    refused(run(case("short"), cells="inverter_x1"), "is short")


def test_missing_input_vector_fails(run):
    refused(run(case("no_input"), cells="nand2_x1"), "no vector nand2_b")


def test_every_cell_of_the_family_is_required(run):
    refused(run(case("correct")), "no vector inverter_x2_y")


def test_input_that_stops_short_of_its_level_fails(run):
    refused(run(case("input_low"), cells="inverter_x1"), "input A is at 0.848 VDD, neither level")


def test_input_that_never_moves_fails(run):
    refused(run(case("input_stuck"), cells="nand2_x1"), "never driven through 01, 11")


def test_latch_hold_without_a_known_state_is_undecided(run):
    refused(run(case("latch_unknown"), cells="sr_latch_x1"), "the sample is undecided")


def test_unknown_cell_fails(run):
    refused(run(case("correct"), cells="inverter_x8"), "no cell inverter_x8")


# signoff reads the exit status of the command
def test_command_exits_non_zero_on_a_refused_input():
    result = subprocess.run([sys.executable, str(SCRIPT), "--cells", "inverter_x1", str(case("garbled"))],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
