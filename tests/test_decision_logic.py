import sys
from pathlib import Path

import numpy
import pytest

import script_runs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decision_codes  # noqa: E402
import decision_stimulus as stimulus  # noqa: E402

SCRIPT = ROOT / "benches" / "decision_codes.py"
DECK = ROOT / "benches" / "decision_logic.sp"
CASES = ROOT / "tests" / "cases" / "decision_logic_waveforms"
VDD = 3.3
NANO = 1e-9

# SYNTHETIC RUN
# Waveforms of an ideal cell on the bench's stimulus. Every control edge is
# a linear ramp of RAMP from rail to rail, the complement its mirror. A
# control starts to move DELAY after P2's middle or after the ready that
# changes the decision, and the next control starts GAP after the last one
# has ended its ramp. Levels are fractions of VDD. The ideal cell gives:
# gap 0.1 + 0.2 x 0.2 = 0.14 ns (10 % of one ramp to 10 % of the next),
# ready to control 0.3 + 0.2 + 0.1 + 0.18 = 0.78 ns, and off before P1
# 100.02 - (98.4 + 0.3 + 0.18) = 1.14 ns.
RAMP = 0.2e-9
DELAY = 0.3e-9
GAP = 0.1e-9
GAP_NS = 0.14
READY_TO_CONTROL_NS = 0.78
OFF_BEFORE_P1_NS = 1.14


def steps(cycle, planned):
    previous, state, high_delay, low_delay = planned
    high, low = stimulus.STATES[state]
    p1_fall = stimulus.p1_fall_middle(cycle)
    p2_rise = cycle * stimulus.PERIOD + stimulus.P2_RISE + stimulus.PHASE_EDGE / 2
    found = [(p2_rise, 0)]
    known = {"high": False, "low": False}
    for time, name in sorted([(p1_fall + high_delay, "high"), (p1_fall + low_delay, "low")]):
        known[name] = True
        value = decision_codes.decision(known["high"], high, known["low"], low)
        if value != found[-1][1]:
            time = max(time, p2_rise)
            if time == found[-1][0]:
                found.pop()
            found.append((time, value))
    return found


def build(gaps=None, delays=None, late_off=None, early_on=None, on=1.0, off=0.0, code_high=1.0):
    gaps, delays, late_off, early_on = gaps or {}, delays or {}, late_off or {}, early_on or {}
    controls = {name: [(0.0, off)] for name in decision_codes.CONTROLS}
    codes = {"d1": [(0.0, 0.0)], "d0": [(0.0, code_high)]}
    handoff = 0

    def move(points, time, level):
        points.append((time, points[-1][1]))
        points.append((time + RAMP, level))

    for cycle, planned in enumerate(stimulus.schedule()):
        current = None
        for time, value in steps(cycle, planned):
            name = decision_codes.DECISIONS[value]
            start = time + DELAY + delays.get((cycle, value), 0.0) - early_on.get(cycle, 0.0)
            if current is not None:
                move(controls[current], start, off)
                start += RAMP + GAP + gaps.get(handoff, 0.0)
                handoff += 1
            move(controls[name], start, on)
            d1, d0 = decision_codes.CODES[value]
            move(codes["d1"], start, d1 * code_high)
            move(codes["d0"], start, d0 * code_high)
            current = name
        end = cycle * stimulus.PERIOD + stimulus.P2_FALL + stimulus.PHASE_EDGE / 2 + DELAY + late_off.get(cycle, 0.0)
        move(controls[current], end, off)
        clear = (cycle + 1) * stimulus.PERIOD + stimulus.PHASE_EDGE / 2 + DELAY
        move(codes["d1"], clear, 0.0)
        move(codes["d0"], clear, code_high)

    # phases and comparators as the deck writes them
    stop = stimulus.stop_time()
    phases = {}
    for name, rise, fall in (("p1", stimulus.P1_RISE, stimulus.P1_FALL), ("p2", stimulus.P2_RISE, stimulus.P2_FALL)):
        points = [(0.0, 0.0)]
        for cycle in range(stimulus.CYCLES + 1):
            base = cycle * stimulus.PERIOD
            points += [(base + rise, 0.0), (base + rise + stimulus.PHASE_EDGE, 1.0),
                       (base + fall, 1.0), (base + fall + stimulus.PHASE_EDGE, 0.0)]
        phases[name] = [(time, level) for time, level in points if time <= stop]
    every = dict(phases)
    every.update({name[:-len("_level")]: points for name, points in stimulus.waveforms().items()})
    every.update(controls)
    every.update(codes)

    times = sorted({time for points in every.values() for time, _ in points if time <= stop} | {stop})
    times = numpy.array(times)
    signals = {"time": times, "vdd": numpy.full(len(times), VDD)}
    for name, points in every.items():
        signals[name] = VDD * numpy.interp(times, *zip(*sorted(points)))
    for name in ("high", "low") + decision_codes.CONTROLS:
        signals[name + "b"] = VDD - signals[name]
    return signals


