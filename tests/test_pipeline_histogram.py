import re
import sys
from pathlib import Path

import numpy as np
import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "analysis" / "histogram.py"
sys.path.insert(0, str(ROOT / "analysis"))
import histogram  # noqa: E402

BITS = 10
RESOLUTION = 0.2
WIDE = 300          # code made 0.5 LSB wide, its neighbour 0.5 LSB narrow


# Transitions in LSB from midscale: code k starts at k - 512
def transitions(changes=None):
    edges = np.arange(1, 2 ** BITS) - 2.0 ** (BITS - 1)
    for code, shift in (changes or {}).items():
        edges[code - 1] += shift
    return edges


def quantise(values, edges):
    return np.searchsorted(edges, values, side="right")


def wide_then_narrow(first):
    # moving the edge between the two codes makes one wide and the other narrow
    return transitions({WIDE + 1: 0.5 if first == WIDE else -0.5})


def sine_codes(edges, samples, amplitude=520.0, offset=0.0):
    phase = 2 * np.pi * 7919 * np.arange(samples) / samples + 0.3
    return quantise(offset + amplitude * np.sin(phase), edges)


def ramp_codes(edges, per_code=100, end=515.0):
    samples = int(2 * end * per_code)
    return quantise(-end + 2 * end * (np.arange(samples) + 0.5) / samples, edges)


def run(*arguments):
    return script_runs.run(SCRIPT, *arguments, timeout=30)


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


# RECORD LENGTH, eq. 3-15
# pi x 2^9 x 2.576^2 / 0.1^2 = 1067361.8, and / 1.0^2 = 10673.6
def test_minimum_record_by_hand():
    assert histogram.minimum_record(10, 0.1) == 1067362
    assert histogram.minimum_record(10, 1.0) == 10674
    assert histogram.minimum_record(12, 0.1) == 4269447


def test_record_at_the_minimum_passes(tmp_path):
    codes = sine_codes(transitions(), 10674)
    assert run("sine", write_codes(tmp_path / "codes.txt", codes), "--resolution", "1.0").returncode == 0


def test_record_one_short_refused(tmp_path):
    codes = sine_codes(transitions(), 10673)
    result = run("sine", write_codes(tmp_path / "codes.txt", codes), "--resolution", "1.0")
    assert result.returncode != 0
    assert "10673 samples, eq. 3-15 asks for at least 10674" in result.stderr


# WIDE AND NARROW CODES, both orders
@pytest.mark.parametrize("first", [WIDE, WIDE + 1])
def test_ramp_wide_and_narrow(first):
    result = histogram.ramp(ramp_codes(wide_then_narrow(first)))
    expected = {WIDE: 0.5, WIDE + 1: -0.5} if first == WIDE else {WIDE: -0.5, WIDE + 1: 0.5}
    for code, value in expected.items():
        assert result.dnl[code - 1] == pytest.approx(value, abs=0.01)
    assert result.inl[WIDE] == pytest.approx(expected[WIDE], abs=0.01)
    assert result.inl[WIDE - 1] == pytest.approx(0.0, abs=0.01)
    assert result.inl[WIDE + 1] == pytest.approx(0.0, abs=0.01)
    assert np.abs(np.delete(result.dnl, [WIDE - 1, WIDE])).max() < 0.01


@pytest.mark.parametrize("first", [WIDE, WIDE + 1])
def test_sine_wide_and_narrow(first):
    samples = histogram.minimum_record(BITS, RESOLUTION)
    result = histogram.sine(sine_codes(wide_then_narrow(first), samples, offset=3.3), BITS, RESOLUTION)
    expected = {WIDE: 0.5, WIDE + 1: -0.5} if first == WIDE else {WIDE: -0.5, WIDE + 1: 0.5}
    for code, value in expected.items():
        assert result.dnl[code - 1] == pytest.approx(value, abs=0.02)
    assert result.inl[WIDE] == pytest.approx(expected[WIDE], abs=0.02)
    assert np.abs(np.delete(result.dnl, [WIDE - 1, WIDE])).max() < 0.02
    assert np.abs(np.delete(result.inl, [WIDE])).max() < 0.02


@pytest.mark.parametrize("offset", [3.3, -3.3])
def test_sine_amplitude_and_offset_from_the_histogram(offset):
    samples = histogram.minimum_record(BITS, RESOLUTION)
    result = histogram.sine(sine_codes(transitions(), samples, amplitude=520.0, offset=offset), BITS, RESOLUTION)
    assert result.amplitude_lsb == pytest.approx(520.0, abs=0.05)
    assert result.offset_lsb == pytest.approx(offset, abs=0.05)


