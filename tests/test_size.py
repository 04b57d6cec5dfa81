# ----------------------------------------------------------------------------
# test_size.py    Parts of the equation solve of the bandgap
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from types import SimpleNamespace

import pytest

from cases import fit_perturb
from hoptrim import cli, design, kitcard, predict, size
from hoptrim.design import ROOT
from hoptrim.fit import store
from hoptrim.size import SizeError

LIMITS      = ROOT / "signoff" / "bandgap.limits.toml"
TWO_UA      = ROOT / "tests" / "cases" / "size_two_microamp.limits.toml"
BOLTZMANN   = 1.380649e-23
CHARGE      = 1.602176634e-19
ROOM_K      = 300.15

# An unclosed string in the first row
GARBLE = ('name    = "vref_untrimmed"', 'name    = "vref_untrimmed')

# Rc of 0 leaves Q2's junction open, so the core current is (1 + r) I1 alone
CANDIDATE = size.Candidate(
    q2_units  = 8,
    r5        = 15,
    r6        = 18,
    r7        = 19,
    r8        = 11,
    r9        = 31,
    rc        = 0,
    segment   = 3,
    tail      = 105,
    pm15      = 12,
    pm16      = 32,
    m_ratio   = 8,
    nm17_w_um = 1.0,
    nm18_w_um = 1.0,
)


@pytest.fixture(scope="module")
def evaluator():
    return size.Evaluator(size.read_spec())


