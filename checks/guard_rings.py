import argparse
import fnmatch
import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
DEVICE_CELLS = ["pair_*", "mirror_*"]


class CheckError(Exception):
    pass


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def place(box, dbu):
    return "({:.3f}, {:.3f})..({:.3f}, {:.3f}) um".format(
        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError("no file " + path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("can't read {} as GDS ({})".format(path, str(error).splitlines()[0]))
    if layout.cells() == 0:
        raise CheckError("no cell in " + path)
    return layout


# CELL SELECTION
# a file holding a single cell of another name is taken as one device cell
def device_cells(layout, patterns):
    chosen = [cell for cell in layout.each_cell()
              if any(fnmatch.fnmatchcase(cell.name, pattern) for pattern in patterns)]
    if not chosen and layout.cells() == 1:
        chosen = [layout.top_cell()]
    return sorted(chosen, key=lambda cell: cell.name)


# RING CHECK
def check_cell(layout, cell):
    dbu = layout.dbu
    gates = layer_region(layout, cell, POLY) & layer_region(layout, cell, DIFF)
    gates.merge()
    if gates.is_empty():
        return False, "no gate (poly over diff) in the cell"

    # Corner-touching tap counts as two pieces, so a ring joined only at a
    # corner point has no hole and is not taken as closed.
    tap = layer_region(layout, cell, TAP)
    tap.min_coherence = True
    tap.merge()
    holes = tap.holes()
    if holes.is_empty():
        if tap.is_empty():
            return False, "no tap, {} gates unguarded".format(gates.count())
        return False, "no closed tap ring, tap in {} pieces within {}, {} gates unguarded".format(
            tap.count(), place(tap.bbox(), dbu), gates.count())

    outside = gates.not_inside(holes)
    if not outside.is_empty():
        first = min((polygon.bbox() for polygon in outside.each()), key=lambda box: (box.left, box.bottom))
        return False, "gate at {} is not inside a closed tap ring, {} of {} gates outside".format(
            place(first, dbu), outside.count(), gates.count())

    guarding = holes.interacting(gates)
    return True, "{} gates inside {} closed tap ring(s), hole {}".format(
        gates.count(), guarding.count(), place(guarding.bbox(), dbu))


# LONE RING
# a ring cell holds no gate, so its tap must be one piece around one hole
def check_ring(layout, cell):
    tap = layer_region(layout, cell, TAP)
    tap.min_coherence = True
    tap.merge()
    if tap.is_empty():
        return False, "no tap"
    holes = tap.holes()
    if tap.count() != 1 or holes.count() != 1:
        return False, "tap in {} pieces around {} holes within {}, expected one closed ring".format(
            tap.count(), holes.count(), place(tap.bbox(), layout.dbu))
    return True, "one closed tap ring, hole {}".format(place(holes.bbox(), layout.dbu))


def check_file(path, patterns, rings=False):
    layout = read_layout(path)
    cells = device_cells(layout, patterns)
    if not cells:
        raise CheckError("no cell named {} in {}".format(" or ".join(patterns), path))
    check = check_ring if rings else check_cell
    return [(cell.name,) + check(layout, cell) for cell in cells]


def main(arguments):
    parser = argparse.ArgumentParser(description="Closed tap rings around every gate of the pairs and mirrors.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", action="append", metavar="PATTERN",
                        help="glob for device cells, repeatable (default: pair_* and mirror_*)")
    parser.add_argument("--rings", action="store_true",
                        help="the cells are lone guard rings (default pattern ring_*)")
    options = parser.parse_args(arguments)
    patterns = options.cell or (["ring_*"] if options.rings else DEVICE_CELLS)

    checked = 0
    failed = 0
    for path in options.files:
        try:
            results = check_file(path, patterns, options.rings)
        except Exception as error:
            print("FAIL {}: {}".format(path, error))
            failed += 1
            continue
        for name, passed, message in results:
            print("{} {} ({}): {}".format("PASS" if passed else "FAIL", name, path, message))
            checked += 1
            failed += 0 if passed else 1

    if checked == 0:
        print("FAIL: no cell checked")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print("FAIL: guard ring check stopped: {!r}".format(error))
        status = 2
    sys.exit(status)
