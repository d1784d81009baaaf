#!/usr/bin/env python3
import sys
from pathlib import Path

# PHASES, IN SECONDS
PERIOD = 100e-9
PHASE_EDGE = 0.2e-9
P1_RISE = 0.0                 # start of each edge
P1_FALL = 46.0e-9
P2_RISE = 47.7e-9
P2_FALL = 98.3e-9

# COMPARATORS
COMPARATOR_EDGE = 0.1e-9
READY_LOW = 0.5e-9            # after the middle of P2's falling edge
# Ready delays of the upper and lower comparator after the middle of P1's
# falling edge. Each comparator meets every delay once for every change of
# state, one deciding before the other in two of the three.
READY_DELAYS = ((0.5e-9, 10e-9), (3e-9, 3e-9), (10e-9, 0.5e-9))
# States as (HIGH, LOW), D = HIGH + LOW - 1, and the bubble
STATES = {"minus": (0, 0), "zero": (0, 1), "plus": (1, 1), "bubble": (1, 0)}
# Cyclic de Bruijn sequence over the four states: every ordered pair of
# states, itself included, follows once in every 16 cycles
ORDER = ("minus", "zero", "plus", "bubble")
SEQUENCE = [ORDER[int(digit)] for digit in "0010203112132233"]
CYCLES = 48

BEGIN = "* STIMULUS"
END = "* END OF STIMULUS"


def p1_fall_middle(cycle):
    return cycle * PERIOD + P1_FALL + PHASE_EDGE / 2


def p2_fall_middle(cycle):
    return cycle * PERIOD + P2_FALL + PHASE_EDGE / 2


# Every cycle as (previous state, state, high ready delay, low ready delay).
# With 3 ready pairs and 16 state pairs, coprime, 48 cycles meet every
# combination once.
def schedule():
    cycles = []
    for cycle in range(CYCLES):
        previous = SEQUENCE[(cycle - 1) % len(SEQUENCE)]
        state = SEQUENCE[cycle % len(SEQUENCE)]
        high_delay, low_delay = READY_DELAYS[cycle % len(READY_DELAYS)]
        cycles.append((previous, state, high_delay, low_delay))
    return cycles


def stop_time():
    return CYCLES * PERIOD + 10e-9


# Breakpoints of a unit-level waveform: each change is an edge centred on
# its time
def edges(start, changes):
    points = [(0.0, start)]
    level = start
    for time, value in changes:
        if value == level:
            continue
        points.append((time - COMPARATOR_EDGE / 2, level))
        points.append((time + COMPARATOR_EDGE / 2, value))
        level = value
    return points


def waveforms():
    first = STATES[SEQUENCE[-1]]
    high, low, high_ready, low_ready = [], [], [], []
    for cycle, (previous, state, high_delay, low_delay) in enumerate(schedule()):
        high_time = p1_fall_middle(cycle) + high_delay
        low_time = p1_fall_middle(cycle) + low_delay
        ready_end = p2_fall_middle(cycle) + READY_LOW
        high.append((high_time, STATES[state][0]))
        low.append((low_time, STATES[state][1]))
        high_ready += [(high_time, 1), (ready_end, 0)]
        low_ready += [(low_time, 1), (ready_end, 0)]
    return {
        "high_level": edges(first[0], high),
        "low_level": edges(first[1], low),
        "high_ready_level": edges(0, high_ready),
        "low_ready_level": edges(0, low_ready),
    }


def picoseconds(time):
    return f"{round(time * 1e12)}p"


def pwl_source(name, node, points):
    words = [f"{picoseconds(time)} {value}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    lines[-1] += ")"
    return lines


def section():
    lines = [
        BEGIN,
        "* Written by benches/decision_stimulus.py from its schedule (python3",
        "* benches/decision_stimulus.py --update benches/decision_logic.sp).",
        "* Comparator levels are 0 and 1, scaled to the supply below.",
        f".param stop = {picoseconds(stop_time())}",
        ".csparam stop = {stop}",
        f".csparam cycles_end = {picoseconds(CYCLES * PERIOD)}",
        f"VP1 p1 0 pulse(0 {{supply}} {picoseconds(P1_RISE)} {picoseconds(PHASE_EDGE)} {picoseconds(PHASE_EDGE)}"
        f" {picoseconds(P1_FALL - P1_RISE - PHASE_EDGE)} {picoseconds(PERIOD)})",
        f"VP2 p2 0 pulse(0 {{supply}} {picoseconds(P2_RISE)} {picoseconds(PHASE_EDGE)} {picoseconds(PHASE_EDGE)}"
        f" {picoseconds(P2_FALL - P2_RISE - PHASE_EDGE)} {picoseconds(PERIOD)})",
    ]
    for node, points in waveforms().items():
        lines += pwl_source("V" + node.upper(), node, points)
    lines.append(END)
    return "\n".join(lines) + "\n"


# The deck with its stimulus section replaced
def updated(text):
    begin = text.find(BEGIN + "\n")
    end = text.find(END + "\n")
    if begin < 0 or end < begin:
        raise ValueError(f"no '{BEGIN}' ... '{END}' section")
    return text[:begin] + section() + text[end + len(END) + 1:]


def main(arguments):
    if not arguments:
        sys.stdout.write(section())
    elif len(arguments) == 2 and arguments[0] == "--update":
        deck = Path(arguments[1])
        try:
            deck.write_text(updated(deck.read_text()))
        except (OSError, ValueError) as error:
            sys.exit(f"decision_stimulus: {deck}: {error}")
    else:
        sys.exit("usage: decision_stimulus.py [--update DECK]")


if __name__ == "__main__":
    main(sys.argv[1:])
