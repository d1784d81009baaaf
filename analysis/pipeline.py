#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# numpy's threads spin for about a second of processor time at import
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import histogram  # noqa: E402
import spectrum  # noqa: E402
import stage_sizing  # noqa: E402

BITS = 10
STAGES = 8
SAMPLES_FILE = "stage_samples.txt"
SAMPLES_HEADER = ["decision", "residue_v"]
TABLE_HEADER = ["input_v", "decision", "residue_v"]
SEED = 1
PHASE = 0.3         # rad, keeps the samples off the sine's own symmetry
OVERDRIVE = 1.01    # histogram inputs pass both ends of the range
PHASES = 2048       # starting phases of a record's spread


class ModelError(Exception):
    pass


# RESIDUE TABLE
# Rows of one decision are interpolated among themselves and extended
# linearly past their ends, so a region is never read across a decision.
@dataclass(frozen=True)
class ResidueTable:
    regions: dict       # decision: (inputs, residues), inputs rising

    @classmethod
    def from_rows(cls, inputs, decisions, residues, where="residue table"):
        inputs, decisions, residues = (np.asarray(values, dtype=float) for values in (inputs, decisions, residues))
        regions = {}
        for decision in (-1, 0, 1):
            chosen = decisions == decision
            if not chosen.any():
                continue
            order = np.argsort(inputs[chosen])
            region_inputs = inputs[chosen][order]
            if chosen.sum() < 2 or np.any(np.diff(region_inputs) <= 0):
                raise ModelError(f"{where}: decision {decision} needs two or more rows at distinct inputs")
            regions[decision] = (region_inputs, residues[chosen][order])
        if not regions:
            raise ModelError(f"{where}: no rows")
        return cls(regions)

    def residue(self, values, decisions):
        result = np.empty_like(values)
        for decision in (-1, 0, 1):
            chosen = decisions == decision
            if not chosen.any():
                continue
            if decision not in self.regions:
                raise ModelError(f"residue table: an input decides {decision}, which has no rows")
            inputs, residues = self.regions[decision]
            slope_low = (residues[1] - residues[0]) / (inputs[1] - inputs[0])
            slope_high = (residues[-1] - residues[-2]) / (inputs[-1] - inputs[-2])
            x = values[chosen]
            y = np.interp(x, inputs, residues)
            y = np.where(x < inputs[0], residues[0] + slope_low * (x - inputs[0]), y)
            result[chosen] = np.where(x > inputs[-1], residues[-1] + slope_high * (x - inputs[-1]), y)
        return result


# STAGE
@dataclass(frozen=True)
class Stage:
    ratio: float                    # Cs/Cf
    dac_v: tuple                    # sub-DAC level for D = -1, 0, +1
    thresholds_v: tuple             # lower and upper comparator
    offsets_v: tuple = (0.0, 0.0)
    gain_error: float = 0.0         # finite open-loop gain, 1 / (1 + f A)
    settling_error: float = 0.0     # part of the residue left unsettled
    noise_v: float = 0.0            # rms, referred to the stage input
    clip_v: float = math.inf
    table: ResidueTable = None

    def decide(self, values):
        low, high = (threshold + offset for threshold, offset in zip(self.thresholds_v, self.offsets_v))
        return (values >= high).astype(int) - (values < low).astype(int)

    # A measured table already carries the stage's gain, settling and DAC
    # errors, so only its clip is applied to it.
    def residue(self, values, decisions, generator):
        if self.table is not None:
            result = self.table.residue(values, decisions)
        else:
            sampled = values
            if self.noise_v:
                sampled = values + generator.normal(0.0, self.noise_v, values.shape)
            dac = np.asarray(self.dac_v)[decisions + 1]
            result = (1 + self.ratio) * sampled - self.ratio * dac
            result = result * (1 - self.gain_error) * (1 - self.settling_error)
        return np.clip(result, -self.clip_v, self.clip_v)


# Thresholds, reference, Cs/Cf and clip level of sizing/stage.tcl
def ideal_stage(sizing):
    reference = sizing.reference_v
    return Stage(ratio=sizing.ratio, dac_v=(-reference, 0.0, reference),
                 thresholds_v=(sizing.threshold_low_v, sizing.threshold_high_v), clip_v=sizing.clip_v)