@pytest.mark.parametrize("first", [WIDE, WIDE + 1])
def test_extremes_name_the_codes(first):
    values = histogram.extremes(histogram.ramp(ramp_codes(wide_then_narrow(first))))
    assert values["dnl_max_code"] == first
    assert values["dnl_min_code"] == (WIDE + 1 if first == WIDE else WIDE)
    assert values["dnl_max_lsb"] == pytest.approx(0.5, abs=0.01)
    assert values["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.01)


def test_missing_code_reads_minus_one():
    result = histogram.ramp(ramp_codes(transitions({WIDE + 1: -1.0})))
    assert result.missing == 1
    assert result.dnl[WIDE - 1] == pytest.approx(-1.0)


# AGREEMENT
def linearity(dnl, inl):
    return histogram.Linearity("case", BITS, 1, np.asarray(dnl, dtype=float), np.asarray(inl, dtype=float), 0)


@pytest.mark.parametrize("name", ["dnl", "inl"])
@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_past_the_limit_fails(name, sign):
    values = np.zeros(1022)
    changed = values.copy()
    changed[400] = sign * (histogram.AGREEMENT + 1e-6)
    first = linearity(changed, values) if name == "dnl" else linearity(values, changed)
    with pytest.raises(histogram.HistogramError, match=f"{name.upper()} differs by .* at code 401"):
        histogram.check_agreement(first, linearity(values, values))
    with pytest.raises(histogram.HistogramError, match=f"{name.upper()} differs by .* at code 401"):
        histogram.check_agreement(linearity(values, values), first)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_just_inside_the_limit_passes(sign):
    values = np.zeros(1022)
    changed = values.copy()
    changed[400] = sign * (histogram.AGREEMENT - 1e-6)
    worst = histogram.check_agreement(linearity(changed, changed), linearity(values, values))
    assert worst["dnl"][1] == 401


def test_agreement_picks_the_larger_difference_in_both_orders():
    values = np.zeros(1022)
    first, second = values.copy(), values.copy()
    first[10] = 0.05
    second[20] = -0.08
    assert histogram.agreement(linearity(first, values), linearity(second, values))["dnl"] == (pytest.approx(0.08), 21)
    assert histogram.agreement(linearity(second, values), linearity(first, values))["dnl"] == (pytest.approx(-0.08), 21)


# REFUSED INPUTS
@pytest.mark.parametrize("text, message", [
    ("0\n5\nabc\n1023\n", "line 3: 'abc' is not one whole number"),
    ("0\n5.5\n1023\n", "line 2: '5.5' is not one whole number"),
    ("0\n5 6\n1023\n", "line 2: '5 6' is not one whole number"),
    ("0\n\n1023\n", "line 2: '' is not one whole number"),
    ("0\n1024\n1023\n", "code 1024 of sample 2 is outside 0 to 1023"),
    ("0\n-1\n1023\n", "code -1 of sample 2 is outside 0 to 1023"),
    ("", "no codes"),
    ("5\n6\n1023\n", "no sample at code 0"),
    ("0\n6\n7\n", "no sample at code 1023"),
])
def test_garbled_codes_refused(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(histogram.HistogramError, match=re.escape(message)):
        histogram.ramp(histogram.read_codes(path))


def test_garbled_file_fails_the_command(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n5\nabc\n1023\n")
    result = run("sine", path)
    assert result.returncode != 0
    assert "line 3: 'abc' is not one whole number" in result.stderr


def test_missing_file_fails_the_command(tmp_path):
    result = run("ramp", tmp_path / "none.txt")
    assert result.returncode != 0
    assert "no code file" in result.stderr


def test_sine_that_stops_short_of_the_ends_refused():
    samples = histogram.minimum_record(BITS, 1.0)
    with pytest.raises(histogram.HistogramError, match="no sample at code 0"):
        histogram.sine(sine_codes(transitions(), samples, amplitude=500.0), BITS, 1.0)


# A 3-bit ramp by hand: counts 2, 4, 6, 2, 4, 4, 4, 2, so the mean of codes
# 1 to 6 is 4, code 2 is 0.5 LSB wide and code 3 0.5 LSB narrow
def test_three_bit_ramp_by_hand():
    result = run("ramp", ROOT / "tests" / "cases" / "pipeline" / "ramp_3bit.txt", "--bits", "3")
    rows = [line.split() for line in result.stdout.splitlines()[1:7]]
    assert [(int(code), float(dnl), float(inl)) for code, dnl, inl in rows] == [
        (1, 0.0, 0.0), (2, 0.5, 0.0), (3, -0.5, 0.5), (4, 0.0, 0.0), (5, 0.0, 0.0), (6, 0.0, 0.0)]
    values = script_runs.printed(result)
    assert (values["dnl_max_code"], values["dnl_min_code"], values["inl_max_code"]) == (2, 3, 3)
