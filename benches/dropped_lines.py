#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# ngspice goes on after each of these, with the element gone or set to zero
MESSAGES = [
    re.compile(r"is not a valid \w+ instance line, ignored"),
    re.compile(r"has no value, DC 0 assumed"),
    re.compile(r"Illegal continuation line: ignored"),
    re.compile(r"Cannot read instance name in .*, ignored"),
    re.compile(r"redefinition of \.subckt \S+, ignored"),
]

# a run that got as far as its control block prints this
FINISHED = "Simulation executed from .control section"


def dropped(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in MESSAGES)]


# The log named on the command line, or the run's own in signoff's run folder
def run_log(arguments, script):
    if arguments:
        log = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        sys.exit(f"{script}: no log given and SIGNOFF_DIR is not set")
    if not log.is_file():
        sys.exit(f"{script}: no log {log}")
    return log


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: dropped_lines.py [LOG]")
    log = run_log(arguments, "dropped_lines")
    text = log.read_text(errors="replace")
    if FINISHED not in text:
        sys.exit(f"dropped_lines: {log} holds no finished ngspice run")

    lines = dropped(text)
    for line in lines:
        print(f"dropped: {line}")
    if lines:
        sys.exit(f"dropped_lines: ngspice dropped or zeroed {len(lines)} netlist lines, see {log}")
    print(f"dropped_lines: none in {log}")


if __name__ == "__main__":
    main(sys.argv[1:])
