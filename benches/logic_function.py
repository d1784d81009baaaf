#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy

WAVEFORMS = "logic_function.txt"

# Cells by function, each function with its input and output ports
FUNCTIONS = {
    "inverter": {"inputs": ("a",), "outputs": ("y",)},
    "nand2": {"inputs": ("a", "b"), "outputs": ("y",)},
    "nor2": {"inputs": ("a", "b"), "outputs": ("y",)},
    "sr_latch": {"inputs": ("s", "r"), "outputs": ("q", "qb")},
}
CELLS = {f"{function}_x{drive}": function for function in FUNCTIONS for drive in (1, 2, 4)}
INPUT_NETS = {"inverter": "inverter", "nand2": "nand2", "nor2": "nor2", "sr_latch": "latch"}

HIGH = 0.9  # of VDD
LOW = 0.1
# The sample of a state is taken this long before the next input's 50 %
# crossing, which is half a 0.1 ns edge after that edge starts.
GUARD = 0.1e-9


class LogicError(Exception):
    pass


# States each function must be driven through, so that an input stuck at
# one level can't pass for a correct cell
def required_states(function):
    if function == "sr_latch":
        return {"set", "reset", "hold 0", "hold 1"}
    count = len(FUNCTIONS[function]["inputs"])
    return {"".join(str((code >> (count - 1 - bit)) & 1) for bit in range(count)) for code in range(2 ** count)}


# Expected outputs of one state from its input levels, and the name of the
# state. The latch holds what it was last set or reset to, and a hold
# after anything else is undecided (None).
def expected(function, levels, previous):
    if function == "inverter":
        return (1 - levels[0],), str(levels[0])
    name = f"{levels[0]}{levels[1]}"
    if function == "nand2":
        return (1 - (levels[0] & levels[1]),), name
    if function == "nor2":
        return (1 - (levels[0] | levels[1]),), name
    set_, reset = levels
    if set_ and reset:
        return (0, 0), "set and reset"
    if set_:
        return (1, 0), "set"
    if reset:
        return (0, 1), "reset"
    if previous not in ((1, 0), (0, 1)):
        return None, "hold"
    return previous, f"hold {previous[0]}"


def read_waveforms(path):
    if not path.is_file():
        raise LogicError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise LogicError(f"{path} is short: {len(lines)} lines")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].lower().split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise LogicError(f"{path}: cannot read the header '{lines[0].strip()}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise LogicError(f"{path} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LogicError(f"{path} line {number}: cannot read '{line.strip()}'") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise LogicError(f"{path}: a value is not finite")
    if not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise LogicError(f"{path}: time does not rise on every line")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(waveforms, name):
    if name not in waveforms:
        raise LogicError(f"no vector {name}")
    return waveforms[name]


# Times at which a waveform crosses a level, linear between points, and
# whether it rises there
def crossings(time, values, level):
    above = values > level
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[found]) / (values[found + 1] - values[found])
    return time[found] + share * (time[found + 1] - time[found]), above[found + 1]


def level_of(value, supply, where):
    if value > HIGH * supply:
        return 1
    if value < LOW * supply:
        return 0
    raise LogicError(f"{where} is at {value / supply:.3f} VDD, neither level")


