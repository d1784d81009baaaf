#!/usr/bin/env python3
import bisect
import math
import os
import sys
from pathlib import Path

# numpy's threads spin for about a second of processor time at import, and
# the script needs one
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decision_stimulus  # noqa: E402

COLUMNS = ["time", "v(vdd)", "v(p1)", "v(p2)", "v(high)", "v(highb)", "v(high_ready)", "v(low)", "v(lowb)",
           "v(low_ready)", "v(plus)", "v(plusb)", "v(minus)", "v(minusb)", "v(zero)", "v(zerob)", "v(d1)", "v(d0)"]
CONTROLS = ("plus", "minus", "zero")
DECISIONS = {1: "plus", 0: "zero", -1: "minus"}
CODES = {1: (1, 0), 0: (0, 1), -1: (0, 0)}   # D1 D0, Table 4-1 of the pipeline thesis
FILE = "decision_logic.txt"

ALLOWANCE = 3e-9        # from ready, or from the start of P2, to the applied control
LOW = 0.1               # of VDD
HIGH = 0.9
READY_TOLERANCE = 0.05e-9
PAIR_SETTLED = 1e-9     # after ready, where the new pair is read


class CodeError(Exception):
    pass


# READING
def read_waveforms(path):
    if not path.is_file():
        raise CodeError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise CodeError(f"{path}: the first line does not name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise CodeError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CodeError(f"{path} line {number}: cannot read '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CodeError(f"{path} line {number}: '{line.strip()}' is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise CodeError(f"{path}: {len(rows)} rows of values")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise CodeError(f"{path}: time runs backwards")
    return {name[2:-1] if name != "time" else name: table[:, index] for index, name in enumerate(COLUMNS)}


# SIGNALS
class Signal:
    def __init__(self, time, values):
        self.time = time
        self.values = values
        self.times = time.tolist()
        self.levels = values.tolist()

    def at(self, when):
        index = bisect.bisect_right(self.times, when)
        if index == 0:
            return self.levels[0]
        if index == len(self.times):
            return self.levels[-1]
        start, end = self.times[index - 1], self.times[index]
        share = (when - start) / (end - start) if end > start else 1.0
        return self.levels[index - 1] + share * (self.levels[index] - self.levels[index - 1])

    # Times at which the signal crosses a level, each with its direction
    def crossings(self, level):
        above = self.values > level
        found = []
        for index in numpy.nonzero(above[1:] != above[:-1])[0]:
            start, end = self.values[index], self.values[index + 1]
            share = (level - start) / (end - start)
            time = self.time[index] + share * (self.time[index + 1] - self.time[index])
            found.append((time, 1 if above[index + 1] else -1))
        return found

    # Intervals in which the signal is above a level (below it with below)
    def intervals(self, level, below=False):
        values = -self.values if below else self.values
        level = -level if below else level
        inside = values[0] > level
        start = self.time[0] if inside else None
        found = []
        for time, direction in Signal(self.time, values).crossings(level):
            if direction > 0:
                start = time
            else:
                found.append((start, time))
                start = None
        if start is not None:
            found.append((start, self.time[-1]))
        return found

    # Extremes over a window, the ends read by interpolation
    def extremes(self, start, end):
        first = bisect.bisect_right(self.times, start)
        last = bisect.bisect_left(self.times, end)
        ends = self.at(start), self.at(end)
        if last - first > 16:
            inside = self.values[first:last]
            return min(float(inside.min()), *ends), max(float(inside.max()), *ends)
        inside = self.levels[first:last]
        return min(*inside, *ends), max(*inside, *ends)


def merged(intervals):
    result = []
    for start, end in sorted(intervals):
        if result and start <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], end))
        else:
            result.append((start, end))
    return result


def edges(signal, level, direction):
    return [time for time, sense in signal.crossings(level) if sense == direction]


def first_after(times, start, end=math.inf):
    for time in times:
        if start < time < end:
            return time
    return None


# EXPECTED DECISION
# A comparator counts once its ready has risen: HIGH = 1 alone gives +1,
# LOW = 0 alone gives -1, and both together (a bubble) give 0.
def decision(high_known, high, low_known, low):
    plus = high_known and high == 1
    minus = low_known and low == 0
    if plus and not minus:
        return 1
    if minus and not plus:
        return -1
    return 0


