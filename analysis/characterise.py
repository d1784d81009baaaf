#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import histogram  # noqa: E402
import pipeline  # noqa: E402
import plot  # noqa: E402
import spectrum  # noqa: E402
import stage_sizing  # noqa: E402

RECORDS = [(4096, 1951), (16384, 7919)]     # samples, cycles
BENCH_RECORD = (128, 61)
PHASES = 512
RAMP_SAMPLES = 2 ** 16
DECISION_CODES = [383, 384, 385, 638, 639, 640]
GAIN_ERROR = 0.002      # 2 mV at a 1 V residue, in all eight stages


class Report:
    def __init__(self, path):
        self.path = path
        self.lines = []

    def add(self, name, value):
        text = f"{value:.5g}" if isinstance(value, float) else str(value)
        self.lines.append(f"{name} = {text}")
        print(self.lines[-1])

    def heading(self, words):
        self.lines.append(f"# {words}")
        print(self.lines[-1])

    def write(self):
        self.path.write_text("\n".join(self.lines) + "\n")


def with_first(sizing, **changes):
    stages = [replace(pipeline.ideal_stage(sizing), **changes)] + [pipeline.ideal_stage(sizing)] * (pipeline.STAGES - 1)
    return pipeline.Pipeline(sizing, stages)


def fft(report, name, model, samples, cycles, amplitude=1.0):
    codes = model.convert(pipeline.sine_input(samples, cycles, amplitude * model.sizing.reference_v))
    figures, power = spectrum.figures(codes, cycles)
    for key in ("sndr_db", "thd_db", "sfdr_db"):
        report.add(f"{name}_{samples}_{key}", figures[key])
    return power


# The bench's 128 samples hold few phases of the sine, so the ideal figure
# moves with the phase at which the record starts
def short_record_spread(report, model):
    samples, cycles = BENCH_RECORD
    lowest, highest = pipeline.phase_spread(model, samples, cycles, model.sizing.reference_v, PHASES)
    report.add(f"ideal_{samples}_sndr_db_lowest_of_{PHASES}_phases", lowest)
    report.add(f"ideal_{samples}_sndr_db_highest_of_{PHASES}_phases", highest)


def histograms(report, name, model):
    sine_result, ramp_result = pipeline.agreement_runs(model)
    for method, result in (("sine", sine_result), ("ramp", ramp_result)):
        report.add(f"{name}_{method}_samples", result.samples)
        report.add(f"{name}_{method}_missing_codes", result.missing)
        for key, value in histogram.extremes(result).items():
            report.add(f"{name}_{method}_{key}", value)
    for key, (value, code) in histogram.agreement(sine_result, ramp_result).items():
        report.add(f"{name}_{key}_difference_lsb", value)
        report.add(f"{name}_{key}_difference_code", code)
    return sine_result, ramp_result


def code_errors(report, name, model, ideal):
    inputs = pipeline.ramp_input(RAMP_SAMPLES, pipeline.OVERDRIVE * model.sizing.reference_v)
    report.add(f"{name}_wrong_codes_of_{RAMP_SAMPLES}", int(np.count_nonzero(model.convert(inputs) != ideal.convert(inputs))))


def spectrum_plot(path, power, title):
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    plot.write(path, [([(np.arange(len(level)), level)], title, "BIN", (-140, 0))])


def linearity_plot(path, sine_result, ramp_result, title):
    codes = np.arange(1, len(sine_result.dnl) + 1)
    span = max(0.5, math.ceil(2 * max(np.abs(sine_result.inl).max(), np.abs(sine_result.dnl).max())) / 2)
    plot.write(path, [
        ([(codes, sine_result.dnl), (codes, ramp_result.dnl)], f"DNL (LSB) {title} SINE BLUE RAMP RED", "CODE", (-span, span)),
        ([(codes, sine_result.inl), (codes, ramp_result.inl)], f"INL (LSB) {title} SINE BLUE RAMP RED", "CODE", (-span, span)),
    ])


def run(sizing_path, folder):
    folder.mkdir(parents=True, exist_ok=True)
    sizing = stage_sizing.read(sizing_path)
    report = Report(folder / "pipeline.txt")
    ideal = pipeline.Pipeline(sizing)

    report.heading("ideal stages")
    for samples, cycles in RECORDS:
        power = fft(report, "ideal", ideal, samples, cycles)
        if samples == RECORDS[0][0]:
            spectrum_plot(folder / "spectrum_ideal.png", power, f"IDEAL STAGES {samples} SAMPLES DBFS")
    fft(report, "ideal", ideal, *BENCH_RECORD)
    short_record_spread(report, ideal)

    report.heading("record length, eq. 3-15, 99 % confidence")
    for bits in (10, 12):
        report.add(f"minimum_record_{bits}_bits_0.1_lsb", histogram.minimum_record(bits, 0.1))
    results = histograms(report, "ideal", ideal)
    linearity_plot(folder / "dnl_inl_ideal.png", *results, "IDEAL STAGES")

    report.heading("first stage Cs/Cf 1 % high")
    model = with_first(sizing, ratio=sizing.ratio * 1.01)
    power = fft(report, "ratio_high", model, *RECORDS[0])
    spectrum_plot(folder / "spectrum_ratio_high.png", power, "FIRST STAGE CS/CF 1% HIGH DBFS")
    results = histograms(report, "ratio_high", model)
    for code in DECISION_CODES:
        for method, result in zip(("sine", "ramp"), results):
            report.add(f"ratio_high_{method}_dnl_code_{code}", float(result.dnl[code - 1]))
    linearity_plot(folder / "dnl_inl_ratio_high.png", *results, "CS/CF 1% HIGH")

    report.heading("first stage Cs/Cf 1 % low")
    model = with_first(sizing, ratio=sizing.ratio * 0.99)
    fft(report, "ratio_low", model, *RECORDS[0])
    histograms(report, "ratio_low", model)

    report.heading("comparator offsets of the first stage")
    for name, offsets in (("upper_0.2", (0.0, 0.2)), ("lower_-0.2", (-0.2, 0.0)),
                          ("upper_0.3", (0.0, 0.3)), ("lower_-0.3", (-0.3, 0.0))):
        model = with_first(sizing, offsets_v=offsets)
        code_errors(report, f"offset_{name}", model, ideal)
        fft(report, f"offset_{name}", model, *RECORDS[0])

    report.heading("first stage noise of 1 LSB rms")
    fft(report, "noise_1lsb", with_first(sizing, noise_v=2 * sizing.reference_v / 2 ** pipeline.BITS), *RECORDS[0])

    report.heading("gain error of 0.2 % in every stage")
    model = pipeline.Pipeline(sizing, [replace(pipeline.ideal_stage(sizing), gain_error=GAIN_ERROR)] * pipeline.STAGES)
    fft(report, "gain_error", model, *RECORDS[0])
    fft(report, "gain_error", model, *BENCH_RECORD)
    report.write()


def main():
    parser = argparse.ArgumentParser(description="Long records of the behavioural pipeline, figures and plots")
    parser.add_argument("folder")
    parser.add_argument("--sizing", default=str(stage_sizing.SIZING))
    options = parser.parse_args()
    try:
        run(options.sizing, Path(options.folder))
    except (pipeline.ModelError, stage_sizing.SizingError, spectrum.SpectrumError, histogram.HistogramError) as error:
        sys.exit(f"characterise: {error}")


if __name__ == "__main__":
    main()