def figures(signals):
    return decision_codes.Judge(signals, stimulus.schedule()).figures()


def write(signals, path):
    names = [name if name == "time" else name[2:-1] for name in decision_codes.COLUMNS]
    table = numpy.column_stack([signals[name] for name in names])
    numpy.savetxt(path, table, fmt="%.12e", header=" ".join(decision_codes.COLUMNS), comments=" ")
    return path


def run(*arguments, environment=None):
    return script_runs.run(SCRIPT, *arguments, environment=environment)


printed = script_runs.printed


@pytest.fixture(scope="module")
def ideal():
    return build()


# IDEAL CELL
def test_ideal_cell_meets_both_rows(ideal):
    values = figures(ideal)
    assert values["cycles"] == 48
    assert values["code_checks"] == 160
    assert values["code_errors"] == 0
    assert values["overlaps"] == 0
    assert values["handoffs"] == 24


def test_ideal_cell_timing_by_hand(ideal):
    values = figures(ideal)
    assert values["gap_ns"] == pytest.approx(GAP_NS, abs=1e-6)
    assert values["ready_to_control_ns"] == pytest.approx(READY_TO_CONTROL_NS, abs=1e-6)
    assert values["off_before_p1_ns"] == pytest.approx(OFF_BEFORE_P1_NS, abs=1e-6)


def test_script_prints_the_figures(ideal, tmp_path):
    values = printed(run(write(ideal, tmp_path / "waveforms.txt")))
    assert values["code_errors"] == 0
    assert values["overlaps"] == 0
    assert values["allowance_ns"] == 3
    assert values["gap_ns"] == pytest.approx(GAP_NS, abs=1e-5)


def test_script_reads_the_run_folder(ideal, tmp_path):
    write(ideal, tmp_path / "decision_logic.txt")
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    assert printed(run(environment=environment))["code_errors"] == 0


def test_the_deck_writes_the_columns_read():
    text = DECK.read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert line.split()[1] == decision_codes.FILE
    assert line.split()[2:] == decision_codes.COLUMNS[1:]


def test_the_deck_holds_the_generated_stimulus():
    text = DECK.read_text()
    assert stimulus.updated(text) == text


# WORST FIGURES
# One handoff is made tighter, first the first and then the last, each
# against another that is made tighter by less.
@pytest.mark.parametrize("tight, looser", [(0, 23), (23, 0)])
def test_smallest_gap_is_taken(tight, looser):
    values = figures(build(gaps={tight: -0.06 * NANO, looser: -0.03 * NANO}))
    assert values["gap_ns"] == pytest.approx(GAP_NS - 0.06, abs=1e-6)
    assert values["overlaps"] == 0


# The changes to -1 at the lower ready, 10 ns after P1's fall in cycle 0 and
# 3 ns after it in cycle 19, are made slower by 0.3 ns and 0.5 ns
@pytest.mark.parametrize("slow, slower", [((19, -1), (0, -1)), ((0, -1), (19, -1))])
def test_largest_delay_is_taken(slow, slower):
    values = figures(build(delays={slow: 0.3 * NANO, slower: 0.5 * NANO}))
    assert values["ready_to_control_ns"] == pytest.approx(READY_TO_CONTROL_NS + 0.5, abs=1e-6)
    assert values["code_errors"] == 0


@pytest.mark.parametrize("late, later", [(0, 47), (47, 0)])
def test_smallest_margin_before_p1_is_taken(late, later):
    values = figures(build(late_off={late: 0.5 * NANO, later: 0.9 * NANO}))
    assert values["off_before_p1_ns"] == pytest.approx(OFF_BEFORE_P1_NS - 0.9, abs=1e-6)
    assert values["overlaps"] == 0


