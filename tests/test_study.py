# ----------------------------------------------------------------------------
# test_study.py    Counting and judgement of the .op convergence study
# ----------------------------------------------------------------------------

import pytest

from hoptrim import deck as deck_parts
from hoptrim import design as design_file
from hoptrim import netlist, spice, study
from hoptrim.design import ROOT
from hoptrim.study import Record, StudyError

from cases import study_cases

# The sizer rewrites designs/bandgap.toml, so the study predicts from the case file
DESIGN = ROOT / "tests" / "cases" / "trial_p10_design.toml"


def _record(name, vref=1.2, predicted=1.2, attempt=1, seconds=1.0, iterations=300):
    converged = attempt in study.ATTEMPTS
    return Record(name, attempt, vref if converged else None, predicted,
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
    assert study.state(_record("a", attempt=0)) == "failed"
    assert study.state(_record("b", attempt=0, predicted=None)) == "failed"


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
        _record("failed", attempt=0),
        _record("unjudged", predicted=None),
    ]
    summary = study.summarize(records)
    assert (summary.points, summary.converged, summary.right) == (5, 4, 2)
    assert summary.failures == ("failed",)
    assert summary.wrong == ("wrong",)
    assert summary.unpredicted == ("unjudged",)
    assert not summary.passed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_point_converged_at_the_second_attempt_counts_as_converged_and_is_named(order):
    three = [_record("first"), _record("rescued", attempt=2), _record("failed", attempt=0)]
    summary = study.summarize([three[index] for index in order])
    assert (summary.first, summary.second, summary.converged) == (1, ("rescued",), 2)
    assert summary.failures == ("failed",)
    assert not summary.passed


def test_points_converged_at_either_attempt_pass():
    summary = study.summarize([_record("a", attempt=2), _record("b")])
    assert summary.passed
    assert (summary.first, summary.second) == (1, ("a",))


def test_only_right_states_pass():
    assert study.summarize([_record("a"), _record("b", vref=1.3)]).passed


@pytest.mark.parametrize("records", [
    [_record("a"), _record("b", attempt=0)],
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
                               _record("stuck", attempt=0, seconds=300.0)])
    assert summary.worst_s == (300.0, "stuck")
    assert summary.worst_iter == (400, "a")


def test_a_reason_names_its_log_from_the_project_root():
    reason = f"p: ngspice exited 1 (log {ROOT}/build/run/study-op/slot0/worker0/p.log)"
    record = Record("p", 0, None, 1.2, 20.0, None, "", reason)
    row = study._rows([record])[0]
    assert row[-1] == "p: ngspice exited 1 (log build/run/study-op/slot0/worker0/p.log)"


# ============================================================================
# ngspice output
# ============================================================================

@pytest.mark.parametrize("log, answer", [
    (study_cases.FIRST_LOG, (351, "gmin")),
    (study_cases.FAILED_LOG, (2916, "unreported")),
    (study_cases.RETRY_LOG, (246, "gmin")),
])
def test_an_attempt_log_gives_its_iterations_and_stage(log, answer):
    assert study.read_attempt(log) == answer


@pytest.mark.parametrize("case", sorted(study_cases.GARBLED_LOGS))
def test_a_garbled_attempt_log_is_refused(case):
    with pytest.raises(StudyError):
        study.read_attempt(study_cases.GARBLED_LOGS[case])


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


def test_only_the_second_attempt_changes_the_gmin_factor():
    point = study.corner_points(study.read_corners())[0]
    first = study.deck(point, "/models")
    second = study.deck(point, "/models", retry=True)
    assert spice.OP_RETRY not in first
    assert second.replace(spice.OP_RETRY + "\n", "") == first
    assert f"{spice.OP_RETRY}\n{spice.OP_SOLVER}\nop\nrusage totiter\n" in second


def test_each_attempt_counts_its_iterations_inside_the_point_markers():
    point = study.corner_points(study.read_corners())[0]
    text = study.deck(point, "/models")
    inside = text.split("hoptrim point 0 begin\n")[1].split("echo hoptrim point 0 end")[0]
    assert inside.index("\nop\n") < inside.index("rusage totiter")


# ============================================================================
# Second attempt
# ============================================================================

