# ----------------------------------------------------------------------------
# test_predict.py    Vref(T) prediction and its first-order check
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil

import pytest

from hoptrim import cli, derive, predict
from hoptrim.design import ROOT
from hoptrim.fit import mos, store
from hoptrim.predict import PredictError

DESIGN = ROOT / "tests" / "cases" / "provisional_design.toml"


def _variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, new))
    return path


def _line(text, key):
    return next(line for line in text.splitlines() if line.startswith(key))


# ============================================================================
# Prediction on the provisional design
# ============================================================================

@pytest.fixture(scope="module")
def typical():
    return predict.predict(DESIGN, "tt", (8, 4))


# Q5 is off up to 50 C and conducts from 55 C
@pytest.fixture(scope="module")
def conducting(tmp_path_factory):
    path = _variant(tmp_path_factory.mktemp("conducting"), "alpha       = 0.606",
                    "alpha       = 1.2")
    return path, predict.predict(path, "tt", (8, 4))


def test_prediction_covers_the_range_in_5c_steps(typical):
    temps = [point.temp_c for point in typical.points]
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert all(b - a == 5.0 for a, b in zip(temps, temps[1:]))


def test_prediction_is_marked_provisional(typical):
    assert "provisional" in typical.status
    assert "# design status: provisional" in predict.render(typical)


def test_prediction_adds_the_compensation_to_the_first_order_vref(typical, conducting):
    card = predict.kitcard.rppd("res_typ")
    for path, result in ((DESIGN, typical), conducting):
        model = predict.load_model(path)
        for point in result.points:
            r9 = predict._resistance(model.r9_ohm, 1.0, card, point.temp_c)
            added = r9 * (point.ictat_a + point.icq5_a)
            assert point.vref_v == pytest.approx(point.first_v + added, abs=1e-12)
            excess = model.alpha * point.ictat_a - point.inm18_a
            assert point.icq5_a == pytest.approx(max(0.0, excess))


def test_first_order_vref_at_25c_against_hand_calculation(typical):
    model = predict.load_model(DESIGN)
    fits = predict.vbe.load("hbt_typ")
    point = next(p for p in typical.points if p.temp_c == 25.0)
    card = predict.kitcard.rppd("res_typ")
    r5, r8, r9, rc = (predict._resistance(value, 1.0, card, 25.0)
                      for value in (model.r5_ohm, model.r8_ohm, model.r9_ohm, model.rc_ohm))
    thermal = 1.380649e-23 * 298.15 / 1.602176634e-19
    nf = predict._emission(fits, 1e-7, 1e-6, 25.0)

    # G VBE2 + 2 nF VT ln 8 (R5 + R9)/R8 at r = 1
    hand = (1 + (r5 + r9) / rc) * point.vbe2_v + 2 * nf * thermal * math.log(8) * (r5 + r9) / r8
    assert point.first_v == pytest.approx(hand, rel=1e-4)


def test_render_prints_every_temperature_and_the_figures(typical):
    text = predict.render(typical)
    assert len([line for line in text.splitlines() if line[:1] == " "]) == 34 + 1
    for key in ("box_tc_ppm", "first_tc_ppm", "extrema_c", "t1_c"):
        _line(text, key)
    assert float(_line(text, "box_tc_ppm").split()[1]) == pytest.approx(typical.box_tc_ppm, abs=1e-3)


def test_higher_magnitude_code_raises_vref():
    low = predict.predict(DESIGN, "tt", (7, 4), temps_c=(-40.0, 27.0, 125.0))
    high = predict.predict(DESIGN, "tt", (9, 4), temps_c=(-40.0, 27.0, 125.0))
    assert high.points[1].first_v > low.points[1].first_v


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high"])
def test_prediction_runs_at_every_corner(corner):
    result = predict.predict(DESIGN, corner, (8, 4))
    assert len(result.points) == 34 and math.isfinite(result.box_tc_ppm)


