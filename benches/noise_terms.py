#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dropped_lines import run_log  # noqa: E402

GAIN = re.compile(r"^closed_loop_gain = (\S+)\s*$", re.MULTILINE)
ENTRY = re.compile(r"^(\S+) = (\S+)$")
# parts of a device's noise in ngspice: BSIM4 channel, correlated gate,
# flicker, gate current and resistances, and a resistor's thermal noise
PARTS = {"1overf", "corl", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
         "thermal"}


class NoiseError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"{where}: '{text}' is not a number") from None


def read_gain(log):
    text = log.read_text(errors="replace")
    values = GAIN.findall(text)
    if len(values) != 1:
        raise NoiseError(f"{log}: {len(values)} closed_loop_gain lines, expected one")
    gain = number(values[0], log)
    if not math.isfinite(gain) or gain <= 0:
        raise NoiseError(f"{log}: closed_loop_gain is {values[0]}")
    return gain


# Each line that is not blank, with its place for messages
def numbered_lines(path, kind):
    if not path.is_file():
        raise NoiseError(f"no {kind} file {path}")
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.strip():
            yield f"{path} line {index}", line


# ngspice's show with altshow set: "NAME:" for each device, then
# "model = ..." and one "PARAMETER VALUE" line for each parameter
def read_operating_point(path):
    devices = {}
    device = None
    for where, line in numbered_lines(path, "operating point"):
        if not line[0].isspace() and line.endswith(":"):
            device = line[:-1]
            devices[device] = {}
            continue
        words = line.split()
        if device is None:
            raise NoiseError(f"{where}: '{line.strip()}' before any device")
        if words[0] == "model":
            continue
        if len(words) != 2:
            raise NoiseError(f"{where}: cannot read '{line.strip()}'")
        devices[device][words[0]] = number(words[1], where)
    for device, values in devices.items():
        for key in ("vds", "vdsat"):
            if key not in values:
                raise NoiseError(f"{path}: no {key} for {device}")
    return devices


# ngspice's print all on the integrated noise plot. A device's total reads
# "onoise_total.DEVICE = V" and each of its parts "onoise_total.DEVICE.PART
# = V". Devices at the top level take "_" for ".".
def read_noise(path):
    values = {}
    for where, line in numbered_lines(path, "noise"):
        match = ENTRY.match(line.strip())
        if not match:
            raise NoiseError(f"{where}: cannot read '{line.strip()}'")
        name, value = match.groups()
        if name.startswith("inoise_total") or name == "onoise_total":
            continue
        if not re.match(r"onoise_total[._]", name):
            raise NoiseError(f"{where}: '{name}' is not an integrated output noise")
        values[name[len("onoise_total") + 1:]] = number(value, where)

    devices = {}
    for name, value in values.items():
        cut = max(name.rfind("."), name.rfind("_"))
        owner, part = name[:cut], name[cut + 1:]
        if cut > 0 and part in PARTS:
            if owner not in values:
                raise NoiseError(f"{path}: no total for {owner}")
            devices.setdefault(owner, {})[part] = value
        else:
            devices.setdefault(name, {})["total"] = value
    if not devices:
        raise NoiseError(f"{path}: no device noise")
    return devices


def inside(name, instance):
    fields = name.split(".")
    return len(fields) > 2 and fields[1] == instance


# Every noise source inside the instance is kept except a MOSFET that is not
# saturated, because the kit reads the thermal noise of a thick-oxide device
# that is on with near-zero drain-source voltage wrongly, even negative.
# The bench's own elements are left out too.
def sum_terms(instance, devices, operating_point):
    kept = {}
    left_out = []
    for name, parts in sorted(devices.items()):
        if not inside(name, instance):
            continue
        if name.startswith("m."):
            if name not in operating_point:
                raise NoiseError(f"no operating point for {name}")
            point = operating_point[name]
            if abs(point["vds"]) < point["vdsat"]:
                left_out.append(name)
                continue
        total = parts["total"]
        flicker = parts.get("1overf", 0.0)
        for value in (total, flicker):
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{name} is kept and reads {value}")
        kept[name] = (max(total ** 2 - flicker ** 2, 0.0), flicker ** 2)
    missing = [name for name in operating_point if inside(name, instance) and name not in devices]
    if missing:
        raise NoiseError(f"no noise for {len(missing)} devices of {instance}, the first {missing[0]}")
    if not kept:
        raise NoiseError(f"no device of {instance} is kept")
    return kept, left_out


# The block is the device's path below the instance with finger numbers
# dropped, so on the schematic every finger of a mirror output is one block.
def block(name):
    levels = name.split(".")[2:]
    if len(levels) > 1:
        levels = levels[:-1]
    levels = [re.sub(r"\d+$", "", level) for level in levels if not level.isdigit()]
    return ".".join(levels[:2])


def blocks(kept, operating_point):
    summed = {}
    for name, (thermal, flicker) in kept.items():
        entry = summed.setdefault(block(name), {"count": 0, "thermal": 0.0, "flicker": 0.0, "gm": 0.0, "id": 0.0})
        entry["count"] += 1
        entry["thermal"] += thermal
        entry["flicker"] += flicker
        point = operating_point.get(name, {})
        entry["gm"] += abs(point.get("gm", 0.0))
        entry["id"] += abs(point.get("id", 0.0))
    return summed


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        sys.exit("usage: noise_terms.py INSTANCE [LOG]")
    instance = arguments[0].lower()
    log = run_log(arguments[1:], "noise_terms")

    try:
        gain = read_gain(log)
        operating_point = read_operating_point(log.parent / "operating_point.txt")
        devices = read_noise(log.parent / "noise_totals.txt")
        kept, left_out = sum_terms(instance, devices, operating_point)
    except NoiseError as error:
        sys.exit(f"noise_terms: {error}")

    # BLOCKS
    for name, entry in sorted(blocks(kept, operating_point).items()):
        line = (f"block {name}: {entry['count']} kept, {1e6 * math.sqrt(entry['thermal']) / gain:.4g} uV thermal"
                f" and {1e6 * math.sqrt(entry['flicker']) / gain:.4g} uV flicker at the input")
        if entry["id"] > 0:
            line += f", gm {1e3 * entry['gm']:.4g} mS at {1e6 * entry['id']:.4g} uA, gm/Id {entry['gm'] / entry['id']:.4g}"
        print(line)

    # FIGURES
    thermal = sum(value[0] for value in kept.values())
    flicker = sum(value[1] for value in kept.values())
    print(f"output_uv = {1e6 * math.sqrt(thermal + flicker):.6g}")
    print(f"input_uv = {1e6 * math.sqrt(thermal + flicker) / gain:.6g}")
    print(f"input_thermal_uv = {1e6 * math.sqrt(thermal) / gain:.6g}")
    print(f"input_flicker_uv = {1e6 * math.sqrt(flicker) / gain:.6g}")
    print(f"kept_devices = {len(kept)}")
    print(f"left_out_devices = {len(left_out)}")


if __name__ == "__main__":
    main(sys.argv[1:])
