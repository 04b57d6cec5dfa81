# ----------------------------------------------------------------------------
# test_derive.py    Symbolic derivation against the paper and by hand
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy
import pytest
import sympy

from hoptrim import cli, derive, files
from hoptrim.derive import DeriveError, UnitsError
from hoptrim.design import ROOT

X = derive.SYMBOL
VT_SI = derive.BOLTZMANN / derive.CHARGE


def _paper(factor=2, power=1):
    """The paper's section 2.2 equation in its own resistor names, VT = k T/q."""
    thermal = X["k"] * X["T"] / X["q"]
    return X["VBE2"] + factor * thermal * sympy.log(X["n"]) ** power / X["R8"] \
        * (X["R5"] + X["R8"] + X["R9"])


def _paper_case(expression):
    """G = 1 (Rc open), nF = 1, r = 1."""
    return sympy.limit(expression, X["Rc"], sympy.oo).subs({X["nF"]: 1, X["r"]: 1})


CACHED = ("core", "branch", "compensation", "_lambdified")


@pytest.fixture
def fresh():
    for name in CACHED:
        getattr(derive, name).cache_clear()
    yield
    for name in CACHED:
        getattr(derive, name).cache_clear()


# ============================================================================
# Reduction to the paper's first-order equation
# ============================================================================

def test_first_order_vref_reduces_to_the_paper_under_the_mapping():
    reduced = _paper_case(derive.core().vref_first)
    mapped = _paper().xreplace(derive.MAPPING)
    assert sympy.simplify(reduced - mapped) == 0


def test_mapping_takes_paper_r5_to_drawn_r5_minus_r8():
    assert derive.MAPPING == {X["R5"]: X["R5"] - X["R8"], X["R8"]: X["R8"], X["R9"]: X["R9"]}


def test_without_the_mapping_the_reduction_fails():
    reduced = _paper_case(derive.core().vref_first)
    difference = sympy.simplify(reduced - _paper())
    assert difference != 0
    assert sympy.simplify(difference + 2 * X["k"] * X["T"] * sympy.log(X["n"]) / X["q"]) == 0


@pytest.mark.parametrize("factor, power", [(1, 1), (2, 2), (3, 1)])
def test_a_wrong_factor_or_power_of_ln_n_is_caught(factor, power):
    reduced = _paper_case(derive.core().vref_first)
    wrong = _paper(factor, power).xreplace(derive.MAPPING)
    assert sympy.simplify(reduced - wrong) != 0


def test_a_gain_other_than_one_differs():
    finite = derive.core().vref_first.subs({X["nF"]: 1, X["r"]: 1})
    mapped = _paper().xreplace(derive.MAPPING)
    assert sympy.simplify(finite - mapped) != 0
    assert sympy.simplify(finite.subs(X["Rc"], 10 * X["R9"]) - mapped) != 0


def test_a_current_ratio_other_than_one_differs():
    reduced = sympy.limit(derive.core().vref_first, X["Rc"], sympy.oo).subs(X["nF"], 1)
    mapped = _paper().xreplace(derive.MAPPING)
    assert sympy.simplify(reduced.subs(X["r"], sympy.Rational(99, 100)) - mapped) != 0


def test_base_currents_leave_vref_at_a_given_vbe2():
    solved = derive.core().solved[X["VB"]].xreplace({X["dVBE"]: derive.core().junction})
    reduced = _paper_case(solved.subs(X["ICQ5"], 0))
    assert sympy.simplify(reduced - _paper().xreplace(derive.MAPPING)) == 0
    assert sympy.simplify(sympy.diff(solved, X["beta_F"])) == 0


def test_report_reduction_is_zero_with_the_mapping_only():
    result = derive.reduction()
    assert result["mapped"] == 0
    assert sympy.simplify(result["unmapped"] + 2 * X["k"] * X["T"] * sympy.log(X["n"]) / X["q"]) == 0


def test_whole_vref_reduces_to_the_papers_total_under_the_mapping():
    result = derive.reduction()
    assert result["total_gap"] == 0
    printed = _paper().xreplace(derive.MAPPING) + X["ICQ5"] * X["R9"]
    assert sympy.simplify(result["total"] - printed) == 0