# PIPELINE
# Eight 1.5-bit stages and a 2-bit flash. RSD adds the stage decisions with
# weights that halve down the pipeline and overlap the flash by one bit,
# so the code is 2^(N-1) + sum D_i w_i + F - 2 (Table 4-2).
class Pipeline:
    def __init__(self, sizing, stages=None):
        self.sizing = sizing
        self.stages = list(stages) if stages is not None else [ideal_stage(sizing)] * STAGES
        if len(self.stages) != STAGES:
            raise ModelError(f"{len(self.stages)} stages, the converter has {STAGES}")
        flash_bits = int(math.log2(sizing.flash_codes))
        self.bits = STAGES * int(math.log2(sizing.gain)) + flash_bits
        if sizing.gain != 2 or self.bits != BITS:
            raise ModelError(f"stage gain {sizing.gain} and a {sizing.flash_codes}-code flash make"
                             f" {self.bits} bits, not {BITS}")
        self.weights = [sizing.gain ** (STAGES - 1 - index) * sizing.flash_codes // 2 for index in range(STAGES)]
        self.flash_v = np.asarray(sizing.flash_levels) * sizing.reference_v

    def flash(self, values):
        return np.searchsorted(self.flash_v, values, side="right")

    def back_end(self, residues, first, seed=SEED):
        generator = np.random.default_rng(seed)
        values = np.asarray(residues, dtype=float)
        code = 2 ** (self.bits - 1) - self.sizing.flash_codes // 2
        codes = np.full(values.shape, code, dtype=np.int64)
        for stage, weight in zip(self.stages[first:], self.weights[first:]):
            decisions = stage.decide(values)
            codes += weight * decisions
            values = stage.residue(values, decisions, generator)
        return codes + self.flash(values)

    def convert(self, inputs, seed=SEED):
        return self.back_end(inputs, 0, seed)

    # First stage from a run: its decisions and residues, then the rest
    def convert_samples(self, decisions, residues, seed=SEED):
        return self.back_end(residues, 1, seed) + self.weights[0] * np.asarray(decisions, dtype=np.int64)


# CODES OF MEASURED SAMPLES
# Each sample's first-stage decision and residue through the ideal back
# end, against the ideal converter's code of the sample's input
def code_errors(sizing, inputs, decisions, residues):
    converter = Pipeline(sizing)
    measured = converter.convert_samples(decisions, residues)
    ideal = converter.convert(np.asarray(inputs, dtype=float))
    return measured, ideal


# INPUTS
def sine_input(samples, cycles, amplitude_v, offset_v=0.0, phase=PHASE):
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    return offset_v + amplitude_v * np.sin(angle)


def ramp_input(samples, span_v):
    return -span_v + 2 * span_v * (np.arange(samples) + 0.5) / samples


# Cycles near the given fraction of the record that share no factor with it
def coherent_cycles(samples, fraction):
    start = max(1, int(samples * fraction))
    for cycles in range(start, 0, -1):
        if math.gcd(cycles, samples) == 1:
            return cycles
    raise ModelError(f"no coherent cycles for {samples} samples")


# SHORT RECORDS
# A coherent record of M samples holds the sine at M evenly spaced phases,
# so moving its start by 2 pi / M only rotates the record. The starting
# phases of one such step give every record there is.
def phase_spread(converter, samples, cycles, amplitude_v, phases=PHASES, seed=SEED):
    values = []
    for index in range(phases):
        phase = 2 * np.pi * index / phases / samples
        codes = converter.convert(sine_input(samples, cycles, amplitude_v, phase=phase), seed)
        values.append(spectrum.figures(codes, cycles)[0]["sndr_db"])
    return min(values), max(values)


# Phase and amplitude of the sine that a first stage sampled, fitted at the
# record's own frequency to the inputs that its decisions and residues give
def sampled_sine(decisions, residues, cycles, sizing):
    inputs = (np.asarray(residues) + sizing.ratio * sizing.reference_v * np.asarray(decisions)) / (1 + sizing.ratio)
    angle = 2 * np.pi * cycles * np.arange(len(inputs)) / len(inputs)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, inputs, rcond=None)
    return math.atan2(cosine, sine) % (2 * np.pi), math.hypot(sine, cosine)


# READING
def rows(path, header, kind):
    if not path.is_file():
        raise ModelError(f"no {kind} file {path}")
    found = []
    named = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not named:
            if fields != header:
                raise ModelError(f"{path} line {number}: the first line must name the columns {' '.join(header)}")
            named = True
            continue
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number}: cannot read '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number}: '{line.strip()[:60]}' is not finite")
        decision = values[header.index("decision")]
        if decision not in (-1, 0, 1):
            raise ModelError(f"{path} line {number}: decision {fields[header.index('decision')]} is not -1, 0 or 1")
        found.append(values)
    if not named:
        raise ModelError(f"{path}: no header line {' '.join(header)}")
    if not found:
        raise ModelError(f"{path}: no rows below the header")
    return np.array(found)


def read_samples(path):
    table = rows(Path(path), SAMPLES_HEADER, "stage samples")
    return table[:, 0].astype(int), table[:, 1]


def read_table(path):
    table = rows(Path(path), TABLE_HEADER, "residue table")
    return ResidueTable.from_rows(table[:, 0], table[:, 1].astype(int), table[:, 2], str(path))