def _variant(tmp_path, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "bandgap.limits.toml"
    path.write_text(text.replace(old, new))
    return path


def _fit_nf():
    """NF of the 0.1 to 0.8 uA pair at 27 C, read from the fit file.

    The step of Q1 against Q2 has its geometric mean between 44 nA and 0.18 uA
    for every q2 choice, nearest this pair of the three.
    """
    data = tomllib.loads((store.FIT_DIR / "hbt_typ.toml").read_text())["nf"]
    pair = data["p0u1_0u8"]
    return pair["nf"] * (1 + pair["tnf_per_k"] * (27.0 - data["tnom_c"]))


# ============================================================================
# Resistors and the core current
# ============================================================================

def test_unit_strip_against_the_sheet_and_its_heads():
    sheet = kitcard.rppd("res_typ").rsh
    assert sheet == 260.0
    hand = sheet * 20e-6 / (1e-6 + 6e-9) + 2 * 35.0
    assert size.unit_ohm() == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("q2_units", size.Q2_CHOICES)
def test_r8_sets_one_microamp_per_branch(evaluator, q2_units):
    unit = 260.0 * 20e-6 / 1.006e-6 + 70.0
    thermal = BOLTZMANN * ROOM_K / CHARGE
    hand = round(_fit_nf() * thermal * math.log(8) / 1e-6 / unit)
    assert size.core_units(evaluator.typical, q2_units)[0] == hand


def test_core_current_at_27c_against_hand_calculation(evaluator):
    point = evaluator.point(size.model_of(CANDIDATE), "tt", 27.0)

    # R6eff/R7 at the reset code, the segment in parallel with its 15 strips
    segment = 3 * 15 / (3 + 15)
    r = (18 + 8 / 15 * segment) / 19
    r8 = 11 * (260.0 * 20e-6 / 1.006e-6 + 70.0)
    thermal = BOLTZMANN * ROOM_K / CHARGE
    hand = (1 + r) * _fit_nf() * thermal * math.log(8 * r) / r8
    assert size.core_current(CANDIDATE, point) == pytest.approx(hand, rel=0.005)


# ============================================================================
# Choice among near-equal scores
# ============================================================================

LOW  = dataclasses.replace(CANDIDATE, pm15=11)
HIGH = dataclasses.replace(CANDIDATE, pm15=13)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_least_picks_the_lower_score_in_either_order(reverse):
    scored = [(2.0, LOW), (1.0, HIGH)]
    if reverse:
        scored.reverse()
    assert size.least(scored) == (1.0, HIGH)


# 20.0 and 20.004 round to one step of 0.01 ppm/C, 20.006 to the next
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_least_gives_a_tie_to_the_least_whole_unit_tuple(reverse):
    scored = [(20.0, HIGH), (20.004, LOW)]
    if reverse:
        scored.reverse()
    assert size.least(scored) == (20.004, LOW)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_least_keeps_scores_one_step_apart_in_score_order(reverse):
    scored = [(20.006, LOW), (20.0, HIGH)]
    if reverse:
        scored.reverse()
    assert size.least(scored) == (20.0, HIGH)


def test_least_never_picks_a_score_that_is_not_finite():
    last = dataclasses.replace(CANDIDATE, pm15=40)
    scored = [(math.inf, LOW), (-math.inf, HIGH), (math.nan, CANDIDATE), (5.0, last)]
    assert size.least(scored) == (5.0, last)


def test_least_of_scores_that_are_not_finite_is_none():
    assert size.least([(math.inf, LOW), (math.nan, HIGH)]) is None


def test_units_count_widths_in_grid_steps():
    found = size.units(dataclasses.replace(CANDIDATE, nm17_w_um=1.85, nm18_w_um=2.0))
    assert found[-2:] == (37, 40)
    assert all(isinstance(value, int) for value in found)


# ============================================================================
# Whole-unit descent
# ============================================================================

# A bowl around CANDIDATE with pm15 at 20. Along pm16 the floor from 14 to 16
# falls by 2e-3 ppm/C a unit, less than the resolution, so 14 to 16 tie.
def _bowl(spec, evaluator, candidate):
    pm16 = candidate.pm16
    wall = max(0, 14 - pm16, pm16 - 16)
    return (10.0 + 0.5 * (candidate.pm15 - 20) ** 2 + 0.5 * wall ** 2 - 2e-3 * (min(max(pm16, 14), 16) - 14)
            + (candidate.r5 - 15) ** 2 + (candidate.r9 - 31) ** 2 + (candidate.r8 - 11) ** 2
            + (candidate.m_ratio - 8) ** 2 + (candidate.nm17_w_um - 1.0) ** 2 + (candidate.nm18_w_um - 1.0) ** 2)


@pytest.mark.parametrize("pm15, pm16", [(17, 10), (23, 19), (20, 15), (19, 16)])
def test_descent_ends_at_one_candidate_from_nearby_starts(monkeypatch, evaluator, pm15, pm16):
    monkeypatch.setattr(size, "score", _bowl)
    start = dataclasses.replace(CANDIDATE, pm15=pm15, pm16=pm16)
    value, found = size.descend(None, evaluator, start)
    assert (found.pm15, found.pm16) == (20, 14)
    assert found == dataclasses.replace(CANDIDATE, pm15=20, pm16=14)
    assert value == pytest.approx(10.0)


def test_descent_that_does_not_settle_fails(monkeypatch, evaluator):
    monkeypatch.setattr(size, "score", _bowl)
    monkeypatch.setattr(size, "DESCENT_MOVES", 2)
    with pytest.raises(SizeError, match="did not settle within 2 moves"):
        size.descend(None, evaluator, dataclasses.replace(CANDIDATE, pm15=10))


# ============================================================================
# Constraint rows
# ============================================================================

def _check(value, sense):
    return size.Check("hand", value, 1.0, sense, "V", "a row made by hand")


@pytest.mark.parametrize("value, sense, passed", [
    (1.0 - 1e-9, "max", True),
    (1.0 + 1e-9, "max", False),
    (1.0 + 1e-9, "min", True),
    (1.0 - 1e-9, "min", False),
])
def test_check_passes_just_inside_its_limit(value, sense, passed):
    assert _check(value, sense).passed is passed


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("sense", ["max", "min"])
def test_check_fails_on_a_value_that_is_not_finite(value, sense):
    assert not _check(value, sense).passed


# ============================================================================
# Condition numbers
# ============================================================================

def test_condition_of_the_identity_is_one():
    assert size.condition([[1.0, 0.0], [0.0, 1.0]]) == pytest.approx(1.0, abs=1e-12)


def test_condition_of_a_shear_is_the_golden_ratio_squared():
    assert size.condition([[1.0, 1.0], [0.0, 1.0]]) == pytest.approx((3 + math.sqrt(5)) / 2, rel=1e-12)


@pytest.mark.parametrize("matrix", [[[1.0, 2.0], [2.0, 4.0]], [[0.0, 0.0], [0.0, 0.0]]])
def test_condition_of_a_singular_matrix_is_infinite(matrix):
    assert size.condition(matrix) == math.inf
    assert size.normalised_condition(matrix) == math.inf


# The identity misses nothing; singular and nearly singular matrices miss by the cap
@pytest.mark.parametrize("matrix, miss", [
    ([[1.0, 0.0], [0.0, 1.0]], 0.0),
    ([[1.0, 1.0], [0.0, 1e-9]], 10.0),
    ([[1.0, 1.0], [0.0, 0.0]], 10.0),
    ([[1.0, 1.0], [1.0, 1.0]], 10.0),
])
def test_condition_miss_is_capped_for_singular_and_nearly_singular_matrices(matrix, miss):
    assert size.condition_miss(matrix) == pytest.approx(miss)


# Condition numbers just below and just above 30
@pytest.mark.parametrize("scale, passed", [(1 - 1e-6, True), (1 + 1e-6, False)], ids=["inside", "past"])
def test_condition_miss_starts_at_the_limit(scale, passed):
    target = size.CONDITION_MAX * scale
    # For unit columns at angle theta the condition number is cot(theta / 2)
    theta = 2 * math.atan(1 / target)
    matrix = [[1.0, math.cos(theta)], [0.0, math.sin(theta)]]
    assert size.normalised_condition(matrix) == pytest.approx(target, rel=1e-9)
    assert (size.condition_miss(matrix) == 0.0) is passed


def test_normalised_condition_ignores_the_size_of_each_column():
    scaled = [[2.0, 5.0], [1.0, -4.0]]
    uneven = [[2e-3, 5e-5], [1e-3, -4e-5]]
    assert size.condition(uneven) > 10 * size.condition(scaled)
    expected = size.normalised_condition(scaled)
    assert size.normalised_condition(uneven) == pytest.approx(expected, rel=1e-12)


# ============================================================================
# Specification
# ============================================================================

def test_read_spec_reads_the_binding_rows():
    spec = size.read_spec(LIMITS)
    assert (spec.vref_min_v, spec.vref_max_v) == (1.15, 1.30)
    assert spec.supply_max_a == pytest.approx(12e-6)
    assert (spec.vce_max_v, spec.tc_max_ppm) == (1.6, 15.0)
    assert list(spec.corners) == ["tt", "ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high"]
    assert spec.corners["ss_cold"] == {"vdd": 2.7, "temp": -40.0}


@pytest.mark.parametrize("old, new, words", [
    (*GARBLE, "not a readable TOML file"),
    ('name    = "vref_untrimmed"', 'name    = "vref_other"', "row vref_untrimmed is missing"),
    ("max     = 12\n", "", "row supply_current has no number 'max'"),
    ('name    = "ss_cold"', 'name    = "ss_chilly"', "corner ss_cold is missing"),
], ids=["garbled", "no_vref_row", "no_supply_number", "no_ss_cold"])
def test_read_spec_names_the_fault(tmp_path, old, new, words):
    with pytest.raises(SizeError, match=words):
        size.read_spec(_variant(tmp_path, old, new))


def test_read_spec_refuses_corners_that_are_not_tables(tmp_path):
    text = LIMITS.read_text().replace("[[corner]]", "[[unused]]")
    path = tmp_path / "bandgap.limits.toml"
    path.write_text('corner = ["tt", "ss_cold"]\n' + text)
    with pytest.raises(SizeError, match="corner"):
        size.read_spec(path)


# ============================================================================
# Command
# ============================================================================

def _refused(capsys, arguments):
    assert cli.main(["size", "bandgap"] + arguments) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1
    return lines[0]


def test_command_refuses_garbled_limits(tmp_path, capsys):
    limits = _variant(tmp_path, *GARBLE)
    assert "not a readable TOML file" in _refused(capsys, ["--limits", str(limits)])


def test_command_names_the_missing_fit_file(tmp_path, capsys):
    empty = tmp_path / "fit"
    empty.mkdir()
    line = _refused(capsys, ["--fits", str(empty), "--out", str(tmp_path / "bandgap.toml")])
    assert "hbt_typ.toml: fit file not found" in line
    assert not (tmp_path / "bandgap.toml").exists()


# One generation of one seed at the one Q2 size keeps the solve short. Under a
# 2 uA limit every candidate misses, and the descent would walk towards less
# current for many moves, so the search's end goes to the checks as it is.
def test_command_names_the_supply_limit_it_cannot_meet(tmp_path, capsys, monkeypatch):
    solve = size.solve
    monkeypatch.setattr(size, "solve", lambda spec, evaluator, generations:
                        solve(spec, evaluator, generations, q2_choices=(8,), seeds=(1,), incumbent=None))
    monkeypatch.setattr(size, "finish", lambda spec, evaluator, candidate:
                        (size.score(spec, evaluator, candidate), candidate))
    out = tmp_path / "bandgap.toml"
    line = _refused(capsys, ["--limits", str(TWO_UA), "--generations", "1", "--out", str(out)])
    assert "constraint supply_" in line and "at most 2 uA" in line
    assert not out.exists()


# ============================================================================
# Design file
# ============================================================================

@pytest.fixture
def written(tmp_path):
    candidate = dataclasses.replace(CANDIDATE, rc=40, nm17_w_um=1.6)
    rows = (
        size.Check("vref_low", 1.21, 1.17, "min", "V", "untrimmed Vref at tt, 27 C"),
        size.Check("headroom", 0.31, 0.15, "min", "V", "PM8's VSD at ss_cold and 2.7 V"),
        size.Check("sensitivity", 0.2, 0.5, "max", "mV/V", "supply sensitivity at tt, 125 C"),
    )
    solution = size.Solution(candidate=candidate, score=4.2, checks=rows, sigma_v=2e-3,
                             terms={"q2": 1e-3, "string": 0.5e-3}, release=12)
    path = tmp_path / "bandgap.toml"
    path.write_text(size.render_design(solution, "hoptrim size bandgap --out build/bandgap.toml"))
    return candidate, path


def test_design_file_names_its_generator_and_command(written):
    _, path = written
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by `hoptrim size bandgap --out build/bandgap.toml`")
    assert "(hoptrim/size.py)" in first


def test_design_file_reads_as_a_design_and_a_model(written):
    candidate, path = written
    assert design.load(path).rstring.units == {key: getattr(candidate, key)
                                               for key in ("r5", "r6", "r7", "r8", "r9")}
    model = predict.load_model(path)
    assert (model.status, model.q2_units, model.m_ratio) == ("sized", 8, 8)


def test_design_file_resistors_are_strips_times_the_unit(written):
    candidate, path = written
    model = predict.load_model(path)
    unit = size.unit_ohm()
    for key in ("r5", "r8", "r9", "rc"):
        assert getattr(model, f"{key}_ohm") == pytest.approx(getattr(candidate, key) * unit, rel=1e-5)


def test_design_file_carries_the_sense_mirror_and_the_release(written):
    _, path = written
    data = tomllib.loads(path.read_text())
    assert (data["mirror"]["sense_units"], data["mirror"]["bias_units"]) == (8, 1)
    assert data["startup"]["release_units"] == 12


def test_design_file_figures_are_rounded_by_unit(written):
    _, path = written
    data = tomllib.loads(path.read_text())
    assert data["sizing"]["box_tc_ppm"] == 4.0
    assert (data["sizing"]["sigma_vref_mv"], data["sizing"]["sigma_string_mv"]) == (2.0, 0.5)
    assert data["sizing"]["checks"] == {"vref_low": 1.21, "headroom": 0.31, "sensitivity": 0.2}


# Just either side of a rounding edge, 0.005 V for two decimals of volts
@pytest.mark.parametrize("value, unit, name, figure", [
    (0.4649999, "V", "headroom", 0.46),
    (0.4650001, "V", "headroom", 0.47),
    (1.1734999, "V", "vref_low", 1.173),
    (1.1735001, "V", "vref_low", 1.174),
    (27.4999, "ppm/C", "", 27.0),
    (27.5001, "ppm/C", "", 28.0),
    (12.4999, "", "condition_tt", 12.0),
    (7.84999, "uA", "supply_tt", 7.8),
    (-0.001, "mV/V", "sensitivity", 0.0),
])
def test_written_figure_takes_the_decimals_of_its_unit(value, unit, name, figure):
    found = size.written(value, unit, name)
    assert found == figure
    assert str(found) == str(figure)


@pytest.mark.parametrize("value", [math.inf, -math.inf])
def test_written_figure_that_is_not_finite_stays(value):
    assert size.written(value, "V", "headroom") == value


def test_written_figure_of_an_unknown_unit_fails():
    with pytest.raises(KeyError):
        size.written(1.0, "furlong", "distance")


# ============================================================================
# Committed design as a start
# ============================================================================

def _design_text(**changes):
    """The design of commit 75f7f79 with a few lines replaced."""
    text = (ROOT / "tests" / "cases" / "size_committed.toml").read_text()
    for old, new in changes.values():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def test_committed_design_reads_as_a_candidate(tmp_path, evaluator):
    path = tmp_path / "bandgap.toml"
    path.write_text(_design_text())
    found = size.committed(evaluator, 8, path)
    r7 = size.core_r7(evaluator.typical, 5, 8)
    assert found == size.Candidate(q2_units=8, r5=8, r6=size.reset_top(r7, 3), r7=r7, r8=5, r9=13, rc=0,
                                   segment=3, tail=105, pm15=14, pm16=21, m_ratio=11, nm17_w_um=1.85,
                                   nm18_w_um=2.0)


@pytest.mark.parametrize("changes", [
    {"pm14": ("pm14_units  = 20", "pm14_units  = 24")},
    {"sense": ("sense_units = 8", "sense_units = 6")},
    {"ratio": ("ratio    = 8", "ratio    = 4")},
    {"units": ("r9 = 13", "r9 = 13.5")},
    {"missing": ("[compensation]\nrc_units  = 0\n", "[compensation]\n")},
    {"garbled": ("[startup]", "[startup")},
], ids=["pm14", "sense", "ratio", "fraction", "missing", "garbled"])
def test_committed_design_of_other_choices_or_garbled_is_no_start(tmp_path, evaluator, changes):
    path = tmp_path / "bandgap.toml"
    path.write_text(_design_text(**changes))
    assert size.committed(evaluator, 8, path) is None


def test_committed_design_of_another_q2_or_no_file_is_no_start(tmp_path, evaluator):
    path = tmp_path / "bandgap.toml"
    path.write_text(_design_text())
    assert size.committed(evaluator, 12, path) is None
    assert size.committed(evaluator, 8, tmp_path / "none.toml") is None


# A fresh end beats the held one only by more than HOLD_PPM
@pytest.mark.parametrize("fresh, kept", [(20.0 - 2.0 + 1e-6, True), (20.0 - 2.0 - 1e-6, False)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_choose_holds_the_committed_design_within_the_hold(fresh, kept, reverse):
    ends = [(fresh, LOW), (fresh + 0.5, HIGH)]
    if reverse:
        ends.reverse()
    held = (20.0, CANDIDATE)
    assert size.choose(ends, held) == (held if kept else (fresh, LOW))


def test_choose_without_a_held_design_takes_the_least_rank():
    assert size.choose([(22.0, LOW), (21.0, HIGH)]) == (21.0, HIGH)
    assert size.choose([(22.0, LOW)], (math.inf, CANDIDATE)) == (22.0, LOW)
    assert size.choose([(math.inf, LOW)], (30.0, CANDIDATE)) == (30.0, CANDIDATE)


# ============================================================================
# Corner spread and trim need
# ============================================================================

# Vref at 27 C by corner, 0.5 % above tt at most and 0.25 % below
MOVES_PCT = {"ss_cold": 0.5, "ff_hot": -0.25, "sf_hot_low": 0.25, "fs_cold_high": -0.05}


def _hand_points(monkeypatch, evaluator, reverse):
    names = list(MOVES_PCT)
    moves = list(MOVES_PCT.values())
    if reverse:
        moves.reverse()
    vref = {"tt": 1.2} | {name: 1.2 * (1 + move / 100) for name, move in zip(names, moves)}
    monkeypatch.setattr(evaluator, "point", lambda model, corner, temp_c, codes=None, shifts=None:
                        SimpleNamespace(vref_v=vref[corner]))


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_corner_spread_takes_the_largest_move_each_side(monkeypatch, evaluator, reverse):
    _hand_points(monkeypatch, evaluator, reverse)
    above, below = size.corner_spread(evaluator, size.model_of(CANDIDATE))
    assert (above, below) == (pytest.approx(0.5), pytest.approx(0.25))


# Trimming down covers the corners above tt, trimming up those below
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_trim_need_adds_three_sigma_to_the_move_on_its_side(monkeypatch, evaluator, reverse):
    _hand_points(monkeypatch, evaluator, reverse)
    monkeypatch.setattr(size, "sigma_vref", lambda evaluator, candidate, model: (1.2e-3, {}))
    down, up = size.trim_need(evaluator, CANDIDATE, size.model_of(CANDIDATE))
    assert (down, up) == (pytest.approx(0.3 + 0.5), pytest.approx(0.3 + 0.25))


# ============================================================================
# Follower sense, release and VDS
# ============================================================================

@pytest.mark.parametrize("reverse", [False, True])
def test_release_units_take_the_least_follower_current_in_either_order(monkeypatch, evaluator, reverse):
    currents = [9e-6, 4.5e-6] * 8
    if reverse:
        currents.reverse()
    drawn = iter(currents)
    monkeypatch.setattr(size, "core_current", lambda candidate, point: next(drawn))
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: None)

    # 4.5 uA over 9 units is 0.5 uA a unit, and twice 0.25 uA needs one unit
    assert size.release_units(evaluator, CANDIDATE, None) == 1


def test_release_units_round_up_just_past_a_whole_unit(monkeypatch, evaluator):
    least = (size.SENSE_UNITS + size.BIAS_UNITS) * 2 * size.STARTUP_BLEED_A * 0.999
    monkeypatch.setattr(size, "core_current", lambda candidate, point: least)
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: None)
    assert size.release_units(evaluator, CANDIDATE, None) == 2


def test_follower_vds_against_hand_calculation(monkeypatch, evaluator):
    spec = size.read_spec()
    point = SimpleNamespace(vref_v=1.2)
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: point)

    # One unit current of 0.2 uA through a unit of W/L 0.2 gives the kit's 1 uA value
    monkeypatch.setattr(size, "core_current",
                        lambda candidate, point: 0.2e-6 * (size.SENSE_UNITS + size.BIAS_UNITS))
    hand = 2.7 - size.PM13_VSG_SS_COLD_V - 1.2
    assert size.follower_vds(spec, evaluator, CANDIDATE, None) == pytest.approx(hand, abs=1e-12)


