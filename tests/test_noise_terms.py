import math
import shutil
from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_terms.py"
CASE = ROOT / "tests" / "cases" / "noise_terms"

# The case keeps the pair finger (5e-5 V, 3e-5 V of it flicker), the sink
# finger (2e-5 V) and a resistor inside x1 (1e-5 V). It leaves out an
# on-switch that reads -nan, a triode stack device and the bench's resistor.
OUTPUT_UV = 1e6 * math.sqrt(25e-10 + 4e-10 + 1e-10)
THERMAL_UV = 1e6 * math.sqrt(16e-10 + 4e-10 + 1e-10) / 2
FLICKER_UV = 1e6 * 3e-5 / 2


def run_folder(tmp_path, **replaced):
    return script_runs.noise_folder(CASE, tmp_path, replaced)


# the message of a run on a changed folder, which must fail
def refused(tmp_path, **replaced):
    result = run("x1", run_folder(tmp_path, **replaced) / "run.log")
    assert result.returncode != 0
    return result.stderr


def run(*arguments, environment=None):
    return script_runs.run(SCRIPT, *arguments, environment=environment, timeout=30)


figures = script_runs.printed


def sink_vds(value):
    return lambda text: text.replace("vds              0.584661", f"vds {value}")


# SUM
def test_kept_terms_sum_by_hand(tmp_path):
    values = figures(run("x1", run_folder(tmp_path) / "run.log"))
    assert values["output_uv"] == pytest.approx(OUTPUT_UV, rel=1e-5)
    assert values["input_uv"] == pytest.approx(OUTPUT_UV / 2, rel=1e-5)
    assert values["input_thermal_uv"] == pytest.approx(THERMAL_UV, rel=1e-5)
    assert values["input_flicker_uv"] == pytest.approx(FLICKER_UV, rel=1e-5)
    assert values["kept_devices"] == 3
    assert values["left_out_devices"] == 2


def test_gain_refers_to_the_input(tmp_path):
    folder = run_folder(tmp_path, **{"run.log": lambda text: text.replace("closed_loop_gain = 2", "closed_loop_gain = 4")})
    assert figures(run("x1", folder / "run.log"))["input_uv"] == pytest.approx(OUTPUT_UV / 4, rel=1e-5)


def test_blocks_are_printed(tmp_path):
    result = run("x1", run_folder(tmp_path) / "run.log")
    assert "block xpair.xma: 1 kept, 20 uV thermal and 15 uV flicker at the input" in result.stdout
    assert "block rwire: 1 kept" in result.stdout


# SATURATION
def test_sink_just_below_its_saturation_voltage_is_left_out(tmp_path):
    folder = run_folder(tmp_path, **{"operating_point.txt": sink_vds(0.19516)})
    values = figures(run("x1", folder / "run.log"))
    assert values["kept_devices"] == 2
    assert values["output_uv"] == pytest.approx(1e6 * math.sqrt(26e-10), rel=1e-5)


def test_sink_just_above_its_saturation_voltage_is_kept(tmp_path):
    folder = run_folder(tmp_path, **{"operating_point.txt": sink_vds(0.19518)})
    assert figures(run("x1", folder / "run.log"))["kept_devices"] == 3


def test_negative_drain_voltage_counts_by_magnitude(tmp_path):
    folder = run_folder(tmp_path, **{"operating_point.txt": sink_vds(-0.584661)})
    assert figures(run("x1", folder / "run.log"))["kept_devices"] == 3


# KIT READINGS
def test_kept_device_reading_nan_fails(tmp_path):
    message = refused(tmp_path, **{"operating_point.txt": lambda text: text.replace("vds           3.84137e-13", "vds 2.5")})
    assert "xswitchp2.xmn1.msky130_fd_pr__nfet_g5v0d10v5 is kept and reads nan" in message


def test_kept_device_reading_negative_fails(tmp_path):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: text.replace(
        "xsink.xm1.msky130_fd_pr__nfet_g5v0d10v5 = 2.0e-05", "xsink.xm1.msky130_fd_pr__nfet_g5v0d10v5 = -2.0e-05")})
    assert "is kept and reads -2e-05" in message


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("name, message", [
    ("operating_point.txt", "no operating point file"),
    ("noise_totals.txt", "no noise file"),
])
def test_missing_file_fails(tmp_path, name, message):
    result = run("x1", run_folder(tmp_path, **{name: None}) / "run.log")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    result = run("x1", tmp_path / "run.log")
    assert result.returncode != 0
    assert "no log" in result.stderr


def test_log_without_gain_fails(tmp_path):
    message = refused(tmp_path, **{"run.log": lambda text: text.replace("closed_loop_gain = 2\n", "")})
    assert "0 closed_loop_gain lines" in message


def test_log_with_two_gains_fails(tmp_path):
    message = refused(tmp_path, **{"run.log": lambda text: text + "closed_loop_gain = 2\n"})
    assert "2 closed_loop_gain lines" in message


@pytest.mark.parametrize("gain", ["0", "-2", "nan", "two"])
def test_unusable_gain_fails(tmp_path, gain):
    message = refused(tmp_path, **{"run.log": lambda text: text.replace("closed_loop_gain = 2", f"closed_loop_gain = {gain}")})
    assert "closed_loop_gain" in message or "not a number" in message


def test_garbled_noise_line_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASE / "noise_totals_garbled.txt", folder / "noise_totals.txt")
    result = run("x1", folder / "run.log")
    assert result.returncode != 0
    assert "noise_totals.txt line 10: cannot read" in result.stderr


def test_garbled_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASE / "operating_point_garbled.txt", folder / "operating_point.txt")
    result = run("x1", folder / "run.log")
    assert result.returncode != 0
    assert "operating_point.txt line 10: cannot read" in result.stderr


def test_noise_value_that_is_not_a_number_fails(tmp_path):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: text.replace("= 1.0e-05\n", "= ten\n", 1)})
    assert "'ten' is not a number" in message


def test_device_without_operating_point_fails(tmp_path):
    message = refused(tmp_path, **{"operating_point.txt": lambda text: text.split("m.x1.xsink.xm1")[0]})
    assert "no operating point for m.x1.xsink.xm1" in message


def test_device_without_noise_fails(tmp_path):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: "\n".join(
        line for line in text.splitlines() if "xstackn" not in line) + "\n"})
    assert "no noise for 1 devices of x1" in message


def test_part_without_total_fails(tmp_path):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: text.replace(
        "onoise_total_r.x1.rwire = 1.0e-05\n", "")})
    assert "no total for r.x1.rwire" in message


def test_other_instance_keeps_nothing(tmp_path):
    result = run("x2", run_folder(tmp_path) / "run.log")
    assert result.returncode != 0
    assert "no device of x2 is kept" in result.stderr


# ARGUMENTS
def test_run_folder_from_signoff(tmp_path):
    folder = run_folder(tmp_path)
    values = figures(run("x1", environment={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}))
    assert values["kept_devices"] == 3


def test_no_log_and_no_run_folder_fails():
    result = run("x1", environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_no_instance_fails():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
