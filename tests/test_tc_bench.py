# ----------------------------------------------------------------------------
# test_tc_bench.py    The trimmed tc bench: checks, figures and runs in ngspice
# ----------------------------------------------------------------------------

import csv
import math
import re
import subprocess
import tomllib

import pytest

from cases import bench_inputs
from hoptrim import deck as deck_parts
from hoptrim import spice, trim
from hoptrim.design import ROOT

BENCH = ROOT / "benches" / "tc.py"
FAULT = ROOT / "tests" / "faults" / "tc_seed_dropped.patch"


tc = bench_inputs.load_bench(BENCH)

GRID = [float(t) for t in range(-40, 130, 5)]


def _pick(codes=(8, 4), part="tt"):
    return trim.Pick(part, 1.17, 1.171, codes[0], codes[1], 1.17, 10.0, (), 0.0, 0.0)


def _run(trimmed=None, untrimmed=None, at_27c=1.17, first=1.17, again=1.17, codes=(9, 3),
         retried=()):
    trimmed = tuple(trimmed or [1.17] * len(GRID))
    untrimmed = tuple(untrimmed or [1.17] * len(GRID))
    return tc.Run(_pick(codes), (first, 1.171), untrimmed, trimmed, at_27c, again, retried)


def _figure(lines, name):
    found = [line for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0].split("=")[1])


# ============================================================================
# Re-reading of the reset code
# ============================================================================

@pytest.mark.parametrize("shift_uv", [9.9, -9.9, 0.0])
def test_a_re_reading_within_10_uv_holds(shift_uv):
    assert tc.reread_shift_uv(1.17, 1.17 + shift_uv * 1e-6) == pytest.approx(shift_uv, abs=1e-6)


@pytest.mark.parametrize("shift_uv", [10.1, -10.1])
def test_a_re_reading_just_past_10_uv_fails_and_names_both_values(shift_uv):
    again = 1.17 + shift_uv * 1e-6
    with pytest.raises(tc.BenchError, match="did not see one mismatch draw") as caught:
        tc.reread_shift_uv(1.17, again)
    assert "1.17000000 V" in str(caught.value) and f"{again:.8f} V" in str(caught.value)


def test_the_limit_is_the_architectures_10_uv():
    assert tc.REREAD_LIMIT_UV == 10.0


@pytest.mark.parametrize("value", [math.nan, None, "1.17"])
def test_a_reading_that_is_not_a_number_fails(value):
    with pytest.raises(tc.BenchError, match="not a number"):
        tc.reread_shift_uv(1.17, value)


def test_a_moved_re_reading_fails_the_figures_too():
    with pytest.raises(tc.BenchError, match="did not see one mismatch draw"):
        tc.figures(_run(again=1.17 + 11e-6), 1.17)


# ============================================================================
# Figures from given curves
# ============================================================================

def test_box_tc_of_a_three_point_curve_against_a_hand_calculation():
    # (1.2033 - 1.2) / (mean 1.2011 V x 165 K) = 16.651 ppm/C
    grid = (-40.0, 42.5, 125.0)
    value = tc.box_tc(grid, (1.2, 1.2033, 1.2), "given", grid)
    assert value == pytest.approx(0.0033 / (1.2011 * 165) * 1e6, rel=1e-9)
    assert value == pytest.approx(16.651, abs=1e-3)


def test_the_figures_of_given_curves():
    # Trimmed: a line 1.65 mV over 165 K about 1.170825 V gives 8.5411 ppm/C.
    # Untrimmed: flat but one point 1.65 mV up, (1.65 mV) / (1.17004853 V x 165 K).
    trimmed = [1.17 + 1e-5 * (t + 40) for t in GRID]
    untrimmed = [1.17] * len(GRID)
    untrimmed[10] += 1.65e-3
    lines = tc.figures(_run(trimmed, untrimmed, at_27c=1.1717, again=1.17 + 4e-6), 1.17)
    assert _figure(lines, "tc_ppm") == pytest.approx(1.65e-3 / (1.170825 * 165) * 1e6, rel=1e-5)
    mean = 1.17 + 1.65e-3 / len(GRID)
    assert _figure(lines, "tc_untrimmed_ppm") == pytest.approx(1.65e-3 / (mean * 165) * 1e6, rel=1e-5)
    # (1.1717 / 1.17 - 1) x 100
    assert _figure(lines, "trim_error_pct") == pytest.approx(0.145299, abs=1e-5)
    assert _figure(lines, "mag_code") == 9 and _figure(lines, "curv_code") == 3
    assert _figure(lines, "reread_shift_uv") == pytest.approx(4.0, abs=1e-3)


