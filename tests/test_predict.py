# ----------------------------------------------------------------------------
# test_predict.py    Vref(T) prediction and its checks against ngspice
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil

import pytest

from hoptrim import cli, deck, derive, netlist, predict, spice
from hoptrim import design as design_file
from hoptrim.design import ROOT
from hoptrim.fit import mos, store
from hoptrim.predict import PredictError

DESIGN = ROOT / "tests" / "cases" / "trial_p10_design.toml"

THREE_TEMPS = (-40.0, 27.0, 125.0)

# The model's grid with the first reading temperature
GRID = tuple(sorted(set(predict.TEMPS_C) | {27.0}))


def _variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, new))
    return path


def _line(text, key):
    return next(line for line in text.splitlines() if line.startswith(key))


def _at(result, temp):
    return next(p for p in result.points if p.temp_c == temp)


def _resistors(model, temp):
    card = predict.kitcard.rppd("res_typ")
    return (predict._resistance(value, 1.0, card, temp)
            for value in (model.r5_ohm, model.r8_ohm, model.r9_ohm, model.rc_ohm, model.rd_ohm))


def _pair_emission(fits, r8, r, temp):
    """nF of the core pair at the temperature, as the predict step takes it."""
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    q2_unit = r * predict._emission(fits, 1e-7, 1e-6, temp) * thermal * math.log(8 * r) / r8 / 8
    return predict._emission(fits, q2_unit / 8, q2_unit, temp), thermal


# ============================================================================
# Prediction on the test design
# ============================================================================

@pytest.fixture(scope="module")
def typical():
    return predict.predict(DESIGN, "tt", (8, 4), temps_c=GRID)


def _solve(temp, codes=(8, 4)):
    model = predict.load_model(DESIGN)
    inputs = predict.corner_inputs("tt")
    return predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                               predict.ratio_of_code(model, codes[0]),
                               predict.alpha_of_code(model, codes[1]), temp)


@pytest.fixture(scope="module")
def fits():
    return predict.vbe.load("hbt_typ")


def test_prediction_covers_the_range_in_5c_steps():
    temps = [point.temp_c for point in predict.predict(DESIGN, "tt", (8, 4)).points]
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert all(b - a == 5.0 for a, b in zip(temps, temps[1:]))


def test_prediction_carries_the_design_status(typical):
    assert typical.status == "test case"
    assert "# design status: test case" in predict.render(typical)


def test_only_icq5_adds_to_the_first_order_vref(typical):
    model = predict.load_model(DESIGN)
    alpha = predict.alpha_of_code(model, 4)
    for point in typical.points:
        r9 = list(_resistors(model, point.temp_c))[2]
        assert point.vref_v == pytest.approx(point.first_v + r9 * point.icq5_a, abs=1e-12)
        assert point.excess_a == pytest.approx(alpha * point.ictat_a - point.inm18_a, rel=1e-12)
        assert point.icq5_a == max(0.0, point.excess_a)


def test_first_order_vref_at_25c_against_hand_calculation(typical, fits):
    model = predict.load_model(DESIGN)
    point = _at(typical, 25.0)
    r5, r8, r9, rc, _ = _resistors(model, 25.0)
    r = predict.ratio_of_code(model, 8)
    nf, thermal = _pair_emission(fits, r8, r, 25.0)

    # G VBE2 + (1 + r) nF VT ln(8 r) (R5 + R9)/R8
    hand = (1 + (r5 + r9) / rc) * point.vbe2_v \
        + (1 + r) * nf * thermal * math.log(8 * r) * (r5 + r9) / r8
    assert point.first_v == pytest.approx(hand, rel=1e-9)


def test_render_prints_every_temperature_and_the_figures(typical):
    text = predict.render(typical)
    assert len([line for line in text.splitlines() if line[:1] == " "]) == len(GRID) + 1
    for key in ("box_tc_ppm", "first_tc_ppm", "extrema_c", "t1_c"):
        _line(text, key)
    assert float(_line(text, "box_tc_ppm").split()[1]) == pytest.approx(typical.box_tc_ppm, abs=1e-3)


