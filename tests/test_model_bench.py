# ----------------------------------------------------------------------------
# test_model_bench.py    Own arithmetic of the model bench
# ----------------------------------------------------------------------------

import types

import pytest

from cases import bench_inputs
from hoptrim import deck as deck_parts
from hoptrim.curve import Extremum
from hoptrim.design import ROOT

GRID = [float(t) for t in range(-40, 130, 5)]


model = bench_inputs.load_bench("model")


# ============================================================================
# Model bench: Vref error
# ============================================================================

def test_vref_error_is_taken_against_ngspice_at_the_worst_point():
    # |1.2625 - 1.25| / 1.25 = 1.0 %, larger than the 0.05 % at 0 C
    predicted = ([0.0, 50.0, 100.0], [1.2006, 1.2625, 1.2])
    simulated = ([0.0, 50.0, 100.0], [1.2, 1.25, 1.2])
    assert model.vref_error_pct(predicted, simulated) == pytest.approx(1.0, abs=1e-9)


def test_vref_error_counts_a_model_below_ngspice_alike():
    above = model.vref_error_pct(([0.0, 50.0], [1.2006, 1.2]), ([0.0, 50.0], [1.2, 1.2]))
    below = model.vref_error_pct(([0.0, 50.0], [1.1994, 1.2]), ([0.0, 50.0], [1.2, 1.2]))
    assert above == pytest.approx(0.05) and below == pytest.approx(0.05)


def test_vref_error_refuses_different_temperatures():
    with pytest.raises(model.BenchError, match="different temperatures"):
        model.vref_error_pct(([0.0, 50.0], [1.2, 1.2]), ([0.0, 55.0], [1.2, 1.2]))


# ============================================================================
# Model bench: extremum matching
# ============================================================================

def _extrema(*pairs):
    return [Extremum(kind, temp, 1.2) for kind, temp in pairs]


@pytest.mark.parametrize("simulated, gap", [
    (_extrema(("max", 25.0), ("min", 80.0)), 10.0),   # larger gap second, ngspice below
    (_extrema(("max", 10.0), ("min", 95.0)), 10.0),   # larger gap first, ngspice above
])
def test_matched_extrema_give_the_largest_gap_in_either_order(simulated, gap):
    predicted = _extrema(("max", 20.0), ("min", 90.0))
    assert model.extremum_error_c(predicted, simulated) == pytest.approx(gap)


def test_no_extrema_on_either_side_give_no_gap():
    assert model.extremum_error_c([], []) == 0.0


def test_a_count_of_extrema_unlike_the_prediction_fails():
    with pytest.raises(model.BenchError, match="1 extrema .* and ngspice 0"):
        model.extremum_error_c(_extrema(("min", 65.7)), [])


def test_a_minimum_matched_with_a_maximum_fails():
    with pytest.raises(model.BenchError, match="min at 65.7 C where ngspice has a max"):
        model.extremum_error_c(_extrema(("min", 65.7)), _extrema(("max", 60.0)))


# ============================================================================
# Model bench: deck and ngspice output
# ============================================================================

def test_reset_code_drives_magnitude_bit_3_and_curvature_bit_2_high():
    high = [line.split()[0] for line in deck_parts.trim_sources((8, 4)) if line.endswith("{vdd}")]
    assert high == ["VTM3", "VTC2"]


def test_the_points_cover_the_grid_at_the_codes():
    points = model.points((3, 5))
    assert [point.temp_c for point in points] == GRID
    assert all(point.params == (("mag", 3), ("curv", 5)) for point in points)


def _result(values, retried=()):
    return model.spice.OpResult(tuple((value,) for value in values), retried)


def test_the_simulated_curve_is_the_grid_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(model.spice, "run_points",
                        lambda name, body, points, probes, folder: _result([1.2] * len(points)))
    (temps, vrefs), retried = model.simulate(tmp_path, "header.spice", "cells.spice")
    assert temps == GRID and vrefs == [1.2] * len(GRID) and retried == ()