def check_cell(cell, waveforms, supply):
    function = CELLS[cell]
    ports = FUNCTIONS[function]
    time = waveforms["time"]
    inputs = [vector(waveforms, f"{INPUT_NETS[function]}_{port}") for port in ports["inputs"]]
    outputs = [vector(waveforms, f"{cell}_{port}") for port in ports["outputs"]]
    half = supply / 2

    # STATES
    # Crossings of several inputs closer than the guard start one state
    edges = sorted((moment, port) for port, values in zip(ports["inputs"], inputs)
                   for moment in crossings(time, values, half)[0])
    starts = [moment for index, (moment, _) in enumerate(edges)
              if index == 0 or moment - edges[index - 1][0] > GUARD]
    ends = [moment - GUARD for moment in starts] + [time[-1]]
    if ends[0] <= time[0]:
        raise LogicError(f"{cell}: an input crosses VDD/2 within {GUARD * 1e9:g} ns of the start")

    # LEVELS
    wrong = 0
    seen = set()
    previous = None
    for end in ends:
        where = f"{cell} at {end * 1e9:.3f} ns"
        levels = [level_of(numpy.interp(end, time, values), supply, f"{where}: input {port.upper()}")
                  for port, values in zip(ports["inputs"], inputs)]
        levels_out, state = expected(function, levels, previous)
        if levels_out is None:
            raise LogicError(f"{where}: the latch holds from no set or reset state, so the sample is undecided")
        previous = levels_out
        seen.add(state)
        for port, values, level in zip(ports["outputs"], outputs, levels_out):
            value = numpy.interp(end, time, values)
            if (level == 1 and value <= HIGH * supply) or (level == 0 and value >= LOW * supply):
                wrong += 1
                print(f"wrong: {where}, state {state}: {port.upper()} at {value / supply:.3f} VDD, expected {level}")
    missing = sorted(required_states(function) - seen)
    if missing:
        raise LogicError(f"{cell}: never driven through {', '.join(missing)}")

    # DELAYS
    # Every output crossing of VDD/2 is timed from the last input crossing
    # before it
    delays = []
    for port, values in zip(ports["outputs"], outputs):
        for moment, rising in zip(*crossings(time, values, half)):
            causes = [edge for edge in edges if edge[0] < moment]
            if not causes:
                raise LogicError(f"{cell}: {port.upper()} crosses VDD/2 at {moment * 1e9:.3f} ns, before any input")
            cause, input_port = causes[-1]
            direction = "rises" if rising else "falls"
            print(f"transition {cell} {port.upper()} {direction} {(moment - cause) * 1e9:.4f} ns after"
                  f" {input_port.upper()} at {cause * 1e9:.3f} ns")
            delays.append(moment - cause)
    return wrong, delays


def waveform_file(arguments):
    if arguments:
        return Path(arguments[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / WAVEFORMS
    sys.exit("logic_function: no waveform file given and SIGNOFF_DIR is not set")


def main(arguments):
    cells = list(CELLS)
    if arguments[:1] == ["--cells"]:
        if len(arguments) < 2:
            sys.exit("usage: logic_function.py [--cells CELL,...] [FILE]")
        cells = arguments[1].split(",")
        arguments = arguments[2:]
        unknown = [cell for cell in cells if cell not in CELLS]
        if unknown:
            sys.exit(f"logic_function: no cell {unknown[0]} in the logic family")
    if len(arguments) > 1:
        sys.exit("usage: logic_function.py [--cells CELL,...] [FILE]")
    path = waveform_file(arguments)

    try:
        waveforms = read_waveforms(path)
        supply_values = vector(waveforms, "vdd")
        supply = float(numpy.median(supply_values))
        if not supply > 0 or numpy.ptp(supply_values) > 0.01 * supply:
            raise LogicError(f"the supply is not steady and positive, {supply_values.min():g} V to {supply_values.max():g} V")
        results = {cell: check_cell(cell, waveforms, supply) for cell in cells}
    except LogicError as error:
        sys.exit(f"logic_function: {error}")

    # CELLS
    worst = -math.inf
    for cell, (wrong, delays) in results.items():
        if delays:
            worst = max(worst, max(delays))
            print(f"cell {cell}: {wrong} wrong outputs, worst delay {max(delays) * 1e9:.4f} ns over {len(delays)} transitions")
        else:
            print(f"cell {cell}: {wrong} wrong outputs, no output transition")
    if worst == -math.inf:
        sys.exit("logic_function: no output transition in any cell")

    # FIGURES
    print(f"wrong_outputs = {sum(wrong for wrong, _ in results.values())}")
    print(f"delay_ns = {worst * 1e9:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
