# ----------------------------------------------------------------------------
# test_trim_check.py    Trim picks held to a brute-force search
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from hoptrim import spice, trim
from hoptrim import trim_check as check

TARGET = 1.17
SPEC   = 0.5
NARROW = 0.4
EDGE   = TARGET * SPEC / 100
TEMPS  = len(check.TEMPS_C)

CHOSEN = trim.Setting(None, None, TARGET, NARROW)
CASE   = check.Case("mc1", dict(check.deck_parts.MISMATCH), 3.3, 1)


def _tc(volts, ppm):
    """A straight curve from volts whose box TC is ppm, taken on its mean."""
    share = ppm * 1e-6 * 165
    rise = share * volts / (1 - share / 2)
    return tuple(volts + rise * index / (TEMPS - 1) for index in range(TEMPS))


def _grid(codes, checks=(TARGET, TARGET), hot=1.18):
    """A grid from {(mag, curv): (Vref at 27 C, TC in ppm/C or None)}."""
    at_27c = {(mag, curv): 1.0 for mag in range(check.MAG_CODES)
              for curv in range(check.CURV_CODES)}
    curves = {}
    for key, (volts, ppm) in codes.items():
        at_27c[key] = volts
        if ppm is not None:
            curves[key] = _tc(volts, ppm)
    return check.Grid(at_27c, curves, hot, tuple(checks), ())


def _pick(codes):
    return trim.Pick("part", TARGET, 1.18, codes[0], codes[1], TARGET, 10.0, (), 0.01, 0.05)


@pytest.fixture
def predicted(monkeypatch):
    """The model's Vref at 27 C as the simulated one, so no model is solved."""
    def fake(chosen, pick):
        return {key: 1.0 for key in ((m, c) for m in range(check.MAG_CODES)
                                     for c in range(check.CURV_CODES))}
    monkeypatch.setattr(check, "predictions", fake)


# ============================================================================
# Brute force
# ============================================================================

def test_the_box_tc_of_a_given_curve_is_read_back():
    grid = _grid({(7, 3): (TARGET, 12.5)})
    assert check.box_tc(grid, (7, 3)) == pytest.approx(12.5, rel=1e-9)


@pytest.mark.parametrize("factor, best", [(1 - 1e-6, (7, 0)), (1 + 1e-6, (8, 0))])
def test_a_code_just_inside_the_window_counts_and_one_just_past_does_not(factor, best):
    grid = _grid({(7, 0): (TARGET + EDGE * factor, 5.0), (8, 0): (TARGET, 9.0)})
    found = check.brute_force(grid, TARGET, SPEC)
    assert (found.mag, found.curv) == best
    assert found.in_window == (2 if factor < 1 else 1)


@pytest.mark.parametrize("low, high", [((7, 2), (7, 5)), ((7, 5), (7, 2))])
def test_the_least_tc_wins_in_either_order(low, high):
    grid = _grid({low: (TARGET, 8.0), high: (TARGET + 0.001, 8.5)})
    found = check.brute_force(grid, TARGET, SPEC)
    assert (found.mag, found.curv) == low
    assert found.tc_ppm == pytest.approx(8.0)


def test_equal_tcs_go_to_the_lower_magnitude_code():
    grid = _grid({(9, 0): (TARGET, 8.0), (8, 7): (TARGET, 8.0)})
    found = check.brute_force(grid, TARGET, SPEC)
    assert (found.mag, found.curv) == (8, 7)


def test_no_code_in_the_window_fails():
    grid = _grid({(7, 0): (TARGET + EDGE * 1.01, 5.0)})
    with pytest.raises(check.TrimCheckError, match="no code brings"):
        check.brute_force(grid, TARGET, SPEC)


def test_a_code_in_the_window_without_a_curve_fails():
    grid = _grid({(7, 0): (TARGET, None)})
    with pytest.raises(check.TrimCheckError, match="no simulated curve"):
        check.brute_force(grid, TARGET, SPEC)