def test_higher_magnitude_code_raises_vref():
    low = predict.predict(DESIGN, "tt", (7, 4), temps_c=THREE_TEMPS)
    high = predict.predict(DESIGN, "tt", (9, 4), temps_c=THREE_TEMPS)
    assert high.points[1].first_v > low.points[1].first_v


def test_higher_curvature_code_raises_vref_only_where_q5_conducts():
    low = predict.predict(DESIGN, "tt", (8, 3), temps_c=THREE_TEMPS)
    high = predict.predict(DESIGN, "tt", (8, 5), temps_c=THREE_TEMPS)
    assert high.points[1].vref_v == low.points[1].vref_v
    assert high.points[2].vref_v > low.points[2].vref_v + 1e-4


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high"])
def test_prediction_runs_at_every_corner(corner):
    result = predict.predict(DESIGN, corner, (8, 4))
    assert len(result.points) == 34 and math.isfinite(result.box_tc_ppm)
    assert _at(result, 25.0).icq5_a == 0.0 and _at(result, 85.0).icq5_a > 0.0


# ============================================================================
# Follower and the gates of NM17 and NM18
# ============================================================================

def test_follower_carries_the_emitter_string_less_nm9s_share(typical, fits):
    model = predict.load_model(DESIGN)
    point = _at(typical, 25.0)
    _, r8, _, rc, _ = _resistors(model, 25.0)
    r = predict.ratio_of_code(model, 8)
    nf, thermal = _pair_emission(fits, r8, r, 25.0)

    # (1 + r) I1 + VBE2/Rc, of which PM12 returns 1 part in 9 through NM9
    string = (1 + r) * nf * thermal * math.log(8 * r) / r8 + point.vbe2_v / rc
    assert point.follower_a == pytest.approx(string * 8 / 9, rel=1e-9)


def test_gate_of_nm17_balances_pm20_between_rd_and_q9(typical, fits):
    model = predict.load_model(DESIGN)
    r = predict.ratio_of_code(model, 8)
    for temp in (-40.0, 27.0, 85.0, 125.0):
        point = _at(typical, temp)
        _, r8, _, rc, rd = _resistors(model, temp)
        feed = 3 / 8 * point.follower_a

        # The derivation's gate has Q9 open
        nf, _ = _pair_emission(fits, r8, r, temp)
        opened = derive.gate17(point.vbe2_v, nf, temp + 273.15, r8, rc, r, 8, rd, 3, 8, 1)
        assert opened == pytest.approx(feed * rd, rel=1e-9)

        # Q9 takes under 0.2 mV of the gate when cold and clamps it by 50 mV at 125 C
        if temp < 30.0:
            assert 0.0 < opened - point.gate17_v < 2e-4
            continue
        q9 = feed - point.gate17_v / rd
        assert predict._vbe_below(fits, q9, temp, "Q9") == pytest.approx(point.gate17_v, abs=1e-9)
        if temp == 125.0:
            assert opened - point.gate17_v > 0.05


def test_gate_of_nm18_is_q8_at_its_share_of_the_follower(typical, fits):
    point = _at(typical, 27.0)
    unit = point.follower_a / 8 / 8
    assert unit < min(fits.currents("constant"))

    # Below 0.1 uA the fitted VBE at 0.1 uA steps down on the ideal law
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    lowest = min(fits.pairs, key=lambda pair: pair.low_a)
    nf = predict.hbt.emission(lowest.nf, lowest.tnf_per_k, fits.tnom_c, 27.0)
    hand = predict.vbe.evaluate(fits, "constant", 1e-7, [27.0])[0] + nf * thermal * math.log(unit / 1e-7)
    assert point.gate18_v == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("scale", [1 - 1e-9, 1 + 1e-9])
def test_vbe_is_continuous_across_the_least_fitted_current(fits, scale):
    fitted = predict._vbe_below(fits, 1e-7, 27.0, "Q8")
    assert predict._vbe_below(fits, 1e-7 * scale, 27.0, "Q8") == pytest.approx(fitted, abs=1e-9)


@pytest.mark.parametrize("current", [0.0, -1e-9])
def test_vbe_of_no_current_fails(fits, current):
    with pytest.raises(PredictError, match="not positive"):
        predict._vbe_below(fits, current, 27.0, "Q8")


