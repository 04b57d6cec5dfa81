# ----------------------------------------------------------------------------
# test_startup_samples.py    Rules of the start-up run over mismatch samples
# ----------------------------------------------------------------------------

import pytest

from cases import bench_inputs, startup_samples
from cases.startup_samples import Outcome, SampleError
from hoptrim.design import ROOT

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"


# ============================================================================
# Samples and header
# ============================================================================

def test_the_samples_are_the_counts_that_issue_27_asks():
    assert len(set(startup_samples.SAMPLES["ss_cold"])) >= 24
    assert len(set(startup_samples.SAMPLES["sf_hot_low"])) >= 8


@pytest.mark.parametrize("corner, sections, temp, vdd", [
    ("ss_cold", ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"), "-40", "2.7"),
    ("sf_hot_low", ("mos_sf_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_wcs_mismatch"), "125", "2.7"),
])
def test_each_corner_runs_on_its_own_mismatch_sections(corner, sections, temp, vdd):
    lines = startup_samples.header_lines(corner, 7)
    libraries = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert libraries == list(sections)
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines
    assert lines[-1] == ".option seed=7"


@pytest.mark.parametrize("seed", [0, -3, True, "5", 2.0])
def test_a_seed_that_is_not_a_positive_whole_number_fails(seed):
    with pytest.raises(SampleError, match="not a positive whole number"):
        startup_samples.header_lines("ss_cold", seed)


def test_an_unknown_corner_fails():
    with pytest.raises(SampleError, match="no corner named nocorner"):
        startup_samples.header_lines("nocorner", 1)


def test_a_corner_without_a_supply_fails(tmp_path):
    limits = tmp_path / "bandgap.limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd     = 2.7\ntemp    = -40", "temp    = -40", 1))
    with pytest.raises(SampleError, match="vdd is None"):
        startup_samples.header_lines("ss_cold", 1, limits)


# ============================================================================
# Figures and verdict
# ============================================================================

def test_the_limits_are_the_specifications():
    assert startup_samples.limit_us("fast") == 1000
    assert startup_samples.limit_us("slow") == 1000


def test_a_limits_file_without_the_row_fails(tmp_path):
    limits = tmp_path / "bandgap.limits.toml"
    limits.write_text(LIMITS.read_text().replace('name    = "startup_slow"', 'name    = "startup_other"'))
    with pytest.raises(SampleError, match="no max of startup_slow"):
        startup_samples.limit_us("slow", limits)


def test_the_printed_figures_are_read():
    printed = "noise\nfast_settle_us = 3.05\n  slow_settle_us = 0\n"
    assert startup_samples.read_figures(printed) == {"fast_settle_us": 3.05, "slow_settle_us": 0.0}


@pytest.mark.parametrize("printed, words", [
    ("fast_settle_us = 3.0x\n", "unparsed figure line"),
    ("slow_settle_us = 0\nslow_settle_us = 4\n", "printed twice"),
])
def test_a_garbled_figure_fails(printed, words):
    with pytest.raises(SampleError, match=words):
        startup_samples.read_figures(printed)


@pytest.mark.parametrize("value, passed", [(1000.0, True), (1000.01, False), (0.0, True), (-0.01, False)])
def test_a_settle_time_past_the_limit_fails(value, passed):
    outcome = Outcome({"slow_settle_us": value}, "", "")
    reason = startup_samples.verdict(outcome, "slow", 1000.0)
    assert (reason == "") == passed


def test_a_void_ramp_fails_with_the_benchs_reason():
    printed = "fast_settle_us = 3.1\nstartup: slow ramp, Vref 0.66 V at 2500 us is outside 1 % of the final 1.19 V\n"
    outcome = Outcome({"fast_settle_us": 3.1}, "startup: ngspice exited 1", printed)
    assert startup_samples.verdict(outcome, "fast", 1000.0) == ""
    assert "slow ramp, Vref 0.66 V" in startup_samples.verdict(outcome, "slow", 1000.0)


@pytest.mark.parametrize("failed, words", [("startup: ngspice exited 1", "exited 1"), ("", "printed no fast_settle_us")])
def test_a_run_without_a_figure_fails(failed, words):
    assert words in startup_samples.verdict(Outcome({}, failed, ""), "fast", 1000.0)


# ============================================================================
# Runs on an RC in place of the bandgap
# ============================================================================

def test_every_sample_runs_in_its_own_folder_with_its_seed(tmp_path):
    cells = bench_inputs.rc_cell(bench_inputs.target_v() / 2.7, 1e-6)
    samples = {"ss_cold": (3, 5), "sf_hot_low": (2,)}
    found = startup_samples.run_samples(tmp_path, cells, samples, workers=2)
    assert set(found) == {("ss_cold", 3), ("ss_cold", 5), ("sf_hot_low", 2)}
    for (corner, seed), outcome in found.items():
        assert not outcome.failed and set(outcome.figures) == {"fast_settle_us", "slow_settle_us"}
        deck = (tmp_path / f"{corner}_{seed}" / "run" / "worker0" / "startup.cir").read_text()
        assert f"* {corner} seed {seed}" in deck and f".option seed={seed}\n" in deck


def test_a_stand_in_that_ends_short_of_the_target_fails_both_ramps(tmp_path):
    cells = bench_inputs.rc_cell(0.85 * bench_inputs.target_v() / 2.7, 1e-6)
    outcome = startup_samples.run_samples(tmp_path, cells, {"ss_cold": (1,)})[("ss_cold", 1)]
    for ramp in ("fast", "slow"):
        assert "more than 10 % from the target" in startup_samples.verdict(outcome, ramp, 1000.0)