# LEVELS
# An applied control at 89 % of VDD fails every one of the 64 windows, at
# 91 % none
def test_applied_control_just_below_90_percent():
    assert figures(build(on=0.89))["code_errors"] == 64
    assert figures(build(on=0.91))["code_errors"] == 0


# A control that is off at 11 % of VDD fails every window and every P1, and
# conducts all through the run: three pairs and three switches outside P2
def test_control_off_just_above_10_percent():
    values = figures(build(off=0.11))
    assert (values["code_errors"], values["overlaps"]) == (112, 6)
    values = figures(build(off=0.09))
    assert (values["code_errors"], values["overlaps"]) == (0, 0)


# D1 D0 at 89 % fail at the end of every P2 whose code holds a 1, the 36
# cycles that end in +1 or 0
def test_code_just_below_90_percent():
    assert figures(build(code_high=0.89))["code_errors"] == 36
    assert figures(build(code_high=0.91))["code_errors"] == 0


# Two switches overlap when the next starts 0.05 ns before the last ramp
# ends: 10 % of each is crossed 0.01 ns apart, the wrong way round.
def test_overlap_just_past_10_percent():
    values = figures(build(gaps={5: -0.15 * NANO}))
    assert values["overlaps"] == 1
    assert values["gap_ns"] == pytest.approx(-0.01, abs=1e-6)
    values = figures(build(gaps={5: -0.13 * NANO}))
    assert values["overlaps"] == 0
    assert values["gap_ns"] == pytest.approx(0.01, abs=1e-6)


# P2 crosses 10 % 0.08 ns before its middle, and a switch conducts from
# 0.02 ns into its ramp
def test_switch_on_just_before_p2():
    assert figures(build(early_on={7: DELAY + 0.11 * NANO}))["overlaps"] == 1
    assert figures(build(early_on={7: DELAY + 0.09 * NANO}))["overlaps"] == 0


def test_switch_on_just_into_p1():
    assert figures(build(late_off={9: (OFF_BEFORE_P1_NS + 0.01) * NANO}))["overlaps"] == 1
    values = figures(build(late_off={9: (OFF_BEFORE_P1_NS - 0.01) * NANO}))
    assert values["overlaps"] == 0
    assert values["off_before_p1_ns"] == pytest.approx(0.01, abs=1e-6)


# STIMULUS
def test_ready_off_schedule_fails(ideal):
    moved = dict(ideal)
    moved["high_ready"] = numpy.interp(ideal["time"] - 0.1 * NANO, ideal["time"], ideal["high_ready"])
    with pytest.raises(decision_codes.CodeError, match="schedule says"):
        figures(moved)


def test_pair_not_complementary_fails(ideal):
    broken = dict(ideal)
    broken["lowb"] = ideal["low"]
    with pytest.raises(decision_codes.CodeError, match="not complementary"):
        figures(broken)


def test_states_off_schedule_fail(ideal):
    swapped = dict(ideal)
    swapped["high"], swapped["highb"] = ideal["highb"], ideal["high"]
    with pytest.raises(decision_codes.CodeError, match="the schedule says"):
        figures(swapped)


def test_short_run_fails(ideal):
    half = {name: values[: len(values) // 2] for name, values in ideal.items()}
    with pytest.raises(decision_codes.CodeError, match="falling edges of P1"):
        figures(half)


def test_unsteady_supply_fails(ideal):
    sagging = dict(ideal)
    sagging["vdd"] = numpy.linspace(VDD, 0.9 * VDD, len(ideal["time"]))
    with pytest.raises(decision_codes.CodeError, match="steady"):
        figures(sagging)


# MISSING OR GARBLED FILES
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_no_file_and_no_run_folder_fails():
    result = run(environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_garbled_file_fails():
    result = run(CASES / "text.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("header.txt", "does not name the columns"),
    ("nan.txt", "is not finite"),
    ("short.txt", "17 fields, expected 18"),
    ("backwards.txt", "time runs backwards"),
    ("empty.txt", "does not name the columns"),
])
def test_garbled_file_is_refused(case, message):
    with pytest.raises(decision_codes.CodeError, match=message):
        decision_codes.read_waveforms(CASES / case)