def _point(**values):
    fields = dict(temp_c=27.0, vref_v=1.2, first_v=1.1, vbe2_v=0.65, ictat_a=1e-6, inm18_a=0.0,
                  icq5_a=0.0, source_v=0.5)
    fields.update(values)
    return predict.Point(**fields)


def _source(core_a, ictat_a=1e-6):
    """F's voltage for a given core current over CANDIDATE's R9."""
    return (core_a + ictat_a) * CANDIDATE.r9 * size.unit_ohm()


def test_supply_estimate_books_no_share_of_ictat_for_the_cascode_bias():
    model = size.model_of(CANDIDATE)
    beta = model.beta_zero + 4 * model.beta_step
    point = _point(source_v=_source(3e-6))
    hand = 3e-6 + 1e-6 * (1 + model.alpha + beta) + 1e-6 + 0.25e-6
    assert size.supply_estimate(model, point) == pytest.approx(hand, rel=1e-12)


def test_supply_current_books_no_share_of_ictat_for_the_cascode_bias():
    model = size.model_of(CANDIDATE)
    beta = model.beta_zero + 4 * model.beta_step
    point = _point(source_v=_source(3e-6))
    tail = (1.2 - 0.12 - 0.65) / (105 * size.unit_ohm())
    hand = 3e-6 + 1e-6 * (1 + model.alpha + beta) + tail + 0.25e-6
    assert size.supply_current(CANDIDATE, model, point) == pytest.approx(hand, rel=1e-12)


