import math
from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "stage_noise.py"
CASE = ROOT / "tests" / "cases" / "stage_noise"

# The case keeps the pair finger (5e-5 V, 3e-5 V of it flicker), the sink
# finger (2e-5 V) and a resistor inside x1 (1e-5 V), and leaves out an
# on-switch that reads -nan, a triode stack device and the bench's summing
# resistor. The bench's switch resistors give 3e-5 V on each flip side and
# 2e-5 V on ZERO. Cs = Cf = 1 pF at 27 C sample 2kT / 2 pF.
BOLTZMANN = 1.380649e-23
DEVICES = 25e-10 + 4e-10 + 1e-10
SWITCHES = 9e-10 + 9e-10 + 4e-10
SAMPLED = 2 * BOLTZMANN * 300.15 / 2e-12


def run_folder(tmp_path, **replaced):
    return script_runs.noise_folder(CASE, tmp_path, replaced)


def run(*arguments, environment=None):
    return script_runs.run(SCRIPT, *arguments, environment=environment, timeout=30)


figures = script_runs.printed


# the message of a run on a changed folder, which must fail
def refused(tmp_path, **replaced):
    result = run("x1", run_folder(tmp_path, **replaced) / "run.log")
    assert result.returncode != 0
    return result.stderr


def log_line(old, new):
    return {"run.log": lambda text: text.replace(old, new)}


# SUM
def test_terms_sum_by_hand(tmp_path):
    values = figures(run("x1", run_folder(tmp_path) / "run.log"))
    assert values["devices_uv"] == pytest.approx(1e6 * math.sqrt(DEVICES) / 2, rel=1e-5)
    assert values["switches_uv"] == pytest.approx(1e6 * math.sqrt(SWITCHES) / 2, rel=1e-5)
    assert values["sampled_uv"] == pytest.approx(1e6 * math.sqrt(SAMPLED), rel=1e-5)
    assert values["amplify_uv"] == pytest.approx(1e6 * math.sqrt((DEVICES + SWITCHES) / 4), rel=1e-5)
    assert values["input_uv"] == pytest.approx(1e6 * math.sqrt((DEVICES + SWITCHES) / 4 + SAMPLED), rel=1e-5)
    assert values["kept_devices"] == 3
    assert values["left_out_devices"] == 2


def test_each_switch_is_printed(tmp_path):
    values = figures(run("x1", run_folder(tmp_path) / "run.log"))
    assert values["switch_flip_p_uv"] == pytest.approx(15, rel=1e-5)
    assert values["switch_flip_n_uv"] == pytest.approx(15, rel=1e-5)
    assert values["switch_zero_uv"] == pytest.approx(10, rel=1e-5)


def test_switch_resistors_are_not_kept_as_devices(tmp_path):
    result = run("x1", run_folder(tmp_path) / "run.log")
    assert "rnoise" not in result.stdout.split("switch_")[0]


def test_gain_refers_every_output_term_to_the_input(tmp_path):
    folder = run_folder(tmp_path, **log_line("closed_loop_gain = 2\n", "closed_loop_gain = 4\n"))
    values = figures(run("x1", folder / "run.log"))
    assert values["amplify_uv"] == pytest.approx(1e6 * math.sqrt((DEVICES + SWITCHES) / 16), rel=1e-5)
    assert values["sampled_uv"] == pytest.approx(1e6 * math.sqrt(SAMPLED), rel=1e-5)


# SAMPLED TERM
def test_sampled_term_follows_the_temperature(tmp_path):
    folder = run_folder(tmp_path, **log_line("temperature_c = 27\n", "temperature_c = 125\n"))
    values = figures(run("x1", folder / "run.log"))
    assert values["sampled_uv"] == pytest.approx(1e6 * math.sqrt(2 * BOLTZMANN * 398.15 / 2e-12), rel=1e-5)


def test_sampled_term_follows_the_capacitors(tmp_path):
    folder = run_folder(tmp_path, **log_line("sample_pf = 1\n", "sample_pf = 3\n"))
    values = figures(run("x1", folder / "run.log"))
    assert values["sampled_uv"] == pytest.approx(1e6 * math.sqrt(2 * BOLTZMANN * 300.15 / 4e-12), rel=1e-5)


# SWITCH RESISTORS
@pytest.mark.parametrize("name", ["rnoiseflipp", "rnoiseflipn", "rnoisezero"])
def test_missing_switch_resistor_fails(tmp_path, name):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: "\n".join(
        line for line in text.splitlines() if f"_{name}" not in line) + "\n"})
    assert f"no noise for the switch resistor {name}" in message


@pytest.mark.parametrize("value", ["-3.0e-05", "nan"])
def test_unusable_switch_reading_fails(tmp_path, value):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: text.replace(
        "onoise_total_rnoiseflipp = 3.0e-05", f"onoise_total_rnoiseflipp = {value}")})
    assert "the switch resistor rnoiseflipp reads" in message


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("name", ["sample_pf", "feedback_pf", "temperature_c", "closed_loop_gain"])
def test_log_without_a_figure_fails(tmp_path, name):
    message = refused(tmp_path, **{"run.log": lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(f"{name} = ")) + "\n"})
    assert f"0 {name} lines" in message


def test_log_with_two_temperatures_fails(tmp_path):
    message = refused(tmp_path, **{"run.log": lambda text: text + "temperature_c = 125\n"})
    assert "2 temperature_c lines" in message


@pytest.mark.parametrize("old, new, message", [
    ("sample_pf = 1\n", "sample_pf = one\n", "'one' is not a number"),
    ("sample_pf = 1\n", "sample_pf = nan\n", "sample_pf is nan"),
    ("feedback_pf = 1\n", "feedback_pf = 0\n", "must both be positive"),
    ("sample_pf = 1\n", "sample_pf = -1\n", "must both be positive"),
    ("temperature_c = 27\n", "temperature_c = -300\n", "temperature_c is -300"),
])
def test_unusable_log_figure_fails(tmp_path, old, new, message):
    assert message in refused(tmp_path, **log_line(old, new))


@pytest.mark.parametrize("name, message", [
    ("operating_point.txt", "no operating point file"),
    ("noise_totals.txt", "no noise file"),
])
def test_missing_file_fails(tmp_path, name, message):
    assert message in refused(tmp_path, **{name: None})


def test_garbled_noise_line_fails(tmp_path):
    message = refused(tmp_path, **{"noise_totals.txt": lambda text: text.replace(
        "onoise_total_rnoisezero = 2.0e-05", "onoise_total_rnoisezero 2.0e-05")})
    assert "cannot read 'onoise_total_rnoisezero 2.0e-05'" in message


def test_missing_log_fails(tmp_path):
    result = run("x1", tmp_path / "run.log")
    assert result.returncode != 0
    assert "no log" in result.stderr


# ARGUMENTS
def test_run_folder_from_signoff(tmp_path):
    folder = run_folder(tmp_path)
    values = figures(run("x1", environment={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}))
    assert values["kept_devices"] == 3


def test_no_instance_fails():
    result = run()
    assert result.returncode != 0
    assert "usage" in result.stderr