def test_a_trimmed_vref_below_the_target_gives_a_negative_error():
    lines = tc.figures(_run(at_27c=1.1683), 1.17)
    assert _figure(lines, "trim_error_pct") == pytest.approx(-0.145299, abs=1e-5)


def test_the_plain_lines_carry_no_figure():
    retried = (("readings", "85 C at the reset code"), ("sweep", "-40 C at the codes 9,3"))
    lines = tc.figures(_run(retried=retried), 1.17)
    named = [line for line in lines if re.match(r"^\w+ = \S+$", line)]
    assert [line.split(" = ")[0] for line in named] == \
        ["tc_ppm", "trim_error_pct", "tc_untrimmed_ppm", "mag_code", "curv_code", "reread_shift_uv"]
    assert all("=" not in line for line in lines if line not in named)
    assert "second attempt at 85 C at the reset code in the readings run" in lines
    assert "second attempt at -40 C at the codes 9,3 in the sweep run" in lines


@pytest.mark.parametrize("damage, words", [
    (lambda values: values[:-1], "the trimmed curve: 34 temperatures but 33 values"),
    (lambda values: values[:5] + [math.inf] + values[6:], "not finite"),
])
def test_a_damaged_curve_gives_no_figures(damage, words):
    with pytest.raises(tc.BenchError, match=words):
        tc.figures(_run(trimmed=damage([1.17] * len(GRID))), 1.17)


def test_a_curve_off_the_grid_gives_no_box_tc():
    with pytest.raises(tc.BenchError, match="holds 33 temperatures, expected the 34"):
        tc.box_tc(GRID[:-1], [1.17] * 33, "given")


@pytest.mark.parametrize("target", [0.0, -1.17, math.nan, None])
def test_a_target_that_is_not_a_positive_number_gives_no_figures(target):
    with pytest.raises(tc.BenchError, match="target"):
        tc.figures(_run(), target)


# ============================================================================
# Target from the design
# ============================================================================

def test_the_target_is_the_designs():
    data = tomllib.loads((ROOT / "designs" / "bandgap.toml").read_text())
    assert tc.target_v() == data["target"]["vref_v"]
    assert 1.15 < tc.target_v() < 1.30


def _design(folder, text):
    path = folder / "bandgap.toml"
    path.write_text(text)
    return path


def test_the_target_follows_the_design_file(tmp_path):
    text = (ROOT / "designs" / "bandgap.toml").read_text()
    moved = re.sub(r"^vref_v = .*$", "vref_v = 1.2345", text, flags=re.M)
    assert tc.target_v(_design(tmp_path, moved)) == 1.2345


@pytest.mark.parametrize("text, words", [
    ("[target]\n", "vref_v is missing"),
    ('[target]\nvref_v = "1.17"\n', "vref_v is missing or not a positive number"),
    ("[target]\nvref_v = -1.17\n", "not a positive number"),
    ("[target\nvref_v = 1.17\n", "not a readable TOML"),
])
def test_a_damaged_design_gives_no_target(tmp_path, text, words):
    with pytest.raises(tc.BenchError, match=words):
        tc.target_v(_design(tmp_path, text))


def test_a_missing_design_gives_no_target(tmp_path):
    with pytest.raises(tc.BenchError, match="not found"):
        tc.target_v(tmp_path / "absent.toml")


# ============================================================================
# Decks and points
# ============================================================================

def test_the_readings_run_reads_27_c_first_then_the_whole_grid_at_the_reset_code():
    points = tc.reading_points()
    assert [p.temp_c for p in points] == [27.0] + GRID
    assert all(dict(p.params) == {"mag": 8, "curv": 4} for p in points)
    assert 85.0 in GRID


def test_a_sample_reads_the_reset_code_at_27_c_and_85_c_alone():
    points = tc.reading_points(whole=False)
    assert [p.temp_c for p in points] == [27.0, 85.0]
    assert all(dict(p.params) == {"mag": 8, "curv": 4} for p in points)


def test_the_sweep_runs_the_chosen_codes_then_reads_the_reset_code_last():
    points = tc.sweep_points((11, 2))
    assert [p.temp_c for p in points] == GRID + [27.0, 27.0]
    assert all(dict(p.params) == {"mag": 11, "curv": 2} for p in points[:-1])
    assert dict(points[-1].params) == {"mag": 8, "curv": 4}