def run_folder(folder):
    if folder:
        return Path(folder)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise ModelError("no run folder given and SIGNOFF_DIR is not set")


# FIRST STAGE FROM OPTIONS
def first_stage(sizing, options):
    changes = {"offsets_v": (options.offset_low, options.offset_high), "gain_error": options.gain_error,
               "settling_error": options.settling_error, "noise_v": options.noise_v}
    if options.ratio is not None:
        changes["ratio"] = options.ratio
    values = [options.offset_low, options.offset_high, options.gain_error, options.settling_error,
              options.noise_v, changes.get("ratio", sizing.ratio)]
    if not all(map(math.isfinite, values)):
        raise ModelError("a first-stage option is not finite")
    if changes.get("ratio", sizing.ratio) <= 0 or options.noise_v < 0:
        raise ModelError("Cs/Cf must be above 0 and the noise must not be negative")
    if not (0 <= options.gain_error < 1 and 0 <= options.settling_error < 1):
        raise ModelError("the gain and settling errors must lie from 0 to below 1")
    if options.table:
        changes["table"] = read_table(options.table)
    return replace(ideal_stage(sizing), **changes)


def model(options):
    sizing = stage_sizing.read(options.sizing)
    stages = [first_stage(sizing, options)] + [ideal_stage(sizing)] * (STAGES - 1)
    return Pipeline(sizing, stages)


