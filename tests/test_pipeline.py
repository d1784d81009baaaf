import os
import sys
import zlib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "analysis" / "pipeline.py"
CASES = ROOT / "tests" / "cases" / "pipeline"
SIZING = ROOT / "sizing" / "stage.tcl"
sys.path.insert(0, str(ROOT / "analysis"))
import histogram  # noqa: E402
import pipeline  # noqa: E402
import plot  # noqa: E402
import spectrum  # noqa: E402
import stage_sizing  # noqa: E402

sizing = stage_sizing.read()
IDEAL = pipeline.Pipeline(sizing)
RAMP = pipeline.ramp_input(2 ** 16, 1.01 * sizing.reference_v)
IDEAL_CODES = IDEAL.convert(RAMP)


def run(*arguments, environment=None):
    return script_runs.run(SCRIPT, *arguments, environment=environment, timeout=60)


def refused(*arguments, environment=None):
    result = run(*arguments, environment=environment)
    assert result.returncode != 0
    return result.stderr


def with_first(**changes):
    return pipeline.Pipeline(sizing, [replace(pipeline.ideal_stage(sizing), **changes)] + [pipeline.ideal_stage(sizing)] * 7)


# SIZING
def test_sizing_holds_the_stage_and_flash_rules():
    assert (sizing.threshold_low_v, sizing.threshold_high_v) == (-0.25, 0.25)
    assert sizing.reference_v == 1.0
    assert sizing.flash_levels == (-0.5, 0.0, 0.5)
    assert (sizing.gain, sizing.stage_codes, sizing.flash_codes) == (2, 3, 4)
    assert sizing.ratio == pytest.approx(1.0)


def sizing_copy(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "stage.tcl"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("threshold_high_v 0.25", "threshold_high_v 0.26", "are not the rsd 1.5 levels"),
    ("        2 {levels_count 3 levels {-0.5 0 0.5} codes 4 n_max 1 gain 4 offset_max 0}\n", "", "no rsd 2 levels"),
    ("reference_v 1", "reference_v one", "reference_v is 'one', not a number"),
    ("codes 4 n_max 1", "codes 5 n_max 1", "rsd 2 has 3 levels and 5 codes"),
    ("levels {-0.5 0 0.5}", "levels {0.5 0 -0.5}", "not in rising order"),
    ("    rsd {", "    rsd {{", "unbalanced braces"),
    ("    reference_v 1\n", "    reference_v 1\n    reference_v 1\n", "'reference_v' is set twice"),
    ("    stage_gain 2", "    stage_gain $gain", "characters that the generated form never has"),
    ("set stage_sizing {", "set sizing {", "not in the form"),
    ("    tau_ns 3.58914\n", "    tau_ns\n", "not key and value pairs"),
])
def test_garbled_sizing_refused(tmp_path, old, new, message):
    with pytest.raises(stage_sizing.SizingError, match=message):
        stage_sizing.read(sizing_copy(tmp_path, old, new))


def test_missing_sizing_fails_the_command(tmp_path):
    message = refused("--sizing", tmp_path / "stage.tcl", "sine", "--samples", "128", "--cycles", "61")
    assert "no sizing file" in message


def test_garbled_sizing_fails_the_command(tmp_path):
    path = sizing_copy(tmp_path, "threshold_low_v -0.25", "threshold_low_v -0.2")
    assert "are not the rsd 1.5 levels" in refused("--sizing", path, "sine", "--samples", "128", "--cycles", "61")


# IDEAL STAGES
def test_ideal_codes_are_those_of_an_ideal_quantiser():
    expected = np.clip(np.floor(512 + 512 * RAMP / sizing.reference_v), 0, 1023)
    assert np.array_equal(IDEAL_CODES, expected)


def test_ideal_sndr_on_4096_samples():
    values = script_runs.printed(run("sine", "--samples", "4096", "--cycles", "1951"))
    assert values["sndr_db"] == pytest.approx(61.96, abs=0.2)
    assert values["samples"] == 4096


def test_bench_record_is_reported():
    values = script_runs.printed(run("sine", "--samples", "128", "--cycles", "61"))
    assert {"sndr_db", "thd_db", "sfdr_db"} <= set(values)


