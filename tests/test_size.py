# ----------------------------------------------------------------------------
# test_size.py    Parts of the equation solve of the bandgap
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from types import SimpleNamespace

import pytest

from hoptrim import cli, design, kitcard, predict, size
from hoptrim.design import ROOT
from hoptrim.fit import store
from hoptrim.predict import PredictError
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
def test_r8_sets_one_microamp_per_branch(q2_units):
    unit = 260.0 * 20e-6 / 1.006e-6 + 70.0
    thermal = BOLTZMANN * ROOM_K / CHARGE
    hand = round(_fit_nf() * thermal * math.log(8) / 1e-6 / unit)
    assert size.core_units(q2_units)[0] == hand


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
# Choice of the least score
# ============================================================================

@pytest.mark.parametrize("scored", [
    [(2.0, "high"), (1.0, "low")],
    [(1.0, "low"), (2.0, "high")],
])
def test_least_picks_the_lower_score_in_either_order(scored):
    assert size.least(scored) == (1.0, "low")


def test_least_never_picks_an_infinite_score():
    scored = [(math.inf, "a"), (-math.inf, "b"), (math.nan, "c"), (5.0, "d")]
    assert size.least(scored) == (5.0, "d")


def test_least_of_infinite_scores_only_is_none():
    assert size.least([(math.inf, "a"), (math.inf, "b")]) is None


def test_least_keeps_the_first_of_equal_scores():
    assert size.least([(3.0, "first"), (3.0, "second")]) == (3.0, "first")


# ============================================================================
# Constraint rows
# ============================================================================

def _check(value, sense):
    return size.Check("made", value, 1.0, sense, "V", "a row made in the test")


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


# One generation at the one Q2 size keeps the solve short
def test_command_names_the_supply_limit_it_cannot_meet(tmp_path, capsys, monkeypatch):
    solve = size.solve
    monkeypatch.setattr(size, "solve", lambda spec, evaluator, generations:
                        solve(spec, evaluator, generations, q2_choices=(8,)))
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


# ============================================================================
# Loop compensation
# ============================================================================

def test_a_cap_unit_is_its_area_and_perimeter():
    # 1.5 fF/um2 over 100 um2 and 40 aF/um over 40 um at cap_typ
    assert size.cap_unit_f() == pytest.approx(150e-15 + 1.6e-15, rel=1e-12)


def _needs(counts):
    """A loop model per corner that meets both margins from the given count of units on."""
    def loop_model(spec, evaluator, candidate, model, corner, miller):
        from hoptrim import loop
        # Past the needed count the capacitance grows, so the unity-gain frequency falls
        c_gate = 0.2e-12 * (1 + miller) / (1 + counts[corner]) * 1.0000001
        return loop.LoopModel(gm_pair_s=17e-6, feedback=0.2, follower=0.95,
                              c_gate_f=c_gate, pole_hz=_pole_for_60_degrees())
    return loop_model


def _pole_for_60_degrees():
    """The two-pole frequency that gives exactly 60 degrees at 0.2 pF over its count."""
    from hoptrim import loop
    ugf = 17e-6 * 0.2 * 0.95 / (2 * math.pi * 0.2e-12)
    low, high = ugf, 100 * ugf
    for _ in range(200):
        mid = math.sqrt(low * high)
        margin = loop.LoopModel(17e-6, 0.2, 0.95, 0.2e-12, mid).pm_deg
        low, high = (low, mid) if margin > size.PM_MIN_DEG else (mid, high)
    return high


@pytest.mark.parametrize("counts, least", [({"a": 3, "b": 5}, 5), ({"a": 5, "b": 3}, 5), ({"a": 2, "b": 2}, 2)])
def test_the_least_count_meets_the_worst_corner_in_either_order(counts, least, monkeypatch):
    monkeypatch.setattr(size, "loop_model", _needs(counts))
    evaluator = SimpleNamespace(inputs={"a": None, "b": None})
    assert size.compensation_units(None, evaluator, CANDIDATE, None) == least
    rows = {row.name: row for row in size.loop_checks(None, evaluator, CANDIDATE, None, least - 1)}
    assert not all(row.passed for row in rows.values())


def test_no_count_up_to_the_bound_fails_with_its_reason(monkeypatch):
    monkeypatch.setattr(size, "loop_model", _needs({"a": size.MILLER_MAX_UNITS + 1, "b": 1}))
    evaluator = SimpleNamespace(inputs={"a": None, "b": None})
    with pytest.raises(SizeError, match="no count of cap_cmim units"):
        size.compensation_units(None, evaluator, CANDIDATE, None)


def test_a_loop_model_that_cannot_be_evaluated_fails_its_rows(monkeypatch):
    def broken(*args):
        raise PredictError("outside the fit")
    monkeypatch.setattr(size, "loop_model", broken)
    evaluator = SimpleNamespace(inputs={"a": None})
    rows = size.loop_checks(None, evaluator, CANDIDATE, None, 5)
    assert [row.name for row in rows] == ["loop_pm_a", "loop_gm_a"]
    assert not any(row.passed for row in rows)


def test_the_committed_design_holds_its_compensation():
    loaded = design.load("bandgap")
    checks = tomllib.loads((ROOT / "designs" / "bandgap.toml").read_text())["sizing"]["checks"]
    assert loaded.tables["amplifier"]["miller_units"] >= 1
    for name in ("tt", "ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high"):
        assert checks[f"loop_pm_{name}"] >= size.PM_MIN_DEG
        assert checks[f"loop_gm_{name}"] >= size.GM_MIN_DB
