import os
import shutil
from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "residue_codes.py"
PIPELINE = ROOT / "analysis" / "pipeline.py"
CASES = ROOT / "tests" / "cases" / "residue_codes"


# The case's log in a run folder of its own, where the script writes its table
def run_case(tmp_path, case):
    shutil.copy(CASES / f"{case}.txt", tmp_path / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return script_runs.run(SCRIPT, environment=environment)


def test_ideal_codes(tmp_path):
    values = script_runs.printed(run_case(tmp_path, "ideal"))
    assert values["code_error_lsb"] == 0
    assert [values[f"code_{index}"] for index in (1, 2, 9, 10, 11)] == [0, 1023, 512, 1023, 0]


def test_ideal_table(tmp_path):
    run_case(tmp_path, "ideal")
    lines = (tmp_path / "residue_samples.txt").read_text().splitlines()
    assert lines[0] == "input_v decision residue_v"
    assert lines[3] == "0.2625 1 -0.475"
    assert len(lines) == 12


# One code is 1/256 V of residue. At 0.5 V and at 0 V the ideal code lies
# on an edge (768 and 512), so 2.5 codes read two codes off and 1.5 one.
@pytest.mark.parametrize("case", ["past_first", "past_last"])
def test_two_codes_either_order(tmp_path, case):
    values = script_runs.printed(run_case(tmp_path, case))
    assert values["code_error_lsb"] == 2
    assert sorted([values["code_1"] - values["ideal_code_1"], values["code_2"] - values["ideal_code_2"]]) == [1, 2]


def test_one_code_inside(tmp_path):
    assert script_runs.printed(run_case(tmp_path, "inside"))["code_error_lsb"] == 1


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read 'sample_4_residue_v = 0.4.75'"),
    ("missing", "the first sample_7_decision"),
    ("twice", "sample_3_residue_v is printed twice"),
    ("beyond", "sample_11_decision lies beyond the 10 samples"),
    ("decision_two", "sample_2_decision is 2, not -1, 0 or 1"),
    ("no_count", "no sample count"),
    ("count_twice", "the sample count twice"),
    ("unfinished", "holds no finished ngspice run"),
    ("not_finite", "'sample_5_residue_v = nan' is not finite"),
])
def test_bad_log_fails(tmp_path, case, message):
    result = run_case(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stderr


def test_no_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = script_runs.run(SCRIPT, environment=environment)
    assert result.returncode != 0
    assert "no log" in result.stderr


# PIPELINE COMMAND
def write_table(path, rows):
    path.write_text("input_v decision residue_v\n" + "".join(f"{a} {b} {c}\n" for a, b, c in rows))
    return path


def test_codes_command_ideal(tmp_path):
    table = write_table(tmp_path / "table.txt", [(-0.3, -1, 0.4), (0.1, 0, 0.2), (0.7, 1, 0.4)])
    values = script_runs.printed(script_runs.run(PIPELINE, "codes", table))
    assert values["code_error_lsb"] == 0
    assert [values["ideal_code_1"], values["ideal_code_2"], values["ideal_code_3"]] == [358, 563, 870]


def test_codes_command_garbled(tmp_path):
    table = write_table(tmp_path / "table.txt", [(0.1, 0, "0.2x")])
    result = script_runs.run(PIPELINE, "codes", table)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