# STAGE
# Cs/Cf 1.02, sub-DAC at -0.99, 0.01 and 1.01 V, comparators at -0.24 V
# and 0.23 V, 0.1 % gain and 0.2 % settling error: 0.999 x 0.998 = 0.997002
@pytest.mark.parametrize("value, decision, residue", [
    (0.3, 1, (2.02 * 0.3 - 1.02 * 1.01) * 0.997002),
    (0.235, 1, (2.02 * 0.235 - 1.02 * 1.01) * 0.997002),
    (0.2, 0, (2.02 * 0.2 - 1.02 * 0.01) * 0.997002),
    (-0.235, 0, (2.02 * -0.235 - 1.02 * 0.01) * 0.997002),
    (-0.245, -1, (2.02 * -0.245 + 1.02 * 0.99) * 0.997002),
    (1.6, 1, 2.0),
    (-1.6, -1, -2.0),
])
def test_stage_by_hand(value, decision, residue):
    stage = pipeline.Stage(ratio=1.02, dac_v=(-0.99, 0.01, 1.01), thresholds_v=(-0.25, 0.25),
                           offsets_v=(0.01, -0.02), gain_error=0.001, settling_error=0.002, clip_v=2.0)
    decisions = stage.decide(np.array([value]))
    assert decisions[0] == decision
    assert stage.residue(np.array([value]), decisions, None)[0] == pytest.approx(residue, abs=1e-12)


# 1 LSB rms at the input of the first stage, -0.92 dB of amplitude:
# 61.96 - 0.92 - 10 log10(1 + 12) = 49.90 dB
def test_noise_by_hand():
    model = with_first(noise_v=2 * sizing.reference_v / 1024)
    codes = model.convert(pipeline.sine_input(4096, 1951, 0.9 * sizing.reference_v))
    assert spectrum.figures(codes, 1951)[0]["sndr_db"] == pytest.approx(49.90, abs=0.3)


# RSD
def wrong_codes(offsets):
    return np.count_nonzero(with_first(offsets_v=offsets).convert(RAMP) != IDEAL_CODES)


@pytest.mark.parametrize("offsets", [(0.0, 0.2), (0.0, -0.2), (0.2, 0.0), (-0.2, 0.0)])
def test_comparator_200_mv_off_keeps_every_code(offsets):
    assert wrong_codes(offsets) == 0


@pytest.mark.parametrize("offsets", [(0.0, 0.3), (-0.3, 0.0)])
def test_comparator_300_mv_off_loses_codes(offsets):
    assert wrong_codes(offsets) > 0


@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_of_the_sizing_is_the_edge(sign):
    tolerance = sizing.offset_tolerance_v
    assert wrong_codes((0.0, sign * (tolerance - 0.005))) == 0
    assert wrong_codes((0.0, sign * (tolerance + 0.005))) > 0


# CS/CF 1 % HIGH
# The stage gain of 2.01 gives 1.005 codes an LSB, and each decision's DAC
# step takes 258.56 codes against the digital weight of 256, so 2.56 codes
# repeat at each threshold. Above +Vref/4 (u = 128 LSB) code 640 is
# 128 - 128 / 1.005 = 0.637 LSB wide below the threshold plus 0.995 above,
# code 639 is 2 x 0.995, and code 638 is 0.995 plus 129.56 / 1.005 - 128 =
# 0.915. The mean width is 1022.0099 / 1022 LSB, which gives these DNL,
# mirrored below -Vref/4, and -0.00499 at every other code.
RATIO_HIGH = {383: 0.63182, 384: 0.99003, 385: 0.91043, 638: 0.91043, 639: 0.99003, 640: 0.63182}


@pytest.fixture(scope="module")
def ratio_high():
    return with_first(ratio=1.01 * sizing.ratio)


def test_ratio_high_ramp_dnl_by_hand(ratio_high):
    result = histogram.ramp(ratio_high.convert(pipeline.ramp_input(2 ** 20, 1.01 * sizing.reference_v)))
    for code, value in RATIO_HIGH.items():
        assert result.dnl[code - 1] == pytest.approx(value, abs=0.005)
    others = np.delete(result.dnl, [code - 1 for code in RATIO_HIGH])
    assert np.all(np.abs(others + 0.00499) < 0.002)


def test_ratio_high_sine_against_ramp(ratio_high):
    sine_result, ramp_result = pipeline.agreement_runs(ratio_high)
    histogram.check_agreement(sine_result, ramp_result)
    for code, value in RATIO_HIGH.items():
        assert sine_result.dnl[code - 1] == pytest.approx(value, abs=0.01)