# ============================================================================
# Misses
# ============================================================================

@pytest.mark.parametrize("worse, missed", [(2.0 - 1e-6, False), (2.0 + 1e-6, True)])
def test_a_pick_more_than_2_ppm_worse_is_a_miss(worse, missed):
    assert check.is_miss(10.0 + worse, 10.0) is missed


@pytest.mark.parametrize("worse, missed", [(1.99, False), (2.01, True)])
def test_the_judgement_lists_a_pick_past_the_margin(predicted, worse, missed):
    grid = _grid({(8, 4): (TARGET, 10.0), (8, 1): (TARGET + 0.001, 10.0 + worse)})
    outcome = check.judge(CASE, grid, CHOSEN, _pick((8, 1)), SPEC, NARROW)
    assert (outcome.best.mag, outcome.best.curv) == (8, 4)
    assert any("worse than the best" in miss for miss in outcome.misses) is missed


@pytest.mark.parametrize("factor, missed", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_a_pick_past_the_window_is_a_miss(predicted, factor, missed):
    grid = _grid({(8, 4): (TARGET, 10.0), (9, 4): (TARGET - EDGE * factor, 10.5)})
    outcome = check.judge(CASE, grid, CHOSEN, _pick((9, 4)), SPEC, NARROW)
    assert any("outside the specification's" in miss for miss in outcome.misses) is missed


def test_a_refused_pick_is_a_miss(predicted):
    grid = _grid({(8, 4): (TARGET, 10.0)})
    outcome = check.judge(CASE, grid, CHOSEN, None, SPEC, NARROW, "cannot separate")
    assert outcome.misses == ("mc1: the picker refused the readings (cannot separate)",)


@pytest.mark.parametrize("spread, missed", [(9.9e-6, False), (10.1e-6, True)])
def test_readings_that_spread_past_10_uv_are_a_miss(predicted, spread, missed):
    grid = _grid({(8, 4): (TARGET, 10.0)}, checks=(TARGET, TARGET + spread, TARGET))
    outcome = check.judge(CASE, grid, CHOSEN, _pick((8, 4)), SPEC, NARROW)
    assert any("spread" in miss for miss in outcome.misses) is missed


@pytest.mark.parametrize("checks", [(1.17, 1.17002, 1.16999), (1.16999, 1.17002, 1.17)])
def test_the_spread_is_the_greatest_less_the_least_in_either_order(checks):
    grid = _grid({}, checks=checks)
    assert check.spread_v(grid) == pytest.approx(30e-6)


def test_a_code_in_the_window_without_a_prediction_is_a_miss(monkeypatch):
    monkeypatch.setattr(check, "predictions", lambda chosen, pick: {(8, 4): 1.17})
    grid = _grid({(8, 4): (TARGET, 10.0), (8, 5): (TARGET, 11.0)})
    outcome = check.judge(CASE, grid, CHOSEN, _pick((8, 4)), SPEC, NARROW)
    assert outcome.unpredicted == ((8, 5),)
    assert any("no Vref at 27 C at codes 8,5" in miss for miss in outcome.misses)


# ============================================================================
# Model error
# ============================================================================

@pytest.mark.parametrize("first, second", [(1.1, 0.9), (0.9, 1.1)])
def test_the_largest_model_gap_wins_in_either_order(first, second):
    predicted = {(0, 0): TARGET * (1 + first / 100), (0, 1): TARGET * (1 - second / 100)}
    gaps, missing = check.model_gaps(predicted, {(0, 0): TARGET, (0, 1): TARGET},
                                     [(0, 0), (0, 1)])
    largest = check.largest_gap(gaps)
    assert missing == ()
    assert abs(largest.gap_pct) == pytest.approx(max(first, second))
    assert (largest.mag, largest.curv) == ((0, 0) if first > second else (0, 1))


# ============================================================================
# Report
# ============================================================================

def _outcome(pick_tc, best_tc, misses=()):
    best = check.Best(8, 4, TARGET, best_tc, 8)
    gap = check.Gap(8, 2, 1.1712, 1.1700, 0.102564)
    return check.Outcome(CASE, (1.169, 1.171), _pick((8, 2)), pick_tc, -0.012, best, best,
                         gap, gap, (), 2.5e-6, ("mc1 8,2 40 C",), tuple(misses),
                         (((8, 2), 1.1700, pick_tc, gap),))


def test_the_report_renders_given_numbers():
    text, misses = check.render([_outcome(13.25, 11.0)], TARGET, SPEC, NARROW,
                                "hoptrim trim-check -j 4", "abc1234", "2026-12-25 22:00 UTC",
                                "45", 4, 60.0, 1234)
    lines = text.splitlines()
    assert lines[0] == ("<!-- Generated by `hoptrim trim-check -j 4` at commit abc1234 on "
                        "2026-12-25 22:00 UTC; do not edit. -->")
    assert "| mc1 | 1.169000 | 1.171000 | +0.01000 | +0.05000 | 8,2 | 10.00 | 13.25 | -0.012 |" \
        in lines
    assert "| mc1 | 0.5 | 8,4 | 8 | 11.00 | +0.000 | 2.25 | miss |" in lines
    assert "| mc1 | 0.4 | 8,4 | 8 | 11.00 | +0.000 | 2.25 | not judged |" in lines
    assert "| mc1 | 8 | +0.103 | 8,2 | 1.171200 | 1.170000 | +0.103 at 8,2 | 0 |" in lines
    assert "| mc1 | 2.50 | 1 | mc1 8,2 40 C |" in lines
    assert "1234 operating points in 1.0 minutes" in text
    assert misses == []


def test_the_report_lists_each_miss():
    text, misses = check.render([_outcome(13.25, 11.0, ["mc1: the pick is worse"])], TARGET,
                                SPEC, NARROW, "c", "abc", "d", "45", 4, 60.0, 1)
    assert misses == ["mc1: the pick is worse"]
    assert "- mc1: the pick is worse" in text.splitlines()


# ============================================================================
# Results of the processes
# ============================================================================

def _sweeps(value=TARGET):
    sweeps = {}
    for mag in range(check.MAG_CODES):
        count = len(check.sweep_points(mag))
        sweeps[mag] = (tuple((value,) for _ in range(count)), ())
    return sweeps


def test_the_points_begin_and_end_at_the_reset_code():
    for points in (check.sweep_points(3), check.curve_points(((3, 5), (3, 6)))):
        for point in (points[0], points[-1]):
            assert point.params == (("mag", 8), ("curv", 4)) and point.temp_c == 27.0
    assert len(check.sweep_points(8)) == check.CURV_CODES + 3
    assert len(check.curve_points(((3, 5), (3, 6)))) == 2 * TEMPS + 2


def test_each_curve_is_cut_from_its_process_in_order():
    values = [(2.0,)] + [(1.0 + index * 1e-5,) for index in range(2 * TEMPS)] + [(2.0,)]
    grid = check.assemble("mc1", _sweeps(), {((3, 5), (3, 6)): (tuple(values), ())})
    assert grid.curves[(3, 5)] == tuple(row[0] for row in values[1:TEMPS + 1])
    assert grid.curves[(3, 6)] == tuple(row[0] for row in values[TEMPS + 1:-1])
    assert grid.checks[-2:] == (2.0, 2.0)


def test_the_second_pass_has_one_job_per_magnitude_code():
    jobs, keys = check.curve_jobs(CASE, [(9, 1), (8, 4), (9, 0)])
    assert [job[1] for job in jobs] == ["curves8", "curves9"]
    assert keys == [((8, 4),), ((9, 0), (9, 1))]


def test_the_readings_are_the_reset_code_at_27_c_and_85_c():
    sweeps = _sweeps()
    values = [(1.0 + index,) for index in range(len(check.sweep_points(8)))]
    sweeps[8] = (tuple(values), ())
    grid = check.assemble("mc1", sweeps, {})
    points = check.sweep_points(8)
    assert points[5].params == (("mag", 8), ("curv", 4)) and points[5].temp_c == 27.0
    assert points[-2].temp_c == 85.0
    assert check.readings(grid) == (values[5][0], values[-2][0])


def test_a_missing_magnitude_code_fails():
    sweeps = _sweeps()
    del sweeps[11]
    with pytest.raises(check.TrimCheckError, match="expected 0 to 15"):
        check.assemble("mc1", sweeps, {})


@pytest.mark.parametrize("row, reason", [
    ((), "1 probes, expected 1|0 probes"),
    ((math.nan,), "not a positive number"),
    ((-0.1,), "not a positive number"),
    (("1.17",), "not a positive number"),
])
def test_a_garbled_value_fails(row, reason):
    sweeps = _sweeps()
    values = list(sweeps[2][0])
    values[3] = row
    sweeps[2] = (tuple(values), ())
    with pytest.raises(check.TrimCheckError, match=reason):
        check.assemble("mc1", sweeps, {})


def test_a_short_curve_fails():
    curves = {((8, 4),): (tuple((TARGET,) for _ in range(TEMPS + 1)), ())}
    with pytest.raises(check.TrimCheckError, match=f"{TEMPS + 1} values, expected {TEMPS + 2}"):
        check.assemble("mc1", _sweeps(), curves)


class FakeSimulator:
    """Writes a log with every point's markers and the given points file."""

    def __init__(self, table):
        self.table = table

    def run(self, deck, cmd_line_switches, stdout, stderr, cwd):
        folder = Path(cwd)
        count = (folder / deck).read_text().count("echo hoptrim point") // 2
        log = [f"hoptrim point {index} {edge}" for index in range(count)
               for edge in ("begin", "end")]
        (folder / deck).with_suffix(".log").write_text("\n".join(log) + "\n")
        if self.table is not None:
            (folder / spice.POINTS_FILE).write_text(self.table)
        return 0


@pytest.mark.parametrize("table, reason", [
    (None, "wrote no output"),
    ("0 1.17\n1 1.17 garbage\n", "unparsed line"),
    ("0 1.17\n", "1 rows, expected"),
])
def test_a_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, table, reason):
    monkeypatch.setattr(spice, "_simulator", lambda: FakeSimulator(table))
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    monkeypatch.setattr(spice, "_spiceinit", lambda: tmp_path / "init")
    (tmp_path / "init").write_text("")
    with pytest.raises(check.TrimCheckError, match=reason):
        check.run_process(CASE, "mag3", check.sweep_points(3), tmp_path, tmp_path / "run")


