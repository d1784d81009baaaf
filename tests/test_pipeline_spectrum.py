import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))
import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 1951


def tone(order, level_dbc, cycles=None):
    cycles = order * CYCLES if cycles is None else cycles
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES
    return 10 ** (level_dbc / 20) * np.sin(phase + 0.1 * order)


def record(*tones):
    return tone(1, 0.0) + sum(tones, np.zeros(SAMPLES))


# HAND CASES
# 3 x 1951 = 5853 samples of phase, 5853 - 4096 = 1757
def test_third_harmonic_alone():
    figures, _ = spectrum.figures(record(tone(3, -60.0)), CYCLES)
    assert figures["hd3_bin"] == 1757
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_bin"] == 1757


# 10 log10(1e-5 + 1e-6) = -49.586 dB, in both orders
@pytest.mark.parametrize("second, third, spur", [(-50.0, -60.0, 194), (-60.0, -50.0, 1757)])
def test_larger_harmonic_sets_the_sfdr(second, third, spur):
    figures, _ = spectrum.figures(record(tone(2, second), tone(3, third)), CYCLES)
    assert figures["thd_db"] == pytest.approx(-49.586, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert figures["spur_bin"] == spur


# 6 x 1951 folds to 582. It counts in SNDR and SFDR, never in THD.
def test_sixth_harmonic_is_left_out_of_thd():
    figures, _ = spectrum.figures(record(tone(5, -60.0), tone(6, -50.0)), CYCLES)
    assert figures["hd5_bin"] == 1563
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert figures["spur_bin"] == 582
    assert figures["sndr_db"] == pytest.approx(49.586, abs=0.01)


# -10 log10(10^-5.5 + 10^-6) = 53.807 dB
def test_spur_off_the_harmonics():
    figures, _ = spectrum.figures(record(tone(3, -60.0), tone(1, -55.0, cycles=100)), CYCLES)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(55.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(53.807, abs=0.01)


def test_dc_is_left_out():
    figures, _ = spectrum.figures(record(tone(3, -60.0)) + 0.3, CYCLES)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


# full-scale 1 V sine, quantised to 10 bits by hand: 6.02 x 10 + 1.76 dB
def test_quantised_sine():
    values = np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3)
    codes = np.clip(np.floor(512 + 512 * values), 0, 1023)
    figures, _ = spectrum.figures(codes, CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.2)


def test_power_sums_to_the_variance():
    values = record(tone(3, -20.0)) + 0.5
    _, power = spectrum.figures(values, CYCLES)
    assert power[1:].sum() == pytest.approx(values.var(), rel=1e-9)


# REFUSED RECORDS
@pytest.mark.parametrize("cycles, message", [
    (1952, "not coherent"),
    (2048, "not below Nyquist"),
    (0, "not below Nyquist"),
    (-3, "not below Nyquist"),
])
def test_cycles_refused(cycles, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.figures(record(), cycles)


def test_short_record_refused():
    with pytest.raises(spectrum.SpectrumError, match="at least 16"):
        spectrum.figures(np.sin(2 * np.pi * 7 * np.arange(15) / 15), 7)


def test_sixteen_samples_pass():
    figures, _ = spectrum.figures(np.sin(2 * np.pi * 7 * np.arange(16) / 16), 7)
    assert figures["sndr_db"] > 200


def test_value_that_is_not_finite_refused():
    values = record()
    values[17] = math.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.figures(values, CYCLES)


def test_silent_record_refused():
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.figures(np.zeros(SAMPLES), CYCLES)