# RESIDUE TABLE
def test_ideal_table_gives_ideal_codes():
    model = with_first(table=pipeline.read_table(CASES / "residue_table_ideal.txt"))
    assert np.array_equal(model.convert(RAMP), IDEAL_CODES)


def test_table_with_a_ratio_error_matches_the_stage(tmp_path):
    rows = ["input_v decision residue_v"]
    for value in np.linspace(-1.05, 1.05, 41):
        decision = 1 if value >= 0.25 else -1 if value < -0.25 else 0
        rows.append(f"{value:.6f} {decision} {2.02 * value - 1.02 * decision:.12f}")
    path = tmp_path / "table.txt"
    path.write_text("\n".join(rows) + "\n")
    table = with_first(table=pipeline.read_table(path)).convert(RAMP)
    assert np.count_nonzero(table != with_first(ratio=1.02).convert(RAMP)) <= 2


@pytest.mark.parametrize("text, message", [
    ("input_v decision residue_v\n-0.5 -1 0.0\n0.0 0 0.0\n0.1 0 0.2\n0.5 1 0.0\n0.6 1 0.2\n",
     "decision -1 needs two or more rows"),
    ("input_v decision residue_v\n0.0 0 0.0\n0.0 0 0.1\n", "decision 0 needs two or more rows at distinct inputs"),
    ("input_v residue_v decision\n0.0 0.0 0\n", "must name the columns"),
    ("input_v decision residue_v\n0.0 0 zero\n", "line 2: cannot read"),
    ("input_v decision residue_v\n0.0 2 0.0\n", "decision 2 is not -1, 0 or 1"),
])
def test_garbled_table_refused(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(pipeline.ModelError, match=message):
        pipeline.read_table(path)


def test_table_without_a_region_in_use_refused(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("input_v decision residue_v\n-0.2 0 -0.4\n0.2 0 0.4\n0.3 1 -0.4\n0.5 1 0.0\n")
    with pytest.raises(pipeline.ModelError, match="decides -1, which has no rows"):
        with_first(table=pipeline.read_table(path)).convert(RAMP)


# CONVERSION BENCH SAMPLES
def conversion_folder(tmp_path, change=None):
    folder = tmp_path / "run"
    folder.mkdir()
    text = (CASES / "stage_samples.txt").read_text()
    (folder / pipeline.SAMPLES_FILE).write_text(change(text) if change else text)
    return folder


def test_samples_of_an_ideal_stage_give_the_model_figures(tmp_path):
    bench = script_runs.printed(run("conversion", conversion_folder(tmp_path), "--cycles", "61"))
    model = script_runs.printed(run("sine", "--samples", "128", "--cycles", "61"))
    for name in ("sndr_db", "thd_db", "sfdr_db"):
        assert bench[name] == pytest.approx(model[name], abs=1e-3)
    assert bench["samples"] == 128


def test_run_folder_from_signoff(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(conversion_folder(tmp_path)))
    assert "sndr_db" in script_runs.printed(run("conversion", "--cycles", "61", environment=environment))


# A residue one back-end LSB (Vref / 256) higher moves its own code by one
def test_residue_of_one_sample_moves_one_code():
    decisions, residues = pipeline.read_samples(CASES / "stage_samples.txt")
    inputs = np.sin(2 * np.pi * 61 * np.arange(128) / 128 + 0.3)
    codes = IDEAL.convert_samples(decisions, residues)
    assert np.array_equal(codes, IDEAL.convert(inputs))
    shifted = residues.copy()
    shifted[5] += sizing.reference_v / 256
    moved = IDEAL.convert_samples(decisions, shifted) - codes
    assert moved[5] == 1 and np.count_nonzero(moved) == 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("decision residue_v\n", ""), "must name the columns"),
    (lambda text: text.replace("decision residue_v", "residue_v decision"), "must name the columns"),
    (lambda text: text.replace("1 -0.408959586677", "2 -0.408959586677"), "decision 2 is not -1, 0 or 1"),
    (lambda text: text.replace("1 -0.408959586677", "0.5 -0.408959586677"), "decision 0.5 is not -1, 0 or 1"),
    (lambda text: text.replace("1 -0.408959586677", "1 abc"), "line 3: cannot read"),
    (lambda text: text.replace("1 -0.408959586677", "1 nan"), "line 3: '1 nan' is not finite"),
    (lambda text: text.replace("1 -0.408959586677", "1 -0.4 7"), "line 3: 3 fields, expected 2"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows below the header"),
])
def test_garbled_samples_refused(tmp_path, change, message):
    assert message in refused("conversion", conversion_folder(tmp_path, change), "--cycles", "61")


