#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

Z_99 = 2.576        # two-sided, 99 % confidence
BITS = 10
RESOLUTION = 0.1    # LSB
AGREEMENT = 0.1     # LSB, sine against ramp at every code
CODE = re.compile(r"^\s*-?\d+\s*$")


class HistogramError(Exception):
    pass


@dataclass
class Linearity:
    method: str
    bits: int
    samples: int
    dnl: np.ndarray     # codes 1 to 2^N - 2, index 0 is code 1
    inl: np.ndarray
    missing: int
    amplitude_lsb: float = math.nan
    offset_lsb: float = math.nan
    required: int = 0


# Eq. 3-15, the smallest sine record for a DNL resolution at a confidence
def minimum_record(bits, resolution=RESOLUTION, z=Z_99):
    if resolution <= 0:
        raise HistogramError(f"a DNL resolution of {resolution} LSB")
    return math.ceil(math.pi * 2 ** (bits - 1) * z ** 2 / resolution ** 2)


def counts(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise HistogramError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise HistogramError("the codes are not whole numbers")
    top = 2 ** bits - 1
    outside = np.flatnonzero((codes < 0) | (codes > top))
    if outside.size:
        raise HistogramError(f"code {codes[outside[0]]} of sample {outside[0] + 1} is outside 0 to {top}")
    histogram = np.bincount(codes, minlength=top + 1)
    for code in (0, top):
        if histogram[code] == 0:
            raise HistogramError(f"no sample at code {code}, the input must pass both ends of the range")
    return histogram


def from_widths(method, bits, histogram, widths, **extra):
    dnl = widths / widths.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    missing = int(np.count_nonzero(histogram[1:-1] == 0))
    return Linearity(method, bits, int(histogram.sum()), dnl, inl, missing, **extra)


# Dissertation eq. 4.4 to 4.7
def ramp(codes, bits=BITS):
    histogram = counts(codes, bits)
    widths = histogram[1:-1].astype(float)
    if widths.sum() == 0:
        raise HistogramError("every sample is at an end code")
    return from_widths("ramp", bits, histogram, widths)


# Cumulative sine histogram, eq. 3-18 to 3-24. The transitions are
# T[k] = offset - A cos(pi CH[k-1] / M), so the amplitude scales them and
# the offset shifts them, and neither reaches DNL or INL.
def sine(codes, bits=BITS, resolution=RESOLUTION):
    codes = np.asarray(codes)
    required = minimum_record(bits, resolution)
    if codes.size < required:
        raise HistogramError(f"{codes.size} samples, eq. 3-15 asks for at least {required}"
                             f" for {resolution:g} LSB at {bits} bits")
    histogram = counts(codes, bits)
    total = histogram.sum()
    cumulative = np.cumsum(histogram)[:-1] / total

    # amplitude from the end codes, offset from the samples above and below midscale
    amplitude = (2 ** bits - 2) / (math.cos(math.pi * histogram[-1] / total) + math.cos(math.pi * histogram[0] / total))
    above = histogram[2 ** (bits - 1):].sum()
    below = total - above
    offset = amplitude * math.sin(math.pi * (above - below) / (2 * total))

    transitions = offset - amplitude * np.cos(math.pi * cumulative)
    widths = np.diff(transitions)
    return from_widths("sine", bits, histogram, widths, amplitude_lsb=amplitude, offset_lsb=offset,
                       required=required)


# Worst difference of DNL and of INL between two runs, with its code
def agreement(first, second):
    if first.bits != second.bits:
        raise HistogramError(f"{first.bits} bits against {second.bits} bits")
    result = {}
    for name in ("dnl", "inl"):
        difference = getattr(first, name) - getattr(second, name)
        worst = int(np.argmax(np.abs(difference)))
        result[name] = (float(difference[worst]), worst + 1)
    return result


def check_agreement(first, second, limit=AGREEMENT):
    result = agreement(first, second)
    outside = [f"{name.upper()} differs by {value:+.4f} LSB at code {code}"
               for name, (value, code) in result.items() if abs(value) > limit]
    if outside:
        raise HistogramError(f"{first.method} against {second.method}: " + ", ".join(outside)
                             + f", above {limit:g} LSB")
    return result


# READING
def read_codes(path):
    try:
        text = open(path, errors="replace").read()
    except FileNotFoundError:
        raise HistogramError(f"no code file {path}") from None
    except IsADirectoryError:
        raise HistogramError(f"{path} is a folder, not a code file") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise HistogramError(f"{path}: no codes")
    for number, line in enumerate(lines, 1):
        if not CODE.match(line):
            raise HistogramError(f"{path} line {number}: '{line.strip()[:40]}' is not one whole number")
    values = [int(line) for line in lines]
    if max(map(abs, values)) >= 2 ** 62:
        raise HistogramError(f"{path}: a code is too large")
    return np.array(values, dtype=np.int64)


# REPORT
def extremes(result):
    found = {}
    for name in ("dnl", "inl"):
        values = getattr(result, name)
        for kind, pick in (("max", np.argmax), ("min", np.argmin)):
            index = int(pick(values))
            found[f"{name}_{kind}_lsb"] = float(values[index])
            found[f"{name}_{kind}_code"] = index + 1
    return found


def report(result, output=sys.stdout):
    print("code dnl_lsb inl_lsb", file=output)
    for code, (dnl, inl) in enumerate(zip(result.dnl, result.inl), 1):
        print(f"{code} {dnl:.5f} {inl:.5f}", file=output)
    print(f"samples = {result.samples}", file=output)
    if result.method == "sine":
        print(f"samples_required = {result.required}", file=output)
        print(f"amplitude_lsb = {result.amplitude_lsb:.4f}", file=output)
        print(f"offset_lsb = {result.offset_lsb:.4f}", file=output)
    print(f"missing_codes = {result.missing}", file=output)
    for name, value in extremes(result).items():
        print(f"{name} = {value:.5f}" if name.endswith("_lsb") else f"{name} = {value}", file=output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="DNL and INL from a file of output codes, one a line")
    methods = parser.add_subparsers(dest="method", required=True)
    for name, about in (("sine", "cumulative sine histogram"), ("ramp", "ramp histogram")):
        method = methods.add_parser(name, help=about)
        method.add_argument("codes")
        method.add_argument("--bits", type=int, default=BITS)
        if name == "sine":
            method.add_argument("--resolution", type=float, default=RESOLUTION, help="DNL resolution in LSB")
    options = parser.parse_args(arguments)
    if not 2 <= options.bits <= 24:
        sys.exit(f"histogram: {options.bits} bits")

    try:
        codes = read_codes(options.codes)
        if options.method == "sine":
            result = sine(codes, options.bits, options.resolution)
        else:
            result = ramp(codes, options.bits)
    except HistogramError as error:
        sys.exit(f"histogram: {error}")
    report(result)


if __name__ == "__main__":
    main()