def test_an_ictat_term_in_vref_would_be_caught():
    reduced = derive.reduction()["total"] + X["R9"] * X["ICTAT"]
    printed = derive.parse(derive.PRINTED["vref"]).subs(X["R2"], X["R8"])
    printed = printed.subs(X["VT"], X["k"] * X["T"] / X["q"]).xreplace(derive.MAPPING)
    assert sympy.simplify(reduced - printed) == X["R9"] * X["ICTAT"]


# ============================================================================
# Core equations against doc/core.md section 3
# ============================================================================

def test_vref_takes_the_form_of_the_core_datasheet():
    item = derive.core()
    vt = X["k"] * X["T"] / X["q"]
    gain = 1 + (X["R5"] + X["R9"]) / X["Rc"]
    typed = gain * X["VBE2"] \
        + (1 + X["r"]) * X["nF"] * vt * sympy.log(X["n"] * X["r"]) * (X["R5"] + X["R9"]) / X["R8"] \
        + X["R9"] * X["ICQ5"]
    assert sympy.simplify(sympy.expand_log(item.vref - typed, force=True)) == 0
    assert sympy.simplify(item.gain - gain) == 0
    assert X["ICTAT"] not in item.vref.free_symbols


def _string_current():
    vt = X["k"] * X["T"] / X["q"]
    return (1 + X["r"]) * X["nF"] * vt * sympy.log(X["n"] * X["r"]) / X["R8"] + X["VBE2"] / X["Rc"]


def test_follower_carries_the_string_less_nm9s_share():
    item = derive.core()
    typed = _string_current() * X["sense"] / (X["sense"] + X["bias"])
    assert sympy.simplify(sympy.expand_log(item.follower - typed, force=True)) == 0


def test_gate_of_nm17_is_pm20s_share_on_rd():
    item = derive.core()
    typed = X["Rd"] * X["feed17"] / (X["sense"] + X["bias"]) * _string_current()
    assert sympy.simplify(sympy.expand_log(item.gate17 - typed, force=True)) == 0
    assert sympy.simplify(item.g - X["Rd"] * X["feed17"] / ((X["sense"] + X["bias"]) * X["Rc"])) == 0


def test_base_currents_scale_i1_by_beta_over_beta_plus_one():
    item = derive.core()
    beta = X["beta_F"]
    expected = beta / (beta + 1) * X["dVBE"] / X["R8"]
    assert sympy.simplify(item.solved[X["I1"]] - expected) == 0
    assert sympy.simplify(item.ideal[X["I1"]] - X["dVBE"] / X["R8"]) == 0


def test_junction_difference_is_nf_vt_ln_n_r():
    expected = X["nF"] * X["k"] * X["T"] / X["q"] * sympy.log(X["n"] * X["r"])
    assert sympy.simplify(sympy.expand_log(derive.core().junction - expected, force=True)) == 0


# ============================================================================
# Solver
# ============================================================================

def test_a_single_solution_is_returned():
    x, y = sympy.symbols("x y")
    solution = derive.solve_unique([x + y - 3, x - y - 1], [x, y], "trial")
    assert solution == {x: 2, y: 1}


@pytest.mark.parametrize("equations, reason", [
    ("inconsistent", "no solution"),
    ("quadratic", "2 solutions"),
    ("underdetermined", "not fixed"),
])
def test_a_solve_without_exactly_one_solution_fails(equations, reason):
    x, y = sympy.symbols("x y")
    systems = {
        "inconsistent":    ([x - 1, x - 2], [x]),
        "quadratic":       ([x ** 2 - 4], [x]),
        "underdetermined": ([x + y - 1], [x, y]),
    }
    with pytest.raises(DeriveError, match=reason) as raised:
        derive.solve_unique(*systems[equations], "trial")
    assert "\n" not in str(raised.value)


