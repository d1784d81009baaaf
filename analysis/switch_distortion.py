#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dropped_lines import dropped  # noqa: E402

SAMPLE_RATE = 10e6
CYCLES = 61
RECORD = 128
INPUT_FREQUENCY = CYCLES / RECORD * SAMPLE_RATE
POINTS = 4096
HARMONICS = 5

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMON_MODE = 1.65
AMPLITUDE = 0.5
SETTLE_PERIODS = 2
TIME_STEP = 0.1e-9


class DistortionError(Exception):
    pass


# WAVEFORM
def read_wave(path):
    """Time and value columns as written by ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise DistortionError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DistortionError(f"{path}: unparsed line {number}: {line.strip()[:60]}")
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise DistortionError(f"{path}: line {number} is not one time and one value")
        rows.append(values)
    if len(rows) < 2:
        raise DistortionError(f"{path}: holds {len(rows)} points, not a waveform")
    time, value = np.array(rows).T
    if np.any(np.diff(time) <= 0):
        raise DistortionError(f"{path}: time does not increase")
    return time, value


# SPECTRUM
def harmonics(time, value, frequency=INPUT_FREQUENCY, cycles=CYCLES, points=POINTS):
    """Fundamental amplitude and harmonic levels in dBc over the last whole cycles."""
    window = cycles / frequency
    start = time[-1] - window
    if start < time[0]:
        raise DistortionError(
            f"the record is {(time[-1] - time[0]) * 1e6:.3f} us long, "
            f"shorter than {cycles} cycles ({window * 1e6:.3f} us)")
    if np.max(np.diff(time)) > window / points * 4:
        raise DistortionError("the record has gaps wider than four FFT samples")

    grid = start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / points
    if np.argmax(spectrum) != cycles:
        raise DistortionError(
            f"the largest tone is not at {frequency / 1e6:.6g} MHz ({cycles} cycles in the record)")

    fundamental = spectrum[cycles]
    levels = {"amplitude": fundamental}
    for order in range(2, HARMONICS + 1):
        bin_index = order * cycles % points
        bin_index = min(bin_index, points - bin_index)
        levels[f"hd{order}"] = 20 * math.log10(max(spectrum[bin_index], 1e-300) / fundamental)
    harmonic_power = sum(10 ** (levels[f"hd{order}"] / 10) for order in range(2, HARMONICS + 1))
    levels["thd"] = 10 * math.log10(harmonic_power)
    return levels


# DECK
def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise DistortionError(f"{netlist}: no .subckt {cell}")


def write_deck(path, setup, netlist, cell, vdd, load, wave):
    wiring = {"IN": "in", "OUT": "out", "CK": "vdd", "CKB": "0", "VDD": "vdd", "VSS": "0"}
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in wiring]
    if unknown:
        raise DistortionError(f"{cell}: ports {' '.join(unknown)} are not a switch's")
    stop = (SETTLE_PERIODS + CYCLES) / INPUT_FREQUENCY
    Path(path).write_text(f"""* tracking distortion of {cell} into {load:g} F
{setup}
.include {Path(netlist).resolve()}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-18

VDD vdd 0 {vdd}
VIN in 0 SIN({COMMON_MODE} {AMPLITUDE} {INPUT_FREQUENCY})
X1 {' '.join(wiring[port] for port in ports)} {cell}
CLOAD out 0 {load}

.control
set num_threads=1
set wr_singlescale
tran {TIME_STEP} {stop} 0 {TIME_STEP}
wrdata {wave} v(out)
.endc
.end
""")


def simulate(setup, netlist, cell, vdd, load, folder, stem):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{stem}.sp"
    wave = folder / f"{stem}.out"
    log = folder / f"{stem}.log"
    wave.unlink(missing_ok=True)
    write_deck(deck, setup, netlist, cell, vdd, load, wave)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=output,
                                stderr=subprocess.STDOUT, env=environment, timeout=1800).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise DistortionError(f"ngspice failed on {deck} (exit {status}), see {log}")
    lines = dropped(text)
    if lines:
        raise DistortionError(f"ngspice dropped or zeroed {len(lines)} netlist lines of {deck}: {lines[0]}")
    return read_wave(wave)


# Kit models at a named process and temperature
def kit_setup(process, temperature):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        raise DistortionError(f"no model library {models}")
    return f".lib {models} {process}\n.temp {temperature:g}"


# Models, corner and extracted cells as signoff lays them out for a command bench
def signoff_run(cell, load):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DistortionError(f"not run by signoff, {' '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise DistortionError(f"no header {header}")
    return simulate(f".include {header}", os.environ["SIGNOFF_NETLIST"], cell,
                    float(os.environ["SIGNOFF_VDD"]), load, os.environ["SIGNOFF_DIR"],
                    f"{cell}_{os.environ['SIGNOFF_CORNER']}")


# REPORT
def report(levels, limit):
    print(f"amplitude_v = {levels['amplitude']:.6f}")
    for order in range(2, HARMONICS + 1):
        print(f"hd{order}_dbc = {levels[f'hd{order}']:.2f}")
    print(f"thd_dbc = {levels['thd']:.2f}")
    if limit is not None and levels["hd3"] > limit:
        print(f"HD3 of {levels['hd3']:.2f} dBc is above the limit of {limit:g} dBc", file=sys.stderr)
        return 1
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Tracking distortion of a sampling switch into a capacitor")
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("measure", help="harmonics of a waveform written by wrdata")
    measure.add_argument("wave")
    run = commands.add_parser("run", help="simulate a switch cell with a coherent sine, then measure")
    run.add_argument("--netlist", required=True)
    run.add_argument("--process", default="ss", choices=["tt", "ss", "ff", "sf", "fs"])
    run.add_argument("--temp", type=float, default=-40)
    run.add_argument("--vdd", type=float, default=3.3)
    run.add_argument("--folder", default="/tmp/switch_distortion")
    bench = commands.add_parser("signoff", help="as run, at the corner of a signoff command bench")
    for command in (run, bench):
        command.add_argument("--cell", required=True)
        command.add_argument("--load", type=float, default=2e-12)
    for command in (measure, run, bench):
        command.add_argument("--max-hd3", type=float, help="fail above this HD3 in dBc")
    options = parser.parse_args(arguments)

    try:
        if options.command == "measure":
            time, value = read_wave(options.wave)
        elif options.command == "run":
            setup = kit_setup(options.process, options.temp)
            time, value = simulate(setup, options.netlist, options.cell, options.vdd, options.load,
                                   options.folder, f"{options.cell}_{options.process}_{options.temp:g}")
        else:
            time, value = signoff_run(options.cell, options.load)
        levels = harmonics(time, value)
    except (DistortionError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"switch_distortion: {error}", file=sys.stderr)
        return 2
    return report(levels, options.max_hd3)


if __name__ == "__main__":
    sys.exit(main())