@pytest.mark.parametrize("feed, passes", [(9.9e-6, True), (2e-5, False)])
def test_q9_just_inside_and_past_the_fitted_currents(fits, feed, passes):
    # With 10 Mohm Rd nearly the whole feed goes through Q9
    if passes:
        assert 0.5 < predict.clamped_gate(fits, feed, 1e7, 1, 27.0) < 0.8
    else:
        with pytest.raises(PredictError, match="Q9 carries more than 1e-05 A"):
            predict.clamped_gate(fits, feed, 1e7, 1, 27.0)


def test_nm17_current_from_its_gate_at_vref(typical):
    model = predict.load_model(DESIGN)
    corner = predict.corners()["tt"]
    point = _at(typical, 85.0)
    hand = mos.drain_current(mos.load(corner.mos), predict.NMOS, model.nm17_w_um,
                             model.nm17_l_um, point.gate17_v, point.first_v, 0.0, 85.0)
    assert hand == pytest.approx(point.ictat_a, rel=1e-12)


def test_nm18_current_against_a_hand_solve_at_100c(typical, fits, tmp_path):
    model = predict.load_model(DESIGN)
    corner = predict.corners()["tt"]
    point = _at(typical, 100.0)
    assert point.icq5_a > 0
    thermal = 1.380649e-23 * 373.15 / 1.602176634e-19

    # Q7 at beta ICTAT, Q6 at INM18 over M units, NM18's gate on Q8
    q7 = model.beta * point.ictat_a
    nf = predict._emission(fits, q7 / model.m_ratio, q7, 100.0)
    drain = nf * thermal * math.log(model.m_ratio * q7 / point.inm18_a)
    hand = mos.drain_current(mos.load(corner.mos), predict.NMOS, model.nm18_w_um,
                             model.nm18_l_um, point.gate18_v, drain, 0.0, 100.0)
    assert hand == pytest.approx(point.inm18_a, rel=1e-6)

    # Half the Q6 units give NM18 less VDS and less current
    path = _variant(tmp_path, "m_ratio        = 16", "m_ratio        = 8")
    halved = predict.predict(path, "tt", (8, 4), temps_c=(27.0, 100.0, 125.0)).points[1]
    assert halved.inm18_a < point.inm18_a


# ============================================================================
# Codes and the crossover
# ============================================================================

def test_codes_give_the_ratio_and_alpha():
    model = predict.load_model(DESIGN)
    assert predict.ratio_of_code(model, 8) == pytest.approx(0.909091 + 8 * 0.0151515)
    assert predict.alpha_of_code(model, 0) == pytest.approx(12 / 40)
    assert predict.alpha_of_code(model, 4) == pytest.approx(16 / 40)
    assert predict.alpha_of_code(model, 7) == pytest.approx(19 / 40)


@pytest.mark.parametrize("codes", [(16, 4), (-1, 4), (8, 8), (8, -1)])
def test_code_outside_its_range_fails(codes):
    with pytest.raises(PredictError, match="code"):
        predict.predict(DESIGN, "tt", codes, temps_c=THREE_TEMPS)


@pytest.mark.parametrize("text", ["8", "8,4,1", "a,4", "8;4", ""])
def test_garbled_codes_fail(text):
    with pytest.raises(PredictError, match="codes"):
        predict.parse_codes(text)


def test_q5_is_off_at_27c_and_on_at_85c_with_t1_between(typical):
    assert _at(typical, 27.0).excess_a < -1e-8
    assert _at(typical, 85.0).excess_a > 1e-8
    assert 70.0 < typical.t1_c < 85.0
    off = [point for point in typical.points if point.excess_a <= 0]
    assert all(point.icq5_a == 0.0 for point in off)
    assert max(point.temp_c for point in off) < typical.t1_c


def test_alpha_gain_moves_the_crossover():
    model = predict.load_model(DESIGN)
    inputs = predict.corner_inputs("tt")
    base = predict.predict_model(model, inputs, (8, 4))
    raised = predict.predict_model(model, inputs, (8, 4), shifts=predict.Shifts(alpha_gain=0.1))
    assert raised.t1_c < base.t1_c
    assert _at(raised, 85.0).icq5_a > _at(base, 85.0).icq5_a


