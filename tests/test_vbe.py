# ----------------------------------------------------------------------------
# test_vbe.py    VBE from the fits, card mapping and ngspice comparison
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil
import tomllib

import pytest

from cases import hbt_cases
from hoptrim import cli, kitcard, spice, vbe
from hoptrim.fit import hbt, store

CARD = kitcard.npn13g2()


def _copy(tmp_path, corner="hbt_typ"):
    folder = tmp_path / "fits"
    folder.mkdir(exist_ok=True)
    shutil.copyfile(store.FIT_DIR / hbt.file_name(corner), folder / hbt.file_name(corner))
    return folder


def _pair(name, low, high):
    return vbe.Pair(name, low, high, 1.02, 1.6e-4)


# ============================================================================
# Evaluation
# ============================================================================

@pytest.mark.parametrize("bias", hbt.BIASES)
def test_fitted_current_gives_the_fitted_curve(bias):
    data = store.load(store.FIT_DIR / "hbt_typ.toml")
    table = data[bias]["i1u"]
    values = vbe.vbe("hbt_typ", bias, 1e-6, [27.0, -40.0, 125.0])
    assert values[0] == pytest.approx(table["vbe_t0_v"], abs=1e-12)
    # The file holds 7 digits, so the curve and the raw values round by about 0.15 uV together
    for value, raw in zip(values[1:], (table["vbe_raw_v"][0], table["vbe_raw_v"][2])):
        assert abs(value - raw) <= (table["residual_uv"] + 0.2) * 1e-6


def test_step_from_the_nearest_current_with_nf():
    fits = vbe.load("hbt_typ")
    curve = next(item for item in fits.curves["ptat"] if item.current_a == 3e-6)
    pair = next(item for item in fits.pairs if item.low_a == 1.25e-6)
    for temp in (-40.0, 0.0, 27.0, 85.0, 125.0):
        temp_k = temp + 273.15
        emission = pair.nf * (1 + pair.tnf_per_k * (temp - fits.tnom_c))
        expected = vbe.curve_vbe(curve, fits.t0_k, temp) \
            + emission * hbt.thermal_voltage(temp_k) * math.log(2e-6 / 3e-6)
        assert vbe.vbe("hbt_typ", "ptat", 2e-6, [temp])[0] == pytest.approx(expected, abs=1e-12)


def test_vbe_falls_with_temperature_and_rises_with_current():
    cold, hot = vbe.vbe("hbt_bcs", "constant", 2e-6, [-40.0, 125.0])
    assert cold - hot > 0.2
    low = vbe.vbe("hbt_wcs", "ptat", 4e-6, [27.0])[0]
    high = vbe.vbe("hbt_wcs", "ptat", 5e-6, [27.0])[0]
    assert 5e-3 < high - low < 7e-3


@pytest.mark.parametrize("current, start", [
    (5.5e-7, 1e-6),     # from above, just past the geometric mean of 0.3 and 1 uA
    (5.4e-7, 3e-7),     # from below, just short of it
    (2e-6, 3e-6),
    (1.5e-6, 1e-6),
    (1.5e-7, 1e-7),
    (6e-6, 1e-5),
    (1e-5, 1e-5),
])
def test_nearest_current_both_sides(current, start):
    assert vbe.nearest_current(current, [1e-7, 3e-7, 1e-6, 3e-6, 1e-5]) == start
    assert vbe.nearest_current(current, [1e-5, 3e-6, 1e-6, 3e-7, 1e-7]) == start


def test_nearest_current_tie_takes_the_lower():
    assert vbe.nearest_current(2e-6, [1e-6, 4e-6]) == 1e-6
    assert vbe.nearest_current(2e-6, [4e-6, 1e-6]) == 1e-6


@pytest.mark.parametrize("low, high, name", [
    (1e-6, 1.5e-6, "middle"),
    (2e-6, 3e-6, "upper"),
    (1e-7, 1.5e-7, "lower"),
])
def test_nearest_pair_both_orders(low, high, name):
    pairs = [_pair("lower", 1e-7, 8e-7), _pair("middle", 3e-7, 2.4e-6), _pair("upper", 1.25e-6, 1e-5)]
    assert vbe.nearest_pair(low, high, pairs).name == name
    assert vbe.nearest_pair(low, high, pairs[::-1]).name == name


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("current", [1e-7, 0.1e-6, 0.1 * 1e-6, 1e-5, 10e-6])
def test_range_ends_are_served(current):
    assert len(vbe.vbe("hbt_typ", "constant", current, [27.0])) == 1


