#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import switch_sizing  # noqa: E402
BENCH = ROOT / "benches" / "switch_pedestal.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
BENCH_CELL = "switch_cmos_w40"
VDD = 3.3
FINGER_WIDTH = 10
CHARGE_LEVELS = (1.4, 1.65, 1.9)

# name, process, temperature in C
CORNERS = [
    ("tt", "tt", 27),
    ("ss_cold", "ss", -40),
    ("ss_hot", "ss", 125),
    ("ff_cold", "ff", -40),
    ("ff_hot", "ff", 125),
]

# name, NMOS fingers, PMOS fingers, edge in ns, lead of the dummies' edge in ns (negative: later)
VARIANTS = [
    ("reference", 4, 10, 0.5, 0.0),
    ("edge_1n0", 4, 10, 1.0, 0.0),
    ("edge_1n5", 4, 10, 1.5, 0.0),
    ("edge_2n0", 4, 10, 2.0, 0.0),
    ("pmos_40", 4, 4, 0.5, 0.0),
    ("pmos_60", 4, 6, 0.5, 0.0),
    ("pmos_80", 4, 8, 0.5, 0.0),
    ("pmos_120", 4, 12, 0.5, 0.0),
    ("lag_0p1", 4, 10, 0.5, -0.1),
    ("lag_0p2", 4, 10, 0.5, -0.2),
    ("lag_0p5", 4, 10, 0.5, -0.5),
    ("lead_0p1", 4, 10, 0.5, 0.1),
    ("lead_0p2", 4, 10, 0.5, 0.2),
    ("lead_0p25", 4, 10, 0.5, 0.25),
    ("lead_0p3", 4, 10, 0.5, 0.3),
    ("lead_0p35", 4, 10, 0.5, 0.35),
    ("lead_0p4", 4, 10, 0.5, 0.4),
    ("pmos_60_lag_0p2", 4, 6, 0.5, -0.2),
]

# What every run must find besides the pedestal
TRACK_LIMIT_MV = 0.01
SAMPLE_RANGE = (1.0, 1.3)  # seen capacitance over the bench's own capacitor
INPUT_TOLERANCE_MV = 0.001

# Gate oxide of the kit's nfet and pfet g5v0d10v5 models (toxe)
OXIDE = {"n": 11.6e-9, "p": 11.75e-9}
PERMITTIVITY = 3.9 * 8.854e-12

# Bounded operating-point search, so that a broken circuit fails in seconds
SEARCH_OPTIONS = ".options itl1=100 itl2=50 itl4=20 gminsteps=10 srcsteps=10"
RUN_TIMEOUT = 300


class AttemptError(Exception):
    pass


def cell_name(fingers, p_fingers):
    return f"pedestal_n{fingers}_p{p_fingers}"


# LOG READING
def read_figures(text, source="log"):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise AttemptError(f"{source}: {name} reads '{value}', not a number")
        if not math.isfinite(number):
            raise AttemptError(f"{source}: {name} reads {value}")
        figures[name] = number
    return figures


def check_log(text, source="log"):
    bad = [line.strip() for line in text.splitlines()
           if re.match(r"\s*(error|warning)\b", line, re.IGNORECASE)]
    if bad:
        raise AttemptError(f"{source}: ngspice says '{bad[0][:80]}'")


