# ----------------------------------------------------------------------------
# test_guard_ring.py    Tests of the closed guard-ring check
# ----------------------------------------------------------------------------

import random
import subprocess
import sys
from pathlib import Path

import pytest

from cases import cell_cases, ring_cases
from hoptrim import design
from hoptrim.layout import kit, npn_array, rstring
from hoptrim.layout.placement import common_centroid
from hoptrim.rules import guard_ring

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cell_design.toml"


def run(capsys, *paths):
    status = guard_ring.main([str(path) for path in paths])
    return status, capsys.readouterr().out


# ============================================================================
# Drawn cases
# ============================================================================

@pytest.mark.parametrize("name", ring_cases.EXPECTED)
def test_case(name, tmp_path, capsys):
    expected, words = ring_cases.EXPECTED[name]
    status, out = run(capsys, ring_cases.write(name, tmp_path))

    assert status == expected, out
    assert words in out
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
# The real cells, damaged
# ============================================================================

BUILDERS = {
    "npn_array": npn_array.build,
    "rstring":   rstring.build,
}

COUNTS = {
    "npn_array": "64 npn13G2 devices",
    "rstring":   "101 rppd devices",
}

NO_RING    = ring_cases.NO_RING
NO_CONTACT = ring_cases.NO_CONTACT
OPEN_METAL = ring_cases.OPEN_METAL
NO_PORT    = ring_cases.NO_PORT


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    plan = design.load(CASE)
    folder = tmp_path_factory.mktemp("cells")
    return {name: kit.write(*build(plan), folder / f"{name}.gds") for name, build in BUILDERS.items()}


def test_cell_counts_follow_the_design():
    plan = design.load(CASE)
    units = len(common_centroid(plan.npn_array.q2_units, plan.npn_array.ratio))
    strips = len(rstring.row(plan.rstring))

    assert COUNTS["npn_array"] == f"{units} npn13G2 devices"
    assert COUNTS["rstring"] == f"{strips} rppd devices"


@pytest.mark.parametrize("cell", BUILDERS)
def test_cell_as_drawn(cell, cells, capsys):
    status, out = run(capsys, cells[cell])

    assert status == 0, out
    assert f"PASS {COUNTS[cell]} inside one closed tie ring" in out


@pytest.mark.parametrize("cell, case, words", [
    ("npn_array", "open_side",      [NO_RING]),
    ("npn_array", "drop_contacts",  [NO_CONTACT]),
    ("npn_array", "corner_removed", [NO_RING]),
    ("npn_array", "metal1_island",  [OPEN_METAL, NO_PORT]),
    ("rstring",   "open_side",      [NO_RING]),
    ("rstring",   "drop_contacts",  [NO_CONTACT]),
    ("rstring",   "corner_removed", [NO_RING]),
    ("rstring",   "metal1_island",  [OPEN_METAL, NO_PORT]),
])
def test_cell_damaged(cell, case, words, cells, tmp_path, capsys):
    status, out = run(capsys, cell_cases.damaged(cells[cell], case, tmp_path))

    lines = out.splitlines()
    assert status == 1, out
    for word in words:
        assert any(word in line and COUNTS[cell] in line for line in lines), out
    assert not any(": PASS " in line for line in lines)


def test_npn_moved_into_ring_is_named(cells, tmp_path, capsys):
    path = cell_cases.damaged(cells["npn_array"], "device_moved_1.500um", tmp_path)
    status, out = run(capsys, path)

    assert status == 1, out
    assert "FAIL npn13G2 at (48.400, 21.555) um has its own diffusion 0.000 um from the ring" in out
    assert f"tie ring around {COUNTS['npn_array']}" in out
    assert out.count(": FAIL ") == 1


@pytest.mark.parametrize("case, expected, words", [
    ("device_moved_0.990um", 0, "PASS 64 npn13G2 devices inside one closed tie ring"),
    ("device_moved_0.991um", 1, "FAIL npn13G2 at (47.891, 21.555) um has its own diffusion"
                                " 0.209 um from the ring"),
])
def test_npn_clearance_edge(case, expected, words, cells, tmp_path, capsys):
    status, out = run(capsys, cell_cases.damaged(cells["npn_array"], case, tmp_path))

    assert status == expected, out
    assert words in out


def test_rppd_moved_into_ring(cells, tmp_path, capsys):
    path = cell_cases.damaged(cells["rstring"], "device_moved_1.500um", tmp_path)
    status, out = run(capsys, path)

    assert status == 1, out
    assert "PASS 100 rppd devices inside one closed tie ring" in out
    assert "FAIL no closed tie ring around 1 rppd device, (201.500, 0.000)" in out