# 3.6 uA of core current puts 0.4 uA in each PM13 unit, twice the kit notes'
# current per W/L, since the unit's W/L is 0.2
def test_follower_vds_scales_the_kit_notes_with_the_unit_current(monkeypatch, evaluator):
    point = _point(temp_c=-40.0, vref_v=1.17, source_v=_source(3.6e-6))
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: point)
    thermal = BOLTZMANN * 233.15 / CHARGE
    vsg = 0.997 + 1.3 * thermal * math.log(2.0)
    found = size.follower_vds(size.read_spec(), evaluator, CANDIDATE, None)
    assert found == pytest.approx(2.7 - vsg - 1.17, abs=1e-9)


# F at 0 V with no ICTAT leaves exactly no core current
@pytest.mark.parametrize("point", [
    _point(temp_c=-40.0, source_v=0.0, ictat_a=0.0),
    _point(temp_c=-40.0, source_v=_source(-1e-7)),
], ids=["none", "negative"])
def test_follower_vds_refuses_a_follower_without_current(monkeypatch, evaluator, point):
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: point)
    with pytest.raises(SizeError, match="NM10 carries"):
        size.follower_vds(size.read_spec(), evaluator, CANDIDATE, None)


@pytest.mark.parametrize("offset, passed", [(1e-9, True), (-1e-9, False), (None, False)],
                         ids=["inside", "past", "unevaluated"])