# ============================================================================
# Compensation branch
# ============================================================================

def test_icq5_is_zero_where_alpha_ictat_is_below_inm18(conducting):
    path, result = conducting
    alpha = predict.load_model(path).alpha
    off = [point for point in result.points if alpha * point.ictat_a < point.inm18_a]
    assert 0 < len(off) < len(result.points)
    assert all(point.icq5_a == 0.0 for point in off)
    assert off[-1].temp_c < result.t1_c < off[-1].temp_c + 5.0


def test_nm18_current_against_a_hand_solve_at_25c(typical, tmp_path):
    model = predict.load_model(DESIGN)
    corner = predict.corners()["tt"]
    fits = predict.vbe.load(corner.hbt)
    point = next(p for p in typical.points if p.temp_c == 25.0)
    thermal = 1.380649e-23 * 298.15 / 1.602176634e-19

    # Q7 at beta ICTAT, Q6 at INM18 over M units
    q7 = predict.beta_of_code(model, 4) * point.ictat_a
    gate = predict.vbe.evaluate(fits, "constant", q7, [25.0])[0]
    nf = predict._emission(fits, q7 / model.m_ratio, q7, 25.0)
    drain = nf * thermal * math.log(model.m_ratio * q7 / point.inm18_a)
    hand = mos.drain_current(mos.load(corner.mos), predict.NMOS, model.nm18_w_um,
                             model.nm18_l_um, gate, drain, 0.0, 25.0)
    assert hand == pytest.approx(point.inm18_a, rel=1e-6)

    # Twice the Q6 units
    path = _variant(tmp_path, "m_ratio     = 8", "m_ratio     = 16")
    doubled = predict.predict(path, "tt", (8, 4), temps_c=(-40.0, 25.0, 125.0)).points[1]
    assert doubled.inm18_a > 1.05 * point.inm18_a


def test_nm17_drain_sits_at_its_gate_at_25c(typical):
    model = predict.load_model(DESIGN)
    corner = predict.corners()["tt"]
    fits = predict.vbe.load(corner.hbt)
    point = next(p for p in typical.points if p.temp_c == 25.0)
    card = predict.kitcard.rppd("res_typ")
    r5, r8, rc = (predict._resistance(value, 1.0, card, 25.0)
                  for value in (model.r5_ohm, model.r8_ohm, model.rc_ohm))
    nf = predict._emission(fits, 1e-7, 1e-6, 25.0)

    gate = point.source_v + derive.vgs17(point.vbe2_v, nf, 298.15, r5, r8, rc,
                                         predict.ratio_of_code(model, 8), model.ratio)
    hand = mos.drain_current(mos.load(corner.mos), predict.NMOS, model.nm17_w_um,
                             model.nm17_l_um, gate, gate, point.source_v, 25.0)
    assert hand == pytest.approx(point.ictat_a, rel=1e-6)


# ============================================================================
# Codes and the crossover
# ============================================================================

def test_reset_code_gives_equal_branch_currents():
    model = predict.load_model(DESIGN)
    assert predict.ratio_of_code(model, model.mag_reset) == 1.0
    assert predict.ratio_of_code(model, model.mag_reset + 1) == pytest.approx(1 + model.mag_step)


@pytest.mark.parametrize("codes", [(16, 4), (-1, 4), (8, 8), (8, -1)])
def test_code_outside_its_range_fails(codes):
    with pytest.raises(PredictError, match="code"):
        predict.predict(DESIGN, "tt", codes, temps_c=(-40.0, 27.0, 125.0))


@pytest.mark.parametrize("text", ["8", "8,4,1", "a,4", "8;4", ""])
def test_garbled_codes_fail(text):
    with pytest.raises(PredictError, match="codes"):
        predict.parse_codes(text)


def _point(temp, ictat, inm18):
    return predict.Point(temp, 0.0, 0.0, 0.0, ictat, inm18, 0.0, 0.0)


