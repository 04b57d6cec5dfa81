# ----------------------------------------------------------------------------
# test_design.py    Reader of the design files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hoptrim import design as design_file
from hoptrim.design import DesignError

CASE = Path(__file__).resolve().parent / "cases" / "cell_design.toml"

TABLES = ("amplifier", "follower", "mirror", "compensation", "startup", "logic", "capacitor")


def _copy(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "bandgap.toml"
    path.write_text(text)
    return path


# ============================================================================
# Files that read
# ============================================================================

def test_committed_design_reads():
    design = design_file.load("bandgap")
    rs = design.rstring

    assert design.npn_array.q1_units == design.npn_array.ratio * design.npn_array.q2_units
    assert set(rs.units) == set(design_file.RESISTORS)
    assert len(rs.trim_step_units) == rs.trim_taps - 1
    assert rs.trim_segment_units >= 1
    assert set(TABLES) <= set(design.tables)


def test_case_design_reads():
    design = design_file.load(CASE)
    rs = design.rstring

    assert design.npn_array.q2_units == 4
    assert design.npn_array.q1_units == 32
    assert rs.units == {"r5": 30, "r6": 8, "r7": 10, "r8": 20, "r9": 12}
    assert rs.trim_taps == 16
    assert rs.trim_segment_units == 2
    assert rs.trim_units == 15
    assert design.tables["mirror"]["curv_units"] == [1, 2, 4]


# ============================================================================
# Files that are refused
# ============================================================================

def test_missing_file_fails_with_its_path(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        design_file.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"[npn_array\nq2_units = = 4\n\xff\xfe")
    with pytest.raises(DesignError, match="not a readable TOML"):
        design_file.load(path)


def test_missing_table_fails(tmp_path):
    path = _copy(tmp_path, "[npn_array]", "[npn_arrays]")
    with pytest.raises(DesignError, match=r"\[npn_array\] is missing"):
        design_file.load(path)


def test_missing_key_fails(tmp_path):
    path = _copy(tmp_path, "q2_units = 4\n", "")
    with pytest.raises(DesignError, match="'q2_units' is missing"):
        design_file.load(path)


def test_text_in_place_of_a_number_fails(tmp_path):
    path = _copy(tmp_path, "q2_units = 4", 'q2_units = "four"')
    with pytest.raises(DesignError, match="not a number"):
        design_file.load(path)


def test_fractional_unit_count_fails(tmp_path):
    path = _copy(tmp_path, "r8 = 20", "r8 = 20.5")
    with pytest.raises(DesignError, match="whole number"):
        design_file.load(path)


def test_zero_units_fail(tmp_path):
    path = _copy(tmp_path, "r8 = 20", "r8 = 0")
    with pytest.raises(DesignError, match="below 1"):
        design_file.load(path)


def test_several_emitters_per_instance_fail(tmp_path):
    path = _copy(tmp_path, "nx       = 1", "nx       = 2")
    with pytest.raises(DesignError, match="nx must be 1"):
        design_file.load(path)


def test_trim_step_list_of_wrong_length_fails(tmp_path):
    path = _copy(tmp_path, "step_units    = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]",
                 "step_units    = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]")
    with pytest.raises(DesignError, match="must list 15"):
        design_file.load(path)


def test_unknown_resistor_fails(tmp_path):
    path = _copy(tmp_path, "r9 = 12", "r9 = 12\nr11 = 3")
    with pytest.raises(DesignError, match="unknown resistor r11"):
        design_file.load(path)


# ============================================================================
# Trim segment of R6
# ============================================================================

def test_missing_segment_units_fails(tmp_path):
    path = _copy(tmp_path, "segment_units = 2\n", "")
    with pytest.raises(DesignError, match=r"\[rstring\]\.trim: key 'segment_units' is missing"):
        design_file.load(path)


@pytest.mark.parametrize("value, words", [
    ("0",     "below 1"),
    ("1.5",   "whole number"),
    ('"two"', "not a number"),
    ("true",  "not a number"),
])
def test_bad_segment_units_fail(value, words, tmp_path):
    path = _copy(tmp_path, "segment_units = 2", f"segment_units = {value}")
    with pytest.raises(DesignError, match=f"'segment_units' .*{words}"):
        design_file.load(path)


def test_one_segment_unit_reads(tmp_path):
    path = _copy(tmp_path, "segment_units = 2", "segment_units = 1")
    assert design_file.load(path).rstring.trim_segment_units == 1


def test_tables_kept_as_read():
    design = design_file.load(CASE)
    assert design.tables["amplifier"]["tail_units"] == 7
    assert design.tables["rstring"]["trim"]["segment_units"] == 2
