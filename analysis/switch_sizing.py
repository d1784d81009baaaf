#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name, finger width in um, NMOS fingers, PMOS fingers
CANDIDATES = [
    ("size_20_40", 10, 2, 4),
    ("size_20_60", 10, 2, 6),
    ("size_40_80", 10, 4, 8),
    ("size_40_100", 10, 4, 10),
    ("size_40_120", 10, 4, 12),
    ("size_60_120", 10, 6, 12),
    ("size_60_160", 10, 6, 16),
    ("size_80_200", 10, 8, 20),
]


# Each switch is name, finger width in um, NMOS fingers, PMOS fingers
def draw(folder, switches=CANDIDATES):
    script = folder / "draw.tcl"
    lines = [f"lappend auto_path {ROOT / 'lib'}", "package require kiesel"]
    for name, width, fingers, p_fingers in switches:
        lines.append(f"kiesel::sampling_switch {{name {name} form cmos w {width} fingers {fingers} "
                     f"p_fingers {p_fingers} folder {folder}}}")
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "draw.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    missing = [name for name, *_ in switches if not (folder / "schematic" / f"{name}.spice").is_file()]
    if missing:
        raise RuntimeError(f"Magic drew no netlist for {' '.join(missing)}, see {folder / 'draw.log'}")


def distortion(folder, name, process, temperature):
    command = [sys.executable, str(ROOT / "analysis" / "switch_distortion.py"), "run",
               "--netlist", str(folder / "schematic" / f"{name}.spice"), "--cell", name,
               "--process", process, "--temp", str(temperature), "--folder", str(folder / "runs")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or "hd3_dbc" not in figures:
        raise RuntimeError(f"{name}: {result.stderr.strip() or 'no hd3_dbc printed'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="HD3 of candidate input switches on their schematic netlists")
    parser.add_argument("--folder", default="/tmp/switch_sizing")
    parser.add_argument("--process", default="ss")
    parser.add_argument("--temp", type=float, default=-40)
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()

    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        draw(folder)
        with ThreadPoolExecutor(options.jobs) as pool:
            results = list(pool.map(lambda candidate: distortion(folder, candidate[0], options.process,
                                                                 options.temp), CANDIDATES))
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"switch_sizing: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':<14} {'w':>4} {'Wn':>4} {'Wp':>4} {'HD2':>8} {'HD3':>8} {'HD5':>8}   "
          f"({options.process}, {options.temp:g} C, dBc)")
    for (name, width, fingers, p_fingers), figures in zip(CANDIDATES, results):
        print(f"{name:<14} {width:>4} {width * fingers:>4} {width * p_fingers:>4} "
              f"{float(figures['hd2_dbc']):>8.2f} {float(figures['hd3_dbc']):>8.2f} "
              f"{float(figures['hd5_dbc']):>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
