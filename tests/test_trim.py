# ----------------------------------------------------------------------------
# test_trim.py    Trim codes from two readings
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import numpy
import pytest

from hoptrim import predict, trim
from hoptrim.design import ROOT

# The sizer rewrites designs/bandgap.toml, so the picker runs on the case file
DESIGN = ROOT / "tests" / "cases" / "trial_p10_design.toml"


@pytest.fixture(scope="module")
def typical():
    return trim.setting(DESIGN)


def _design_with_alpha(folder, alpha):
    text = DESIGN.read_text()
    path = folder / "bandgap.toml"
    path.write_text(re.sub(r"^alpha_zero(\s*)= .*$", rf"alpha_zero\g<1>= {alpha}", text, flags=re.M))
    return path


# ============================================================================
# Window and target
# ============================================================================

def test_the_window_is_the_specification_less_the_model_error():
    assert trim.window_pct() == pytest.approx(0.5 - trim.MODEL_ERROR_PCT)


def _limits(folder, row):
    path = folder / "limits.toml"
    path.write_text(row)
    return path


@pytest.mark.parametrize("row, words", [
    ("", "0 rows named vref_trimmed_mc"),
    ('[[spec]]\nname = "vref_trimmed_mc"\nmin = -0.5\nmax = 0.6\n', "not symmetric"),
    ('[[spec]]\nname = "vref_trimmed_mc"\nmin = -0.5\nmax = "0.5"\n', "numeric min and max"),
    ('[[spec]\nname = "vref_trimmed_mc"\n', "not a readable TOML"),
])
def test_a_damaged_limits_file_gives_no_window(tmp_path, row, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.window_pct(_limits(tmp_path, row))


def test_a_model_error_as_wide_as_the_window_leaves_none(tmp_path):
    path = _limits(tmp_path, '[[spec]]\nname = "vref_trimmed_mc"\nmin = -0.5\nmax = 0.5\n')
    assert trim.window_pct(path, 0.49) == pytest.approx(0.01)
    with pytest.raises(trim.TrimError, match="leaves no window"):
        trim.window_pct(path, 0.5)


def test_a_missing_limits_file_gives_no_window(tmp_path):
    with pytest.raises(trim.TrimError, match="not found"):
        trim.window_pct(tmp_path / "none.toml")


@pytest.mark.parametrize("text", ["[target]\nvref_v = -1.17\n", "[target]\n", "[other]\nvref_v = 1.17\n"])
def test_a_design_without_a_positive_target_fails(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match="vref_v"):
        trim.target_v(path)


def test_the_window_edge_is_inside_and_a_step_past_it_outside():
    assert trim.in_window(1.17 * 1.004, 1.17, 0.4 + 1e-9)
    assert not trim.in_window(1.17 * 1.004, 1.17, 0.4 - 1e-6)
    assert trim.in_window(1.17 * 0.996, 1.17, 0.4 + 1e-9)
    assert not trim.in_window(1.17 * 0.996, 1.17, 0.4 - 1e-6)


# ============================================================================
# Choice among codes
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_the_least_tc_is_chosen_in_either_order(order):
    candidates = [(12.0, 3, 1), (9.5, 14, 6), (10.0, 8, 4)][::order]
    assert trim.choose(candidates)[1:3] == (14, 6)


def test_codes_within_the_tie_go_to_the_one_nearest_the_reset_code():
    candidates = [(9.500, 14, 6), (9.505, 9, 4), (9.509, 8, 2)]
    assert trim.choose(candidates)[1:3] == (9, 4)


def test_a_code_just_past_the_tie_loses_to_the_least():
    candidates = [(9.500, 14, 6), (9.500 + trim.TIE_PPM + 1e-6, 8, 4)]
    assert trim.choose(candidates)[1:3] == (14, 6)


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_at_equal_distance_goes_to_the_lower_codes(order):
    candidates = [(9.5, 9, 4), (9.5, 7, 4), (9.5, 8, 3)][::order]
    assert trim.choose(candidates)[1:3] == (7, 4)


# ============================================================================
# Fit of the part's errors
# ============================================================================

def _linear_part(monkeypatch, jacobian, base=(1.17, 1.172)):
    """Readings that move linearly with the errors, in volts per reference step."""
    matrix = numpy.array(jacobian)
    steps = numpy.array([trim.GAIN_STEP, trim.CURVATURE_STEP])

    def readings(setting, errors, codes=trim.RESET_CODES):
        return numpy.array(base) + matrix @ (numpy.array(errors) / steps)

    monkeypatch.setattr(trim, "readings_of", readings)
    return matrix, steps


def test_the_fit_returns_the_errors_that_made_the_readings(monkeypatch):
    matrix, steps = _linear_part(monkeypatch, [[6e-3, 5.8e-3], [6.9e-3, 4.7e-3]])
    made = numpy.array([0.004, -0.07])
    readings = numpy.array([1.17, 1.172]) + matrix @ (made / steps)
    assert trim.fit_errors(None, readings) == pytest.approx(tuple(made), abs=1e-6)


def test_readings_that_move_alike_cannot_separate_the_errors(monkeypatch):
    _linear_part(monkeypatch, [[6e-3, 3e-3], [6e-3, 3e-3 + 1e-6]])
    with pytest.raises(trim.TrimError, match="cannot separate"):
        trim.fit_errors(None, (1.175, 1.176))


def test_readings_beyond_the_reach_of_the_model_fail(monkeypatch):
    _linear_part(monkeypatch, [[6e-3, 0.0], [0.0, 2e-3]])
    with pytest.raises(trim.TrimError, match="beyond the model's reach"):
        trim.fit_errors(None, (1.17 + 6e-3 * 25, 1.172))


# ============================================================================
# Parts on the committed design
# ============================================================================

def test_a_typical_part_gets_no_errors_and_the_least_tc_in_the_window(typical):
    readings = trim.readings_of(typical, (0.0, 0.0))
    pick = trim.trim_part("typical", *readings, chosen=typical)
    assert (pick.gain_error, pick.curvature_error) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert pick.predicted_27c_v == pytest.approx(readings[0], abs=1e-7)

    # The test design's Vref rises with ICQ5 above T1, so the lowest curvature code is flattest
    assert (pick.mag, pick.curv) == (8, 0)


def test_a_part_with_known_errors_gets_them_back(typical):
    readings = trim.readings_of(typical, (0.005, -0.05))
    pick = trim.trim_part("shifted", *readings, chosen=typical)
    assert (pick.gain_error, pick.curvature_error) == pytest.approx((0.005, -0.05), abs=1e-5)
    assert trim.in_window(pick.predicted_27c_v, typical.target_v, typical.window_pct)


def test_a_part_whose_q5_conducts_at_85_c_only_is_trimmed(typical):
    # T1 of the test design lies between the readings, so the curvature code moves the hot one
    model, inputs = typical.model, typical.inputs
    points = [predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                                  predict.ratio_of_code(model, 8), predict.alpha_of_code(model, 4),
                                  temp) for temp in trim.READING_TEMPS_C]
    assert points[0].icq5_a == 0.0 and points[1].icq5_a > 1e-8
    low = trim.readings_of(typical, (0.0, 0.0), (8, 0))
    high = trim.readings_of(typical, (0.0, 0.0), (8, 7))
    assert high[0] == low[0]
    assert high[1] - low[1] > trim.RESOLUTION_V
    pick = trim.trim_part("warm", *trim.readings_of(typical, (0.0, 0.02)), chosen=typical)
    assert pick.curvature_error == pytest.approx(0.02, abs=1e-5)
    assert 0 <= pick.curv < model.curv_codes