CONVERGED = (study_cases.FIRST_LOG, study_cases.POINTS)
FAILED    = (study_cases.FAILED_LOG, study_cases.FAILED_POINTS)
RESCUED   = (study_cases.RETRY_LOG, study_cases.POINTS)


class FakeNgspice:
    """Writes the given log and point file of each deck in place of an ngspice run."""

    def __init__(self, answers):
        self.answers = answers
        self.decks = {}

    def __call__(self, simulator, folder, job):
        log, points = self.answers[job.name]
        self.decks[job.name] = job.deck
        (folder / f"{job.name}.out").write_text(study_cases.BANNER)
        report = folder / f"{job.name}.log"
        report.write_text(log)
        (folder / spice.POINTS_FILE).write_text(points)
        return report, log


def _points(*names):
    points = study.corner_points(study.read_corners())
    return [next(point for point in points if point.name == name) for name in names]


def _stand_ins(folder):
    netlists = []
    for cell in ("npn_array", "rstring", "bandgap"):
        path = folder / f"{cell}.spice"
        path.write_text("* not read by the fake ngspice\n")
        netlists.append(path)
    return netlists


def _fake_run(monkeypatch, tmp_path, points, answers):
    fake = FakeNgspice({f"{point.job}{suffix}": answer
                        for point, (first, second) in zip(points, answers)
                        for suffix, answer in (("", first), ("_retry", second))})
    monkeypatch.setattr(spice, "_simulator", lambda: None)
    monkeypatch.setattr(spice, "_execute", fake)
    records, version = study.run(points, workers=1, folder=tmp_path / "run",
                                 netlists=_stand_ins(tmp_path), design=DESIGN)
    return records, version, fake


def test_a_point_converged_at_the_first_attempt_runs_once(tmp_path, monkeypatch):
    point = _points("tt 27 C 3.3 V 8,4")
    records, version, fake = _fake_run(monkeypatch, tmp_path, point, [(CONVERGED, None)])
    record = records[0]
    assert (record.attempt, record.iterations, record.stage) == (1, 351, "gmin")
    assert record.vref_v == pytest.approx(1.17059077)
    assert list(fake.decks) == [point[0].job]
    assert version == "45"


def test_a_point_rescued_by_the_second_attempt_converges_and_is_listed_so(tmp_path,
                                                                           monkeypatch):
    point = _points("tt 27 C 3.3 V 8,4")
    records, _, fake = _fake_run(monkeypatch, tmp_path, point, [(FAILED, RESCUED)])
    record = records[0]
    assert (record.attempt, record.iterations, record.stage) == (2, 2916 + 246, "gmin")
    assert record.converged and study.state(record) == "right"
    assert spice.OP_RETRY in fake.decks[f"{point[0].job}_retry"]

    text, summary = study.render(records, 1, "hoptrim study-op", "0000000", "today", "45", 1)
    assert summary.passed
    assert "| converged at the first attempt | 0 |" in text
    assert "| converged only at the second attempt | 1 |" in text
    assert "| failures | 0 |" in text
    assert "second attempt are listed below.\n\ntt 27 C 3.3 V 8,4\n" in text
    assert "| tt 27 C 3.3 V 8,4 | second | 1.17059 |" in text
    assert "not a changed circuit" in text


def test_a_point_that_fails_twice_is_a_failure(tmp_path, monkeypatch):
    point = _points("tt 27 C 3.3 V 8,4")
    records, _, _ = _fake_run(monkeypatch, tmp_path, point, [(FAILED, FAILED)])
    record = records[0]
    assert (record.attempt, record.vref_v, record.iterations) == (0, None, None)
    assert "failed twice" in record.reason
    summary = study.summarize(records)
    assert summary.failures == ("tt 27 C 3.3 V 8,4",) and not summary.passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_rescued_point_and_a_point_failed_twice_keep_their_own_results(tmp_path, monkeypatch,
                                                                         order):
    points = _points("tt 27 C 3.3 V 8,4", "tt 27 C 2.7 V 8,4")
    answers = [(FAILED, RESCUED), (FAILED, FAILED)]
    records, _, _ = _fake_run(monkeypatch, tmp_path, [points[index] for index in order],
                              [answers[index] for index in order])
    found = {record.name: record.attempt for record in records}
    assert found == {"tt 27 C 3.3 V 8,4": 2, "tt 27 C 2.7 V 8,4": 0}
    assert [record.name for record in records] == [points[index].name for index in order]
    summary = study.summarize(records)
    assert (summary.first, summary.second) == (0, ("tt 27 C 3.3 V 8,4",))
    assert summary.failures == ("tt 27 C 2.7 V 8,4",)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_point_converged_at_the_first_attempt_and_a_rescued_one_are_told_apart(
        tmp_path, monkeypatch, order):
    points = _points("tt 27 C 3.3 V 8,4", "tt 27 C 2.7 V 8,4")
    answers = [(CONVERGED, None), (FAILED, RESCUED)]
    records, _, _ = _fake_run(monkeypatch, tmp_path, [points[index] for index in order],
                              [answers[index] for index in order])
    found = {record.name: (record.attempt, record.iterations) for record in records}
    assert found == {"tt 27 C 3.3 V 8,4": (1, 351), "tt 27 C 2.7 V 8,4": (2, 2916 + 246)}
    summary = study.summarize(records)
    assert (summary.first, summary.second, summary.passed) == (1, ("tt 27 C 2.7 V 8,4",), True)


