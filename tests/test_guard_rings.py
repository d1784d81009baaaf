import glob
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "guard_rings.py")
BUILT = os.path.join(ROOT, "build", "gds")

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
GRID = 5  # nm at a database unit of 1 nm


def run_check(*paths):
    result = subprocess.run([sys.executable, CHECK, *paths], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# DRAWN CASES
# coordinates in nm; a gate is poly across a diffusion rectangle
def gate(x, y):
    return [(DIFF, db.Box(x, y, x + 2000, y + 1000)), (POLY, db.Box(x + 800, y - 200, x + 1300, y + 1200))]


def ring(x1, y1, x2, y2, width=500, gap=0):
    outer = db.Region(db.Box(x1 - width, y1 - width, x2 + width, y2 + width))
    ring = outer - db.Region(db.Box(x1, y1, x2, y2))
    if gap:
        middle = (y1 + y2) // 2
        ring -= db.Region(db.Box(x2, middle, x2 + width, middle + gap))
    return [(TAP, polygon) for polygon in ring.each()]


def write_case(folder, name, shapes, cell="pair_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), shape in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(shape)
    path = str(folder / (name + ".gds"))
    layout.write(path)
    return path


def test_closed_ring_passes(tmp_path):
    path = write_case(tmp_path, "closed", gate(0, 0) + ring(-1000, -1000, 3000, 2000))
    status, output = run_check(path)
    assert status == 0, output
    assert output.startswith("PASS pair_case")


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    shapes = gate(0, 0) + ring(-1000, -1000, 3000, 2000, gap=GRID)
    path = write_case(tmp_path, "gap", shapes)
    layout = db.Layout()
    layout.read(path)
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*TAP)))
    assert tap.merged().count() == 1 and tap.holes().is_empty()

    status, output = run_check(path)
    assert status != 0
    assert "FAIL pair_case" in output and "no closed tap ring" in output


def test_device_beside_ring_fails(tmp_path):
    path = write_case(tmp_path, "beside", gate(6000, 0) + ring(-1000, -1000, 3000, 2000))
    status, output = run_check(path)
    assert status != 0
    assert "gate at (6.800, 0.000)..(7.300, 1.000) um is not inside" in output


def test_one_device_inside_one_outside_fails(tmp_path):
    shapes = gate(0, 0) + gate(6000, 0) + ring(-1000, -1000, 3000, 2000)
    status, output = run_check(write_case(tmp_path, "split", shapes))
    assert status != 0
    assert "1 of 2 gates outside" in output


def test_top_cell_of_another_name_is_checked(tmp_path):
    path = write_case(tmp_path, "other", gate(6000, 0) + ring(-1000, -1000, 3000, 2000), cell="stage_part")
    status, output = run_check(path)
    assert status != 0
    assert "FAIL stage_part" in output


def test_missing_file_fails(tmp_path):
    status, output = run_check(str(tmp_path / "absent.gds"))
    assert status != 0
    assert "no file" in output


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a stream file\n")
    status, output = run_check(str(path))
    assert status != 0
    assert "can't read" in output


def test_no_gates_fails(tmp_path):
    status, output = run_check(write_case(tmp_path, "ring_only", ring(-1000, -1000, 3000, 2000)))
    assert status != 0
    assert "no gate" in output


# BUILT PAIRS
def built_pairs():
    return sorted(glob.glob(os.path.join(BUILT, "pair_*.gds")))


def test_built_pairs_exist():
    assert built_pairs(), "no pair_*.gds in build/gds: run make layouts"


@pytest.mark.parametrize("path", built_pairs() or ["(none built)"], ids=os.path.basename)
def test_built_pair_passes(path):
    assert os.path.isfile(path), "no pair_*.gds in build/gds: run make layouts"
    status, output = run_check(path)
    assert status == 0, output
    assert output.startswith("PASS pair_"), output


# LONE RINGS
def test_lone_closed_ring_passes(tmp_path):
    path = write_case(tmp_path, "lone", ring(0, 0, 4000, 4000), cell="ring_case")
    status, output = run_check("--rings", path)
    assert status == 0, output
    assert output.startswith("PASS ring_case")


def test_lone_ring_with_one_grid_step_gap_fails(tmp_path):
    path = write_case(tmp_path, "lone_gap", ring(0, 0, 4000, 4000, gap=GRID), cell="ring_case")
    status, output = run_check("--rings", path)
    assert status != 0
    assert "tap in 1 pieces around 0 holes" in output


def test_two_lone_rings_fail(tmp_path):
    shapes = ring(0, 0, 4000, 4000) + ring(10000, 0, 14000, 4000)
    status, output = run_check("--rings", write_case(tmp_path, "two", shapes, cell="ring_case"))
    assert status != 0
    assert "tap in 2 pieces around 2 holes" in output


def test_lone_ring_without_tap_fails(tmp_path):
    status, output = run_check("--rings", write_case(tmp_path, "bare", gate(0, 0), cell="ring_case"))
    assert status != 0
    assert "no tap" in output


def built_rings():
    return sorted(glob.glob(os.path.join(BUILT, "ring_*.gds")))


@pytest.mark.parametrize("path", built_rings() or ["(none built)"], ids=os.path.basename)
def test_built_ring_is_closed(path):
    assert os.path.isfile(path), "no ring_*.gds in build/gds: run make layouts"
    status, output = run_check("--rings", path)
    assert status == 0, output
    assert output.startswith("PASS ring_"), output