def _point(temp, excess):
    return predict.Point(temp, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, excess)


@pytest.mark.parametrize("excess, crossing", [
    ((0.3, -0.1, -0.1), 23.75),
    ((-0.1, 0.3, 0.3), 21.25),
    ((0.3, -0.1, 0.3), 23.75),
], ids=["off_going_up", "on_going_up", "lowest_of_two"])
def test_crossover_interpolates_in_either_sense(excess, crossing):
    points = [_point(t, x) for t, x in zip((20.0, 25.0, 30.0), excess)]
    assert predict.crossover(reversed(points)) == pytest.approx(crossing)


@pytest.mark.parametrize("excess", [-1.0, 1.0])
def test_no_crossover_in_range_gives_none(excess):
    points = [_point(t, excess) for t in (20.0, 25.0, 30.0)]
    assert predict.crossover(points) is None


# ============================================================================
# Bad input
# ============================================================================

def test_unknown_corner_fails():
    with pytest.raises(PredictError, match="unknown corner 'nokit'"):
        predict.predict(DESIGN, "nokit", (8, 4))


def test_missing_design_fails(tmp_path):
    with pytest.raises(PredictError, match="design file not found"):
        predict.load_model(tmp_path / "absent.toml")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text("[prediction\nr5_kohm = 40\n")
    with pytest.raises(PredictError, match="not a readable TOML"):
        predict.load_model(path)


def test_design_without_prediction_table_fails(tmp_path):
    path = _variant(tmp_path, "[prediction]", "[predictions]")
    with pytest.raises(PredictError, match=r"table \[prediction\] is missing"):
        predict.load_model(path)


@pytest.mark.parametrize("old, new, words", [
    ("r8_kohm        = 26.1949", "r8_kohm        = \"26.1949\"", "not a number"),
    ("r8_kohm        = 26.1949", "r8_kohm        = 0.0", "must be above 0"),
    ("r9_kohm", "r9_ohms", "'r9_kohm' is missing"),
    ("rd_kohm", "rd_ohm", "'rd_kohm' is missing"),
    ("rd_kohm        = 282.9052", "rd_kohm        = -1.0", "below 0"),
    ("beta           = 0.7", "beta           = 0", "beta must be above 0"),
    ("alpha_step     = 0.025", "alpha_step     = 0.0", "alpha_step must be above 0"),
    ("mag_codes      = 16", "mag_codes      = 16.5", "whole number"),
    ("sense_units    = 8", "sense_units    = 8.5", "whole number"),
    ("q9_units       = 1", "q9_units       = 0", "below 1"),
    ("q8_feed        = 1", "q8_feed        = true", "not a number"),
])
def test_bad_prediction_value_fails(tmp_path, old, new, words):
    path = _variant(tmp_path, old, new)
    with pytest.raises(PredictError, match=words):
        predict.load_model(path)


@pytest.mark.parametrize("key", ["alpha", "beta_zero", "beta_step"])
def test_the_former_keys_are_not_read(tmp_path, key):
    path = _variant(tmp_path, "beta           = 0.7", f"{key} = 0.7")
    with pytest.raises(PredictError, match="'beta' is missing"):
        predict.load_model(path)


