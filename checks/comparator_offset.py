#!/usr/bin/env python3
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "mdac" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
COMPARATORS = ("high", "low")
READ = re.compile(r"^comparator_(threshold|offset)_(high|low)$")
SAMPLES = re.compile(r"^(?P<corner>[^,]+), 3sigma of (?P<count>\d+) samples$")


class OffsetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise OffsetError(f"{where}: '{text}' is not finite")
    return value


# LOCKED ROWS
# Corners, sample count and the 50 mV from the locked limits, never restated
def read_limits(path):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OffsetError(f"cannot read the limits {path}: {error}") from None
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    wanted = {}
    for side in COMPARATORS:
        offset = rows.get(f"comparator_offset_{side}")
        threshold = rows.get(f"comparator_threshold_{side}")
        if offset is None or threshold is None:
            raise OffsetError(f"{path}: no comparator_offset_{side} or comparator_threshold_{side} row")
        if offset.get("statistic") != "3sigma" or not offset.get("samples") or "max" not in offset:
            raise OffsetError(f"{path}: comparator_offset_{side} is not a 3sigma row with samples and a max")
        wanted[side] = {"limit": float(offset["max"]), "samples": int(offset["samples"])}
    if not corners or None in corners:
        raise OffsetError(f"{path}: no named corners")
    return corners, wanted


# RUN VALUES
# Every line of signoff's table, grouped by row and netlist
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"no values file {path}; run signoff run signoff/mdac.toml first")
    rows = {}
    seen = set()
    with path.open(newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise OffsetError(f"{path}: line 1 is not the header row,where,value,unit,netlist")
        for line, fields in enumerate(table, start=2):
            if len(fields) != 5:
                raise OffsetError(f"{path}: line {line} has {len(fields)} fields, not 5")
            row, where, value, unit, netlist = fields
            if not READ.match(row):
                continue
            if unit != "mV":
                raise OffsetError(f"{path}: line {line}: {row} is in '{unit}', not mV")
            # a line repeated word for word is one value
            if tuple(fields) in seen:
                continue
            seen.add(tuple(fields))
            rows.setdefault((row, netlist), []).append((where, number(value, f"{path}: line {line}")))
    return rows


def nominal_errors(values, row, corners):
    found = {}
    for where, value in values:
        if where in found:
            raise OffsetError(f"{row}: two values at {where}")
        found[where] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise OffsetError(f"{row}: no value at {', '.join(missing)}")
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise OffsetError(f"{row}: values at {', '.join(unknown)}, which is no corner")
    return found


# signoff prints the mean less and plus 3 sigma, both at one place
def spread(values, row, samples):
    if len(values) != 2:
        raise OffsetError(f"{row}: {len(values)} values, expected the mean less and plus 3 sigma")
    places = {where for where, _ in values}
    match = SAMPLES.match(next(iter(places)))
    if len(places) != 1 or not match:
        raise OffsetError(f"{row}: '{' / '.join(sorted(places))}' is not one place of 3sigma samples")
    count = int(match["count"])
    if count < samples:
        raise OffsetError(f"{row}: {count} samples, fewer than the {samples} of the row")
    low, high = sorted(value for _, value in values)
    return (low + high) / 2, (high - low) / 6


def judge(rows, corners, wanted):
    netlists = sorted({netlist for row, netlist in rows})
    if not netlists:
        raise OffsetError("no comparator row in the values")
    results = []
    for netlist in netlists:
        for side in COMPARATORS:
            threshold = f"comparator_threshold_{side}"
            offset = f"comparator_offset_{side}"
            if (threshold, netlist) not in rows or (offset, netlist) not in rows:
                raise OffsetError(f"no {threshold} or {offset} values on the {netlist} netlist")
            nominal = nominal_errors(rows[(threshold, netlist)], threshold, corners)
            mean, sigma = spread(rows[(offset, netlist)], offset, wanted[side]["samples"])
            corner = max(nominal, key=lambda name: abs(nominal[name]))
            total = abs(nominal[corner]) + 3 * sigma
            results.append({"netlist": netlist, "side": side, "corner": corner, "nominal": nominal[corner],
                            "mean": mean, "sigma": sigma, "total": total, "limit": wanted[side]["limit"]})
    return results


def main(arguments):
    if len(arguments) > 2:
        sys.exit("usage: comparator_offset.py [VALUES_CSV [LIMITS_TOML]]")
    values = Path(arguments[0]) if arguments else VALUES
    limits = Path(arguments[1]) if len(arguments) > 1 else LIMITS
    try:
        corners, wanted = read_limits(limits)
        results = judge(read_values(values), corners, wanted)
    except OffsetError as error:
        sys.exit(f"comparator_offset: {error}")

    failed = 0
    for result in results:
        verdict = "met" if result["total"] <= result["limit"] else "MISSED"
        failed += verdict == "MISSED"
        print(f"{result['side']} comparator, {result['netlist']}: worst nominal {result['nominal']:+.3f} mV "
              f"({result['corner']}) + 3 sigma {3 * result['sigma']:.3f} mV (mean {result['mean']:+.3f} mV) "
              f"gives {result['total']:.3f} mV against {result['limit']:g} mV, {verdict}")
        print(f"offset_sum_{result['side']}_mv = {result['total']:.4f}")
    if failed:
        sys.exit(f"comparator_offset: {failed} comparator(s) above the limit")


if __name__ == "__main__":
    main(sys.argv[1:])
