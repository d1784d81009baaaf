import math

import numpy as np

HARMONICS = 5       # the fundamental and the next four
SMALLEST = 16
FLOOR = 1e-30       # of the fundamental's power, so an empty bin reads -300 dBc


class SpectrumError(Exception):
    pass


# Bin of a tone of the given cycles, folded into the first Nyquist zone
def folded(cycles, samples):
    index = cycles % samples
    return min(index, samples - index)


def check_record(record, cycles):
    if record.ndim != 1 or len(record) < SMALLEST:
        raise SpectrumError(f"a record of {record.size} samples, at least {SMALLEST} are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    samples = len(record)
    if not 0 < cycles < samples / 2:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not below Nyquist")
    if math.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not coherent,"
                            f" they share the factor {math.gcd(cycles, samples)}")
    # With 16 samples or more and no shared factor, the first five harmonics
    # fold onto distinct bins clear of DC.
    return [folded(order * cycles, samples) for order in range(1, HARMONICS + 1)]


# One-sided power of each bin, DC to Nyquist
def power(record):
    samples = len(record)
    values = np.abs(np.fft.rfft(record)) ** 2 / samples ** 2
    last = len(values) if samples % 2 else len(values) - 1
    values[1:last] *= 2
    return values


# Coherent record, no window. The noise and distortion are every bin but
# DC and the fundamental, and the spur is the largest of them.
def figures(record, cycles):
    record = np.asarray(record, dtype=float)
    bins = check_record(record, cycles)
    spectrum = power(record)
    signal = spectrum[cycles]
    if signal <= 0:
        raise SpectrumError(f"no tone at {cycles} cycles")

    rest = spectrum.copy()
    rest[0] = 0
    rest[cycles] = 0
    spur = int(np.argmax(rest))
    harmonic_power = sum(spectrum[index] for index in bins[1:])
    floor = signal * FLOOR
    result = {
        "sndr_db": 10 * math.log10(signal / max(rest.sum(), floor)),
        "thd_db": 10 * math.log10(max(harmonic_power, floor) / signal),
        "sfdr_db": 10 * math.log10(signal / max(rest[spur], floor)),
        "spur_bin": spur,
    }
    for order, index in enumerate(bins[1:], 2):
        result[f"hd{order}_dbc"] = 10 * math.log10(max(spectrum[index], floor) / signal)
        result[f"hd{order}_bin"] = index
    return result, spectrum