def test_missing_fit_file_fails(tmp_path):
    for name in ("hbt_typ.toml", "hbt_bcs.toml", "hbt_wcs.toml"):
        shutil.copy(store.FIT_DIR / name, tmp_path / name)
    with pytest.raises(store.FitFileError, match="mos_hv_tt.toml"):
        predict.predict(DESIGN, "tt", (8, 4), fit_dir=tmp_path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\n")
    with pytest.raises(PredictError, match="without name or process"):
        predict.predict(DESIGN, "tt", (8, 4), limits=path)


@pytest.mark.parametrize("old, new, words", [
    ("nm18_w_um      = 1\n", "nm18_w_um      = 60.0\n", "NM18: W/L 30 is outside the fitted range"),
    ("nm17_w_um      = 3.2", "nm17_w_um      = 0.9", "NM17: W/L 0.45 is outside the fitted range"),
    ("nm17_l_um      = 2", "nm17_l_um      = 3", "not the fitted L"),
    ("rd_feed        = 3", "rd_feed        = 30", "Q9 carries more than"),
])
def test_design_outside_the_fitted_devices_fails(tmp_path, old, new, words):
    path = _variant(tmp_path, old, new)
    with pytest.raises(PredictError, match=words):
        predict.predict(path, "tt", (8, 4))


def _narrowed(monkeypatch, **changes):
    """Load the MOS fit with its NMOS window changed."""
    load = mos.load

    def narrowed(corner, fit_dir=None):
        fit = load(corner, fit_dir)
        device = dataclasses.replace(fit.devices[predict.NMOS], **changes)
        return dataclasses.replace(fit, devices={**fit.devices, predict.NMOS: device})

    monkeypatch.setattr(predict.mos, "load", narrowed)


@pytest.mark.parametrize("edge, scale, passes", [
    ("current_max_a", 1 + 1e-6, True), ("current_max_a", 1 - 1e-6, False),
    ("current_min_a", 1 - 1e-6, True), ("current_min_a", 1 + 1e-6, False),
])
def test_currents_just_inside_and_past_the_fit_while_q5_conducts(monkeypatch, edge, scale, passes):
    points = predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS).points
    conducting = [p for p in points if p.icq5_a > 0]
    assert [p.temp_c for p in conducting] == [125.0]
    currents = [p.ictat_a for p in conducting] + [p.inm18_a for p in conducting]
    bound = (max if edge == "current_max_a" else min)(currents) * scale
    _narrowed(monkeypatch, **{edge: bound})
    if passes:
        predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)
    else:
        with pytest.raises(PredictError, match="125 C: NM1[78] carries .* outside the fitted"):
            predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_nm17_past_the_fits_top_fails_while_q5_is_off(monkeypatch, scale, passes):
    cold = _solve(27.0)
    assert cold.icq5_a == 0.0
    _narrowed(monkeypatch, current_max_a=cold.ictat_a * scale, current_min_a=cold.ictat_a / 10)
    if passes:
        _solve(27.0)
    else:
        with pytest.raises(PredictError, match="27 C: NM17 carries"):
            _solve(27.0)


def test_nm17_under_the_fit_stands_while_q5_is_off():
    # 8.6 nA at 27 C and 10 pA at -40 C, under the fitted 10 nA, and Q5 off at both
    points = [_solve(-40.0), _solve(27.0)]
    least = predict.corner_inputs("tt").nmos.devices[predict.NMOS].current_min_a
    assert all(p.ictat_a < least and p.icq5_a == 0.0 for p in points)


def test_command_prints_the_curve(capsys):
    assert cli.main(["predict", str(DESIGN), "--corner", "tt", "--codes", "8,4"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("# hoptrim predict")
    _line(text, "t1_c")


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "nokit"], "unknown corner 'nokit'"),
    (["--codes", "8"], "codes '8'"),
    (["--fits", "absent"], "absent"),
])
def test_command_refuses_with_one_line(capsys, arguments, words):
    assert cli.main(["predict", str(DESIGN)] + arguments) != 0
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1 and words in error


# ============================================================================
# Compensation against ngspice
# ============================================================================

# Largest gaps of the model from ngspice at tt and codes 8,4 on the test design
NODE_LIMIT_V  = 3e-3
VREF_LIMIT_V  = 1e-3
ICQ5_LIMIT    = 0.1
OFF_LIMIT_A   = 1e-10

NGSPICE_TEMPS_C = (27.0, 70.0, 85.0, 125.0)
PROBES = ("v(vref)", "v(xdut.p17)", "v(xdut.q8)", "@q.xdut.xq5_0.qnpn13g2[ic]")


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compensation")
    loaded = design_file.load(DESIGN)
    cells = [netlist.write(cell, loaded, folder) for cell in ("npn_array", "rstring", "bandgap")]
    corner = {c.name: c for c in deck.corners()}["tt"]
    body = "\n".join([*deck.libraries(spice.models_dir(), corner.sections()), ".param vdd = 3.3"])
    body += "\n" + deck.coded_bench("compensation against the model", cells, (8, 4))
    points = [spice.OpPoint(f"{temp:g} C", (), temp) for temp in NGSPICE_TEMPS_C]
    result = spice.run_points("compensation", body, points, PROBES, folder)
    return dict(zip(NGSPICE_TEMPS_C, result.values))