# COMMANDS
def print_figures(figures, **extra):
    for name, value in extra.items():
        print(f"{name} = {value}")
    for name in ("sndr_db", "thd_db", "sfdr_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"spur_bin = {figures['spur_bin']}")
    for order in range(2, spectrum.HARMONICS + 1):
        print(f"hd{order}_dbc = {figures[f'hd{order}_dbc']:.2f}")


def write_codes(path, codes):
    Path(path).write_text("\n".join(map(str, codes.tolist())) + "\n")


# The ideal figure is that of ideal stages on the applied sine, sampled at
# the phase fitted to the record, so it shows what the record alone allows.
def conversion(options):
    folder = run_folder(options.folder)
    sizing = stage_sizing.read(options.sizing)
    decisions, residues = read_samples(folder / SAMPLES_FILE)
    if options.samples is not None and len(decisions) != options.samples:
        raise ModelError(f"{folder / SAMPLES_FILE} holds {len(decisions)} samples, the record has {options.samples}")
    converter = Pipeline(sizing)
    codes = converter.convert_samples(decisions, residues)
    figures, _ = spectrum.figures(codes, options.cycles)
    print_figures(figures, samples=len(codes), cycles=options.cycles)

    phase, amplitude = sampled_sine(decisions, residues, options.cycles, sizing)
    applied = sine_input(len(codes), options.cycles, options.amplitude * sizing.reference_v, phase=phase)
    ideal, _ = spectrum.figures(converter.convert(applied), options.cycles)
    print(f"sampled_phase_rad = {phase:.6f}")
    print(f"sampled_amplitude_v = {amplitude:.6f}")
    print(f"ideal_sndr_db = {ideal['sndr_db']:.3f}")


def codes(options):
    table = rows(Path(options.table), TABLE_HEADER, "residue table")
    measured, ideal = code_errors(stage_sizing.read(options.sizing), table[:, 0], table[:, 1].astype(int), table[:, 2])
    for index, (value, expected) in enumerate(zip(measured.tolist(), ideal.tolist()), 1):
        print(f"code_{index} = {value}")
        print(f"ideal_code_{index} = {expected}")
    print(f"code_error_lsb = {int(np.max(np.abs(measured - ideal)))}")


def sine(options):
    converter = model(options)
    codes = converter.convert(sine_input(options.samples, options.cycles,
                                         options.amplitude * converter.sizing.reference_v), options.seed)
    figures, _ = spectrum.figures(codes, options.cycles)
    print_figures(figures, samples=options.samples, cycles=options.cycles)
    if options.codes:
        write_codes(options.codes, codes)


def spread(options):
    converter = model(options)
    lowest, highest = phase_spread(converter, options.samples, options.cycles,
                                   options.amplitude * converter.sizing.reference_v, options.phases, options.seed)
    print(f"samples = {options.samples}")
    print(f"cycles = {options.cycles}")
    print(f"phases = {options.phases}")
    print(f"sndr_db_lowest = {lowest:.3f}")
    print(f"sndr_db_highest = {highest:.3f}")


def ramp(options):
    converter = model(options)
    codes = converter.convert(ramp_input(options.samples, options.span * converter.sizing.reference_v), options.seed)
    write_codes(options.codes, codes)
    print(f"samples = {options.samples}")


# Sine histogram at the record that eq. 3-15 asks for, against a ramp
# of about a thousand samples a code
def agreement_runs(converter, resolution=histogram.RESOLUTION, seed=SEED):
    reference = converter.sizing.reference_v
    samples = histogram.minimum_record(converter.bits, resolution)
    cycles = coherent_cycles(samples, 0.01)
    sine_codes = converter.convert(sine_input(samples, cycles, OVERDRIVE * reference), seed)
    ramp_codes = converter.convert(ramp_input(2 ** (converter.bits + 10), OVERDRIVE * reference), seed)
    return (histogram.sine(sine_codes, converter.bits, resolution),
            histogram.ramp(ramp_codes, converter.bits))


def agreement(options):
    sine_result, ramp_result = agreement_runs(model(options), options.resolution, options.seed)
    worst = histogram.agreement(sine_result, ramp_result)
    print(f"samples_sine = {sine_result.samples}")
    print(f"samples_ramp = {ramp_result.samples}")
    for name, (value, code) in worst.items():
        print(f"{name}_difference_lsb = {value:.5f}")
        print(f"{name}_difference_code = {code}")
    for name, result in (("sine", sine_result), ("ramp", ramp_result)):
        for key, value in histogram.extremes(result).items():
            print(f"{name}_{key} = {value:.5f}" if key.endswith("_lsb") else f"{name}_{key} = {value}")
    histogram.check_agreement(sine_result, ramp_result)


def stage_options(parser):
    group = parser.add_argument_group("first stage")
    group.add_argument("--ratio", type=float, help="Cs/Cf, default from the sizing")
    group.add_argument("--offset-low", type=float, default=0.0, help="lower comparator offset (V)")
    group.add_argument("--offset-high", type=float, default=0.0, help="upper comparator offset (V)")
    group.add_argument("--gain-error", type=float, default=0.0, help="finite-gain error, 1 / (1 + f A)")
    group.add_argument("--settling-error", type=float, default=0.0, help="part of the residue left unsettled")
    group.add_argument("--noise-v", type=float, default=0.0, help="rms noise at the stage input (V)")
    group.add_argument("--table", help="residue table: input_v decision residue_v")
    parser.add_argument("--seed", type=int, default=SEED)


def arguments_parser():
    parser = argparse.ArgumentParser(description="Behavioural 10-bit pipeline of eight 1.5-bit stages and a 2-bit flash")
    parser.add_argument("--sizing", default=str(stage_sizing.SIZING), help="generated sizing dict")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("conversion", help="first stage from a run's samples, FFT figures")
    command.add_argument("folder", nargs="?", help=f"run folder holding {SAMPLES_FILE}, default SIGNOFF_DIR")
    command.add_argument("--cycles", type=int, required=True)
    command.add_argument("--samples", type=int, help="refuse a record of any other length")
    command.add_argument("--amplitude", type=float, default=1.0, help="applied sine in units of Vref, for the ideal figure")
    command.set_defaults(run=conversion)

    command = commands.add_parser("codes", help="measured first-stage samples through the ideal back end, code errors")
    command.add_argument("table", help="residue table: input_v decision residue_v")
    command.set_defaults(run=codes)

    command = commands.add_parser("sine", help="coherent sine through the model, FFT figures")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--cycles", type=int, required=True)
    command.add_argument("--amplitude", type=float, default=1.0, help="in units of Vref")
    command.add_argument("--codes", help="also write the codes, one a line")
    stage_options(command)
    command.set_defaults(run=sine)

    command = commands.add_parser("spread", help="lowest and highest SNDR of a coherent sine over its starting phase")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--cycles", type=int, required=True)
    command.add_argument("--amplitude", type=float, default=1.0, help="in units of Vref")
    command.add_argument("--phases", type=int, default=PHASES, help="starting phases over one sample step")
    stage_options(command)
    command.set_defaults(run=spread)

    command = commands.add_parser("ramp", help="ramp through the model, codes written one a line")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--span", type=float, default=OVERDRIVE, help="ramp end in units of Vref")
    command.add_argument("--codes", required=True)
    stage_options(command)
    command.set_defaults(run=ramp)

    command = commands.add_parser("agreement", help="sine histogram against ramp histogram on the model")
    command.add_argument("--resolution", type=float, default=histogram.RESOLUTION, help="DNL resolution in LSB")
    stage_options(command)
    command.set_defaults(run=agreement)

    return parser


def main(arguments=None):
    options = arguments_parser().parse_args(arguments)
    for name in ("samples", "cycles", "phases"):
        if getattr(options, name, 1) is not None and getattr(options, name, 1) < 1:
            sys.exit(f"pipeline: --{name} must be at least 1")
    try:
        options.run(options)
    except (ModelError, stage_sizing.SizingError, spectrum.SpectrumError, histogram.HistogramError) as error:
        sys.exit(f"pipeline: {error}")


if __name__ == "__main__":
    main()
