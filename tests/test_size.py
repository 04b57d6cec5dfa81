# ----------------------------------------------------------------------------
# test_size.py    Parts of the equation solve of the bandgap
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from types import SimpleNamespace

import pytest

from cases import fit_perturb
from hoptrim import cli, design, kitcard, predict, size, study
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
    pm16      = 28,
    rd        = 54,
    m_ratio   = 8,
    nm17_w_um = 3.2,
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


@pytest.mark.parametrize("q2_units", (8, 12))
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
# Choice among scores
# ============================================================================

SMALL = size.whole(8, r5=4, r8=6, r9=6, rc=60, pm15=7, rd=40, m_ratio=2, nm18_w_um=1.5)
LARGE = dataclasses.replace(SMALL, r9=9)


@pytest.mark.parametrize("scored", [
    [(2.0, LARGE), (1.0, SMALL)],
    [(1.0, SMALL), (2.0, LARGE)],
])
def test_pick_takes_the_lower_score_in_either_order(scored):
    assert size.pick(scored) == (1.0, SMALL)


def test_pick_never_takes_a_score_that_is_not_finite():
    scored = [(math.inf, SMALL), (-math.inf, SMALL), (math.nan, SMALL), (5.0, LARGE)]
    assert size.pick(scored) == (5.0, LARGE)


def test_pick_of_scores_that_are_not_finite_is_none():
    assert size.pick([(math.inf, SMALL), (math.nan, LARGE)]) is None


@pytest.mark.parametrize("scored", [
    [(1.0, LARGE), (1.0 + size.TIE_PPM * 0.99, SMALL)],
    [(1.0 + size.TIE_PPM * 0.99, SMALL), (1.0, LARGE)],
])
def test_pick_takes_the_fewest_units_within_the_tie_in_either_order(scored):
    assert size.pick(scored)[1] == SMALL


@pytest.mark.parametrize("scored", [
    [(1.0, LARGE), (1.0 + size.TIE_PPM * 1.01, SMALL)],
    [(1.0 + size.TIE_PPM * 1.01, SMALL), (1.0, LARGE)],
])
def test_pick_takes_the_least_score_just_past_the_tie(scored):
    assert size.pick(scored)[1] == LARGE


def test_pick_stays_on_the_current_candidate_within_the_tie():
    scored = [(1.0, SMALL), (1.0 + size.TIE_PPM * 0.99, LARGE)]
    assert size.pick(scored, current=LARGE)[1] == LARGE


def test_pick_keeps_the_first_of_equal_units():
    other = dataclasses.replace(SMALL, r5=5, r9=5)
    assert size.pick([(1.0, other), (1.0, SMALL)])[1] == other


# ============================================================================
# Whole-unit descent
# ============================================================================

def test_the_box_holds_every_move_once_with_the_candidate_first():
    members = size.box(SMALL)
    assert len(members) == 3 ** len(size.BOX_KEYS)
    assert members[0] == ((0,) * len(size.BOX_KEYS), SMALL)
    assert len({trial for _, trial in members}) == len(members)


def test_the_box_stops_at_one_unit_and_the_least_width():
    low = size.whole(8, r5=1, r8=6, r9=6, rc=60, pm15=7, rd=40, m_ratio=2, nm18_w_um=size.MOS_W_MIN_UM)
    members = size.box(low)
    assert len(members) == 3 ** (len(size.BOX_KEYS) - 2) * 4
    assert min(trial.r5 for _, trial in members) == 1
    assert min(trial.nm18_w_um for _, trial in members) == size.MOS_W_MIN_UM


@pytest.mark.parametrize("key, value, move", [("m_ratio", 16, 1), ("r8", 5, -1), ("nm18_w_um", 20.0, 1),
                                               ("rc", 40, -1), ("rd", 160, 1)])
def test_no_move_passes_a_bound(key, value, move):
    edge = dataclasses.replace(SMALL, **{key: value})
    steps = tuple(move if name == key else 0 for name in size.BOX_KEYS)
    assert size.moved(edge, steps) is None
    assert size.moved(edge, tuple(-step for step in steps)) is not None


def test_a_move_keeps_r7_r6_and_the_widths_on_their_rules():
    trial = size.moved(SMALL, (0, 0, 1, 0, 0, 0, 0, 1), times=2)
    assert (trial.r8, trial.r7) == (8, size.core_r7(8, 8))
    assert trial.r6 == size.reset_top(trial.r7, trial.segment)
    assert trial.nm18_w_um == size._grid(1.6)
    assert trial.nm17_w_um == size.NM17_W_UM and trial.pm16 == size.PM16_UNITS
    assert size.moved(SMALL, (0, 0, 0, 0, 0, 0, 0, -1), times=11) is None