@pytest.fixture(scope="module")
def modelled():
    result = predict.predict(DESIGN, "tt", (8, 4), temps_c=GRID)
    return result, {temp: _at(result, temp) for temp in NGSPICE_TEMPS_C}


@pytest.mark.parametrize("temp", NGSPICE_TEMPS_C)
def test_gates_and_vref_against_ngspice(simulated, modelled, temp):
    vref, p17, q8, _ = simulated[temp]
    point = modelled[1][temp]
    assert abs(point.gate17_v - p17) <= NODE_LIMIT_V, (point.gate17_v, p17)
    assert abs(point.gate18_v - q8) <= NODE_LIMIT_V, (point.gate18_v, q8)
    assert abs(point.vref_v - vref) <= VREF_LIMIT_V, (point.vref_v, vref)


def test_q5_and_t1_against_ngspice(simulated, modelled):
    result, points = modelled
    for temp in (27.0, 70.0):
        assert simulated[temp][3] < OFF_LIMIT_A and points[temp].icq5_a == 0.0
    for temp in (85.0, 125.0):
        icq5 = simulated[temp][3]
        assert icq5 > 1e-8
        assert abs(points[temp].icq5_a / icq5 - 1) <= ICQ5_LIMIT, (points[temp].icq5_a, icq5)
    assert 70.0 < result.t1_c < 85.0


# ============================================================================
# First-order Vref against a pair run
# ============================================================================

def test_first_order_vref_against_ngspice(tmp_path):
    rows = predict.first_order_against_ngspice(DESIGN, "hbt_typ", folder=tmp_path)
    assert [row["temp_c"] for row in rows] == [-40.0, 27.0, 125.0]
    for row in rows:
        assert abs(row["error_pct"]) <= predict.PAIR_LIMIT_PCT, row
        assert row["pass"]


def _pair(scale_delta=1.0, swap=False):
    """A synthetic pair run from the fits themselves, on the 1 C grid."""
    fits = predict.vbe.load("hbt_typ")
    temps = [float(t) for t in predict.hbt.sweep_temps()]
    vbe2 = predict.vbe.evaluate(fits, "ptat", 2e-6, temps)
    vbe1 = predict.vbe.evaluate(fits, "ptat", 2e-6 / 8, temps)
    vbe1 = [b - scale_delta * (b - a) for a, b in zip(vbe1, vbe2)]
    return (temps, vbe1, vbe2) if swap else (temps, vbe2, vbe1)


def test_first_order_check_passes_the_fits_own_pair():
    rows = predict.first_order_against_ngspice(DESIGN, simulated=_pair())
    assert all(row["pass"] for row in rows)


@pytest.mark.parametrize("pair", [_pair(scale_delta=2.0), _pair(swap=True), _pair(scale_delta=1.02)])
def test_first_order_check_fails_a_doubled_swapped_or_slightly_wrong_difference(pair):
    rows = predict.first_order_against_ngspice(DESIGN, simulated=pair)
    assert not all(row["pass"] for row in rows)


def test_pair_run_off_the_grid_fails(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text("".join(f"{t} 0.7 0.65\n" for t in range(-40, 126, 5)))
    with pytest.raises(PredictError, match="temperatures"):
        predict.read_pair(path)


def test_pair_run_with_an_unparsed_line_fails(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text("-40 0.7 0.65\n-39 nan-ish 0.65\n")
    with pytest.raises(predict.spice.SpiceError):
        predict.read_pair(path)


def test_pair_run_missing_a_temperature_fails():
    temps, vbe2, vbe1 = _pair()
    del temps[67], vbe2[67], vbe1[67]
    with pytest.raises(PredictError, match="27 C"):
        predict.first_order_against_ngspice(DESIGN, simulated=(temps, vbe2, vbe1))
