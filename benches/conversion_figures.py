#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIPELINE = ROOT / "analysis" / "pipeline.py"
RECORD = ("record_samples", "record_cycles")


class FigureError(Exception):
    pass


# One whole number printed by the deck under this name
def record_value(text, name, log):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise FigureError(f"{log} prints {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{log}: cannot read {name} = {found[0]}") from None
    if not value.is_integer() or value < 1:
        raise FigureError(f"{log}: {name} = {found[0]} is not a whole number of at least 1")
    return int(value)


def run_folder(arguments):
    if arguments:
        return Path(arguments[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise FigureError("no run folder given and SIGNOFF_DIR is not set")


# The pipeline refuses a missing or garbled sample file and one of another
# length than the deck's record.
def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"no log {log}")
    text = log.read_text(errors="replace")
    samples, cycles = (record_value(text, name, log) for name in RECORD)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(PIPELINE), "conversion", str(folder), "--cycles", str(cycles),
                             "--samples", str(samples)], capture_output=True, text=True, env=environment, timeout=120)
    if result.returncode != 0:
        raise FigureError(result.stderr.strip() or f"pipeline exited {result.returncode}")
    return result.stdout


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: conversion_figures.py [RUN_FOLDER]")
    try:
        print(figures(run_folder(arguments)), end="")
    except FigureError as error:
        sys.exit(f"conversion_figures: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