def test_a_core_solve_without_a_solution_stops_the_report(tmp_path, monkeypatch, fresh):
    monkeypatch.setattr(derive.sympy, "solve", lambda *args, **kwargs: [])
    out = tmp_path / "derivation.md"
    with pytest.raises(DeriveError, match="amplifier: the equations have no solution"):
        derive.write_report(out)
    assert list(tmp_path.iterdir()) == []


def test_a_core_solve_with_two_solutions_stops_the_report(tmp_path, monkeypatch, fresh):
    real = sympy.solve

    def doubled(*args, **kwargs):
        found = real(*args, **kwargs)
        return found + found

    monkeypatch.setattr(derive.sympy, "solve", doubled)
    with pytest.raises(DeriveError, match="2 solutions"):
        derive.write_report(tmp_path / "derivation.md")
    assert list(tmp_path.iterdir()) == []


# ============================================================================
# Drawn compensation branch
# ============================================================================

def test_drawn_icq5_has_the_reverse_sign_of_equation_5():
    printed = derive.parse(derive.EQUATIONS_PRINTED["5"].split("~")[1].split("=")[0])
    assert printed == X["INM18"] - X["alpha"] * X["ICTAT"]
    drawn = derive.branch().icq5
    assert isinstance(drawn, sympy.Max) and 0 in drawn.args
    conducting, = [arg for arg in drawn.args if arg != 0]
    assert sympy.expand(conducting + printed) == 0

    # Q5 conducts where alpha ICTAT exceeds INM18, where the print is negative
    hot = {X["alpha"]: 2, X["ICTAT"]: 3, X["INM18"]: 5}
    cold = {X["alpha"]: 2, X["ICTAT"]: 2, X["INM18"]: 5}
    assert drawn.subs(hot) == 1 and printed.subs(hot) == -1
    assert drawn.subs(cold) == 0 and printed.subs(cold) == 1


def test_gate_of_nm18_is_q8_at_its_share_of_the_follower():
    item = derive.branch()
    vt = X["k"] * X["T"] / X["q"]
    unit = X["feed8"] * X["I10"] / (X["sense"] * X["n8"])
    expected = X["nF"] * vt * sympy.log(unit / X["IS"])
    assert sympy.simplify(sympy.expand_log(item.solved[derive.VQ8] - expected, force=True)) == 0
    assert X["VBE8"] in item.inm18.free_symbols and X["VBE7"] not in item.inm18.free_symbols


def test_vds18_is_the_vbe_step_from_q7_to_q6():
    item = derive.branch()
    vt = X["k"] * X["T"] / X["q"]
    expected = X["nF"] * vt * sympy.log(X["M"] * X["beta"] * X["ICTAT"] / X["INM18"])
    assert sympy.simplify(sympy.expand_log(item.vds18 - expected, force=True)) == 0
    assert sympy.simplify(sympy.expand_log(
        item.vds_t1 - vt * sympy.log(X["M"] * X["beta"] / X["alpha"]), force=True)) == 0
    assert item.vds_equal == (X["beta"],)


def test_units_of_the_drawn_branch_balance():
    assert derive.branch().units == (("VBE8", "V"), ("VBE7", "V"), ("VDS18", "V"),
                                     ("INM18", "A"), ("ICQ5", "A"))
    assert derive.dimension(sympy.Max(0, X["ICTAT"] - X["INM18"])) == derive.ampere
    with pytest.raises(UnitsError):
        derive.dimension(sympy.Max(X["ICTAT"], X["VBE7"]))


# ============================================================================
# Compensation and the form of equation 5
# ============================================================================

def test_degrees_follow_the_three_term_series():
    degrees = derive.compensation().degrees
    assert degrees == {"VBE": 4, "ICTAT": 8, "INM18": 9, "INM18 - alpha ICTAT": 9}


def test_t1_coefficient_of_t_ln_is_minus_the_harmonic_number():
    harmonic = derive.compensation().harmonic
    assert harmonic == {3: sympy.Rational(-11, 6), 4: sympy.Rational(-25, 12),
                        5: sympy.Rational(-137, 60)}


def test_vbe_series_is_exact_at_t0():
    item = derive.compensation()
    assert sympy.simplify(item.vbe.subs(X["T"], X["T0"]) - X["VBE0"]) == 0


