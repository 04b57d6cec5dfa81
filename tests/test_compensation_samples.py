# ----------------------------------------------------------------------------
# test_compensation_samples.py    T1, pass rule and points file of the Q5 study
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from hoptrim import spice

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "compensation" / "samples.py"

_spec = importlib.util.spec_from_file_location("compensation_samples", SCRIPT)
samples = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(samples)

NA = 1e-9


def sweep_currents(t1_low=60.0, on_a=3.5e-9):
    """ICQ5 at the reset code over the sweep, off up to t1_low and on above it."""
    return [-1e-16 if temp <= t1_low else on_a * (1 + (temp - t1_low - 5) / 10)
            for temp in samples.SWEEP_C]


def values(currents=None, cold_a=-1.2e-17, hot_a=19.2e-9, vref=1.17, reread=1.17):
    """Probe values in the plan's order, as run_points gives them."""
    currents = currents if currents is not None else sweep_currents()
    found = [(vref if temp == samples.COLD_C else vref - 1e-3, current)
             for temp, current in zip(samples.SWEEP_C, currents)]
    found += [(vref, cold_a), (vref - 3e-3, hot_a), (reread, currents[0])]
    return found


def write(folder, seed=1, retried=(), **kinds):
    folder.mkdir(parents=True, exist_ok=True)
    samples.write_points(folder / samples.POINTS_FILE, seed, values(**kinds), retried)
    return folder / samples.POINTS_FILE


# ============================================================================
# T1
# ============================================================================

def test_t1_is_the_linear_interpolation_between_the_bracketing_points():
    # 0.5 nA at 30 C and 1.5 nA at 35 C put 1 nA halfway, at 32.5 C
    found, sense = samples.crossings([27, 30, 35, 40], [0.1 * NA, 0.5 * NA, 1.5 * NA, 3 * NA])
    assert found == pytest.approx((32.5,))
    assert sense == "on when hot"


def test_t1_off_a_grid_point_follows_the_hand_calculation():
    # 60 + 5 (1 - 0.2) / (3.4 - 0.2) = 61.25
    found, _ = samples.crossings([55, 60, 65], [0.1 * NA, 0.2 * NA, 3.4 * NA])
    assert found == pytest.approx((61.25,))


def test_no_crossing_gives_no_t1_and_says_which_side():
    off, sense_off = samples.crossings([27, 30, 35], [0.1 * NA, 0.5 * NA, 0.99 * NA])
    on, sense_on = samples.crossings([27, 30, 35], [1.01 * NA, 2 * NA, 3 * NA])
    assert off == () and sense_off == "off everywhere"
    assert on == () and sense_on == "on everywhere"


def test_two_crossings_are_both_given_and_yield_no_t1(tmp_path):
    found, _ = samples.crossings([40, 45, 50, 55], [0.5 * NA, 1.5 * NA, 0.5 * NA, 0.2 * NA])
    assert found == pytest.approx((42.5, 47.5))

    currents = sweep_currents()
    currents[-1] = -1e-16
    write(tmp_path, currents=currents)
    figures = samples.outcome(1, tmp_path).figures
    assert len(figures.crossings) == 2
    assert figures.t1 is None
    assert samples.t1_text(figures).startswith("2 crossings, at ")
    assert samples.summary([samples.Sample(1, figures)])["multiple"] == 1


def test_a_falling_crossing_is_named_as_on_when_cold():
    _, sense = samples.crossings([27, 30], [2 * NA, 0.5 * NA])
    assert sense == "on when cold"


def test_a_point_at_the_limit_counts_as_off():
    found, _ = samples.crossings([60, 65, 70], [NA, NA, 2 * NA])
    assert found == pytest.approx((65.0,))


# ============================================================================
# Pass rule
# ============================================================================

@pytest.mark.parametrize("cold_a, hot_a, passed", [
    (0.999 * NA, 19.2e-9, True),
    (1.001 * NA, 19.2e-9, False),
    (1.000 * NA, 19.2e-9, False),
    (-1.2e-17, 1.001 * NA, True),
    (-1.2e-17, 0.999 * NA, False),
    (-1.2e-17, 1.000 * NA, False),
])
def test_pass_rule_just_inside_and_just_past_1_na(cold_a, hot_a, passed):
    assert samples.passes(cold_a, hot_a) is passed


def test_a_sample_passes_from_the_points_that_the_rule_names(tmp_path):
    write(tmp_path / "a", cold_a=0.999 * NA, hot_a=1.001 * NA)
    write(tmp_path / "b", cold_a=1.001 * NA, hot_a=19.2e-9)
    write(tmp_path / "c", cold_a=-1.2e-17, hot_a=0.999 * NA)
    assert samples.outcome(1, tmp_path / "a").figures.passed
    assert not samples.outcome(1, tmp_path / "b").figures.passed
    assert not samples.outcome(1, tmp_path / "c").figures.passed


