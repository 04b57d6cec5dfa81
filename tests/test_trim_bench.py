# ----------------------------------------------------------------------------
# test_trim_bench.py    Trim bench, its step figure and the swapped bits
# ----------------------------------------------------------------------------

import re

import pytest

from cases import bench_inputs
from hoptrim import deck as deck_parts
from hoptrim import predict, spice
from hoptrim.design import ROOT


trim = bench_inputs.load_bench("trim")

DESIGN = ROOT / "designs" / "bandgap.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def _sweep(steps_mv, start_v=1.17):
    """Vref at each code from the steps between neighbouring codes."""
    vrefs = [start_v]
    for step in steps_mv:
        vrefs.append(vrefs[-1] + step * 1e-3)
    return vrefs


def _figures(lines):
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, lines) if m}


# ============================================================================
# Step figure
# ============================================================================

def test_equal_steps_are_one_lsb():
    found = trim.steps(_sweep([8.0] * 15), trim.MAG_SENSE, "magnitude")
    assert found.figure_lsb == pytest.approx(1.0)
    assert found.average_v == pytest.approx(8e-3)


@pytest.mark.parametrize("least_mv, figure, passed", [(0.51, 0.51, True), (0.49, 0.49, False)])
def test_a_step_just_past_half_an_lsb(least_mv, figure, passed):
    # Two steps whose average is 1 mV, so the least step in mV is the figure
    found = trim.steps(_sweep([least_mv, 2.0 - least_mv]), trim.MAG_SENSE, "magnitude")
    assert found.figure_lsb == pytest.approx(figure)
    assert (found.figure_lsb >= 0.5) == passed


@pytest.mark.parametrize("steps_mv", [[0.8, 1.0, 1.2], [1.2, 1.0, 0.8], [1.0, 0.8, 1.2]])
def test_the_least_step_is_found_in_any_order(steps_mv):
    found = trim.steps(_sweep(steps_mv), trim.MAG_SENSE, "magnitude")
    assert found.least_v == pytest.approx(0.8e-3)
    assert found.figure_lsb == pytest.approx(0.8)


def test_the_curvature_steps_are_taken_in_the_designs_sense():
    vrefs = _sweep([trim.CURV_SENSE * step for step in (0.2, 0.1) * 3])
    found = trim.steps(vrefs, trim.CURV_SENSE, "curvature")
    assert found.least_v == pytest.approx(0.1e-3)
    assert found.average_v == pytest.approx(0.15e-3)
    assert trim.steps(vrefs, -trim.CURV_SENSE, "curvature").figure_lsb < 0


def test_a_reversed_sweep_gives_a_negative_figure():
    found = trim.steps(list(reversed(_sweep([8.0] * 15))), trim.MAG_SENSE, "magnitude")
    assert found.figure_lsb == pytest.approx(-1.0)


def test_one_step_back_in_a_rising_sweep_fails():
    # Bits 0 and 1 swapped: codes 0, 2, 1, 3 in place of 0, 1, 2, 3
    found = trim.steps(_sweep([2.0, -1.0, 2.0]), trim.MAG_SENSE, "magnitude")
    assert found.figure_lsb == pytest.approx(-1.0)


@pytest.mark.parametrize("vrefs", [[1.17] * 16, _sweep([0.0009] * 3), _sweep([-0.0009] * 3)])
def test_a_flat_sweep_fails_the_run(vrefs):
    with pytest.raises(trim.BenchError, match="flat"):
        trim.steps(vrefs, trim.MAG_SENSE, "magnitude")


def test_an_average_step_just_above_the_solvers_tolerance_is_a_figure():
    found = trim.steps(_sweep([0.0011] * 3), trim.MAG_SENSE, "magnitude")
    assert found.figure_lsb == pytest.approx(1.0)


def test_a_single_code_fails_the_run():
    with pytest.raises(trim.BenchError, match="a step needs two"):
        trim.steps([1.17], trim.MAG_SENSE, "magnitude")


# ============================================================================
# Printed figures
# ============================================================================

def _result(mag_steps_mv, curv_steps_mv, retried=()):
    vrefs = _sweep(mag_steps_mv, 1.10) + _sweep(curv_steps_mv, 1.175)
    return spice.OpResult(tuple((v,) for v in vrefs), retried)