@pytest.mark.parametrize("case", sorted(study_cases.GARBLED_LOGS))
def test_a_garbled_log_fails_the_point(tmp_path, monkeypatch, case):
    garbled = (study_cases.GARBLED_LOGS[case], study_cases.POINTS)
    records, _, _ = _fake_run(monkeypatch, tmp_path, _points("tt 27 C 3.3 V 8,4"),
                              [(garbled, garbled)])
    assert study.state(records[0]) == "failed"
    assert records[0].reason


@pytest.mark.parametrize("case", sorted(study_cases.GARBLED_POINTS))
def test_a_garbled_point_file_fails_the_point(tmp_path, monkeypatch, case):
    garbled = (study_cases.FIRST_LOG, study_cases.GARBLED_POINTS[case])
    records, _, _ = _fake_run(monkeypatch, tmp_path, _points("tt 27 C 3.3 V 8,4"),
                              [(garbled, garbled)])
    assert study.state(records[0]) == "failed"
    assert records[0].reason


def test_a_log_left_by_an_earlier_run_does_not_stand_in_for_a_missing_one(tmp_path,
                                                                            monkeypatch):
    point = _points("tt 27 C 3.3 V 8,4")
    slot = tmp_path / "run" / "slot0"
    slot.mkdir(parents=True)
    (slot / f"{point[0].job}_retry.log").write_text(study_cases.RETRY_LOG)

    def no_retry_log(simulator, folder, job):
        if job.name.endswith("_retry"):
            (folder / spice.POINTS_FILE).write_text(study_cases.POINTS)
            return folder / f"{job.name}.log", ""
        return fake(simulator, folder, job)

    fake = FakeNgspice({point[0].job: FAILED})
    monkeypatch.setattr(spice, "_simulator", lambda: None)
    monkeypatch.setattr(spice, "_execute", no_retry_log)
    records, _ = study.run(point, workers=1, folder=tmp_path / "run",
                           netlists=_stand_ins(tmp_path), design=DESIGN)
    assert study.state(records[0]) == "failed"


# ============================================================================
# ngspice
# ============================================================================

def _netlists(folder):
    design = design_file.load(DESIGN)
    return tuple(netlist.write(cell, design, folder) for cell in ("npn_array", "rstring", "bandgap"))


def test_one_point_at_tt_converges_in_the_right_state(tmp_path):
    points = study.corner_points(study.read_corners())
    point = next(p for p in points if p.name == "tt 27 C 3.3 V 8,4")
    records, version = study.run([point], workers=1, folder=tmp_path / "run",
                                 netlists=_netlists(tmp_path / "netlist"), design=DESIGN)
    record = records[0]
    assert record.attempt == 1, record.reason
    assert study.state(record) == "right"
    assert record.iterations > 0
    assert version.startswith("45")


def test_an_ngspice_error_fails_the_point_and_names_it(tmp_path):
    netlists = _netlists(tmp_path / "netlist")
    netlists[2].write_text("* no bandgap subcircuit\n")
    point = study.corner_points(study.read_corners())[0]
    records, _ = study.run([point], workers=1, folder=tmp_path / "run", netlists=netlists,
                           design=DESIGN)
    assert not records[0].converged
    assert "ngspice" in records[0].reason
    assert study.state(records[0]) == "failed"