def test_follower_vds_row_holds_its_limit(monkeypatch, evaluator, offset, passed):
    def figure(spec, evaluator, candidate, model):
        if offset is None:
            raise SizeError("NM10 carries 0 A a PM13 unit at ss_cold")
        return size.FOLLOWER_VDS_MIN_V + offset

    monkeypatch.setattr(size, "follower_vds", figure)
    rows = {row.name: row for row in size.checks(size.read_spec(), evaluator, CANDIDATE)}
    assert rows["follower_vds"].limit == 0.2
    assert rows["follower_vds"].passed is passed


def test_release_units_ask_every_corner_cold_room_and_hot(monkeypatch, evaluator):
    asked = []
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: asked.append((name, temp)) or
                        _point(temp_c=temp, source_v=_source(9e-6)))
    assert size.release_units(evaluator, CANDIDATE, None) == 1
    assert sorted(asked) == sorted((name, temp) for name in evaluator.inputs for temp in (-40.0, 27.0, 125.0))


def test_release_units_refuse_a_corner_without_follower_current(monkeypatch, evaluator):
    def point(model, name, temp):
        if (name, temp) == ("ff_hot", 125.0):
            return _point(temp_c=temp, source_v=0.0, ictat_a=0.0)
        return _point(temp_c=temp, source_v=_source(9e-6))

    monkeypatch.setattr(evaluator, "point", point)
    with pytest.raises(SizeError, match="NM10 carries"):
        size.release_units(evaluator, CANDIDATE, None)


