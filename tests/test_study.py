# ----------------------------------------------------------------------------
# test_study.py    Counting and judgement of the .op convergence study
# ----------------------------------------------------------------------------

import pytest

from hoptrim import deck as deck_parts
from hoptrim import design as design_file
from hoptrim import netlist, study
from hoptrim.design import ROOT
from hoptrim.study import Record, StudyError

from cases import study_cases



def _record(name, vref=1.2, predicted=1.2, converged=True, seconds=1.0, iterations=300):
    return Record(name, converged, vref if converged else None, predicted,
                  seconds, iterations if converged else None)


# ============================================================================
# Right state
# ============================================================================

@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_a_vref_just_inside_ten_percent_is_the_right_state(factor):
    assert study.right_state(1.2 * factor, 1.2)


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_a_vref_just_past_ten_percent_is_the_wrong_state(factor):
    assert not study.right_state(1.2 * factor, 1.2)


def test_a_state_without_a_prediction_cannot_be_judged():
    with pytest.raises(StudyError, match="prediction"):
        study.right_state(1.2, None)


def test_a_failed_point_is_failed_whatever_its_prediction():
    assert study.state(_record("a", converged=False)) == "failed"
    assert study.state(_record("b", converged=False, predicted=None)) == "failed"


def test_a_converged_point_without_a_prediction_is_named_so():
    assert study.state(_record("a", predicted=None)) == "no prediction"


# ============================================================================
# Summary
# ============================================================================

def test_the_summary_counts_and_names_each_kind_of_point():
    records = [
        _record("right one"),
        _record("right two", vref=1.25),
        _record("wrong", vref=0.1),
        _record("failed", converged=False),
        _record("unjudged", predicted=None),
    ]
    summary = study.summarize(records)
    assert (summary.points, summary.converged, summary.right) == (5, 4, 2)
    assert summary.failures == ("failed",)
    assert summary.wrong == ("wrong",)
    assert summary.unpredicted == ("unjudged",)
    assert not summary.passed


def test_only_right_states_pass():
    assert study.summarize([_record("a"), _record("b", vref=1.3)]).passed


@pytest.mark.parametrize("records", [
    [_record("a"), _record("b", converged=False)],
    [_record("a"), _record("b", vref=1.33)],
    [_record("a"), _record("b", predicted=None)],
    [],
])
def test_one_failure_wrong_state_or_unjudged_point_fails_the_study(records):
    assert not study.summarize(records).passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_time_and_iterations_are_found_in_either_order(order):
    pair = [_record("slow", seconds=9.5, iterations=2000), _record("fast", seconds=0.5,
                                                                     iterations=100)]
    summary = study.summarize([pair[index] for index in order])
    assert summary.worst_s == (9.5, "slow")
    assert summary.worst_iter == (2000, "slow")
    assert summary.median_s == pytest.approx(5.0)
    assert summary.median_iter == pytest.approx(1050)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_largest_gap_is_found_in_either_order_and_either_sense(order):
    pair = [_record("low", vref=1.2 * 0.97), _record("high", vref=1.2 * 1.02)]
    summary = study.summarize([pair[index] for index in order])
    assert summary.worst_gap_pct[0] == pytest.approx(3.0)
    assert summary.worst_gap_pct[1] == "low"


def test_a_failed_point_keeps_its_time_but_has_no_iterations():
    summary = study.summarize([_record("a", iterations=400),
                               _record("stuck", converged=False, seconds=300.0)])
    assert summary.worst_s == (300.0, "stuck")
    assert summary.worst_iter == (400, "a")


def test_a_reason_names_its_log_from_the_project_root():
    reason = f"p: ngspice exited 1 (log {ROOT}/build/run/study-op/slot0/worker0/p.log)"
    record = Record("p", False, None, 1.2, 20.0, None, "", reason)
    row = study._rows([record])[0]
    assert row[-1] == "p: ngspice exited 1 (log build/run/study-op/slot0/worker0/p.log)"


# ============================================================================
# ngspice output
# ============================================================================

def test_a_good_answer_gives_vref_and_iterations():
    assert study.read_answer(study_cases.ANSWER) == (pytest.approx(1.173828), 569)


@pytest.mark.parametrize("case", sorted(study_cases.GARBLED))
def test_a_garbled_answer_is_refused(case):
    with pytest.raises(StudyError):
        study.read_answer(study_cases.GARBLED[case])


@pytest.mark.parametrize("log, stage", [
    (study_cases.GMIN_LOG, "gmin"),
    (study_cases.TRANSIENT_LOG, "transient"),
    ("Using SPARSE 1.3 as Direct Linear Solver\n", "unreported"),
])
def test_the_stage_is_the_last_one_reported_done(log, stage):
    assert study.read_stage(log) == stage


# ============================================================================
# Points
# ============================================================================

def test_the_points_are_the_corners_by_temperatures_supplies_and_codes():
    corners = study.read_corners()
    assert [c.name for c in corners] == ["tt", "ss_cold", "ff_hot", "sf_hot_low", "fs_cold_high"]
    assert corners[3].sections() == {"mos": "mos_sf", "res": "res_bcs", "cap": "cap_bcs",
                                     "hbt": "hbt_wcs"}
    assert len(study.corner_points(corners)) == 225
    samples = study.mismatch_points(corners)
    assert len(samples) == 50
    assert {point.seed for point in samples} == set(range(1, 11))


def test_a_limits_file_without_corners_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(StudyError, match="no corners"):
        study.read_corners(path)


def test_a_mismatch_deck_reads_the_mismatch_sections_and_its_seed():
    point = study.mismatch_points(study.read_corners())[7]
    text = study.deck(point, "/models")
    assert ".option seed=2" in text
    for section in deck_parts.MISMATCH.values():
        assert f" {section}\n" in text
    assert "nodeset" not in text and text.count(".option") == 1


# ============================================================================
# ngspice
# ============================================================================

def _netlists(folder):
    design = design_file.load("bandgap")
    return tuple(netlist.write(cell, design, folder) for cell in ("npn_array", "rstring", "bandgap"))


def test_one_point_at_tt_converges_in_the_right_state(tmp_path):
    points = study.corner_points(study.read_corners())
    point = next(p for p in points if p.name == "tt 27 C 3.3 V 8,4")
    records, version = study.run([point], workers=1, folder=tmp_path / "run",
                                 netlists=_netlists(tmp_path / "netlist"))
    record = records[0]
    assert record.converged, record.reason
    assert study.state(record) == "right"
    assert record.iterations > 0
    assert version.startswith("45")


def test_an_ngspice_error_fails_the_point_and_names_it(tmp_path):
    netlists = _netlists(tmp_path / "netlist")
    netlists[2].write_text("* no bandgap subcircuit\n")
    point = study.corner_points(study.read_corners())[0]
    records, _ = study.run([point], workers=1, folder=tmp_path / "run", netlists=netlists)
    assert not records[0].converged
    assert "ngspice" in records[0].reason
    assert study.state(records[0]) == "failed"