@pytest.mark.parametrize("current", [1e-7 * (1 - 1e-6), 1e-5 * (1 + 1e-6), 5e-8, 2e-5, 0.0, -1e-6])
def test_current_outside_the_range_fails(current):
    with pytest.raises(vbe.VbeError, match="outside the fitted range"):
        vbe.vbe("hbt_typ", "constant", current, [27.0])


@pytest.mark.parametrize("current", [math.nan, math.inf, "1e-6", None])
def test_current_not_a_number_fails(current):
    with pytest.raises(vbe.VbeError, match="not a finite number"):
        vbe.vbe("hbt_typ", "constant", current, [27.0])


def test_temperature_ends_are_served():
    assert len(vbe.vbe("hbt_typ", "ptat", 1e-6, [-40.0, 125.0])) == 2


@pytest.mark.parametrize("temps", [[-40.001], [125.001], [27.0, 150.0], [-55.0, 27.0]])
def test_temperature_outside_the_range_fails(temps):
    with pytest.raises(vbe.VbeError, match="outside the fitted range -40 C to 125 C"):
        vbe.vbe("hbt_typ", "ptat", 1e-6, temps)


@pytest.mark.parametrize("temps, words", [([], "no temperature"), ([math.nan], "not a finite number")])
def test_temperature_missing_or_garbled_fails(temps, words):
    with pytest.raises(vbe.VbeError, match=words):
        vbe.vbe("hbt_typ", "ptat", 1e-6, temps)


def test_unknown_corner_fails():
    with pytest.raises(vbe.VbeError, match="unknown HBT corner 'nokit'"):
        vbe.vbe("nokit", "constant", 1e-6, [27.0])


def test_unknown_bias_fails():
    with pytest.raises(vbe.VbeError, match="unknown bias 'square'"):
        vbe.vbe("hbt_typ", "square", 1e-6, [27.0])


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(store.FitFileError, match="fit file not found"):
        vbe.vbe("hbt_typ", "constant", 1e-6, [27.0], tmp_path)


@pytest.mark.parametrize("name", sorted(hbt_cases.FIT_FILE_GARBLES))
def test_garbled_fit_file_fails(tmp_path, name):
    folder = _copy(tmp_path)
    path = folder / "hbt_typ.toml"
    path.write_text(hbt_cases.garble(path.read_text(), name))
    words = hbt_cases.FIT_FILE_GARBLES[name][2]
    with pytest.raises(store.FitFileError, match=words) as error:
        vbe.vbe("hbt_typ", "constant", 1e-6, [27.0], folder)
    assert "\n" not in str(error.value)


# ============================================================================
# Command
# ============================================================================

def test_command_prints_temperature_and_vbe(capsys):
    status = cli.main(["vbe", "--corner", "hbt_typ", "--bias", "ptat", "--current", "2e-6",
                       "--temp", "-40", "27", "125"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    expected = vbe.vbe("hbt_typ", "ptat", 2e-6, [-40.0, 27.0, 125.0])
    assert [line.split()[0] for line in lines] == ["-40", "27", "125"]
    assert [float(line.split()[1]) for line in lines] == pytest.approx(expected, abs=5e-7)


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "nokit", "--bias", "ptat", "--current", "1e-6", "--temp", "27"], "nokit"),
    (["--corner", "hbt_typ", "--bias", "ptat", "--current", "1", "--temp", "27"], "outside"),
    (["--corner", "hbt_typ", "--bias", "ptat", "--current", "1e-6", "--temp", "130"], "outside"),
    (["--corner", "hbt_typ", "--bias", "ptat", "--current", "1e-6", "--temp", "27",
      "--fits", "absent/fits"], "not found"),
])
def test_command_refuses_with_one_line(capsys, arguments, words):
    assert cli.main(["vbe"] + arguments) == 1
    error = capsys.readouterr().err
    assert words in error and error.count("\n") == 1


# ============================================================================
# Card mapping
# ============================================================================