def test_missing_samples_refused(tmp_path):
    assert "no stage samples file" in refused("conversion", tmp_path, "--cycles", "61")


def test_no_run_folder_refused():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert "SIGNOFF_DIR is not set" in refused("conversion", "--cycles", "61", environment=environment)


def test_incoherent_cycles_refused(tmp_path):
    assert "not coherent" in refused("conversion", conversion_folder(tmp_path), "--cycles", "62")


def test_record_of_another_length_refused(tmp_path):
    folder = conversion_folder(tmp_path)
    assert "holds 128 samples, the record has 127" in refused("conversion", folder, "--cycles", "61", "--samples", "127")
    assert script_runs.printed(run("conversion", folder, "--cycles", "61", "--samples", "128"))["samples"] == 128


# SAMPLED PHASE AND THE RECORD'S IDEAL FIGURE
def test_sampled_sine_of_the_ideal_record():
    decisions, residues = pipeline.read_samples(CASES / "stage_samples.txt")
    phase, amplitude = pipeline.sampled_sine(decisions, residues, 61, sizing)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert amplitude == pytest.approx(1.0, abs=1e-9)


# An offset on every residue is taken by the fit's constant term.
@pytest.mark.parametrize("phase", [0.05, 1.2, 4.0])
def test_sampled_sine_with_an_offset(phase):
    inputs = pipeline.sine_input(17, 8, 0.9, phase=phase)
    decisions = IDEAL.stages[0].decide(inputs)
    residues = IDEAL.stages[0].residue(inputs, decisions, None) + 0.002
    fitted, amplitude = pipeline.sampled_sine(decisions, residues, 8, sizing)
    assert fitted == pytest.approx(phase, abs=1e-9)
    assert amplitude == pytest.approx(0.9, abs=1e-9)


# A stage 1 % short of gain gives the inputs (1 - e) Vin + e D Vref / 2,
# whose steps at the thresholds pull the fit by a few 1e-4 rad and give
# back part of the lost amplitude.
def test_sampled_sine_with_a_gain_error():
    inputs = pipeline.sine_input(17, 8, 0.9, phase=1.2)
    stage = replace(pipeline.ideal_stage(sizing), gain_error=0.01)
    decisions = stage.decide(inputs)
    fitted, amplitude = pipeline.sampled_sine(decisions, stage.residue(inputs, decisions, None), 8, sizing)
    assert abs(fitted - 1.2) < 1e-3
    assert 0.9 * 0.99 < amplitude < 0.9


def test_ideal_figure_follows_the_sampled_phase(tmp_path):
    inputs = pipeline.sine_input(128, 61, sizing.reference_v, phase=1.0)
    decisions = IDEAL.stages[0].decide(inputs)
    residues = IDEAL.stages[0].residue(inputs, decisions, None)
    folder = tmp_path / "run"
    folder.mkdir()
    lines = ["decision residue_v"] + [f"{decision} {residue:.12g}" for decision, residue in zip(decisions, residues)]
    (folder / pipeline.SAMPLES_FILE).write_text("\n".join(lines) + "\n")
    bench = script_runs.printed(run("conversion", folder, "--cycles", "61"))
    figures, _ = spectrum.figures(IDEAL.convert(inputs), 61)
    assert bench["sampled_phase_rad"] == pytest.approx(1.0, abs=1e-6)
    assert bench["ideal_sndr_db"] == pytest.approx(figures["sndr_db"], abs=1e-3)
    assert bench["sndr_db"] == pytest.approx(figures["sndr_db"], abs=1e-3)


# SPREAD OVER THE STARTING PHASE
# A step of 2 pi / M rotates the record, so the figure repeats.
def test_phase_step_rotates_the_record():
    step = 2 * np.pi / 17
    for phase in (0.1, 0.3, 0.37):
        first, second = (spectrum.figures(IDEAL.convert(pipeline.sine_input(17, 8, 1.0, phase=value)), 8)[0]["sndr_db"]
                         for value in (phase, phase + step))
        assert first == pytest.approx(second, abs=1e-9)


