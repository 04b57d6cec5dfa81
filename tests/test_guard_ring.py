# ----------------------------------------------------------------------------
# test_guard_ring.py    Tests of the closed guard-ring check
# ----------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import ring_cases
from hoptrim import design
from hoptrim.layout import kit, npn_array
from hoptrim.layout.placement import common_centroid
from hoptrim.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent

VERDICT = {
    0: "PASS",
    1: "FAIL no closed tie ring",
    2: "FAIL cannot check",
}


def run(capsys, *paths):
    status = guard_ring.main([str(path) for path in paths])
    return status, capsys.readouterr().out


# ============================================================================
# Drawn cases
# ============================================================================

@pytest.mark.parametrize("name", ring_cases.EXPECTED)
def test_case(name, tmp_path, capsys):
    expected = ring_cases.EXPECTED[name]
    status, out = run(capsys, ring_cases.write(name, tmp_path))

    assert status == expected, out
    assert VERDICT[expected] in out
    if expected == 0:
        assert "FAIL" not in out


@pytest.mark.parametrize("name", ["two_arrays_ringed_first", "two_arrays_bare_first"])
def test_two_arrays_report_each(name, tmp_path, capsys):
    status, out = run(capsys, ring_cases.write(name, tmp_path))

    assert status == 1
    assert out.count(": PASS 4 rppd devices") == 1
    assert out.count(": FAIL no closed tie ring around 4 rppd devices") == 1


# ============================================================================
# Inputs that cannot be checked
# ============================================================================

def test_missing_file(tmp_path, capsys):
    status, out = run(capsys, tmp_path / "missing.gds")

    assert status == 2
    assert "file not found" in out


@pytest.mark.parametrize("garble", ["random", "truncated", "zero_bytes"])
def test_garbled_file(garble, tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    if garble == "random":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif garble == "truncated":
        whole = ring_cases.write("closed", tmp_path).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    else:
        path.write_bytes(b"")
    status, out = run(capsys, path)

    assert status == 2
    assert "not a readable layout" in out


# ============================================================================
# File lists
# ============================================================================

@pytest.mark.parametrize("order", [("closed", "gap_1um"), ("gap_1um", "closed")])
def test_good_and_bad_file(order, tmp_path, capsys):
    status, out = run(capsys, *(ring_cases.write(name, tmp_path) for name in order))

    assert status == 1
    assert out.strip().splitlines()[-1] == "guard_ring: FAIL, 1 of 2 files failed"


@pytest.mark.parametrize("missing_first", [True, False])
def test_good_and_missing_file(missing_first, tmp_path, capsys):
    paths = [ring_cases.write("closed", tmp_path), tmp_path / "missing.gds"]
    if missing_first:
        paths.reverse()
    status, out = run(capsys, *paths)

    assert status == 2
    assert "1 of 2 files could not be checked" in out


def test_command_line(tmp_path):
    good = ring_cases.write("closed", tmp_path)
    bad = ring_cases.write("gap_1um", tmp_path)
    result = subprocess.run([sys.executable, "-m", "hoptrim.rules.guard_ring", str(good), str(bad)],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1, result.stderr
    assert len(result.stdout.splitlines()) == 3


def test_command_line_without_files():
    result = subprocess.run([sys.executable, "-m", "hoptrim.rules.guard_ring"],
                            cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0


# ============================================================================
# The real npn_array cell
# ============================================================================

RING_LAYERS = ("Activ", "Metal1", "pSD", "Cont")


def remove(layout, cell, names, area):
    for name in names:
        shapes = cell.shapes(layout.layer(*kit.LAYERS[name]))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def open_side(layout, cell):
    """Ring layers cut over 1 um of the right side, the devices' own cells untouched."""
    activ = db.Region(cell.shapes(layout.layer(*kit.LAYERS["Activ"])))
    ring = activ.bbox().to_dtype(layout.dbu)
    middle = ring.center().y
    stretch = db.DBox(ring.right - 0.8, middle - 0.5, ring.right + 0.1, middle + 0.5)
    remove(layout, cell, RING_LAYERS, db.Region(stretch.to_itype(layout.dbu)))


def drop_contacts(layout, cell):
    remove(layout, cell, ["Cont"], db.Region(cell.bbox()))


@pytest.mark.parametrize("damage, expected", [
    (None,           0),
    (open_side,      1),
    (drop_contacts,  1),
])
def test_npn_array(damage, expected, tmp_path, capsys):
    plan = design.load()
    layout, cell = npn_array.build(plan)
    if damage:
        damage(layout, cell)
    path = kit.write(layout, cell, tmp_path / "npn_array.gds")
    status, out = run(capsys, path)

    units = len(common_centroid(plan.npn_array.q2_units, plan.npn_array.ratio))
    assert status == expected, out
    assert VERDICT[expected] in out
    assert f" {units} npn13G2 devices" in out
