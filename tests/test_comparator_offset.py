import csv
import statistics
import sys
from pathlib import Path

import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "comparator_offset.py"
CASES = ROOT / "tests" / "cases" / "comparator_offset"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
sys.path.insert(0, str(ROOT / "checks"))
import comparator_offset  # noqa: E402


def check(name, limits=LIMITS):
    return script_runs.run(SCRIPT, CASES / name, limits)


def refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr


# SUMS
# met: high 12 mV at ss_hot + 3 x 9.333 = 40, low 9 mV at ff_cold + 3 x 5 = 24
def test_both_comparators_met():
    result = check("met.csv")
    values = script_runs.printed(result)
    assert values["offset_sum_high_mv"] == pytest.approx(40.0, abs=1e-3)
    assert values["offset_sum_low_mv"] == pytest.approx(24.0, abs=1e-3)
    assert "(ss_hot)" in result.stdout and "(ff_cold)" in result.stdout


# JUST PAST THE LIMIT
# case, printed sum, the worst nominal as printed
@pytest.mark.parametrize("case, printed, worst", [
    ("high_past.csv", "offset_sum_high_mv = 50.0100", "+20.000 mV (tt)"),
    ("low_past.csv", "offset_sum_low_mv = 50.0100", "-20.500 mV (ss_cold)"),
])
def test_just_past_the_limit_fails(case, printed, worst):
    result = check(case)
    assert result.returncode != 0
    assert printed in result.stdout
    assert worst in result.stdout
    assert "1 comparator(s) above the limit" in result.stderr


def test_high_just_inside_the_limit_is_met():
    values = script_runs.printed(check("high_inside.csv"))
    assert values["offset_sum_high_mv"] == pytest.approx(49.99, abs=1e-3)


# signoff's values.csv may hold a 3sigma row's pair twice, and rows of
# other units beside the comparator's
def test_repeated_lines_and_other_rows_are_read_once():
    values = script_runs.printed(check("repeated.csv"))
    assert values["offset_sum_high_mv"] == pytest.approx(40.0, abs=1e-3)
    assert values["offset_sum_low_mv"] == pytest.approx(24.0, abs=1e-3)


# WORST CORNER IN BOTH ORDERS
@pytest.mark.parametrize("case, corner", [("worst_first.csv", "tt"), ("worst_last.csv", "ff_hot")])
def test_worst_nominal_is_the_largest_magnitude(case, corner):
    result = check(case)
    values = script_runs.printed(result)
    assert values["offset_sum_high_mv"] == pytest.approx(45.0, abs=1e-3)
    assert f"({corner})" in result.stdout


# HAND CASE
# 40 samples of known mean and sigma, given to the check as signoff gives them
def test_hand_case_known_mean_and_sigma(tmp_path):
    samples = [4.0 + 10.0 * (1 if index % 2 else -1) for index in range(40)]
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    assert mean == pytest.approx(4.0)
    rows = [["row", "where", "value", "unit", "netlist"]]
    for row, nominal in (("comparator_threshold_high", 15.0), ("comparator_threshold_low", -2.0)):
        rows += [[row, corner, nominal if corner == "ss_hot" else 1.0, "mV", "schematic"]
                 for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")]
    for row in ("comparator_offset_high", "comparator_offset_low"):
        rows += [[row, "tt, 3sigma of 40 samples", value, "mV", "schematic"] for value in (mean - 3 * sigma, mean + 3 * sigma)]
    path = tmp_path / "values.csv"
    with path.open("w", newline="") as stream:
        csv.writer(stream).writerows(rows)
    results = comparator_offset.judge(comparator_offset.read_values(path), *comparator_offset.read_limits(LIMITS))
    high = next(result for result in results if result["side"] == "high")
    assert high["mean"] == pytest.approx(4.0)
    assert high["sigma"] == pytest.approx(sigma)
    assert high["total"] == pytest.approx(15.0 + 3 * sigma)
    assert sigma == pytest.approx(10.0 * (40 / 39) ** 0.5)


# LIMITS FROM THE LOCKED FILE
def test_limit_and_samples_come_from_the_locked_rows():
    corners, wanted = comparator_offset.read_limits(LIMITS)
    assert corners == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert wanted == {"high": {"limit": 50.0, "samples": 40}, "low": {"limit": 50.0, "samples": 40}}


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("case, message", [
    ("absent.csv", "no values file"),
    ("garbled.csv", "'twelve' is not a number"),
    ("no_low_threshold.csv", "no comparator_threshold_low or comparator_offset_low values"),
    ("few_samples.csv", "39 samples, fewer than the 40"),
    ("no_corner.csv", "comparator_threshold_high: no value at ff_hot"),
    ("no_header.csv", "is not the header"),
    ("no_comparator.csv", "no comparator row"),
    ("two_pairs.csv", "4 values, expected the mean less and plus 3 sigma"),
    ("wrong_unit.csv", "comparator_threshold_low is in 'V', not mV"),
])
def test_bad_values_fail(case, message):
    refused(check(case), message)


def test_limits_without_the_rows_fail():
    refused(check("met.csv", CASES / "limits_no_rows.toml"), "no comparator_offset_high")


def test_missing_limits_fail():
    refused(check("met.csv", CASES / "absent.toml"), "cannot read the limits")