@pytest.mark.parametrize("inm18, crossing", [
    ((2.3, 1.9, 1.9), 23.75),
    ((1.9, 2.3, 2.3), 21.25),
    ((2.3, 1.9, 2.3), 23.75),
], ids=["on_going_up", "off_going_up", "lowest_of_two"])
def test_crossover_interpolates_in_either_sense(inm18, crossing):
    points = [_point(t, 1.0, i) for t, i in zip((20.0, 25.0, 30.0), inm18)]
    assert predict.crossover(reversed(points), 2.0) == pytest.approx(crossing)


@pytest.mark.parametrize("inm18", [3.0, 1.0])
def test_no_crossover_in_range_gives_none(inm18):
    points = [_point(t, 1.0, inm18) for t in (20.0, 25.0, 30.0)]
    assert predict.crossover(points, 2.0) is None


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
    ("r8_kohm     = 29.8", "r8_kohm     = \"29.8\"", "not a number"),
    ("r8_kohm     = 29.8", "r8_kohm     = 0.0", "must be above 0"),
    ("r9_kohm", "r9_ohms", "'r9_kohm' is missing"),
    ("mag_codes   = 16", "mag_codes   = 16.5", "whole number"),
])
def test_bad_prediction_value_fails(tmp_path, old, new, words):
    path = _variant(tmp_path, old, new)
    with pytest.raises(PredictError, match=words):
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


@pytest.mark.parametrize("changes, words", [
    ({"r5_kohm     = 40.7": "r5_kohm     = 5.0"}, "ICTAT is below"),
    ({"beta_zero   = 1.407": "beta_zero   = 20.0"}, "ICTAT is above"),
    ({"r9_kohm     = 89.9": "r9_kohm     = 160.0"}, "above the fitted body bias"),
    ({"nm18_w_um   = 3.84": "nm18_w_um   = 60.0"}, "NM18: W/L 30 is outside the fitted range"),
])
def test_design_outside_the_fitted_devices_fails(tmp_path, changes, words):
    text = DESIGN.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "bandgap.toml"
    path.write_text(text)
    with pytest.raises(PredictError, match=words):
        predict.predict(path, "tt", (8, 4))


THREE_TEMPS = (-40.0, 27.0, 125.0)


def _narrowed(monkeypatch, **changes):
    """Load the MOS fit with its NMOS window changed."""
    load = mos.load

    def narrowed(corner, fit_dir=None):
        fit = load(corner, fit_dir)
        device = dataclasses.replace(fit.devices[predict.NMOS], **changes)
        return dataclasses.replace(fit, devices={**fit.devices, predict.NMOS: device})

    monkeypatch.setattr(predict.mos, "load", narrowed)


@pytest.mark.parametrize("scale, passes", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_nm17_source_just_inside_and_past_the_fitted_body_bias(monkeypatch, scale, passes):
    highest = max(p.source_v for p in predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS).points)
    _narrowed(monkeypatch, bulks_v=(0.0, highest * scale))
    if passes:
        predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)
    else:
        with pytest.raises(PredictError, match="above the fitted body bias"):
            predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)


@pytest.mark.parametrize("edge, scale, passes", [
    ("current_max_a", 1 + 1e-6, True), ("current_max_a", 1 - 1e-6, False),
    ("current_min_a", 1 - 1e-6, True), ("current_min_a", 1 + 1e-6, False),
])
def test_nm17_current_just_inside_and_past_the_fitted_currents(monkeypatch, edge, scale, passes):
    points = predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS).points
    currents = [p.ictat_a for p in points] + [p.inm18_a for p in points if p.icq5_a > 0]
    bound = (max if edge == "current_max_a" else min)(currents) * scale
    _narrowed(monkeypatch, **{edge: bound})
    if passes:
        predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)
    else:
        with pytest.raises(PredictError, match="outside the fitted"):
            predict.predict(DESIGN, "tt", (8, 4), temps_c=THREE_TEMPS)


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