# A bowl over the free units with its floor at FLOOR stands in for the model
FLOOR = (6, 9, 6, 63, 10, 40, 3, 25)


def _bowl(candidate):
    return 10.0 + sum((a - b) ** 2 for a, b in zip(size.units(candidate), FLOOR))


@pytest.fixture
def bowl(monkeypatch):
    monkeypatch.setattr(size, "box_tc", lambda evaluator, candidate: _bowl(candidate))
    monkeypatch.setattr(size, "penalised", lambda spec, evaluator, candidate, model=None, tc_ppm=None:
                        _bowl(candidate))
    return SimpleNamespace(fit_dir=None)


def test_the_descent_settles_on_the_floor_of_a_bowl(bowl):
    with size.Descent(None, bowl) as descent:
        (value, found), settled = descent.run(SMALL)
    assert settled and size.units(found) == FLOOR and value == 10.0


def test_the_line_search_takes_fewer_rounds_than_the_distance(bowl):
    with size.Descent(None, bowl) as descent:
        _, settled = descent.run(SMALL, rounds=4)
    assert settled


def test_a_descent_cut_short_does_not_settle(bowl):
    with size.Descent(None, bowl) as descent:
        (_, found), settled = descent.run(SMALL, rounds=1)
    assert not settled and size.units(found) != FLOOR


def test_the_descent_gives_the_same_floor_on_several_jobs(bowl):
    with size.Descent(None, bowl, jobs=2) as descent:
        (_, found), settled = descent.run(SMALL)
    assert settled and size.units(found) == FLOOR


def test_a_kept_point_is_the_point_solved_afresh(evaluator):
    start = size.start_candidate()
    model = size.model_of(start)
    kept = evaluator.point(model, "ss_cold", 85.0, (3, 5))
    evaluator.point(size.model_of(dataclasses.replace(start, r5=9)), "ss_cold", 85.0, (3, 5))
    assert evaluator.point(model, "ss_cold", 85.0, (3, 5)) == kept
    assert evaluator._solve_point(model, "ss_cold", 85.0, (3, 5), predict.NO_SHIFTS) == kept
    assert evaluator.point(model, "ss_cold", 85.0, (3, 6)) != kept


def test_a_kept_failure_fails_again(evaluator, monkeypatch):
    calls = []

    def broken(*args):
        calls.append(args)
        raise PredictError("outside the fit")

    monkeypatch.setattr(evaluator, "_solve_point", broken)
    model = size.model_of(dataclasses.replace(CANDIDATE, r5=77))
    for _ in range(2):
        with pytest.raises(PredictError, match="outside the fit"):
            evaluator.point(model, "tt", 27.0)
    assert len(calls) == 1


def test_the_committed_design_reads_back_as_its_units():
    text = (ROOT / "designs" / "bandgap.toml").read_text()
    tables = tomllib.loads(text)
    found = size.candidate_of(design.load("bandgap"))
    assert (found.r5, found.r9, found.r8) == tuple(tables["rstring"]["units"][key] for key in ("r5", "r9", "r8"))
    assert (found.pm15, found.pm16) == (tables["mirror"]["pm15_units"], tables["mirror"]["pm16_units"])
    assert found.m_ratio == tables["compensation"]["m_ratio"]
    assert (found.rc, found.rd) == (tables["compensation"]["rc_units"], tables["compensation"]["rd_units"])
    assert found.segment == tables["rstring"]["trim"]["segment_units"]


def test_model_misses_count_each_point_that_fails():
    failing = {("b", -40.0, (15, 0)), ("a", 125.0, (0, 7))}

    def point(model, name, temp, codes):
        if (name, temp, codes) in failing:
            raise PredictError("outside the fit")

    evaluator = SimpleNamespace(inputs={"a": None, "b": None}, point=point)
    assert size.model_misses(evaluator, None) == 2
    assert (-40.0, (15, 0)) in {(temp, codes) for temp in study.TEMPS_C for codes in study.CODES}
    failing.clear()
    assert size.model_misses(evaluator, None) == 0


@pytest.mark.parametrize("missed", [0, 1])
def test_one_grid_miss_makes_the_score_infinite(monkeypatch, evaluator, missed):
    monkeypatch.setattr(size, "model_misses", lambda evaluator, model: missed)
    value = size.penalised(size.read_spec(), evaluator, size.start_candidate())
    assert math.isfinite(value) == (missed == 0)


def test_the_start_is_the_fixed_table():
    assert size.units(size.start_candidate()) == (18, 7, 6, 190, 14, 70, 7, 26)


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