@pytest.mark.parametrize("name", ["d", "e"])
def test_drive_form_equals_the_direct_expansion(name):
    item = derive.compensation()
    values = dict(zip(derive.u, item.u)) | dict(zip(derive.w, item.w))
    values[X["m18"]] = X["lambda"] * X["k"] * sympy.log(X["M"] * X["alpha"] / X["beta"]) / X["q"]
    assert sympy.expand(item.general[name].subs(values) - item.full[name]) == 0


def test_recomputed_e_is_alpha_minus_one_times_u0_squared():
    u0 = X["u0"]
    expected = X["S"] * X["W"] / X["L"] * (X["alpha"] - 1) * u0 ** 2 / 2
    assert sympy.simplify(derive.compensation().paper["e"] - expected) == 0
    u0_value = derive.paper_values()[u0]
    assert sympy.expand(u0_value - (X["VG0"] - X["VTH0"] - X["mu"] * X["T0"])) == 0


def test_recomputed_d_at_alpha_one_has_the_printed_structure():
    d = derive.compensation().paper["d"].subs(X["alpha"], 1)
    u0 = X["u0"]
    expected = X["S"] * X["W"] / X["L"] * (2 * X["P17"] * u0 - X["m18"] * u0 ** 2) / 2
    assert sympy.simplify(d - expected) == 0


def test_recomputed_a_holds_terms_that_the_print_lacks():
    recomputed = derive.compensation().paper["a"].free_symbols
    printed = derive.parse(derive.PRINTED["a"]).free_symbols
    assert {X["P17"], X["m18"]} <= recomputed
    assert not printed & {X["lambda"], X["R5"], X["R7"], X["R8"]}


def test_note_on_c_names_a_true_part_of_the_recomputed_term():
    u1 = derive.paper_values()[X["u1"]]
    part = X["P17"] * (X["VG0"] - X["VBE0"] - X["mu"] * X["T0"]) / X["T0"]
    rest = -sympy.Rational(11, 6) * X["P17"] * (X["eta"] - X["zeta"]) * X["k"] / X["q"]
    assert sympy.expand(-X["P17"] * u1 - part - rest) == 0


def test_printed_vref_with_r8_for_r2_equals_the_recomputed_one():
    printed = derive.parse(derive.PRINTED["vref"]).subs(X["R2"], X["R8"])
    assert sympy.simplify(derive.recomputed_vref() - printed) == 0


# ============================================================================
# Units
# ============================================================================

def test_units_of_balanced_forms():
    volt, ampere, kelvin = derive.volt, derive.ampere, derive.kelvin
    assert derive.dimension(X["k"] * X["T"] / X["q"]) == volt
    assert derive.dimension(X["S"] * X["W"] / X["L"] * X["VG0"] ** 2) == ampere
    assert derive.dimension(X["mu"] * X["T"] + X["VG0"]) == volt
    assert derive.dimension(sympy.log(X["M"] * X["alpha"] / X["beta"])) == 1
    assert derive.dimension(X["a"] * X["T"] ** 4) == ampere


@pytest.mark.parametrize("order", ["mu first", "k first"])
def test_an_unbalanced_sum_fails_in_either_order(order):
    left, right = X["mu"], X["k"] * X["VG0"]
    expression = sympy.Add(left, right, evaluate=False) if order == "mu first" \
        else sympy.Add(right, left, evaluate=False)
    with pytest.raises(UnitsError) as raised:
        derive.dimension(expression)
    assert "V/K" in str(raised.value) and "A*s*V^2/K" in str(raised.value)


def test_a_logarithm_of_a_dimensional_quantity_fails():
    with pytest.raises(UnitsError, match="logarithm"):
        derive.dimension(sympy.log(X["VG0"]))


@pytest.mark.parametrize("name", ["N", "s", "Z"])
def test_a_symbol_without_a_unit_fails(name):
    with pytest.raises(UnitsError, match="has no unit"):
        derive.dimension(sympy.Symbol(name, positive=True) * X["VG0"])