# ============================================================================
# Fits moved in their sixth digit
# ============================================================================

@pytest.mark.parametrize("value, sign, moved", [
    (0.5941399, 1, 0.5941409),
    (0.5941399, -1, 0.5941389),
    (1.268185, 1, 1.268195),
    (-5.055902e-06, 1, -5.055892e-06),
    (4.81e-17, -1, 4.80999e-17),
])
def test_sixth_digit_moves_one_unit(value, sign, moved):
    assert fit_perturb.sixth_digit(value, sign) == pytest.approx(moved, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, math.inf, math.nan])
def test_sixth_digit_refuses_a_value_without_one(value):
    with pytest.raises(ValueError, match="sixth significant digit"):
        fit_perturb.sixth_digit(value, 1)


def _numbers(path):
    return tomllib.loads(path.read_text())


def _flat(table, prefix=""):
    for key, value in table.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from _flat(value, name + ".")
        elif isinstance(value, list):
            yield from ((f"{name}[{index}]", item) for index, item in enumerate(value))
        else:
            yield name, value


def test_moved_fit_file_keeps_its_set_points_and_the_card(tmp_path):
    count = fit_perturb.perturbed_copy(store.FIT_DIR, tmp_path, 1)
    assert count > 1000
    old = _numbers(store.FIT_DIR / "hbt_typ.toml")
    new = _numbers(tmp_path / "hbt_typ.toml")
    assert new["card"] == old["card"]
    assert (new["t0_k"], new["temp_min_c"], new["raw_temps_c"]) == (old["t0_k"], old["temp_min_c"], old["raw_temps_c"])

    # VBE near 0.6 V moves by 1 uV, nF near 1.02 by 1e-5
    curve, was = new["constant"]["i1u"], old["constant"]["i1u"]
    assert curve["current_a"] == was["current_a"]
    assert curve["vbe_t0_v"] == pytest.approx(was["vbe_t0_v"] + 1e-6, abs=1e-12)
    assert curve["vbe_raw_v"] == pytest.approx([value + 1e-6 for value in was["vbe_raw_v"]], abs=1e-12)
    assert new["nf"]["p0u1_0u8"]["nf"] == pytest.approx(old["nf"]["p0u1_0u8"]["nf"] + 1e-5, abs=1e-12)

    old = _numbers(store.FIT_DIR / "mos_hv_tt.toml")["nmos"]
    new = _numbers(tmp_path / "mos_hv_tt.toml")["nmos"]
    for key in ("drain_v", "bulk_v", "gate_max_v", "current_min_a", "current_max_a"):
        assert new[key] == old[key]
    assert (new["w1_l2"]["w_um"], new["w1_l2"]["l_um"]) == (old["w1_l2"]["w_um"], old["w1_l2"]["l_um"])
    assert new["w1_l2"]["vth0_v"] == pytest.approx(old["w1_l2"]["vth0_v"] + 1e-6, abs=1e-12)