# ============================================================================
# Cases and decks
# ============================================================================

def test_the_cases_are_ss_cold_at_its_supply_and_two_seeds_at_tt():
    found = check.cases()
    assert [case.name for case in found] == ["ss_cold", "mc1", "mc2"]
    assert found[0].vdd_v == 2.7 and found[0].seed is None
    assert found[0].sections == {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
                                 "hbt": "hbt_wcs"}
    assert [(case.vdd_v, case.seed) for case in found[1:]] == [(3.3, 1), (3.3, 2)]


def test_a_limits_file_without_the_corner_fails(tmp_path):
    text = (check.LIMITS).read_text().replace('name    = "ss_cold"', 'name    = "ss_chilly"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(check.TrimCheckError, match="no corner named ss_cold"):
        check.cases(path)


def test_a_corner_without_a_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\ntemp = -40\n')
    with pytest.raises(check.TrimCheckError, match="no positive vdd"):
        check.corner_supply(path, "ss_cold")


def test_the_deck_keeps_its_title_first_and_carries_seed_and_supply():
    text = check.body(CASE, Path("models"), (Path("bandgap.spice"),))
    lines = text.splitlines()
    assert lines[0] == "* trim-check mc1"
    assert ".option seed=1" in lines
    assert ".param vdd=3.3" in lines
    assert ".lib models/cornerHBT.lib hbt_typ_mismatch" in lines