def test_a_unit_one_kelvin_short_is_caught():
    balances, reason = derive.balance(X["a"] * X["T"] ** 3, derive.ampere)
    assert not balances and "A/K where A belongs" in reason
    assert derive.balance(X["a"] * X["T"] ** 4, derive.ampere) == (True, "A")


@pytest.mark.parametrize("name, balances, text", [
    ("a", False, "mu is V/K"),
    ("b", False, "1/K"),
    ("c", False, "A/K where A/K^2 belongs"),
    ("d", True, "A/K"),
    ("e", True, "A"),
    ("vref", True, "V"),
])
def test_units_of_the_printed_forms(name, balances, text):
    found, reason = derive.balance(derive.parse(derive.PRINTED[name]), derive.EXPECTED[name])
    assert found is balances
    assert text in reason


def test_terms_of_printed_b_carry_three_units():
    bracket = derive.parse("lambda*mu*ln(M*alpha/beta) + 2*k/(q*T0)"
                           " - lambda*ln(M*alpha)*(VG0(T0) - VBE(T0))")
    units = {derive.unit_text(derive.dimension(term)) for term in sympy.Add.make_args(bracket)}
    assert units == {"1/K", "V/K^2", "1"}


def test_last_term_of_equation_5_balances_only_as_a_constant():
    read_t1, read_constant = derive.last_term_check()
    assert read_t1[0] is False and "A*K" in read_t1[1]
    assert read_constant == (True, "A")


def test_a_garbled_transcription_fails():
    with pytest.raises(DeriveError, match="cannot read"):
        derive.parse("S*W/L * (VG0 - ")


# ============================================================================
# Comparison with the paper
# ============================================================================

def test_verdicts_of_the_comparison_table():
    rows = {row.name: row for row in derive.comparison()}
    assert [name for name in rows] == ["a", "b", "c", "d", "e", "vref"]
    assert {name: row.verdict for name, row in rows.items()} == {
        "a": "cannot be recomputed", "b": "cannot be recomputed",
        "c": "cannot be recomputed", "d": "cannot be recomputed",
        "e": "differ", "vref": "cannot be recomputed",
    }
    assert any("units do not balance" in reason for reason in rows["a"].reasons)
    assert "s is never defined" in rows["b"].reasons
    assert "N is never defined" in rows["c"].reasons
    assert "N is never defined" in rows["d"].reasons
    assert any(reason.startswith("R2 is not a device") for reason in rows["vref"].reasons)


def _compare_e(text):
    item = derive.compensation()
    recomputed = item.paper["e"]
    return derive.compare("e", text, recomputed, recomputed.subs(derive.paper_values()),
                          derive.ampere)


def test_a_printed_form_equal_to_the_recomputation_agrees():
    row = _compare_e("1/2*S*W/L * (alpha - 1)*(VG0 - VTH0 - mu*T0)^2")
    assert row.verdict == "agree"


@pytest.mark.parametrize("text", [
    "1/2*S*W/L * (alpha - 1)*(VG0 - VTH0 + mu*T0)^2",
    "1/2*S*W/L * (alpha - 1)*(VG0 - VTH0 - mu*T0)^2 * (1 + 1/10^9)",
    "1/2*S*W/L * (1 - alpha)*(VG0 - VTH0 - mu*T0)^2",
])
def test_a_printed_form_just_off_the_recomputation_differs(text):
    assert _compare_e(text).verdict == "differ"


def test_an_undefined_symbol_blocks_the_verdict_even_when_equal():
    row = _compare_e("1/2*S*W/L * (alpha - 1)*(VG0 - VTH0 - mu*T0)^2 * ln(N)/ln(n)")
    assert row.verdict == "cannot be recomputed"


# ============================================================================
# Numeric helpers
# ============================================================================

HAND = {"vbe2": 0.65, "nf": 1.0, "temp": 300.15, "r5": 600e3, "r8": 400e3, "r9": 240e3,
        "rc": math.inf, "r": 1.0, "n": 8.0}