def test_moved_fit_files_move_every_fitted_number(tmp_path):
    fit_perturb.perturbed_copy(store.FIT_DIR, tmp_path / "up", 1)
    fit_perturb.perturbed_copy(store.FIT_DIR, tmp_path / "down", -1)
    for path in sorted(store.FIT_DIR.glob("*.toml")):
        old, up, down = (dict(_flat(_numbers(folder / path.name)))
                         for folder in (store.FIT_DIR, tmp_path / "up", tmp_path / "down"))
        for key, value in old.items():
            if key.split(".")[-1].split("[")[0] in fit_perturb.SET_POINTS or key.startswith("card.") \
                    or not isinstance(value, float) or value == 0.0:
                continue
            assert up[key] > value > down[key], f"{path.name} {key}"


def test_moved_fits_reach_the_model_by_a_small_step(tmp_path):
    candidate = dataclasses.replace(CANDIDATE, r5=8, r6=10, r7=11, r8=5, r9=13, pm15=14, pm16=21,
                                    m_ratio=11, nm17_w_um=1.85, nm18_w_um=2.0)
    spec = size.read_spec()
    base = size.Evaluator(spec).curve(size.model_of(candidate)).box_tc_ppm
    for sign in (1, -1):
        folder = tmp_path / str(sign)
        fit_perturb.perturbed_copy(store.FIT_DIR, folder, sign)
        moved = size.Evaluator(spec, folder).curve(size.model_of(candidate)).box_tc_ppm
        assert 0 < abs(moved - base) < 0.05


def test_moved_copy_refuses_a_folder_without_fits(tmp_path):
    with pytest.raises(FileNotFoundError, match="no fit files"):
        fit_perturb.perturbed_copy(tmp_path, tmp_path / "out", 1)


def test_moved_copy_refuses_a_fit_file_without_fitted_numbers(tmp_path):
    source = tmp_path / "fit"
    source.mkdir()
    (source / "hbt_typ.toml").write_text('corner = "hbt_typ"\nt0_k = 300.15\n')
    with pytest.raises(ValueError, match="no fitted number"):
        fit_perturb.perturbed_copy(source, tmp_path / "out", 1)