def test_a_run_that_fails_twice_fails_the_bench(tmp_path, monkeypatch):
    def run_points(name, body, points, probes, folder):
        raise model.spice.SpiceError("model: the operating point failed twice at -10 C")

    monkeypatch.setattr(model.spice, "run_points", run_points)
    with pytest.raises(model.BenchError, match="failed twice at -10 C"):
        model.simulate(tmp_path, "header.spice", "cells.spice")


def test_a_run_with_a_missing_value_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model.spice, "run_points",
                        lambda name, body, points, probes, folder: _result([1.2] * 33))
    with pytest.raises(model.BenchError, match="33 values for 34 temperatures"):
        model.simulate(tmp_path, "header.spice", "cells.spice")


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The command's environment, with ngspice replaced by given values."""
    for name, value in (("CORNER", "tt"), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def test_the_command_fails_in_one_line_when_a_point_fails_twice(signoff_run, monkeypatch, capsys):
    def run_points(name, body, points, probes, folder):
        raise model.spice.SpiceError("model: the operating point failed twice at 85 C")

    monkeypatch.setattr(model.spice, "run_points", run_points)
    assert model.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("model: ") and error.count("\n") == 1


def test_the_command_prints_both_figures_and_the_second_attempts(signoff_run, monkeypatch, capsys):
    values = {t: 1.2 + 1e-6 * (t - 40) ** 2 for t in GRID}
    monkeypatch.setattr(model.spice, "run_points", lambda name, body, points, probes, folder:
                        _result([values[p.temp_c] for p in points], ("-10 C",)))
    points = tuple(types.SimpleNamespace(temp_c=t, vref_v=values[t] * 1.001) for t in GRID)
    found = (Extremum("min", 35.0, 1.2),)
    monkeypatch.setattr(model.predict, "predict",
                        lambda *args, **options: types.SimpleNamespace(points=points, extrema=found))
    assert model.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vref_error_pct = 0.1"
    assert lines[1] == "extremum_error_c = 5"
    assert lines[-1] == "second attempt at -10 C"


def test_unpaired_extrema_leave_the_vref_figure_and_no_extremum_figure(signoff_run, monkeypatch, capsys):
    values = {t: 1.2 + 1e-6 * (t - 40) ** 2 for t in GRID}
    monkeypatch.setattr(model.spice, "run_points", lambda name, body, points, probes, folder:
                        _result([values[p.temp_c] for p in points], ()))
    points = tuple(types.SimpleNamespace(temp_c=t, vref_v=values[t] * 1.001) for t in GRID)
    found = (Extremum("max", 5.0, 1.2), Extremum("min", 35.0, 1.2))
    monkeypatch.setattr(model.predict, "predict",
                        lambda *args, **options: types.SimpleNamespace(points=points, extrema=found))
    assert model.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vref_error_pct = 0.1"
    assert not any(line.startswith("extremum_error_c") for line in lines)
    assert lines[1].startswith("no extremum figure, since the prediction has 2 extrema")


# ============================================================================
# Operating-point procedure
# ============================================================================

def _solver_before_each_analysis(lines):
    """True when the shared procedure stands before the first analysis and after every reset."""
    from hoptrim import spice

    armed = False
    for line in lines:
        words = line.split()[:1]
        if line == spice.OP_SOLVER:
            armed = True
        elif words == ["reset"]:
            armed = False
        elif words in (["op"], ["dc"]) and not armed:
            return False
    return True


@pytest.mark.parametrize("name", ["op.sp"])
def test_each_plain_deck_runs_the_shared_operating_point_procedure(name):
    lines = [line.strip() for line in (ROOT / "benches" / name).read_text().splitlines()]
    assert _solver_before_each_analysis(lines)


def test_a_reset_without_the_procedure_after_it_is_found():
    from hoptrim import spice

    assert not _solver_before_each_analysis([spice.OP_SOLVER, "dc temp 25 -40 -5", "reset", "dc temp 30 125 5"])
    assert not _solver_before_each_analysis(["op"])