# The bench prints the held capacitance of the positive side, then the negative one
def sample_sides(text, source="log"):
    values = re.findall(r"^\s*sample_pf\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 2:
        raise AttemptError(f"{source}: {len(values)} sample_pf values printed, expected 2")
    figures = read_figures("\n".join(f"sample_{side}_pf = {value}" for side, value in zip("pn", values)), source)
    return figures


def check_run(figures, sample, half_input, source="run"):
    needed = ["pedestal_mv", "step_p_mv", "step_n_mv", "track_error_mv", "input_mv",
              "sample_p_pf", "sample_n_pf"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise AttemptError(f"{source}: no {' '.join(missing)} printed")
    if abs(figures["track_error_mv"]) > TRACK_LIMIT_MV:
        raise AttemptError(f"{source}: the closed side holds {figures['track_error_mv']} mV off its input")
    if abs(figures["input_mv"] - 2000 * half_input) > INPUT_TOLERANCE_MV:
        raise AttemptError(f"{source}: the differential input is {figures['input_mv']} mV")
    low, high = (sample * 1e12 * bound for bound in SAMPLE_RANGE)
    for side in ("sample_p_pf", "sample_n_pf"):
        if not low <= figures[side] <= high:
            raise AttemptError(f"{source}: {side} is {figures[side]} pF, outside {low:g} to {high:g} pF")
    return figures


def worst(values):
    return max(values, key=abs)


# BENCH
def bench_parameters(text):
    parameters = {}
    for name in ("edge", "open", "sample", "half_input", "vcm"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise AttemptError(f"the bench has no .param {name}")
        parameters[name] = spice_number(match.group(1))
    match = re.search(r"^meas\s+tran\s+held_p\s+find\s+v\(outp\)\s+at=(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise AttemptError("the bench has no held_p measure")
    parameters["read"] = spice_number(match.group(1))
    return parameters


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.lower())
    if not match:
        raise AttemptError(f"'{text}' is not a number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def substitute(pattern, replacement, text, what, expected=1):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != expected:
        raise AttemptError(f"the bench has {count} {what}, expected {expected}")
    return result


# The dummies' gates become their own nets CKD (PMOS dummies) and CKBD (NMOS
# dummies), so their edge can move against the main devices' edge.
def split_dummy_clocks(subcircuit, cell, fingers, p_fingers):
    lines = []
    counts = {"XDN": 0, "XDP": 0}
    for line in subcircuit.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if fields[1] != cell or fields[2:] != ["IN", "OUT", "CK", "CKB", "VDD", "VSS"]:
                raise AttemptError(f"{cell}: unexpected subcircuit line '{line}'")
            line = f"{line} CKD CKBD"
        elif fields and fields[0][:3] in counts:
            kind = fields[0][:3]
            expected = "CKB" if kind == "XDN" else "CK"
            if len(fields) < 5 or fields[1] != "OUT" or fields[2] != expected or fields[3] != "OUT":
                raise AttemptError(f"{cell}: unexpected dummy line '{line}'")
            fields[2] = "CKBD" if kind == "XDN" else "CKD"
            line = " ".join(fields)
            counts[kind] += 1
        lines.append(line)
    if counts != {"XDN": fingers // 2, "XDP": p_fingers // 2}:
        raise AttemptError(f"{cell}: dummies {counts}, expected {fingers // 2} and {p_fingers // 2}")
    return "\n".join(lines) + "\n"


def write_deck(path, bench, netlist, cell, corner, edge, lead):
    name, process, temperature = corner
    parameters = bench_parameters(bench)
    title, _, body = bench.partition("\n")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        raise AttemptError(f"no model library {models}")
    read = parameters["read"]

    # drive and instances
    body = substitute(r"^\.param\s+edge\s*=.*$", f".param edge = {edge}n", body, ".param edge")
    body = substitute(r"^(X\w+\s+\S+\s+\S+\s+ck\s+ckb\s+vdd\s+0)\s+" + BENCH_CELL + r"\s*$",
                      rf"\1 ckd ckbd {cell}", body, f"instances of {BENCH_CELL}", expected=2)
    body = substitute(r"^(VCKB\s.*)$", rf"""\1
.param lead = {lead:g}n
VCKD ckd 0 PWL(0 {{vsupply}} {{open - lead}} {{vsupply}} {{open - lead + edge}} 0)
VCKBD ckbd 0 PWL(0 0 {{open - lead}} 0 {{open - lead + edge}} {{vsupply}})""", body, "VCKB source")

    # closed side
    body = substitute(r"^(CN\s.*)$", rf"""\1
XC inp outc vdd 0 vdd 0 vdd 0 {cell}
CC outc 0 {{sample}}""", body, "CN capacitor")
    body = substitute(r"^(\.endc)", rf"""meas tran closed find v(outc) at={read:g}
let track_error = 1000 * (closed - input_p)
let input_difference = 1000 * (input_p - input_n)
echo "step_p_mv = $&step_p"
echo "step_n_mv = $&step_n"
echo "track_error_mv = $&track_error"
echo "input_mv = $&input_difference"
\1""", body, ".endc")

    setup = "\n".join([
        f".lib {models} {process}",
        f".temp {temperature:g}",
        f".param vdd = {VDD}",
        f".include {netlist}",
        SEARCH_OPTIONS,
    ])
    Path(path).write_text(f"{title} ({cell}, {name}, edge {edge:g} ns, dummy lead {lead:g} ns)\n{setup}\n{body}")
    return parameters


def ngspice(deck, log):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environment, timeout=RUN_TIMEOUT).returncode
    text = Path(log).read_text(errors="replace")
    if status != 0:
        raise AttemptError(f"ngspice exit {status} on {deck}, see {log}")
    check_log(text, str(log))
    return text


def run_variant(folder, bench, variant, corner):
    name, fingers, p_fingers, edge, lead = variant
    cell = cell_name(fingers, p_fingers)
    netlist = folder / "split" / f"{cell}.spice"
    stem = f"{name}_{corner[0]}"
    deck = folder / "runs" / f"{stem}.sp"
    parameters = write_deck(deck, bench, netlist, cell, corner, edge, lead)
    text = ngspice(deck, folder / "runs" / f"{stem}.log")
    figures = read_figures(text, stem)
    figures.update(sample_sides(text, stem))
    return check_run(figures, parameters["sample"], parameters["half_input"], stem)


# DRAWING
def draw(folder, cells):
    try:
        switch_sizing.draw(folder, [(cell_name(*cell), FINGER_WIDTH, *cell) for cell in cells])
    except RuntimeError as error:
        raise AttemptError(str(error))

    (folder / "split").mkdir(exist_ok=True)
    for fingers, p_fingers in cells:
        cell = cell_name(fingers, p_fingers)
        written = folder / "schematic" / f"{cell}.spice"
        split = split_dummy_clocks(written.read_text(), cell, fingers, p_fingers)
        (folder / "split" / f"{cell}.spice").write_text(split)


# CHANNEL CHARGE
# One 10 um finger of each device, closed, with both strips at each input level
def write_charge_deck(path, corner):
    name, process, temperature = corner
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        raise AttemptError(f"no model library {models}")
    lines = [f"* channel of one finger at each input level ({name})",
             f".lib {models} {process}", f".temp {temperature:g}", SEARCH_OPTIONS,
             f"VDD vdd 0 {VDD}"]
    prints = []
    for index, level in enumerate(CHARGE_LEVELS):
        lines += [f"VIN{index} in{index} 0 {level}",
                  f"XN{index} in{index} vdd in{index} 0 sky130_fd_pr__nfet_g5v0d10v5 W={FINGER_WIDTH} L=0.5",
                  f"XP{index} in{index} 0 in{index} vdd sky130_fd_pr__pfet_g5v0d10v5 W={FINGER_WIDTH} L=0.5"]
        prints.append(f"echo \"level_{index}_v = $&v(in{index})\"")
        for kind, model in (("n", "nfet"), ("p", "pfet")):
            device = f"@m.x{kind}{index}.msky130_fd_pr__{model}_g5v0d10v5"
            for key in ("vth", "vgsteff", "weff", "leff"):
                prints.append(f"echo \"{kind}_{index}_{key} = $&{device}[{key}]\"")
    lines += [".control", "set num_threads=1", "op", *prints, ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_charges(figures, source="op"):
    charges = {}
    for index, level in enumerate(CHARGE_LEVELS):
        if abs(figures.get(f"level_{index}_v", math.inf) - level) > 1e-6:
            raise AttemptError(f"{source}: input level {level} V not found")
        for kind in ("n", "p"):
            keys = [f"{kind}_{index}_{key}" for key in ("vth", "vgsteff", "weff", "leff")]
            missing = [key for key in keys if key not in figures]
            if missing:
                raise AttemptError(f"{source}: no {' '.join(missing)} printed")
            threshold, overdrive, width, length = (figures[key] for key in keys)
            if abs(width * 1e6 - FINGER_WIDTH) > 0.01 * FINGER_WIDTH:
                raise AttemptError(f"{source}: the {kind} finger is {width * 1e6:g} um wide")
            per_metre = PERMITTIVITY / OXIDE[kind] * length * overdrive
            charges[(kind, level)] = (abs(threshold), per_metre * 1e9)  # fC per um
    return charges


def channel_charges(folder, corner):
    stem = f"charge_{corner[0]}"
    deck = folder / "runs" / f"{stem}.sp"
    write_charge_deck(deck, corner)
    return read_charges(read_figures(ngspice(deck, folder / "runs" / f"{stem}.log"), stem), stem)


# MAIN
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Attempts on the pedestal of the input switch, schematic netlists")
    parser.add_argument("--folder", default="/tmp/pedestal_attempts")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--only", nargs="+", metavar="VARIANT", help="run these variants alone")
    parser.add_argument("--corners", nargs="+", choices=[corner[0] for corner in CORNERS])
    parser.add_argument("--charges", action="store_true", help="channel charge of one finger instead")
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    options = parser.parse_args(arguments)

    folder = Path(options.folder).resolve()
    if folder == ROOT or ROOT in folder.parents:
        print("pedestal_attempts: the scratch folder must lie outside the repository", file=sys.stderr)
        return 2
    (folder / "runs").mkdir(parents=True, exist_ok=True)
    corners = [corner for corner in CORNERS if not options.corners or corner[0] in options.corners]
    variants = VARIANTS
    if options.only:
        unknown = set(options.only) - {variant[0] for variant in VARIANTS}
        if unknown:
            print(f"pedestal_attempts: no variant {' '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        variants = [variant for variant in VARIANTS if variant[0] in options.only]

    try:
        if options.charges:
            with ThreadPoolExecutor(options.jobs) as pool:
                results = list(pool.map(lambda corner: channel_charges(folder, corner), corners))
            for corner, charges in zip(corners, results):
                for (kind, level), (threshold, charge) in sorted(charges.items()):
                    print(f"{corner[0]}.{kind}_{level:g}.vth_v = {threshold:.3f}")
                    print(f"{corner[0]}.{kind}_{level:g}.charge_fc_per_um = {charge:.4f}")
            return 0

        bench = Path(options.bench).read_text()
        bench_parameters(bench)
        draw(folder, sorted({(variant[1], variant[2]) for variant in variants}))
        jobs = [(variant, corner) for variant in variants for corner in corners]
        with ThreadPoolExecutor(options.jobs) as pool:
            results = list(pool.map(lambda job: run_variant(folder, bench, *job), jobs))
    except (AttemptError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pedestal_attempts: {error}", file=sys.stderr)
        return 1

    figures = {(variant[0], corner[0]): result for (variant, corner), result in zip(jobs, results)}
    for variant in variants:
        for corner in corners:
            result = figures[(variant[0], corner[0])]
            for key in ("pedestal_mv", "step_p_mv", "step_n_mv", "sample_p_pf", "sample_n_pf"):
                print(f"{variant[0]}.{corner[0]}.{key} = {result[key]:.3f}")
        print(f"{variant[0]}.worst_mv = "
              f"{worst([figures[(variant[0], corner[0])]['pedestal_mv'] for corner in corners]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