def test_the_deck_includes_signoffs_files_and_drives_the_codes_from_params():
    lines = [line.strip() for line in tc.body("HEADER.spice", "CELLS.spice").splitlines()]
    assert lines.index('.include "HEADER.spice"') < lines.index('.include "CELLS.spice"')
    assert ".param mag  = 8" in lines and ".param curv = 4" in lines
    assert "VDD vdd 0 {vdd}" in lines
    assert "VTM3 tm3 0 {vdd * (floor(mag / 8) - 2 * floor(mag / 16))}" in lines
    assert "VTC2 tc2 0 {vdd * (floor(curv / 4) - 2 * floor(curv / 8))}" in lines
    assert f"XDUT vdd 0 vref {' '.join(deck_parts.PORTS)} bandgap" in lines
    assert "CL vref 0 1p" in lines
    assert not any(line.startswith(".option seed") or line.startswith(".param vdd") for line in lines)


def test_each_point_of_both_runs_has_the_operating_point_procedure_after_its_reset():
    for points in (tc.reading_points(), tc.reading_points(whole=False), tc.sweep_points((3, 5))):
        lines = [line.strip() for line in spice.points_deck(tc.body("h", "c"), points, tc.PROBES).splitlines()]
        resets = [i for i, line in enumerate(lines) if line == "reset"]
        ops = [i for i, line in enumerate(lines) if line == "op"]
        assert len(resets) == len(ops) == len(points)
        for reset, op in zip(resets, ops):
            assert spice.OP_SOLVER in lines[reset:op]


# ============================================================================
# The command with ngspice replaced
# ============================================================================

def _vref(mag, curv, temp):
    """A made-up part: Vref rises 1.5 mV a magnitude code and bends with the curvature code."""
    return 1.17 + 1.5e-3 * (mag - 8) + 1e-8 * (curv - 4) * (temp - 27) ** 2 + 2e-6 * (temp - 27)