def test_a_part_whose_q5_is_off_at_both_readings_fails(tmp_path):
    # Alpha of 0.05 to 0.225 stays under INM18 over ICTAT at 85 C at every curvature code
    design = _design_with_alpha(tmp_path, 0.05)
    chosen = trim.setting(design)
    readings = trim.readings_of(chosen, (0.0, 0.0))
    with pytest.raises(trim.TrimError, match="moves neither reading"):
        trim.trim_part("hot", *readings, chosen=chosen)


def test_readings_that_no_code_brings_into_the_window_fail(typical):
    # A PTAT gain 15 % high puts Vref about 6.5 % high at 27 C, past the magnitude trim's reach
    readings = trim.readings_of(typical, (0.15, 0.0))
    with pytest.raises(trim.TrimError, match="no code brings"):
        trim.trim_part("high", *readings, chosen=typical)


def test_readings_far_from_any_part_fail(typical):
    with pytest.raises(trim.TrimError, match="part far: the readings"):
        trim.trim_part("far", 1.5, 1.5, chosen=typical)


def test_equal_readings_give_equal_codes_under_two_corner_names(typical, monkeypatch):
    readings = trim.readings_of(typical, (-0.004, 0.03))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    first = trim.trim_part("a", *readings, design=DESIGN)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    second = trim.trim_part("a", *readings, design=DESIGN)
    assert first == second


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.17, 0.0, "1.17", True])
def test_a_reading_that_is_not_a_positive_number_fails(typical, value):
    with pytest.raises(trim.TrimError, match="not a positive number"):
        trim.trim_part("bad", value, 1.17, chosen=typical)


# ============================================================================
# Files and command
# ============================================================================

def _readings(folder, text):
    path = folder / "readings.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, words", [
    ("part,vref_27c_v\nA,1.17\n", "first line must be"),
    ("part,vref_27c_v,vref_85c_v\n", "no parts"),
    ("part,vref_27c_v,vref_85c_v\nA,1.17\n", "2 fields, expected 3"),
    ("part,vref_27c_v,vref_85c_v\nA,1.17,one\n", "'one' is not a number"),
    ("part,vref_27c_v,vref_85c_v\nA,1.17,nan\n", "not a positive number"),
    ("part,vref_27c_v,vref_85c_v\nA,inf,1.17\n", "not a positive number"),
    ("part,vref_27c_v,vref_85c_v\nA,-1.17,1.17\n", "not a positive number"),
    ("part,vref_27c_v,vref_85c_v\nA,1.17,1.17\nA,1.18,1.18\n", "empty or repeated"),
    ("part,vref_27c_v,vref_85c_v\n,1.17,1.17\n", "empty or repeated"),
])
def test_a_damaged_readings_file_fails(tmp_path, text, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.read_readings(_readings(tmp_path, text))


def test_a_missing_readings_file_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not found"):
        trim.read_readings(tmp_path / "none.csv")


def test_the_command_writes_the_trimmed_parts_and_names_the_others(tmp_path, typical):
    good = trim.readings_of(typical, (0.002, 0.01))
    path = _readings(tmp_path, "part,vref_27c_v,vref_85c_v\n"
                               f"P1,{good[0]:.7f},{good[1]:.7f}\nP2,1.5,1.5\n")
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, "-m", "hoptrim", "trim", str(path), "--out", str(out),
                           "--design", str(DESIGN)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "part P2" in done.stderr
    rows = out.read_text().splitlines()
    assert rows[0] == ",".join(trim.TABLE_HEADER)
    assert len(rows) == 2 and rows[1].startswith("P1,")