# No round of descent keeps the solve short
def test_command_names_the_supply_limit_it_cannot_meet(tmp_path, capsys):
    out = tmp_path / "bandgap.toml"
    line = _refused(capsys, ["--limits", str(TWO_UA), "--rounds", "0", "--out", str(out)])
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
def test_release_units_take_the_least_half_tail_in_either_order(monkeypatch, evaluator, reverse):
    currents = [1e-6, 0.5e-6] * 8
    if reverse:
        currents.reverse()
    drawn = iter(currents)
    monkeypatch.setattr(size, "half_tail", lambda candidate, point: next(drawn))
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: None)

    # 0.5 uA a unit, and twice 0.25 uA needs one unit
    assert size.release_units(evaluator, CANDIDATE, None) == 1


def test_release_units_round_up_just_past_a_whole_unit(monkeypatch, evaluator):
    least = 2 * size.STARTUP_BLEED_A * 0.999
    monkeypatch.setattr(size, "half_tail", lambda candidate, point: least)
    monkeypatch.setattr(evaluator, "point", lambda model, name, temp: None)
    assert size.release_units(evaluator, CANDIDATE, None) == 2


def test_half_tail_against_hand_calculation():
    point = SimpleNamespace(vref_v=1.18, vbe2_v=0.66)
    # Q3's 16 units of the 33 that share the tail with Q4 and Q10
    hand = (1.18 - size.DROP_V - 0.66) / (CANDIDATE.tail * size.unit_ohm()) * 16 / 33
    assert size.half_tail(CANDIDATE, point) == pytest.approx(hand, rel=1e-12)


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
    candidate = size.start_candidate()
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


# ============================================================================
# Crossover window and the compensation's branches
# ============================================================================

class _Points:
    """Points by temperature and curvature code, as the evaluator gives them."""

    def __init__(self, table):
        self.table, self.asked = table, []
        window = SimpleNamespace(current_min_a=10e-9, current_max_a=3e-6)
        self.inputs = {"tt": SimpleNamespace(nmos=SimpleNamespace(devices={predict.NMOS: window}))}

    def point(self, model, corner, temp_c, codes=(8, 4)):
        self.asked.append((corner, temp_c, tuple(codes)))
        return self.table[(temp_c, codes[1])]


def test_crossing_margins_take_the_top_code_cold_and_code_0_hot():
    model = size.model_of(CANDIDATE)
    low, high = size.T1_WINDOW_C
    top = model.curv_codes - 1
    points = _Points({(low, top): SimpleNamespace(excess_a=-3e-9, ictat_a=20e-9, inm18_a=15e-9),
                      (high, 0): SimpleNamespace(excess_a=2e-9, ictat_a=80e-9, inm18_a=22e-9)})
    cold, hot = size.crossing_margins(points, model, "tt")
    assert cold == pytest.approx(-3e-9 / ((12 + 7) / 40 * 20e-9))
    assert hot == pytest.approx(2e-9 / (12 / 40 * 80e-9))
    assert points.asked == [("tt", low, (8, top)), ("tt", high, (8, 0))]


@pytest.mark.parametrize("where, current", [("cold", 9.9e-9), ("hot", 3.1e-6)])
def test_crossing_margins_refuse_a_current_outside_the_mos_fit(where, current):
    model = size.model_of(CANDIDATE)
    low, high = size.T1_WINDOW_C
    top = model.curv_codes - 1
    table = {(low, top): SimpleNamespace(excess_a=-3e-9, ictat_a=20e-9, inm18_a=15e-9),
             (high, 0): SimpleNamespace(excess_a=2e-9, ictat_a=80e-9, inm18_a=22e-9)}
    key = (low, top) if where == "cold" else (high, 0)
    table[key] = SimpleNamespace(excess_a=-3e-9, ictat_a=current, inm18_a=15e-9)
    with pytest.raises(PredictError, match="outside the fitted"):
        size.crossing_margins(_Points(table), model, "tt")


@pytest.mark.parametrize("cold, hot, passed", [
    (-0.021, 0.021, (True, True)),
    (-0.019, 0.019, (False, False)),
])
def test_crossing_rows_just_inside_and_just_past_their_margins(monkeypatch, cold, hot, passed):
    monkeypatch.setattr(size, "crossing_margins", lambda evaluator, model, corner: (cold, hot))
    rows = {row.name: row for row in size.checks(size.read_spec(), size.Evaluator(size.read_spec()), CANDIDATE)}
    assert (rows["q5_off_tt"].passed, rows["q5_on_tt"].passed) == passed


def test_branch_current_against_hand_calculation():
    model = size.model_of(CANDIDATE)
    point = SimpleNamespace(ictat_a=50e-9, follower_a=3e-6)
    alpha = (12 + 4) / 40
    hand = 50e-9 * (1 + alpha + 28 / 40) + 3e-6 * (1 + 3) / 8
    assert size.branch_current(model, point) == pytest.approx(hand, rel=1e-12)