# CYCLES
def cycles(signals, schedule, vdd):
    middle = vdd / 2
    p1_falls = edges(signals["p1"], middle, -1)
    p1_rises = edges(signals["p1"], LOW * vdd, 1)
    p2_rises = edges(signals["p2"], middle, 1)
    p2_starts = edges(signals["p2"], LOW * vdd, 1)
    p2_ends = edges(signals["p2"], HIGH * vdd, -1)
    p2_lows = edges(signals["p2"], LOW * vdd, -1)
    high_readies = edges(signals["high_ready"], middle, 1)
    low_readies = edges(signals["low_ready"], middle, 1)
    if len(p1_falls) != len(schedule):
        raise CodeError(f"{len(p1_falls)} falling edges of P1, the schedule has {len(schedule)} cycles")

    found = []
    for index, (p1_fall, planned) in enumerate(zip(p1_falls, schedule)):
        previous_state, state, high_delay, low_delay = planned
        following = p1_falls[index + 1] if index + 1 < len(p1_falls) else math.inf
        cycle = {"index": index, "p1_fall": p1_fall}
        for key, times in (("p2_rise", p2_rises), ("p2_start", p2_starts), ("p2_end", p2_ends),
                           ("p2_low", p2_lows), ("high_ready", high_readies), ("low_ready", low_readies)):
            cycle[key] = first_after(times, p1_fall, following)
            if cycle[key] is None:
                raise CodeError(f"cycle {index}: no {key.replace('_', ' ')} after P1 falls at {p1_fall:.4g} s")
        cycle["p1_next"] = first_after(p1_rises, cycle["p2_low"])

        # stimulus against the schedule
        for name, delay in (("high_ready", high_delay), ("low_ready", low_delay)):
            if abs(cycle[name] - p1_fall - delay) > READY_TOLERANCE:
                raise CodeError(f"cycle {index}: {name.replace('_', ' ')} rises {1e9 * (cycle[name] - p1_fall):.3f} ns"
                                f" after P1 falls, the schedule says {1e9 * delay:.3f} ns")
        pairs = {}
        for name, ready in (("high", cycle["high_ready"]), ("low", cycle["low_ready"])):
            before = signals[name].at(p1_fall) > middle, signals[name + "b"].at(p1_fall) > middle
            after = signals[name].at(ready + PAIR_SETTLED) > middle, signals[name + "b"].at(ready + PAIR_SETTLED) > middle
            if before[0] == before[1] or after[0] == after[1]:
                raise CodeError(f"cycle {index}: the {name} pair is not complementary")
            pairs[name] = int(before[0]), int(after[0])
        shown = {key: (pairs["high"][position], pairs["low"][position]) for position, key in ((0, "previous"), (1, "new"))}
        if shown["previous"] != decision_stimulus.STATES[previous_state] or shown["new"] != decision_stimulus.STATES[state]:
            raise CodeError(f"cycle {index}: the pairs show {shown['previous']} then {shown['new']}, the schedule says"
                            f" {previous_state} then {state}")

        # decisions in the order the readies rise
        high, low = shown["new"]
        events = sorted([(cycle["high_ready"], "high"), (cycle["low_ready"], "low")])
        known = {"high": False, "low": False}
        steps = [(cycle["p2_rise"], 0, None)]
        for time, name in events:
            known[name] = True
            value = decision(known["high"], high, known["low"], low)
            if value != steps[-1][1]:
                if steps[-1][2] == time:
                    steps.pop()
                steps.append((time, value, time))
        cycle["steps"] = steps
        found.append(cycle)
    return found