class FakeSpice:
    """Writes the points file and log that ngspice would, from _vref and the deck's points.

    fail holds (run name, point index) pairs whose first attempt reports an error;
    moved adds a shift to the last point of the sweep, the re-reading.
    """

    def __init__(self, fail=(), moved=0.0, twice=False):
        self.fail, self.moved, self.twice = set(fail), moved, twice
        self.runs = []

    def execute(self, simulator, folder, job):
        self.runs.append(job.name)
        blocks = re.split(r"echo hoptrim point \d+ begin\n", job.deck)[1:]
        log, rows = [], []
        for index, block in enumerate(blocks):
            mag = int(re.search(r"alterparam mag = (\d+)", block).group(1))
            curv = int(re.search(r"alterparam curv = (\d+)", block).group(1))
            temp = float(re.search(r"option temp = (\S+)", block).group(1))
            value = _vref(mag, curv, temp)
            if job.name == "tc_sweep" and index == len(blocks) - 1:
                value += self.moved
            log.append(f"hoptrim point {index} begin")
            base = job.name.removesuffix("_retry")
            if (base, index) in self.fail and (job.name == base or self.twice):
                log.append("Error: no convergence in dynamic gmin stepping")
            log.append(f"hoptrim point {index} end")
            rows.append(f" {index:.8e}  {value:.8e} ")
        (folder / spice.POINTS_FILE).write_text("\n".join(rows) + "\n")
        report = folder / f"{job.name}.log"
        report.write_text("\n".join(log) + "\n")
        return report, ""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    for name, value in (("CORNER", "tt"), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice"), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "pdk" / spice.KIT).mkdir(parents=True)
    simulator = FakeSpice()
    monkeypatch.setattr(spice, "_simulator", lambda: None)
    monkeypatch.setattr(spice, "_prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(spice, "_execute", lambda *args: simulator.execute(*args))
    return simulator


def _stand_in(codes):
    def picker(part, at_27c, at_85c, design=None):
        return trim.Pick(part, at_27c, at_85c, codes[0], codes[1], 1.17, 5.0, (40.0,), 0.01, -0.02)
    return picker


def test_the_command_trims_writes_the_table_and_prints_every_figure(fake, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "trim_part", _stand_in((6, 1)))
    assert tc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert fake.runs == ["tc_readings", "tc_sweep"]
    assert _figure(lines, "mag_code") == 6 and _figure(lines, "curv_code") == 1
    # (1.17 - 3 mV) against the design's target at 27 C
    assert _figure(lines, "trim_error_pct") == pytest.approx((1.167 / tc.target_v() - 1) * 100, rel=1e-5)
    assert _figure(lines, "reread_shift_uv") == 0
    assert f"readings at the reset code 8,4: {_vref(8, 4, 27):.8f} V at 27 C and " \
           f"{_vref(8, 4, 85):.8f} V at 85 C" in lines
    rows = list(csv.reader((tmp_path / tc.TABLE).read_text().splitlines()))
    assert rows[0] == list(trim.TABLE_HEADER) and rows[1][:5] == \
        ["tt", f"{_vref(8, 4, 27):.7f}", f"{_vref(8, 4, 85):.7f}", "6", "1"]


def test_a_sample_prints_every_figure_but_the_untrimmed_one(fake, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(trim, "trim_part", _stand_in((6, 1)))
    assert tc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert fake.runs == ["tc_readings", "tc_sweep"]
    assert not any(line.startswith("tc_untrimmed_ppm") for line in lines)
    assert "untrimmed curve: not swept, since the part is a mismatch sample" in lines
    for name in ("tc_ppm", "trim_error_pct", "mag_code", "curv_code", "reread_shift_uv"):
        _figure(lines, name)
    assert f"readings at the reset code 8,4: {_vref(8, 4, 27):.8f} V at 27 C and " \
           f"{_vref(8, 4, 85):.8f} V at 85 C" in lines


def test_a_corner_prints_the_untrimmed_figure(fake, monkeypatch, capsys):
    monkeypatch.setattr(trim, "trim_part", _stand_in((6, 1)))
    assert tc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert _figure(lines, "tc_untrimmed_ppm") > 0
    assert not any(line.startswith("untrimmed curve") for line in lines)


def test_the_picker_sees_the_two_readings_only(fake, tmp_path):
    seen = []

    def picker(part, *readings, design=None):
        seen.append((part, readings))
        return _stand_in((8, 4))(part, *readings)

    tc.measure(tmp_path / "run", "h", "c", "ss_cold seed 3", picker)
    tc.measure(tmp_path / "sample", "h", "c", "ss_cold seed 3", picker, whole=False)
    readings = (pytest.approx(_vref(8, 4, 27)), pytest.approx(_vref(8, 4, 85)))
    assert seen == [("ss_cold seed 3", readings)] * 2


def test_a_trim_failure_fails_the_run_in_one_line_before_the_sweep(fake, tmp_path, monkeypatch, capsys):
    def picker(part, at_27c, at_85c, design=None):
        raise trim.TrimError(f"part {part}: the readings cannot separate the two errors")

    monkeypatch.setattr(trim, "trim_part", picker)
    assert tc.main() == 1
    captured = capsys.readouterr()
    assert captured.err == "tc: the trim failed: part tt: the readings cannot separate the two errors\n"
    assert "tc_ppm" not in captured.out
    assert fake.runs == ["tc_readings"] and not (tmp_path / tc.TABLE).exists()


@pytest.mark.parametrize("moved_uv", [10.5, -10.5])
def test_a_moved_re_reading_fails_the_command(fake, monkeypatch, capsys, moved_uv):
    fake.moved = moved_uv * 1e-6
    monkeypatch.setattr(trim, "trim_part", _stand_in((8, 4)))
    assert tc.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("tc: the reset code read ") and "did not see one mismatch draw" in error
    assert error.count("\n") == 1


def test_each_point_that_took_the_second_attempt_is_named(fake, monkeypatch, capsys):
    fake.fail = {("tc_readings", 26), ("tc_sweep", 0)}    # 85 C, then -40 C
    monkeypatch.setattr(trim, "trim_part", _stand_in((7, 4)))
    assert tc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("second attempt")] == [
        "second attempt at 85 C at the reset code in the readings run",
        "second attempt at -40 C at the codes 7,4 in the sweep run",
    ]
    assert fake.runs == ["tc_readings", "tc_readings_retry", "tc_sweep", "tc_sweep_retry"]


def test_a_point_that_fails_twice_fails_the_run(fake, monkeypatch, capsys):
    fake.fail, fake.twice = {("tc_readings", 0)}, True
    monkeypatch.setattr(trim, "trim_part", _stand_in((8, 4)))
    assert tc.main() == 1
    error = capsys.readouterr().err
    assert "failed twice at the reading at 27 C at the reset code 8,4" in error


@pytest.mark.parametrize("damage, words", [
    (lambda path: path.unlink(), "ngspice wrote no output"),
    (lambda path: path.write_text(path.read_text().replace("e+00", "e+0o", 1)), "unparsed line"),
    (lambda path: path.write_text(" 0.0 1.17 1.17\n"), "3 fields, expected 2"),
    (lambda path: path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1])),
     "34 rows, expected 35"),
    (lambda path: path.write_text(" 0.0  nan\n" + "".join(path.read_text().splitlines(keepends=True)[1:])),
     "not finite"),
])
def test_damaged_ngspice_output_fails_the_run(fake, tmp_path, monkeypatch, damage, words):
    execute = fake.execute

    def damaged(simulator, folder, job):
        report, text = execute(simulator, folder, job)
        damage(folder / spice.POINTS_FILE)
        return report, text

    monkeypatch.setattr(spice, "_execute", damaged)
    with pytest.raises(tc.BenchError, match=words):
        tc.measure(tmp_path / "run", "h", "c", "tt", _stand_in((8, 4)))


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"])
def test_a_missing_variable_fails_the_command_in_one_line(fake, monkeypatch, capsys, missing):
    monkeypatch.delenv(missing)
    assert tc.main() == 1
    error = capsys.readouterr().err
    assert error == f"tc: {missing} is not set; the bench runs under signoff\n"
    assert fake.runs == []