def test_first_order_vref_matches_the_paper_by_hand():
    # 0.65 + 2 x 25.865 mV x ln 8 x (840/400) = 0.8759 V
    vt = VT_SI * 300.15
    hand = 0.65 + 2 * vt * math.log(8) * (600e3 + 240e3) / 400e3
    assert derive.first_order_vref(**HAND) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.8759, abs=1e-4)


def test_first_order_vref_scales_vbe2_by_g():
    values = HAND | {"rc": 2.0e6}
    ptat = derive.first_order_vref(**HAND) - 0.65
    assert derive.first_order_vref(**values) == pytest.approx(1.42 * 0.65 + ptat, rel=1e-12)


def test_first_order_vref_scales_the_ptat_term_by_nf():
    ptat = derive.first_order_vref(**HAND) - 0.65
    scaled = derive.first_order_vref(**(HAND | {"nf": 1.018})) - 0.65
    assert scaled == pytest.approx(1.018 * ptat, rel=1e-12)


def test_first_order_vref_follows_the_current_ratio():
    values = HAND | {"r": 0.9}
    vt = VT_SI * 300.15
    hand = 0.65 + 1.9 * vt * math.log(7.2) * 840e3 / 400e3
    assert derive.first_order_vref(**values) == pytest.approx(hand, rel=1e-12)


def test_follower_current_by_hand():
    # (2 x 25.865 mV x ln 8/400 kohm + 0.65 V/2 Mohm) x 8/9 = 0.5279 uA
    vt = VT_SI * 300.15
    hand = (2 * vt * math.log(8) / 400e3 + 0.65 / 2.0e6) * 8 / 9
    got = derive.follower_current(0.65, 1.0, 300.15, 400e3, 2.0e6, 1.0, 8.0, 8, 1)
    assert got == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.5279e-6, abs=1e-10)


def test_gate17_by_hand():
    vt = VT_SI * 300.15
    string = 2 * vt * math.log(8) / 400e3 + 0.65 / 2.0e6
    hand = 300e3 * 3 / 9 * string
    got = derive.gate17(0.65, 1.0, 300.15, 400e3, 2.0e6, 1.0, 8.0, 300e3, 3, 8, 1)
    assert got == pytest.approx(hand, rel=1e-12)

    # An open Rc leaves the PTAT part alone
    opened = derive.gate17(0.65, 1.0, 300.15, 400e3, math.inf, 1.0, 8.0, 300e3, 3, 8, 1)
    assert opened == pytest.approx(300e3 * 3 / 9 * 2 * vt * math.log(8) / 400e3, rel=1e-12)


def test_q2_collector_current_by_hand():
    vt = VT_SI * 300.15
    ideal = vt * math.log(8) / 400e3
    assert derive.q2_collector_current(1.0, 300.15, 400e3, 1.0, 8.0, math.inf) \
        == pytest.approx(ideal, rel=1e-12)
    assert derive.q2_collector_current(1.0, 300.15, 400e3, 1.0, 8.0, 100.0) \
        == pytest.approx(ideal * 100 / 101, rel=1e-12)


def test_helpers_follow_the_sympy_expressions():
    item = derive.core()
    point = {X["VBE2"]: 0.62, X["nF"]: 1.02, X["T"]: 350.0, X["R5"]: 5e5, X["R8"]: 3e5,
             X["R9"]: 2e5, X["Rc"]: 4e6, X["r"]: 0.95, X["n"]: 8,
             X["k"]: derive.BOLTZMANN, X["q"]: derive.CHARGE}
    symbolic = float(item.vref_first.subs(point))
    numeric = derive.first_order_vref(0.62, 1.02, 350.0, 5e5, 3e5, 2e5, 4e6, 0.95, 8)
    assert numeric == pytest.approx(symbolic, rel=1e-12)
    point |= {X["sense"]: 8, X["bias"]: 1, X["Rd"]: 2.8e5, X["feed17"]: 3}
    symbolic = float(item.follower.subs(point))
    numeric = derive.follower_current(0.62, 1.02, 350.0, 3e5, 4e6, 0.95, 8, 8, 1)
    assert numeric == pytest.approx(symbolic, rel=1e-12)
    symbolic = float(item.gate17.subs(point))
    numeric = derive.gate17(0.62, 1.02, 350.0, 3e5, 4e6, 0.95, 8, 2.8e5, 3, 8, 1)
    assert numeric == pytest.approx(symbolic, rel=1e-12)


