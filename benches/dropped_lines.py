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
    re.compile(r"(IC|Nodeset) on non-existent node - \S+, ignored"),
]

# a run that got as far as its control block prints this
FINISHED = "Simulation executed from .control section"


REDEFINED = re.compile(r"redefinition of \.subckt (\S+), ignored")


def dropped(text):
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in MESSAGES)]


# Netlist text of a deck and of every file it includes, the kit's models
# left out
def deck_texts(deck):
    texts = []
    pending = [deck]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        texts.append(text)
        for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text):
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            if "libs.tech" not in included.parts and included.is_file():
                pending.append(included)
    return texts


# Each subcircuit's definitions, comments dropped and lines joined
def definitions(texts):
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b", text):
            lines = [" ".join(line.split()).lower() for line in match[2].splitlines()]
            body = "\n".join(line for line in lines if line and not line.startswith("*"))
            found.setdefault(match[1].lower(), []).append(body)
    return found


# A subcircuit that two cells both carry is defined twice in the same
# words, and ngspice keeps the first. Any other redefinition is a drop.
def harmless(lines, deck):
    names = [match[1].lower() for match in map(REDEFINED.search, lines) if match]
    if not names:
        return []
    if not deck.is_file():
        return []
    found = definitions(deck_texts(deck))
    return [name for name in names if len(found.get(name, [])) > 1 and len(set(found[name])) == 1]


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
    same = harmless(lines, log.with_suffix(".sp"))
    for name in same:
        print(f"identical: .subckt {name} is defined twice in the same words")
    lines = [line for line in lines if not (REDEFINED.search(line) and REDEFINED.search(line)[1].lower() in same)]
    for line in lines:
        print(f"dropped: {line}")
    if lines:
        sys.exit(f"dropped_lines: ngspice dropped or zeroed {len(lines)} netlist lines, see {log}")
    print(f"dropped_lines: none in {log}")


if __name__ == "__main__":
    main(sys.argv[1:])
