# ----------------------------------------------------------------------------
# test_design.py    Reader of the design files
# ----------------------------------------------------------------------------

import pytest

from hoptrim import design as design_file
from hoptrim.design import DesignError


def _copy(tmp_path, old=None, new=None):
    text = (design_file.ROOT / "designs" / "bandgap.toml").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "bandgap.toml"
    path.write_text(text)
    return path


def test_committed_design_reads():
    design = design_file.load("bandgap")
    assert design.npn_array.q2_units == 4
    assert design.npn_array.q1_units == 32
    assert design.rstring.trim_taps == 16
    assert len(design.rstring.trim_step_units) == 15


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
    path = _copy(tmp_path, "step_units = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]",
                 "step_units = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]")
    with pytest.raises(DesignError, match="must list 15"):
        design_file.load(path)


def test_unknown_resistor_fails(tmp_path):
    path = _copy(tmp_path, "r9 = 12", "r9 = 12\nr11 = 3")
    with pytest.raises(DesignError, match="unknown resistor r11"):
        design_file.load(path)
