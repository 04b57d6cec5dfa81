# ----------------------------------------------------------------------------
# test_code_oracle.py    Choice, window and report of the code oracle
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from hoptrim import predict, trim

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "compensation" / "oracle.py"

_spec = importlib.util.spec_from_file_location("code_oracle", SCRIPT)
oracle = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(oracle)

TARGET_V = 1.183
HALF_PCT = 0.5
EDGE_V   = TARGET_V * HALF_PCT / 100


@pytest.fixture(scope="module")
def model():
    return predict.load_model(oracle.DESIGN)


@pytest.fixture(scope="module")
def chosen():
    return trim.setting(oracle.DESIGN)


@pytest.fixture(scope="module")
def typical(model, chosen):
    return oracle.study_corner("tt", model, chosen, trim.target_v(oracle.DESIGN),
                               trim.window_pct(oracle.LIMITS, 0.0))


# ============================================================================
# Choice
# ============================================================================

def test_least_tc_inside_the_window_wins_over_a_lower_tc_outside():
    candidates = [
        (4.0, 8, 4, TARGET_V),
        (3.0, 9, 2, TARGET_V + 0.5 * EDGE_V),
        (1.0, 12, 0, TARGET_V + 2 * EDGE_V),
    ]
    assert oracle.oracle(candidates, TARGET_V, HALF_PCT)[:3] == (3.0, 9, 2)


def test_pairs_in_either_order_give_the_same_pick():
    # 5.000 and 5.005 are tied within 0.01 ppm/C, so the pair nearer 8,4 takes it
    candidates = [
        (5.005, 8, 5, TARGET_V),
        (5.000, 11, 0, TARGET_V),
        (5.500, 8, 4, TARGET_V),
        (2.000, 3, 3, TARGET_V * 0.98),
    ]
    forward = oracle.oracle(candidates, TARGET_V, HALF_PCT)
    backward = oracle.oracle(list(reversed(candidates)), TARGET_V, HALF_PCT)
    assert forward == backward
    assert forward[1:3] == (8, 5)


@pytest.mark.parametrize("sign", [1, -1])
def test_pair_just_inside_the_window_counts_and_just_outside_does_not(sign):
    inside = (6.0, 7, 4, TARGET_V + sign * EDGE_V * (1 - 1e-6))
    outside = (2.0, 6, 4, TARGET_V + sign * EDGE_V * (1 + 1e-6))
    assert oracle.oracle([inside, outside], TARGET_V, HALF_PCT) == inside


def test_no_pair_in_the_window_fails_with_the_reason():
    candidates = [(1.0, 8, 4, TARGET_V * 1.01), (2.0, 9, 4, TARGET_V * 0.99)]
    with pytest.raises(oracle.OracleError, match=r"none of 2 code pairs .* within 0\.5 %"):
        oracle.oracle(candidates, TARGET_V, HALF_PCT)


def test_pair_where_the_model_fails_is_left_out_and_counted():
    def evaluate(codes):
        if codes == (1, 0):
            raise predict.PredictError("125 C: NM18 carries 1 A")
        return float(codes[0]), TARGET_V

    candidates, left_out = oracle.sweep(evaluate, 2, 2)
    assert [c[1:3] for c in candidates] == [(0, 0), (0, 1), (1, 1)]
    assert left_out == [((1, 0), "125 C: NM18 carries 1 A")]


def test_other_failure_of_the_model_is_not_left_out():
    def evaluate(codes):
        raise ValueError("f(a) and f(b) must have different signs")

    with pytest.raises(ValueError):
        oracle.sweep(evaluate, 2, 2)


# ============================================================================
# Corner
# ============================================================================

def test_corner_with_no_pair_in_the_window_gives_no_oracle(model, chosen, monkeypatch):
    monkeypatch.setattr(oracle, "at_corner", lambda model, inputs, codes: (1.0, 1.5))
    result = oracle.study_corner("tt", model, chosen, TARGET_V, HALF_PCT)
    assert result.oracle is None
    assert not result.complete
    assert "none of 128 code pairs" in result.oracle_error
    row = oracle.table_row(result, TARGET_V)
    assert row[4:8] == ["none", "none", "none", "none"]


def test_oracle_at_tt_against_predict_model(typical, model):
    inputs = predict.corner_inputs("tt")
    tc, mag, curv, at_27c = typical.oracle
    assert len(typical.candidates) + len(typical.left_out) == 128

    curve = predict.predict_model(model, inputs, (mag, curv))
    assert tc == pytest.approx(curve.box_tc_ppm, abs=1e-12)

    point = predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                                predict.ratio_of_code(model, mag),
                                predict.alpha_of_code(model, curv), 27.0)
    assert at_27c == pytest.approx(point.vref_v, abs=1e-12)
    assert abs(at_27c - TARGET_V) <= EDGE_V

    # No pair in the window, each computed directly, beats it beyond the tie
    window = [c for c in typical.candidates if abs(c[3] - TARGET_V) <= EDGE_V]
    assert min(c[0] for c in window) >= tc - trim.TIE_PPM


def test_pick_at_tt_is_the_corner_model_at_the_picked_codes(typical, model):
    inputs = predict.corner_inputs("tt")
    pick = typical.pick
    curve = predict.predict_model(model, inputs, (pick.mag, pick.curv))
    assert typical.pick_tc_ppm == pytest.approx(curve.box_tc_ppm, abs=1e-12)

    at_27c, at_85c = oracle.readings(model, inputs)
    assert (pick.vref_27c_v, pick.vref_85c_v) == (at_27c, at_85c)


def test_readings_fall_at_27c_and_85c():
    assert oracle.READING_TEMPS_C[0] == 27.0
    assert oracle.READING_TEMPS_C[-1] == 85.0
    assert oracle.AT_27C_TEMPS_C[0] == 27.0


# ============================================================================
# Report
# ============================================================================

def _context(dirty=True):
    return {"commit": "abc1234", "dirty": dirty, "inputs": True, "tracked": False,
            "date": "2026-12-26 00:00 UTC"}


def test_report_names_its_command_commit_and_tree_first(typical):
    text = oracle.render([typical], TARGET_V, HALF_PCT, 0.4, "python oracle.py",
                         _context(), 1.0)
    first = text.splitlines()[0]
    assert "`python oracle.py`" in first and oracle.SCRIPT in first
    assert "abc1234 with uncommitted changes" in first and "do not edit" in first
    clean = oracle.render([typical], TARGET_V, HALF_PCT, 0.4, "c", _context(False), 1.0)
    assert "with a clean tree" in clean.splitlines()[0]


def test_report_table_carries_every_column_and_the_missing_reason(typical):
    missing = oracle.Result("ss_cold", oracle_error="none of 128 code pairs is near")
    text = oracle.render([typical, missing], TARGET_V, HALF_PCT, 0.4, "c", _context(), 1.0)
    rows = [line for line in text.splitlines() if line.startswith("| tt |")
            or line.startswith("| ss_cold |")]
    assert len(rows[0].strip("|").split("|")) == 9
    assert "| ss_cold | none | none | none | none | none | none | none | 0 |" in text
    assert "| ss_cold | oracle | none of 128 code pairs is near |" in text
    assert "No figure comes from a simulation" in text


def test_curvature_spread_is_taken_within_each_magnitude_code():
    candidates = [(1.0, 8, 0, 1.1800), (1.0, 8, 7, 1.1803), (1.0, 9, 0, 1.1900),
                  (1.0, 9, 7, 1.1901)]
    assert oracle.curvature_spread_v(candidates) == pytest.approx(3e-4)
