#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dropped_lines import run_log  # noqa: E402
from noise_terms import NoiseError, blocks, number, read_gain, read_noise, read_operating_point, sum_terms  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the bench's noise resistors, one for each on-switch of the signal path
SWITCHES = {"rnoiseflipp": "flip_p", "rnoiseflipn": "flip_n", "rnoisezero": "zero"}


def read_figure(text, name, log):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise NoiseError(f"{log}: {len(values)} {name} lines, expected one")
    value = number(values[0], log)
    if not math.isfinite(value):
        raise NoiseError(f"{log}: {name} is {values[0]}")
    return value


# 2kT/(Cs + Cf) of the sampling phase, differential, at the run's temperature
def sampled_power(log):
    text = log.read_text(errors="replace")
    sample = read_figure(text, "sample_pf", log)
    feedback = read_figure(text, "feedback_pf", log)
    celsius = read_figure(text, "temperature_c", log)
    if sample <= 0 or feedback <= 0:
        raise NoiseError(f"{log}: sample_pf {sample} and feedback_pf {feedback} must both be positive")
    if celsius + KELVIN <= 0:
        raise NoiseError(f"{log}: temperature_c is {celsius}")
    return 2 * BOLTZMANN * (celsius + KELVIN) / (1e-12 * (sample + feedback))


def switch_terms(devices):
    terms = {}
    for name, label in SWITCHES.items():
        if name not in devices:
            raise NoiseError(f"no noise for the switch resistor {name}")
        value = devices[name]["total"]
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"the switch resistor {name} reads {value}")
        terms[label] = value ** 2
    return terms


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        sys.exit("usage: stage_noise.py INSTANCE [LOG]")
    instance = arguments[0].lower()
    log = run_log(arguments[1:], "stage_noise")

    try:
        gain = read_gain(log)
        sampled = sampled_power(log)
        operating_point = read_operating_point(log.parent / "operating_point.txt")
        devices = read_noise(log.parent / "noise_totals.txt")
        kept, left_out = sum_terms(instance, devices, operating_point)
        switches = switch_terms(devices)
    except NoiseError as error:
        sys.exit(f"stage_noise: {error}")

    # BLOCKS
    for name, entry in sorted(blocks(kept, operating_point).items()):
        print(f"block {name}: {entry['count']} kept, {1e6 * math.sqrt(entry['thermal']) / gain:.4g} uV thermal"
              f" and {1e6 * math.sqrt(entry['flicker']) / gain:.4g} uV flicker at the input")

    # FIGURES
    thermal = sum(value[0] for value in kept.values())
    flicker = sum(value[1] for value in kept.values())
    switched = sum(switches.values())
    amplify = (thermal + flicker + switched) / gain ** 2
    for label, power in sorted(switches.items()):
        print(f"switch_{label}_uv = {1e6 * math.sqrt(power) / gain:.6g}")
    print(f"devices_uv = {1e6 * math.sqrt(thermal + flicker) / gain:.6g}")
    print(f"devices_thermal_uv = {1e6 * math.sqrt(thermal) / gain:.6g}")
    print(f"devices_flicker_uv = {1e6 * math.sqrt(flicker) / gain:.6g}")
    print(f"switches_uv = {1e6 * math.sqrt(switched) / gain:.6g}")
    print(f"amplify_uv = {1e6 * math.sqrt(amplify):.6g}")
    print(f"sampled_uv = {1e6 * math.sqrt(sampled):.6g}")
    print(f"input_uv = {1e6 * math.sqrt(amplify + sampled):.6g}")
    print(f"kept_devices = {len(kept)}")
    print(f"left_out_devices = {len(left_out)}")


if __name__ == "__main__":
    main(sys.argv[1:])