def test_helpers_take_arrays():
    temps = numpy.array([233.15, 300.15, 398.15])
    values = derive.first_order_vref(**(HAND | {"temp": temps}))
    assert values.shape == (3,)
    assert values[0] < values[1] < values[2]


@pytest.mark.parametrize("key, value", [
    ("vbe2", math.nan),
    ("r", -1.0),
    ("n", 0.0),
    ("temp", math.inf),
    ("r8", "abc"),
    ("rc", math.nan),
    ("rc", 0.0),
])
def test_helpers_refuse_garbled_inputs(key, value):
    with pytest.raises(DeriveError):
        derive.first_order_vref(**(HAND | {key: value}))


GATE = {"vbe2": 0.65, "nf": 1.0, "temp": 300.15, "r8": 400e3, "rc": math.inf, "r": 1.0,
        "n": 8.0, "rd": 300e3, "feed": 3, "sense": 8, "bias": 1}


@pytest.mark.parametrize("key, value", [
    ("rd", 0.0),
    ("rd", math.inf),
    ("feed", -3),
    ("sense", math.nan),
    ("bias", "one"),
])
def test_gate17_refuses_garbled_inputs(key, value):
    with pytest.raises(DeriveError, match=key):
        derive.gate17(**(GATE | {key: value}))


# ============================================================================
# Report
# ============================================================================

def test_report_first_line_names_the_generator_and_the_command(tmp_path):
    path = derive.write_report(tmp_path / "reports" / "derivation.md")
    first = path.read_text().splitlines()[0]
    assert "hoptrim/derive.py" in first
    assert "`hoptrim derive`" in first and "make derive" in first


def test_report_holds_the_sections_and_the_table():
    text = derive.render()
    for title in ("## 1 Scope", "## 4 Reduction", "## 6 Series and truncation",
                  "### 7.2 Comparison with the paper"):
        assert title in text
    for name in ("a", "b", "c", "d", "e", "vref"):
        assert f"\n| {name} | `" in text


def test_report_is_the_same_under_another_hash_seed():
    environment = dict(os.environ, PYTHONHASHSEED="12345")
    code = "import sys; from hoptrim import derive; sys.stdout.write(derive.render())"
    other = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                           env=environment, check=True).stdout
    assert other == derive.render()


def test_committed_report_is_current():
    committed = ROOT / "reports" / "derivation.md"
    assert committed.is_file(), "reports/derivation.md is missing; run hoptrim derive"
    assert committed.read_text() == derive.render()


def test_a_folder_that_cannot_be_made_fails_in_one_line(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder belongs\n")
    with pytest.raises(DeriveError, match="cannot create the folder") as raised:
        derive.write_report(blocker / "reports" / "derivation.md")
    assert "\n" not in str(raised.value)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker"]


def test_a_failed_render_leaves_the_old_report(tmp_path, monkeypatch):
    out = tmp_path / "derivation.md"
    out.write_text("old\n")

    def broken():
        raise DeriveError("render failed")

    monkeypatch.setattr(derive, "render", broken)
    with pytest.raises(DeriveError):
        derive.write_report(out)
    assert out.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["derivation.md"]


def test_a_failed_rename_leaves_no_partial_file(tmp_path, monkeypatch):
    def refused(source, target):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(files.os, "replace", refused)
    with pytest.raises(DeriveError, match="cannot write"):
        derive.write_report(tmp_path / "derivation.md")
    assert list(tmp_path.iterdir()) == []


def test_command_writes_the_report_and_reports_a_bad_path(tmp_path, capsys):
    out = tmp_path / "derivation.md"
    assert cli.main(["derive", "--out", str(out)]) == 0
    assert out.read_text() == derive.render()
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    assert cli.main(["derive", "--out", str(blocker / "x" / "derivation.md")]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("hoptrim: cannot create the folder") and "\n" not in message