@pytest.mark.parametrize("t0_k", [300.15, 320.0])
@pytest.mark.parametrize("bias", hbt.BIASES)
def test_card_mapping_is_the_vbic_junction(t0_k, bias):
    """With T0 away from Tnom the bracket needs VBE0 / (1 + TNF (T0 - Tnom))."""
    temps = [-40.0, 27.0, 85.0, 125.0]
    exact = hbt_cases.vbic_vbe(CARD, 1.0, bias, 1e-6, temps, t0_k)
    vbe0 = float(hbt_cases.vbic_vbe(CARD, 1.0, bias, 1e-6, [t0_k - 273.15], t0_k)[0])
    for temp, value in zip(temps, exact):
        assert vbe.card_vbe(temp, vbe0, hbt.ZETA[bias], CARD, t0_k) == pytest.approx(value, abs=1e-9)


def test_card_mapping_without_the_divisor_is_off_away_from_tnom():
    t0_k = 320.0
    vbe0 = float(hbt_cases.vbic_vbe(CARD, 1.0, "constant", 1e-6, [t0_k - 273.15], t0_k)[0])
    undivided = dataclasses.replace(CARD, tnf=0.0)
    exact = hbt_cases.vbic_vbe(CARD, 1.0, "constant", 1e-6, [125.0], t0_k)[0]
    scale = 1 + CARD.tnf * (125.0 + 273.15 - 300.15)
    wrong = scale * vbe.card_vbe(125.0, vbe0, 0.0, undivided, t0_k)
    assert abs(wrong - exact) > 1e-4


@pytest.mark.parametrize("corner", hbt.CORNERS)
def test_card_check_holds_every_point(corner):
    rows = vbe.card_check(corner)
    assert len(rows) == 2 * len(hbt.CURRENTS) * 3
    assert all(row["pass"] for row in rows), vbe.worst(rows)
    assert abs(vbe.worst(rows)["gap_mv"]) <= vbe.CARD_GAP_LIMIT_MV
    assert all(abs(row["gap_mv"]) < 0.05 for row in rows if row["temp_c"] == 27.0)


@pytest.mark.parametrize("swap", ["tnf_sign", "ln_twice"])
@pytest.mark.parametrize("corner", hbt.CORNERS)
def test_swapped_mapping_fails_the_bound(corner, swap):
    if swap == "tnf_sign":
        card = dataclasses.replace(CARD, tnf=-CARD.tnf)
    else:
        card = dataclasses.replace(CARD, xis=2 * CARD.xis, nf=2 * CARD.nf)
    rows = vbe.card_check(corner, card=card)
    hot = [row for row in rows if row["temp_c"] != 27.0]
    assert not any(row["pass"] for row in hot)
    assert min(abs(row["gap_mv"]) for row in hot) > 4 * vbe.CARD_GAP_LIMIT_MV


@pytest.mark.parametrize("margin_mv, passes", [(-0.002, True), (0.002, False)])
def test_card_gap_at_the_bound(tmp_path, margin_mv, passes):
    """Move one curve's VBE at T0 so its 125 C gap sits just inside or past the bound."""
    folder = _copy(tmp_path)
    path = folder / "hbt_typ.toml"
    data = tomllib.loads(path.read_text())
    table = data["constant"]["i0u1"]
    curve = vbe.Curve(table["current_a"], table["vg0_v"], table["vbe_t0_v"], table["eta_minus_zeta"],
                      tuple(table["vbe_raw_v"]))
    fitted = vbe.curve_vbe(curve, hbt.T0, 125.0)
    gap_now = (fitted - vbe.card_vbe(125.0, curve.vbe_raw_v[1], 0.0, CARD)) * 1e3
    target = math.copysign(vbe.CARD_GAP_LIMIT_MV + margin_mv, gap_now)
    slope = (1 + CARD.tnf * 98.0) * (398.15 / 300.15)
    table["vbe_raw_v"][1] += (gap_now - target) * 1e-3 / slope
    store.write(path, data, hbt.header("hbt_typ"))

    rows = vbe.card_check("hbt_typ", folder)
    worst = vbe.worst(rows)
    assert (worst["bias"], worst["current_a"], worst["temp_c"]) == ("constant", 1e-7, 125.0)
    assert abs(worst["gap_mv"]) == pytest.approx(vbe.CARD_GAP_LIMIT_MV + margin_mv, abs=5e-4)
    assert worst["pass"] is passes