def test_a_written_sample_reads_back_its_figures(tmp_path):
    write(tmp_path, retried=("85 C codes 8,0 #14",))
    figures = samples.outcome(1, tmp_path).figures
    assert figures.iq5_cold_a == pytest.approx(-1.2e-17)
    assert figures.iq5_hot_a == pytest.approx(19.2e-9)
    assert figures.vref_27_v == pytest.approx(1.17)
    assert figures.t1 == pytest.approx(60 + 5 * (NA + 1e-16) / (3.5e-9 + 1e-16))
    assert figures.retried == ("85 C codes 8,0",)
    assert figures.reread_uv == 0
    assert figures.bracket == (60.0, 65.0)
    assert figures.below_a == pytest.approx(-1e-16)


# ============================================================================
# Points file
# ============================================================================

def test_a_missing_points_file_fails(tmp_path):
    sample = samples.outcome(1, tmp_path)
    assert sample.figures is None
    assert "no points file" in sample.error


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("1.920000e-08", "1.92e-08garbled"),
    lambda text: text.replace("index  temp_c", "index temp"),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text + "16  27  8  4  1.17  0  1\n",
    lambda text: text.replace("  85  8  0  ", "  80  8  0  "),
    lambda text: text.replace("1.920000e-08", "nan"),
    lambda text: text.replace("1.920000e-08  1", "1.920000e-08"),
    lambda text: "",
])
def test_a_garbled_points_file_fails_and_counts_as_neither_pass_nor_zero(tmp_path, damage):
    path = write(tmp_path)
    path.write_text(damage(path.read_text()))
    sample = samples.outcome(1, tmp_path)
    assert sample.figures is None and sample.error

    facts = samples.summary([sample])
    assert facts["passed"] == 0 and facts["ran"] == 0
    assert facts["mean"] is None and facts["least"] is None


def test_a_reading_that_moved_in_one_deck_fails_the_sample(tmp_path):
    write(tmp_path / "inside", reread=1.17 + 9.9e-6)
    write(tmp_path / "past", reread=1.17 + 10.1e-6)
    assert samples.outcome(1, tmp_path / "inside").figures.passed
    assert "one draw" in samples.outcome(1, tmp_path / "past").error


# ============================================================================
# Runs
# ============================================================================

def test_a_run_that_fails_leaves_an_error_and_no_stale_points(tmp_path):
    write(tmp_path)

    def runner(name, text, points, probes, folder):
        raise spice.SpiceError(f"{name}: the operating point failed twice")

    sample = samples.measure(3, tmp_path, "/models", runner)
    assert sample.figures is None
    assert "failed twice" in sample.error
    assert not (tmp_path / samples.POINTS_FILE).exists()


def test_a_run_reads_its_figures_back_from_its_points_file(tmp_path):
    seen = {}

    def runner(name, text, points, probes, folder):
        seen.update(name=name, text=text, count=len(points), probes=probes)
        return spice.OpResult(tuple(values()), (points[13].name,))

    sample = samples.measure(7, tmp_path, "/models", runner)
    assert seen["name"] == "mc7" and seen["count"] == len(samples.plan())
    assert ".option seed=7" in seen["text"]
    assert "mos_tt_mismatch" in seen["text"] and ".param vdd=3.3" in seen["text"]
    assert seen["probes"] == ("v(vref)", "@q.xdut.xq5_0.qnpn13g2[ic]")
    assert sample.figures.passed
    assert sample.figures.retried == ("27 C codes 8,7",)


def test_the_summary_takes_t1_from_samples_with_one_crossing(tmp_path):
    found = []
    for seed, low in ((1, 50.0), (2, 60.0), (3, 70.0)):
        write(tmp_path / str(seed), seed, currents=sweep_currents(low))
        found.append(samples.outcome(seed, tmp_path / str(seed)))
    write(tmp_path / "4", 4, currents=[-1e-16] * len(samples.SWEEP_C), hot_a=0.5 * NA)
    found.append(samples.outcome(4, tmp_path / "4"))
    found.append(samples.Sample(5, error="no points file"))

    facts = samples.summary(found)
    t1s = [s.figures.t1 for s in found[:3]]
    assert facts["passed"] == 3 and facts["ran"] == 4 and facts["none"] == 1
    assert facts["mean"] == pytest.approx(sum(t1s) / 3)
    assert facts["sigma"] == pytest.approx(math.sqrt(sum((t - facts["mean"]) ** 2
                                                         for t in t1s) / 2))
    assert facts["least"] == pytest.approx(min(t1s))
    assert (facts["lowest"], facts["highest"]) == (50.0, 75.0)
    assert facts["abrupt"] == 3
