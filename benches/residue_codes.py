#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "analysis"))
from dropped_lines import FINISHED, run_log  # noqa: E402
import pipeline  # noqa: E402

KINDS = ("level_v", "decision", "residue_v")
SAMPLE = re.compile(r"^sample_(\d+)_(level_v|decision|residue_v) = (\S+)$")
FIELD = re.compile(r"^sample_\d+_(level_v|decision|residue_v)\b")
COUNT = re.compile(r"^samples = (\S+)$")
TABLE = "residue_samples.txt"


class CodesError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise CodesError(f"cannot read '{line}'") from None
    if not math.isfinite(value):
        raise CodesError(f"'{line}' is not finite")
    return value


# Level, decision and residue of every sample the testbench printed, in
# its order. A sample with a field missing or printed twice, a line that
# can't be read, or a count that disagrees stops the script.
def samples(text):
    count = None
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        match = COUNT.match(line)
        if match:
            if count is not None:
                raise CodesError("the log gives the sample count twice")
            count = number(match[1], line)
            if count != int(count) or count < 1:
                raise CodesError(f"'{line}' is not a count of samples")
            count = int(count)
            continue
        match = SAMPLE.match(line)
        if not match:
            if FIELD.match(line):
                raise CodesError(f"cannot read '{line}'")
            continue
        key = (match[2], int(match[1]))
        if key in found:
            raise CodesError(f"sample_{match[1]}_{match[2]} is printed twice")
        found[key] = number(match[3], line)
    if count is None:
        raise CodesError("the log gives no sample count")
    expected = {(kind, index) for kind in KINDS for index in range(1, count + 1)}
    missing = sorted(expected - set(found), key=lambda key: (key[1], key[0]))
    if missing:
        raise CodesError(f"{len(missing)} sample fields missing, the first sample_{missing[0][1]}_{missing[0][0]}")
    extra = sorted(set(found) - expected, key=lambda key: (key[1], key[0]))
    if extra:
        raise CodesError(f"sample_{extra[0][1]}_{extra[0][0]} lies beyond the {count} samples")
    columns = [[found[(kind, index)] for index in range(1, count + 1)] for kind in KINDS]
    for index, decision in enumerate(columns[1], 1):
        if decision not in (-1, 0, 1):
            raise CodesError(f"sample_{index}_decision is {decision:g}, not -1, 0 or 1")
    columns[1] = [int(decision) for decision in columns[1]]
    return columns


def write_table(path, inputs, decisions, residues):
    lines = [" ".join(pipeline.TABLE_HEADER)]
    lines += [f"{level:.9g} {decision} {residue:.9g}" for level, decision, residue in zip(inputs, decisions, residues)]
    path.write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: residue_codes.py [LOG]")
    log = run_log(arguments, "residue_codes")
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        sys.exit(f"residue_codes: {log} holds no finished ngspice run")
    try:
        inputs, decisions, residues = samples(text)
    except CodesError as error:
        sys.exit(f"residue_codes: {error}")
    table = log.parent / TABLE
    write_table(table, inputs, decisions, residues)
    pipeline.main(["codes", str(table)])


if __name__ == "__main__":
    main(sys.argv[1:])
