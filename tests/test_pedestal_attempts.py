import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("pedestal_attempts", ROOT / "analysis" / "pedestal_attempts.py")
attempts = importlib.util.module_from_spec(specification)
specification.loader.exec_module(attempts)

# figures of the reference run at tt
GOOD = {
    "pedestal_mv": -2.135, "step_p_mv": -1.381, "step_n_mv": 0.754, "track_error_mv": 0.0,
    "input_mv": 500.0, "sample_p_pf": 1.17841, "sample_n_pf": 1.14824,
}


def changed(**values):
    figures = dict(GOOD)
    figures.update(values)
    return figures


def check(figures):
    return attempts.check_run(figures, 1e-12, 0.25, "case")


# RUN FIGURES
def test_good_run_passes():
    assert check(dict(GOOD)) == GOOD


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_figure_fails(name):
    figures = dict(GOOD)
    del figures[name]
    with pytest.raises(attempts.AttemptError, match=name):
        check(figures)


@pytest.mark.parametrize("error", [0.0101, -0.0101])
def test_closed_side_just_past_limit_fails(error):
    with pytest.raises(attempts.AttemptError, match="closed side"):
        check(changed(track_error_mv=error))


@pytest.mark.parametrize("error", [0.0099, -0.0099])
def test_closed_side_just_inside_limit_passes(error):
    check(changed(track_error_mv=error))


@pytest.mark.parametrize("side", ["sample_p_pf", "sample_n_pf"])
@pytest.mark.parametrize("value", [0.999, 1.301])
def test_capacitance_just_past_range_fails(side, value):
    with pytest.raises(attempts.AttemptError, match=side):
        check(changed(**{side: value}))


@pytest.mark.parametrize("value", [1.001, 1.299])
def test_capacitance_just_inside_range_passes(value):
    check(changed(sample_p_pf=value, sample_n_pf=value))


@pytest.mark.parametrize("value", [500.0011, 499.9989])
def test_input_just_past_tolerance_fails(value):
    with pytest.raises(attempts.AttemptError, match="differential input"):
        check(changed(input_mv=value))


# WORST CORNER
@pytest.mark.parametrize("values, expected", [
    ([-1.2, 0.9], -1.2),
    ([0.9, -1.2], -1.2),
    ([1.2, -0.9], 1.2),
    ([-0.9, 1.2], 1.2),
])
def test_worst_takes_largest_magnitude(values, expected):
    assert attempts.worst(values) == expected


# LOGS
def test_figures_are_read():
    text = (CASES / "pedestal_log_good.txt").read_text()
    figures = attempts.read_figures(text)
    figures.update(attempts.sample_sides(text))
    attempts.check_log(text)
    assert check(figures)["pedestal_mv"] == -2.135
    assert (figures["sample_p_pf"], figures["sample_n_pf"]) == (1.17841, 1.14824)


def test_one_sample_side_fails():
    text = (CASES / "pedestal_log_good.txt").read_text().replace("sample_pf = 1.14824\n", "")
    with pytest.raises(attempts.AttemptError, match="1 sample_pf values"):
        attempts.sample_sides(text)


