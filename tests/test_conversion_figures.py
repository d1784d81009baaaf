import os
from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "conversion_figures.py"
SAMPLES = ROOT / "tests" / "cases" / "pipeline" / "stage_samples.txt"
PIPELINE = ROOT / "analysis" / "pipeline.py"
LOG = "record_samples = 128\nrecord_cycles = 61\nsupply_ma = 1.21\n"


# A run folder as the deck leaves it, with the ideal stage's 128 samples
def run_folder(tmp_path, log=LOG, samples=None):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    text = SAMPLES.read_text()
    (folder / "stage_samples.txt").write_text(samples(text) if samples else text)
    return folder


def refused(*arguments, environment=None):
    result = script_runs.run(SCRIPT, *arguments, environment=environment)
    assert result.returncode != 0
    return result.stderr


def test_ideal_samples_give_the_model_figures(tmp_path):
    bench = script_runs.printed(script_runs.run(SCRIPT, run_folder(tmp_path)))
    model = script_runs.printed(script_runs.run(PIPELINE, "sine", "--samples", "128", "--cycles", "61"))
    for name in ("sndr_db", "thd_db", "sfdr_db"):
        assert bench[name] == pytest.approx(model[name], abs=1e-3)
    assert bench["ideal_sndr_db"] == pytest.approx(model["sndr_db"], abs=1e-3)
    assert (bench["samples"], bench["cycles"]) == (128, 61)


def test_run_folder_from_signoff(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder(tmp_path)))
    assert "sndr_db" in script_runs.printed(script_runs.run(SCRIPT, environment=environment))


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "holds 127 samples, the record has 128"),
    (lambda text: text + "1 0.5\n", "holds 129 samples, the record has 128"),
    (lambda text: text.replace("1 -0.408959586677", "1 -0.4089x"), "cannot read"),
    (lambda text: text.replace("1 -0.408959586677", "3 -0.408959586677"), "decision 3 is not -1, 0 or 1"),
    (lambda text: text.replace("decision residue_v\n", ""), "must name the columns"),
])
def test_garbled_samples_fail(tmp_path, change, message):
    assert message in refused(run_folder(tmp_path, samples=change))


def test_missing_samples_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "stage_samples.txt").unlink()
    assert "no stage samples file" in refused(folder)


@pytest.mark.parametrize("log, message", [
    ("record_samples = 128\n", "prints record_cycles 0 times"),
    (LOG + "record_cycles = 61\n", "prints record_cycles 2 times"),
    (LOG.replace("record_cycles = 61", "record_cycles = 6l"), "cannot read record_cycles = 6l"),
    (LOG.replace("record_samples = 128", "record_samples = 128.5"), "is not a whole number"),
    (LOG.replace("record_cycles = 61", "record_cycles = 62"), "not coherent"),
])
def test_garbled_log_fails(tmp_path, log, message):
    assert message in refused(run_folder(tmp_path, log=log))


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    assert "no log" in refused(folder)


def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert "SIGNOFF_DIR is not set" in refused(environment=environment)