def test_spread_is_the_extremes_of_its_phases():
    figures = [spectrum.figures(IDEAL.convert(pipeline.sine_input(17, 8, 1.0, phase=2 * np.pi * index / 64 / 17)), 8)[0]["sndr_db"]
               for index in range(64)]
    assert min(figures) != max(figures)
    assert pipeline.phase_spread(IDEAL, 17, 8, 1.0, 64) == (min(figures), max(figures))


def test_spread_of_the_bench_record():
    values = script_runs.printed(run("spread", "--samples", "128", "--cycles", "61", "--phases", "512"))
    assert values["sndr_db_lowest"] == pytest.approx(60.397, abs=1e-3)
    assert values["sndr_db_highest"] == pytest.approx(63.533, abs=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["--phases", "0"], "--phases must be at least 1"),
    (["--cycles", "14"], "not coherent"),
    (["--gain-error", "1"], "from 0 to below 1"),
])
def test_spread_refused(arguments, message):
    options = {"--samples": "32", "--cycles": "15"}
    options.update(dict(zip(arguments[::2], arguments[1::2])))
    assert message in refused("spread", *[item for pair in options.items() for item in pair])


# COMMAND-LINE STAGE OPTIONS
@pytest.mark.parametrize("option, value, message", [
    ("--noise-v", "-0.001", "must not be negative"),
    ("--gain-error", "1", "from 0 to below 1"),
    ("--ratio", "0", "must be above 0"),
    ("--offset-high", "nan", "not finite"),
])
def test_stage_option_refused(option, value, message):
    assert message in refused("sine", "--samples", "128", "--cycles", "61", option, value)


def test_ramp_codes_feed_the_histogram(tmp_path):
    codes = tmp_path / "codes.txt"
    run("ramp", "--samples", "20000", "--codes", codes, "--ratio", "1.01")
    result = script_runs.run(ROOT / "analysis" / "histogram.py", "ramp", codes)
    values = script_runs.printed(result)
    assert values["dnl_max_code"] in (384, 639)
    assert values["dnl_max_lsb"] == pytest.approx(0.99, abs=0.06)


# AGREEMENT AT 0.1 LSB
def test_ideal_sine_and_ramp_agree():
    values = script_runs.printed(run("agreement"))
    assert values["samples_sine"] == histogram.minimum_record(10, 0.1)
    assert abs(values["dnl_difference_lsb"]) < 0.1
    assert abs(values["inl_difference_lsb"]) < 0.1


def test_case_files_are_what_the_generator_writes(tmp_path):
    assert script_runs.run(CASES / "make_cases.py", tmp_path).returncode == 0
    for name in ("stage_samples.txt", "residue_table_ideal.txt"):
        assert (CASES / name).read_text() == (tmp_path / name).read_text()


# PLOTS
def test_plot_is_a_png(tmp_path):
    path = tmp_path / "plot.png"
    plot.write(path, [([(np.arange(10), np.arange(10.0))], "TEST", "CODE", (-1, 10))], width=200, panel_height=120)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (200, 120)
    start = data.index(b"IDAT") + 4
    length = int.from_bytes(data[start - 8:start - 4], "big")
    assert len(zlib.decompress(data[start:start + length])) == 120 * (1 + 3 * 200)


def test_plot_note_is_a_text_chunk(tmp_path):
    path = tmp_path / "plot.png"
    plot.write(path, [([(np.arange(10), np.arange(10.0))], "TEST", "CODE", (-1, 10))], width=200, panel_height=120,
               note="Generated by a test")
    data = path.read_bytes()
    start = data.index(b"tEXt")
    assert data[start - 4:start] == len(b"Comment\x00Generated by a test").to_bytes(4, "big")
    assert data[start + 4:start + 4 + 27] == b"Comment\x00Generated by a test"
    assert start < data.index(b"IDAT")


def test_conversion_spectrum_of_the_ideal_record(tmp_path):
    path = tmp_path / "spectrum.png"
    result = script_runs.run(ROOT / "analysis" / "conversion_spectrum.py", CASES, path, "--cycles", "61")
    assert script_runs.printed(result)["sndr_db"] == pytest.approx(61.180, abs=1e-3)
    data = path.read_bytes()
    assert (int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")) == (640, 260)


def test_conversion_spectrum_without_samples_fails(tmp_path):
    result = script_runs.run(ROOT / "analysis" / "conversion_spectrum.py", tmp_path, tmp_path / "spectrum.png",
                             "--cycles", "61")
    assert result.returncode != 0 and "no stage samples file" in result.stderr
    assert not (tmp_path / "spectrum.png").exists()
