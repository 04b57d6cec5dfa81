# ----------------------------------------------------------------------------
# test_startup.py    Start-up bench on the design and a dead core
# ----------------------------------------------------------------------------

import re

import pytest

from cases import bench_inputs, startup_samples
from hoptrim import design as design_file
from hoptrim import spice

DECK     = startup_samples.DECK


# ============================================================================
# Deck
# ============================================================================

def _control():
    text = DECK.read_text()
    return [line.strip() for line in text[text.index(".control"):].splitlines()]


def test_the_target_is_the_designs():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(".csparam vref_target"))
    target = design_file.load("bandgap").tables["target"]["vref_v"]
    assert float(line.split("=")[1]) == target


def test_the_final_value_comes_from_an_op_before_both_ramps():
    lines = _control()
    assert lines.index(spice.OP_SOLVER) < lines.index("op") < lines.index("tran 1u 1500u uic")
    assert lines.index("tran 1u 1500u uic") < lines.index("tran 1u 2500u uic")


def test_each_ramp_runs_from_zero_state_with_its_options_after_the_reset():
    lines = _control()
    for ramp, run in (("1u", "tran 1u 1500u uic"), ("1m", "tran 1u 2500u uic")):
        at = lines.index(run)
        assert lines[at - 3:at] == [f"alterparam ramp = {ramp}", "reset", "option method=gear reltol=1e-4"]


def test_a_settle_time_is_never_negative():
    lines = _control()
    for name in ("fast_settle_us", "slow_settle_us"):
        at = lines.index(f"if {name} lt 0")
        assert lines[at + 1] == f"let {name} = 0"


def test_the_supply_ramp_is_fifty_segments_from_zero_to_vdd():
    text = DECK.read_text()
    body = text[text.index("VDD   vdd  0  dc {vdd} pwl("):text.index("+ )")]
    times = re.findall(r"\{(\d+)\*ramp/50\}", body)
    levels = re.findall(r"\{(\d+)\*vdd/50\}", body)
    assert [int(t) for t in times] == list(range(1, 51))
    assert [int(v) for v in levels] == list(range(1, 51))


# ============================================================================
# Runs at tt
# ============================================================================

def _run(folder, patch=None, cells_text=None):
    """The deck at tt as signoff assembles it, and every line that ngspice printed."""
    text = cells_text if cells_text is not None else bench_inputs.netlists(folder, patch)
    outcome = startup_samples.run(folder, bench_inputs.header_lines(), text)
    return outcome.figures, outcome.failed, outcome.printed


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("startup"))


def _reasons(printed):
    return " / ".join(sorted({line.strip() for line in printed.splitlines() if line.startswith("startup:")}))


def test_the_committed_design_starts_on_the_fast_ramp(committed):
    figures, failed, printed = committed
    assert "fast_settle_us" in figures, _reasons(printed) or failed
    assert 0 < figures["fast_settle_us"] < 100


def test_a_start_that_settles_before_the_ramp_ends_prints_0(committed):
    figures, failed, printed = committed
    assert "slow_settle_us" in figures, _reasons(printed) or failed
    assert figures["slow_settle_us"] == 0


@pytest.fixture(scope="module")
def dead(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("startup_dead"), "startup_injector_removed.patch")


@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_a_core_without_its_injector_fails_both_ramps(dead, ramp):
    figures, failed, printed = dead
    assert f"{ramp}_settle_us" not in figures
    assert "exited 1" in failed
    assert f"startup: {ramp} ramp, Vref" in printed


# ============================================================================
# The deck's own rules on an RC in place of the bandgap
# ============================================================================

TARGET = bench_inputs.target_v()
_rc    = bench_inputs.rc_cell


@pytest.mark.parametrize("ratio, passed", [(1.098, True), (1.102, False), (0.902, True), (0.898, False)])
def test_a_final_value_past_10_percent_of_the_target_is_void(ratio, passed, tmp_path):
    figures, failed, printed = _run(tmp_path, cells_text=_rc(TARGET * ratio / 3.3, 1e-6))
    if passed:
        assert not failed and set(figures) == {"fast_settle_us", "slow_settle_us"}
    else:
        assert "exited 1" in failed and not figures
        assert printed.count("more than 10 % from the target") == 2


@pytest.mark.parametrize("error, passed", [(0.008, True), (0.012, False)])
def test_a_vref_outside_the_band_at_the_window_end_is_void(error, passed, tmp_path):
    """The fast window ends 1499 us after the ramp, where the RC is error short of its final."""
    import math
    tau = 1499e-6 / math.log(1 / error)
    figures, failed, printed = _run(tmp_path, cells_text=_rc(TARGET / 3.3, tau))
    if passed:
        assert "fast_settle_us" in figures
    else:
        assert "fast_settle_us" not in figures and "exited 1" in failed
        assert "startup: fast ramp, Vref" in printed and "outside 1 % of the final" in printed


def test_the_fast_settle_time_is_the_rcs_closed_form(tmp_path):
    """tau ln 100 after the 1 us ramp, to the 1 us step of the output."""
    import math
    figures, failed, _ = _run(tmp_path, cells_text=_rc(TARGET / 3.3, 10e-6))
    assert not failed
    assert figures["fast_settle_us"] == pytest.approx(10 * math.log(100), abs=1.5)


@pytest.mark.parametrize("tau_us, settle_us", [(5.0, 0.0), (30.0, 30 * 1.0986)])
def test_the_slow_settle_time_counts_from_the_ramps_end(tau_us, settle_us, tmp_path):
    """The RC lags a ramp by tau, so it leaves the band after the ramp only when tau
    passes 1 % of the 1 ms ramp; then the 3 % lag decays to 1 % in tau ln 3."""
    figures, failed, _ = _run(tmp_path, cells_text=_rc(TARGET / 3.3, tau_us * 1e-6))
    assert not failed
    assert figures["slow_settle_us"] == pytest.approx(settle_us, abs=1.5)