@pytest.mark.parametrize("case, message", [
    ("pedestal_log_garbled.txt", "not a number"),
    ("pedestal_log_nan.txt", "reads nan"),
])
def test_garbled_figure_fails(case, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.read_figures((CASES / case).read_text())


def test_dropped_capacitor_is_measured():
    text = (CASES / "pedestal_log_capacitor_dropped.txt").read_text()
    figures = attempts.read_figures(text)
    figures.update(attempts.sample_sides(text))
    with pytest.raises(attempts.AttemptError, match="sample_p_pf"):
        check(figures)


def test_warning_in_log_fails():
    with pytest.raises(attempts.AttemptError, match="ngspice says"):
        attempts.check_log((CASES / "pedestal_log_warning.txt").read_text())


# DUMMY CLOCKS
def test_dummy_gates_move_to_their_own_nets():
    split = attempts.split_dummy_clocks((CASES / "pedestal_subckt_whole.spice").read_text(), "pedestal_n2_p4", 2, 4)
    lines = split.splitlines()
    assert lines[1].endswith("VDD VSS CKD CKBD")
    assert [line.split()[2] for line in lines if line.startswith("XD")] == ["CKBD", "CKD", "CKD"]
    assert [line.split()[2] for line in lines if line.startswith("XM")] == ["CK", "CK", "CKB", "CKB", "CKB", "CKB"]


@pytest.mark.parametrize("case, message", [
    ("pedestal_subckt_dummy_missing.spice", "dummies"),
    ("pedestal_subckt_dummy_on_ck.spice", "unexpected dummy line"),
])
def test_garbled_subcircuit_fails(case, message):
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.split_dummy_clocks((CASES / case).read_text(), "pedestal_n2_p4", 2, 4)


# CHANNEL CHARGE
def charge_figures():
    figures = {}
    for index, level in enumerate(attempts.CHARGE_LEVELS):
        figures[f"level_{index}_v"] = level
        for kind in ("n", "p"):
            figures.update({f"{kind}_{index}_vth": 1.1, f"{kind}_{index}_vgsteff": 0.5,
                            f"{kind}_{index}_weff": 10e-6, f"{kind}_{index}_leff": 0.35e-6})
    return figures


def test_charge_of_one_finger():
    charges = attempts.read_charges(charge_figures())
    # 3.45e-11 F/m / 11.6 nm x 0.35 um x 0.5 V
    assert charges[("n", 1.4)][1] == pytest.approx(0.5206, rel=1e-3)


@pytest.mark.parametrize("width", [10.11e-6, 9.89e-6])
def test_finger_width_just_past_tolerance_fails(width):
    figures = charge_figures()
    figures["p_2_weff"] = width
    with pytest.raises(attempts.AttemptError, match="um wide"):
        attempts.read_charges(figures)


def test_missing_input_level_fails():
    figures = charge_figures()
    del figures["level_1_v"]
    with pytest.raises(attempts.AttemptError, match="1.65 V"):
        attempts.read_charges(figures)


# DECK
CORNER = ("tt", "tt", 27)


def test_deck_splits_the_dummy_clocks(tmp_path):
    bench = (ROOT / "benches" / "switch_pedestal.sp").read_text()
    attempts.write_deck(tmp_path / "deck.sp", bench, tmp_path / "cell.spice", "pedestal_n4_p10", CORNER, 1.0, -0.2)
    deck = (tmp_path / "deck.sp").read_text()
    assert "XP inp outp ck ckb vdd 0 ckd ckbd pedestal_n4_p10" in deck
    assert ".param edge = 1.0n" in deck
    assert ".param lead = -0.2n" in deck


def test_bench_with_one_switch_fails(tmp_path):
    bench = (ROOT / "benches" / "switch_pedestal.sp").read_text().replace("XN inn", "* XN inn")
    with pytest.raises(attempts.AttemptError, match="1 instances"):
        attempts.write_deck(tmp_path / "deck.sp", bench, tmp_path / "cell.spice", "pedestal_n4_p10", CORNER, 0.5, 0)


# WHOLE RUNS
def run(tmp_path, *arguments):
    return attempts.main(["--folder", str(tmp_path), *arguments])


def test_missing_bench_fails(tmp_path):
    assert run(tmp_path, "--bench", str(CASES / "absent.sp"), "--only", "reference", "--corners", "tt") == 1


def test_bench_without_edge_fails(tmp_path):
    assert run(tmp_path, "--bench", str(CASES / "pedestal_bench_no_edge.sp"),
               "--only", "reference", "--corners", "tt") == 1


def test_scratch_inside_repository_is_refused():
    assert attempts.main(["--folder", str(ROOT / "build" / "pedestal"), "--only", "reference"]) == 2


def test_dropped_capacitor_fails_the_run(tmp_path, capsys):
    status = run(tmp_path, "--bench", str(CASES / "pedestal_bench_capacitor_dropped.sp"),
                 "--only", "reference", "--corners", "tt", "--jobs", "1")
    assert status == 1
    assert "pedestal_mv" not in capsys.readouterr().out