def test_the_part_names_the_corner_and_the_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert tc.part_name() == "tt"
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert tc.part_name() == "tt seed 7"


# ============================================================================
# Runs in ngspice
# ============================================================================

def _inputs(folder, lines, seed=1):
    """A header as signoff writes it, with its seed, and the committed design's cells."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines[:-2] + [f".option seed={seed} "] + lines[-2:]) + "\n")
    cells = folder / "cells.spice"
    if not cells.exists():
        cells.write_text(bench_inputs.netlists(folder))
    return header, cells


def _mismatch_lines(seed_note="tt sample"):
    lines = [f"* {seed_note}"] + deck_parts.libraries(spice.models_dir(), deck_parts.MISMATCH)
    return lines + [".temp 27", ".param vdd=3.3"]


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tc")
    header, cells = _inputs(folder, bench_inputs.header_lines())
    result = tc.measure(folder / "run", header, cells, "tt")
    return folder, result, tc.figures(result, tc.target_v())


def test_the_whole_bench_at_tt_gives_every_figure_and_the_re_reading_holds(committed):
    folder, result, lines = committed
    for name in ("tc_ppm", "tc_untrimmed_ppm"):
        assert 0 < _figure(lines, name) < 200
    assert abs(_figure(lines, "trim_error_pct")) < 1.0
    assert 0 <= _figure(lines, "mag_code") <= 15 and 0 <= _figure(lines, "curv_code") <= 7
    assert abs(_figure(lines, "reread_shift_uv")) <= tc.REREAD_LIMIT_UV
    assert result.reread_v == pytest.approx(result.readings[0], abs=1e-5)
    assert (folder / "run" / tc.TABLE).is_file()


def test_the_whole_bench_at_tt_reads_85_c_on_its_curve(committed):
    _, result, _ = committed
    assert result.readings[1] == result.untrimmed[GRID.index(85.0)]
    assert 1.1 < result.readings[0] < 1.3 and 1.1 < result.at_27c_v < 1.3


def test_two_seeds_draw_two_different_parts(tmp_path):
    found = []
    for seed in (1, 2):
        header, cells = _inputs(tmp_path, _mismatch_lines(), seed)
        result = spice.run_points(f"seed{seed}", tc.body(header, cells), tc.reading_points()[:1],
                                  tc.PROBES, tmp_path / f"seed{seed}")
        found.append(result.values[0][0])
    assert abs(found[0] - found[1]) > 10 * tc.REREAD_LIMIT_UV * 1e-6, found


def test_the_bench_without_the_seed_fails_its_re_reading(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    (copy / "benches" / "tc.py").write_text(BENCH.read_text())
    first = FAULT.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    seedless = bench_inputs.load_bench(copy / "benches" / "tc.py", "bench_tc_seedless")

    header, cells = _inputs(tmp_path, _mismatch_lines(), seed=1)
    # The stand-in keeps the reset code, so the trim cannot fail first on two draws' readings
    with pytest.raises(seedless.BenchError, match="did not see one mismatch draw"):
        seedless.measure(tmp_path / "run", header, cells, "tt seed 1", _stand_in((8, 4)), whole=False)