# CHECKS
class Judge:
    def __init__(self, signals, schedule, allowance=ALLOWANCE):
        self.signals = {name: Signal(signals["time"], values) for name, values in signals.items() if name != "time"}
        self.allowance = allowance
        self.vdd = float(numpy.median(signals["vdd"]))
        if not self.vdd > 0 or numpy.ptp(signals["vdd"]) > 1e-3 * self.vdd:
            raise CodeError(f"VDD is not a steady positive supply (median {self.vdd} V)")
        self.low = LOW * self.vdd
        self.high = HIGH * self.vdd
        self.cycles = cycles(self.signals, schedule, self.vdd)
        self.end = float(signals["time"][-1])

    # A switch conducts in part while its control is above 10 % of VDD or
    # its complement below 90 %
    def on_intervals(self, name):
        return merged(self.signals[name].intervals(self.low) + self.signals[name + "b"].intervals(self.high, below=True))

    def applied(self, expected, start, end):
        for name in CONTROLS:
            control = self.signals[name].extremes(start, end)
            complement = self.signals[name + "b"].extremes(start, end)
            if name == expected:
                if control[0] <= self.high or complement[1] >= self.low:
                    return False
            elif control[1] >= self.low or complement[0] <= self.high:
                return False
        return True

    # First time after which the expected control holds to the window's end,
    # found on the samples and refined by halving
    def applied_from(self, expected, start, end):
        if not self.applied(expected, end - 1e-12, end):
            return None
        times = self.signals["vdd"].times
        candidates = [start] + times[bisect.bisect_right(times, start):bisect.bisect_left(times, end)]
        low, high = 0, len(candidates) - 1
        while low < high:
            middle = (low + high) // 2
            if self.applied(expected, candidates[middle], end):
                high = middle
            else:
                low = middle + 1
        if low == 0:
            return start
        before, after = candidates[low - 1], candidates[low]
        for _ in range(24):
            middle = (before + after) / 2
            if self.applied(expected, middle, end):
                after = middle
            else:
                before = middle
        return after

    def code_checks(self, cycle):
        results = []
        steps = cycle["steps"] + [(cycle["p2_end"], None, None)]
        for (time, value, ready), (following, _, _) in zip(steps, steps[1:]):
            start = max(time, cycle["p2_rise"]) + self.allowance
            if start < following:
                results.append(self.applied(DECISIONS[value], start, following))
        final = cycle["steps"][-1][1]
        code = []
        for name in ("d1", "d0"):
            level = self.signals[name].at(cycle["p2_end"])
            code.append(1 if level > self.high else 0 if level < self.low else None)
        results.append(tuple(code) == CODES[final])
        results.append(self.off_in_p1(cycle))
        return results

    # P1 of the cycle, from its rise above 90 % to its fall below 90 %
    def off_in_p1(self, cycle):
        p1 = self.signals["p1"]
        rises = [time for time in edges(p1, self.high, 1) if time < cycle["p1_fall"]]
        falls = [time for time in edges(p1, self.high, -1) if time <= cycle["p1_fall"]]
        if not falls:
            raise CodeError(f"cycle {cycle['index']}: P1 does not fall below 90 % of VDD")
        start = rises[-1] if rises else p1.time[0]
        end = falls[-1]
        for name in CONTROLS:
            if self.signals[name].extremes(start, end)[1] >= self.low:
                return False
            if self.signals[name + "b"].extremes(start, end)[0] <= self.high:
                return False
        return True

    def delays(self, cycle):
        found = []
        steps = cycle["steps"] + [(cycle["p2_end"], None, None)]
        for (time, value, ready), (following, _, _) in zip(steps, steps[1:]):
            if ready is None:
                continue
            reference = max(ready, cycle["p2_rise"])
            if reference >= following:
                continue
            applied = self.applied_from(DECISIONS[value], reference, following)
            if applied is not None:
                found.append(applied - reference)
        return found

    def figures(self):
        results = [result for cycle in self.cycles for result in self.code_checks(cycle)]
        switches = {name: self.on_intervals(name) for name in CONTROLS}

        # overlaps between two switches
        overlaps = 0
        for first, second in ((0, 1), (0, 2), (1, 2)):
            for start, end in switches[CONTROLS[first]]:
                for other_start, other_end in switches[CONTROLS[second]]:
                    if max(start, other_start) < min(end, other_end):
                        overlaps += 1

        # a switch outside P2, which begins as P2 rises above 10 % and ends
        # as the next P1 rises above 10 %
        windows = [(cycle["p2_start"], cycle["p1_next"] if cycle["p1_next"] is not None else self.end)
                   for cycle in self.cycles]
        for name in CONTROLS:
            for start, end in switches[name]:
                if not any(window_start <= start and end <= window_end for window_start, window_end in windows):
                    overlaps += 1

        # gaps between one switch turning off and another turning on
        intervals = sorted((start, end, name) for name in CONTROLS for start, end in switches[name])
        gaps = []
        for (start, end, name), (next_start, _, next_name) in zip(intervals, intervals[1:]):
            if name != next_name and any(window_start <= start and next_start <= window_end
                                         for window_start, window_end in windows):
                gaps.append(next_start - end)

        # last switch off before the next P1
        margins = []
        for cycle in self.cycles:
            if cycle["p1_next"] is None:
                continue
            ends = [end for name in CONTROLS for start, end in switches[name] if cycle["p2_start"] <= start < cycle["p2_low"]]
            if ends:
                margins.append(cycle["p1_next"] - max(ends))

        # A worst figure that has no case is left out with a note, and the
        # counts above it still stand
        delays = [delay for cycle in self.cycles for delay in self.delays(cycle)]
        return {
            "cycles": len(self.cycles),
            "code_checks": len(results),
            "code_errors": results.count(False),
            "overlaps": overlaps,
            "handoffs": len(gaps),
            "applied": len(delays),
            "gap_ns": 1e9 * min(gaps) if gaps else None,
            "ready_to_control_ns": 1e9 * max(delays) if delays else None,
            "off_before_p1_ns": 1e9 * min(margins) if margins else None,
        }


def main(arguments):
    if len(arguments) > 1:
        sys.exit("usage: decision_codes.py [WAVEFORMS]")
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / FILE
    else:
        sys.exit("decision_codes: no waveform file given and SIGNOFF_DIR is not set")
    try:
        figures = Judge(read_waveforms(path), decision_stimulus.schedule()).figures()
    except CodeError as error:
        sys.exit(f"decision_codes: {error}")
    print(f"allowance_ns = {1e9 * ALLOWANCE:.6g}")
    for name, value in figures.items():
        if value is None:
            print(f"note: no {name}, no case of it in this run")
        else:
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