def test_card_check_without_the_card_fails(tmp_path):
    with pytest.raises(vbe.VbeError, match="model file not found"):
        vbe.card_check("hbt_typ", models=tmp_path)


def test_card_check_without_a_point_at_t0_fails(tmp_path):
    folder = _copy(tmp_path)
    path = folder / "hbt_typ.toml"
    path.write_text(path.read_text().replace("raw_temps_c       = [-40, 27, 125]",
                                             "raw_temps_c       = [-40, 25, 125]"))
    with pytest.raises(vbe.VbeError, match="no simulated VBE at T0"):
        vbe.card_check("hbt_typ", folder)


def test_card_check_garbled_file_fails(tmp_path):
    folder = _copy(tmp_path)
    path = folder / "hbt_typ.toml"
    path.write_text(hbt_cases.garble(path.read_text(), "truncated"))
    with pytest.raises(store.FitFileError):
        vbe.card_check("hbt_typ", folder)


# ============================================================================
# Against ngspice
# ============================================================================

@pytest.mark.parametrize("gap_mv, temp, passes", [
    (0.2999, 27.0, True), (-0.2999, -40.0, True), (0.3001, 27.0, False), (-0.3001, 125.0, False),
])
def test_ngspice_millivolt_bound(gap_mv, temp, passes):
    assert vbe.within_ngspice_limits(temp, 0.6 + gap_mv * 1e-3, 0.6) is passes


@pytest.mark.parametrize("reference_v, temp, passes", [
    (0.0934, 125.0, True),      # 0.28 mV is 0.2998 %
    (0.0933, 125.0, False),     # 0.28 mV is 0.3001 %
    (0.0933, 27.0, True),       # the percent bound holds at 125 C only
])
def test_ngspice_percent_bound_at_125c(reference_v, temp, passes):
    assert vbe.within_ngspice_limits(temp, reference_v + 0.28e-3, reference_v) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude(order):
    rows = [{"gap_mv": 0.1, "name": "a"}, {"gap_mv": -0.2, "name": "b"}, {"gap_mv": 0.15, "name": "c"}]
    assert vbe.worst(rows[::order])["name"] == "b"


@pytest.mark.parametrize("rows", [[], [{"gap_mv": math.nan}]])
def test_worst_of_nothing_fails(rows):
    with pytest.raises(vbe.VbeError):
        vbe.worst(rows)


@pytest.mark.parametrize("corner", hbt.CORNERS)
def test_vbe_against_ngspice(tmp_path, corner):
    rows = vbe.vbe_against_ngspice(corner, workers=3, folder=tmp_path)
    assert len(rows) == 2 * len(vbe.CHECK_CURRENTS) * len(vbe.CHECK_TEMPS)
    assert all(row["pass"] for row in rows), vbe.worst(rows)
    starts = {(row["current_a"], row["from_a"]) for row in rows}
    assert (5.5e-7, 1e-6) in starts and (2e-6, 3e-6) in starts
    assert (1.5e-7, 1e-7) in starts and (4.5e-6, 3e-6) in starts


def test_model_without_nf_fails_against_ngspice(tmp_path):
    """DR2: an ideal emission coefficient of 1 misses by more than the bound."""
    fits = vbe.load("hbt_typ")
    ideal = dataclasses.replace(fits, pairs=tuple(dataclasses.replace(pair, nf=1.0, tnf_per_k=0.0)
                                                  for pair in fits.pairs))
    rows = vbe.vbe_against_ngspice("hbt_typ", currents=(6e-6,), workers=2, folder=tmp_path, fits=ideal)
    hot = [row for row in rows if row["temp_c"] == 125.0]
    assert not any(row["pass"] for row in hot)


def test_ngspice_comparison_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("HOPTRIM_NGSPICE", str(tmp_path / "no-ngspice"))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        vbe.vbe_against_ngspice("hbt_typ", folder=tmp_path)


def test_ngspice_comparison_off_the_sweep_grid_fails(tmp_path):
    with pytest.raises(vbe.VbeError, match="no simulated point at 26.5 C"):
        vbe.vbe_against_ngspice("hbt_typ", currents=(2e-6,), temps_c=(26.5,), folder=tmp_path)
