# ----------------------------------------------------------------------------
# test_kitcard.py    Card reader against the kit notes and damaged cards
# ----------------------------------------------------------------------------

import pytest

from cases import kitcard_cases
from hoptrim import kitcard, spice


@pytest.fixture
def models(tmp_path):
    return kitcard_cases.copy(spice.models_dir(), tmp_path / "models")


# ============================================================================
# Values of the kit
# ============================================================================

def test_npn13g2_equals_kit_notes():
    card = kitcard.npn13g2()
    assert card.nf == 1.018
    assert card.tnf == 1.5e-4
    assert card.ea == 1.056
    assert card.xis == 2.30
    assert card.vaf == 189
    assert card.tnom_c == 27
    assert card.is_expression == "4.81E-17*(Nx*0.25)*vbic_is"
    assert card.saturation_current(1, 1.0) == pytest.approx(1.2025e-17, rel=1e-12)
    assert card.saturation_current(4, 1.26) == pytest.approx(4.81e-17 * 1.26, rel=1e-12)


@pytest.mark.parametrize("corner, factor", [("hbt_typ", 1.0), ("hbt_bcs", 1.26), ("hbt_wcs", 0.74)])
def test_is_factor_per_corner(corner, factor):
    assert kitcard.hbt_is_factor(corner) == factor


def test_unknown_hbt_corner_fails():
    with pytest.raises(kitcard.CardError, match="section nokit not found"):
        kitcard.hbt_is_factor("nokit")


@pytest.mark.parametrize("section, sheet", [("res_typ", 260.0), ("res_bcs", 234.0), ("res_wcs", 286.0)])
def test_rppd_equals_kit_notes(section, sheet):
    card = kitcard.rppd(section)
    assert card.rsh_parameter == "rsh_rppd"
    assert card.rsh == sheet
    assert card.tc1 == pytest.approx(170e-6, rel=1e-12)
    assert card.tc2 == pytest.approx(0.4e-6, rel=1e-12)


def test_copy_reads_as_the_kit(models):
    assert kitcard.npn13g2(models) == kitcard.npn13g2()
    assert kitcard.rppd("res_bcs", models) == kitcard.rppd("res_bcs")


# ============================================================================
# Numbers
# ============================================================================

@pytest.mark.parametrize("text, value", [
    ("189", 189.0), ("0.00015", 1.5e-4), ("1.00E-18", 1e-18), ("170u", 170e-6),
    ("1meg", 1e6), ("2.5k", 2500.0), ("'1.018'", 1.018), ("-.5", -0.5),
])
def test_number_parses(text, value):
    assert kitcard.number(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.0x18", "1.7.0e-4", "", "4.81E-17*Nx", "1e999"])
def test_number_refuses(text):
    with pytest.raises(kitcard.CardError, match="test"):
        kitcard.number(text, "test")


# ============================================================================
# Damaged cards
# ============================================================================

def test_first_model_inside_the_subckt_is_read(models):
    path = models / "sg13g2_hbt_mod.lib"
    text = path.read_bytes().decode("latin-1")
    first = text.find("+ nf = 1.018")
    second = text.find("+ nf = 1.018", first + 1)
    path.write_bytes((text[:second] + "+ nf = 9.999" + text[second + 12:]).encode("latin-1"))
    assert kitcard.npn13g2(models).nf == 1.018

    path.write_bytes((text[:first] + "+ nf = 9.999" + text[first + 12:]).encode("latin-1"))
    assert kitcard.npn13g2(models).nf == 9.999


@pytest.mark.parametrize("name", sorted(kitcard_cases.HBT))
def test_damaged_hbt_card_fails(models, name):
    file, old, new, words = kitcard_cases.HBT[name]
    kitcard_cases.garble(models, file, old, new)
    with pytest.raises(kitcard.CardError, match=words) as error:
        kitcard.npn13g2(models)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("name", sorted(kitcard_cases.RPPD))
def test_damaged_rppd_card_fails(models, name):
    file, old, new, words = kitcard_cases.RPPD[name]
    kitcard_cases.garble(models, file, old, new)
    with pytest.raises(kitcard.CardError, match=words) as error:
        kitcard.rppd("res_typ", models)
    assert "\n" not in str(error.value)


def test_damaged_corner_factor_fails(models):
    kitcard_cases.garble(models, "cornerHBT.lib", ".param vbic_is = 1.26", ".param vbic_is = 1,26")
    with pytest.raises(kitcard.CardError, match="does not parse"):
        kitcard.hbt_is_factor("hbt_bcs", models)


@pytest.mark.parametrize("file, reader", [
    ("sg13g2_hbt_mod.lib", lambda folder: kitcard.npn13g2(folder)),
    ("cornerHBT.lib",      lambda folder: kitcard.hbt_is_factor("hbt_typ", folder)),
    ("resistors_mod.lib",  lambda folder: kitcard.rppd("res_typ", folder)),
    ("cornerRES.lib",      lambda folder: kitcard.rppd("res_typ", folder)),
])
def test_missing_file_fails(models, file, reader):
    (models / file).unlink()
    with pytest.raises(kitcard.CardError, match="model file not found"):
        reader(models)


# ============================================================================
# MIM capacitor
# ============================================================================

@pytest.mark.parametrize("section, area", [("cap_typ", 1.5e-15), ("cap_bcs", 1.35e-15), ("cap_wcs", 1.65e-15)])
def test_cmim_reads_the_corner_area_and_the_cards_perimeter(section, area):
    found_area, perimeter = kitcard.cmim(section)
    assert found_area == pytest.approx(area, rel=1e-12)
    assert perimeter == pytest.approx(40e-18, rel=1e-12)


@pytest.mark.parametrize("text, value", [("0.9*1.5E-15", 1.35e-15), ("1.5E-15", 1.5e-15), ("2*3k", 6e3)])
def test_a_product_of_numbers_parses(text, value):
    assert kitcard.product(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.9*", "0.9*abc", "*1.5"])
def test_a_damaged_product_fails(text):
    with pytest.raises(kitcard.CardError, match="does not parse"):
        kitcard.product(text, "here")


@pytest.mark.parametrize("old, new, words", [
    ("CJSW=40E-18", "", "cjsw is missing"),
    ("CJ=cap_carea ", "", "cj is missing"),
    ("CJ=cap_carea", "CJ=cap_odd", "has no parameter cap_odd"),
    (".model cmim_core C", ".model other_core C", "model not found"),
])
def test_a_damaged_capacitor_card_fails(old, new, words, tmp_path):
    source = spice.models_dir()
    for name in (kitcard.CAP_FILE, kitcard.CAP_CORNER_FILE):
        (tmp_path / name).write_bytes((source / name).read_bytes())
    card = tmp_path / kitcard.CAP_FILE
    text = card.read_text(encoding="latin-1")
    assert old in text
    card.write_text(text.replace(old, new, 1), encoding="latin-1")
    with pytest.raises(kitcard.CardError, match=words):
        kitcard.cmim("cap_typ", tmp_path)


def test_a_missing_capacitor_section_fails(tmp_path):
    with pytest.raises(kitcard.CardError, match="section cap_odd not found"):
        kitcard.cmim("cap_odd")