def test_the_bench_prints_both_figures_and_the_curvature_step_in_mv():
    curv_mv = [0.2 * trim.CURV_SENSE] * 6 + [0.15 * trim.CURV_SENSE]
    figures = _figures(trim.figures(_result([8.0] * 15, curv_mv)))
    assert figures["mag_min_step_lsb"] == pytest.approx(1.0)
    assert figures["mag_step_mv"] == pytest.approx(8.0)
    assert figures["curv_step_mv"] == pytest.approx(1.35 / 7)
    assert figures["curv_min_step_mv"] == pytest.approx(0.15)
    assert figures["curv_min_step_lsb"] == pytest.approx(0.15 / (1.35 / 7), rel=1e-5)


def test_each_second_attempt_is_printed():
    lines = trim.figures(_result([8.0] * 15, [0.2 * trim.CURV_SENSE] * 7, ("mag 8 at 27 C",)))
    assert "second attempt at mag 8 at 27 C" in lines


def test_a_result_with_a_point_missing_fails():
    result = _result([8.0] * 14, [0.2 * trim.CURV_SENSE] * 7)
    with pytest.raises(trim.BenchError, match="23 operating points, expected 24"):
        trim.figures(result)


# ============================================================================
# Deck and sense
# ============================================================================

def test_the_deck_starts_at_the_reset_code_with_coded_trim_inputs():
    lines = trim.body("header.spice", "netlist.spice").splitlines()
    assert ".param mag  = 8" in lines and ".param curv = 4" in lines
    assert all(source in lines for source in deck_parts.coded_sources())
    assert lines.index('.include "header.spice"') < lines.index('.include "netlist.spice"')


def test_the_sweeps_hold_every_code_at_their_temperatures():
    points = trim.points()
    mag = [dict(p.params) for p in points if p.temp_c == trim.MAG_TEMP_C]
    curv = [dict(p.params) for p in points if p.temp_c == trim.CURV_TEMP_C]
    assert [p["mag"] for p in mag] == list(range(16)) and {p["curv"] for p in mag} == {4}
    assert [p["curv"] for p in curv] == list(range(8)) and {p["mag"] for p in curv} == {8}


def _model_vref(codes, temp_c):
    prediction = predict.predict(DESIGN, "tt", codes)
    return next(p.vref_v for p in prediction.points if p.temp_c == temp_c)


def test_the_curvature_sense_is_the_models_at_tt():
    change = _model_vref((8, 7), trim.CURV_TEMP_C) - _model_vref((8, 0), trim.CURV_TEMP_C)
    assert change * trim.CURV_SENSE > 0


def test_the_magnitude_sense_is_the_models_at_tt():
    change = _model_vref((15, 4), 25.0) - _model_vref((0, 4), 25.0)
    assert change * trim.MAG_SENSE > 0


# ============================================================================
# Runs
# ============================================================================

def _inputs(folder, patch=None):
    header = folder / "header.spice"
    header.write_text("\n".join(bench_inputs.header_lines()) + "\n")
    netlist = folder / "netlist.spice"
    netlist.write_text(bench_inputs.netlists(folder, patch))
    return header, netlist


def _edited_deck(edit):
    original = spice.points_deck

    def deck(body, points, probes, retry=False):
        return edit(original(body, points, probes, retry))
    return deck


WRDATA = f"wrdata {spice.POINTS_FILE} probe0"


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(WRDATA, "wrdata elsewhere.txt probe0"), "wrote no output"),
    (lambda text: text.replace(WRDATA, WRDATA + " point_index"), "3 fields, expected 2"),
])
def test_a_missing_or_garbled_output_file_fails(edit, words, tmp_path, monkeypatch):
    # One point at the reset code keeps the run short
    header, netlist = _inputs(tmp_path)
    reset = trim.points()[8:9]
    monkeypatch.setattr(trim, "points", lambda: reset)
    monkeypatch.setattr(spice, "points_deck", _edited_deck(edit))
    with pytest.raises(trim.BenchError, match=words):
        trim.measure(tmp_path / "run", header, netlist)


def test_the_committed_design_meets_both_rows_at_tt(tmp_path):
    figures = _figures(trim.measure(tmp_path / "run", *_inputs(tmp_path)))
    assert figures["mag_min_step_lsb"] >= 0.5
    assert figures["curv_min_step_lsb"] >= 0.5
    assert figures["curv_min_step_mv"] > 0.1


def test_swapped_curvature_bits_fail_the_curvature_row_at_tt(tmp_path):
    lines = trim.measure(tmp_path / "run", *_inputs(tmp_path, "trim_curv_bits_swapped.patch"))
    figures = _figures(lines)
    assert figures["curv_min_step_lsb"] < 0.5
    assert figures["mag_min_step_lsb"] >= 0.5


def test_the_bench_outside_signoff_fails_with_its_reason(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
