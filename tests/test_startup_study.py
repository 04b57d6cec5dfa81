# ----------------------------------------------------------------------------
# test_startup_study.py    Reader, rules and pick of the start-up study
# ----------------------------------------------------------------------------

import math

import pytest

from cases import bench_inputs
from hoptrim import spice
from hoptrim import startup_study as study
from hoptrim.startup_study import BENCH_RUN, Outcome, Run, StartupStudyError

# The op and ramp sections of a log as ngspice 45 wrote them in the study
OP = """startup-study op
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
The temperature limiting function received NaN.
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
startup-study ramp
Reset re-loads circuit * startup-study ramp 100 us, bench
Operating point simulation skipped by 'uic',
"""

STOPPED = OP + """No. of Data Rows : 142
doAnalyses: TRAN:  Timestep too small; time = 3.95e-05, timestep = 1.25e-18: trouble with node "xdut.xc1_0.1"
tran simulation(s) aborted
startup: ramp of 100 us, Vref 0.0125424 V at 1600 us is outside 1 % of the final 1.15268 V
study final = 1.15268
study end = 3.95E-05
startup-study end
"""

AT_DEVICE = ("doAnalyses: TRAN:  Timestep too small; time = 2.37816e-05, timestep = 1.25e-18: "
             "trouble with xdut.xarray.xq1_0:npn13g2_nx_vbic-instance q.xdut.xarray.xq1_0.qnpn13g2")

FINISHED = OP + """No. of Data Rows : 1833
settle_us = 2.60496
study final = 1.17059
study end = 0.0016
startup-study end
"""

VOID = OP + """No. of Data Rows : 1833
startup: ramp of 100 us, Vref 1.1 V at 1600 us is outside 1 % of the final 1.17 V
study final = 1.17
study end = 0.0016
startup-study end
"""


# ============================================================================
# Reader
# ============================================================================

def test_a_stopped_run_gives_its_message_time_and_node():
    outcome = study.read_log(STOPPED, 1600)
    assert not outcome.ran and not outcome.settled
    assert outcome.stop_us == pytest.approx(39.5)
    assert outcome.trouble == "node xdut.xc1_0.1"
    assert outcome.message.startswith("Timestep too small; time = 3.95e-05")
    assert outcome.final_v == 1.15268


def test_a_stop_at_a_device_names_the_device():
    text = STOPPED.replace(STOPPED.splitlines()[10], AT_DEVICE)
    outcome = study.read_log(text, 1600)
    assert outcome.stop_us == pytest.approx(23.7816)
    assert outcome.trouble == "xdut.xarray.xq1_0:npn13g2_nx_vbic q.xdut.xarray.xq1_0.qnpn13g2"


def test_a_stop_message_run_into_the_progress_line_is_read():
    text = STOPPED.replace("doAnalyses", " Reference value :  3.51578e-05doAnalyses")
    assert study.read_log(text, 1600).stop_us == pytest.approx(39.5)


def test_a_finished_run_gives_its_settle_time_and_final_value():
    outcome = study.read_log(FINISHED, 1600)
    assert outcome.ran and outcome.settled
    assert outcome.settle_us == 2.60496
    assert outcome.final_v == 1.17059
    assert outcome.end_us == pytest.approx(1600)


def test_a_void_run_gives_the_benches_reason():
    outcome = study.read_log(VOID, 1600)
    assert outcome.ran and not outcome.settled
    assert outcome.reasons == ("startup: ramp of 100 us, Vref 1.1 V at 1600 us is outside 1 % "
                               "of the final 1.17 V",)


GARBLED = {
    "empty log":             ("", "marker"),
    "no end marker":         (FINISHED.replace("startup-study end\n", ""), "marker"),
    "markers out of order":  (FINISHED.replace("startup-study op", "swap")
                              .replace("startup-study ramp\n", "startup-study op\n")
                              .replace("swap", "startup-study ramp"), "out of order"),
    "unparsed final":        (FINISHED.replace("= 1.17059", "= 1.17O59"), "unparsed final"),
    "no final":              (FINISHED.replace("study final = 1.17059\n", ""), "final value"),
    "infinite settle":       (FINISHED.replace("2.60496", "inf"), "settle time is inf"),
    "no end time":           (FINISHED.replace("study end = 0.0016\n", ""), "end time"),
    "short end":             (FINISHED.replace("0.0016", "0.0015"), "ended at 1500"),
    "neither figure":        (FINISHED.replace("settle_us = 2.60496\n", ""), "neither"),
    "both figures":          (FINISHED.replace("settle_us", "startup: void\nsettle_us"), "both|and a void"),
    "abort without reason":  (STOPPED.replace(STOPPED.splitlines()[10] + "\n", ""), "without a reason"),
    "stop without time":     (STOPPED.replace("time = 3.95e-05,", "time 3.95e-05"), "no time"),
    "stop without node":     (STOPPED.replace(': trouble with node "xdut.xc1_0.1"', ""), "no node"),
    "failed op":             (FINISHED.replace("No. of Data Rows : 1\n",
                                               "Error: no convergence in op\n"), "the .op failed"),
    "error in the ramp":     (FINISHED.replace("settle_us", "Error: v(vref): no such vector\nsettle_us"),
                              "reported"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_a_missing_or_garbled_log_fails(case):
    text, says = GARBLED[case]
    with pytest.raises(StartupStudyError, match=says):
        study.read_log(text, 1600)


# ============================================================================
# Worst settle time
# ============================================================================

def _run(corner, settle, ran=True):
    outcome = Outcome(ran, 1.17, 1600.0, settle_us=settle if ran else None,
                      reasons=() if settle is not None or not ran else ("startup: void",),
                      stop_us=None if ran else 39.5)
    return Run(corner, 100, BENCH_RUN, outcome)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_settle_time_is_the_longest_in_either_order(order):
    runs = [_run("tt", 2.6), _run("ss_cold", 7.0)]
    runs = [runs[index] for index in order]
    assert study.worst_settle(runs).corner == "ss_cold"


def test_a_stopped_void_or_failed_run_is_never_the_worst_settle_time():
    runs = [_run("tt", 2.6), _run("ss_cold", None, ran=False), _run("ff_hot", None),
            Run("sf_hot_low", 100, BENCH_RUN, failure="no log")]
    assert study.worst_settle(runs).corner == "tt"
    assert [run.state for run in runs] == ["settled", "stopped", "void", "failed"]
    assert study.worst_settle(runs[1:]) is None


# ============================================================================
# Deck from the bench
# ============================================================================

def test_the_ramp_block_is_the_benches_slow_block_moved_to_the_ramp():
    _, op_lines, slow = study.bench_parts(study.BENCH.read_text())
    block = study.ramp_block(slow, 100).splitlines()
    assert block[:3] == ["alterparam ramp = 100u", "reset", "option method=gear reltol=1e-4"]
    assert "tran 1u 1600u uic" in block
    assert "let settle_us = vecmax(time * outside) * 1e6 - 100" in block
    assert spice.OP_SOLVER in op_lines and "op" in op_lines


def test_a_maximum_step_is_a_count_of_the_ramp():
    _, _, slow = study.bench_parts(study.BENCH.read_text())
    change = next(c for c in study.CHANGES if c.step_counts == 1000)
    assert "tran 1u 1600u 0 0.1u uic" in study.ramp_block(slow, 100, change).splitlines()


def test_a_bench_without_its_slow_ramp_line_fails():
    text = study.BENCH.read_text().replace("tran 1u 2500u uic", "tran 1u 3000u uic")
    _, _, slow = study.bench_parts(text)
    with pytest.raises(StartupStudyError, match="tran 1u 2500u uic"):
        study.ramp_block(slow, 100)


def test_a_model_change_that_hits_no_device_fails():
    texts = {"npn_array": "", "rstring": "", "bandgap": "XQ5_0 k k f vss npn13G2 Nx=1\n"}
    changed = study.changed_netlists(texts, study.Change("q5", "", True, selft_off="Q5"))
    assert changed["bandgap"] == "XQ5_0 k k f vss npn13G2 Nx=1 selft=0\n"
    with pytest.raises(StartupStudyError, match="Q7"):
        study.changed_netlists(texts, study.Change("q7", "", True, selft_off="Q7"))
    with pytest.raises(StartupStudyError, match="cap_cmim"):
        study.changed_netlists(texts, study.Change("c1", "", True, c1_core=True))


# ============================================================================
# The deck's rules on an RC in place of the bandgap
# ============================================================================

TARGET = bench_inputs.target_v()
_rc    = bench_inputs.rc_cell


def _simulate(folder, cells, ramp_us=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    spice.kit_root()
    import os
    os.environ["PDK"] = spice.KIT
    text = study.deck([".temp 27", ".param vdd=3.3"], ["cells.spice"], ramp_us)
    return study.simulate(spice._simulator(), folder, text, ramp_us)


@pytest.mark.parametrize("error, settled", [(0.008, True), (0.012, False)])
def test_a_vref_outside_the_band_at_the_window_end_is_void(error, settled, tmp_path):
    """The window ends 1500 us after the 1 us ramp, where the RC is error short of its final."""
    tau = 1500e-6 / math.log(1 / error)
    outcome = _simulate(tmp_path, _rc(TARGET / 3.3, tau))
    assert outcome.ran and outcome.settled == settled
    if not settled:
        assert any("outside 1 % of the final" in reason for reason in outcome.reasons)


@pytest.mark.parametrize("ratio, settled", [(1.098, True), (1.102, False), (0.902, True), (0.898, False)])
def test_a_final_value_past_10_percent_of_the_target_is_void(ratio, settled, tmp_path):
    outcome = _simulate(tmp_path, _rc(TARGET * ratio / 3.3, 1e-6))
    assert outcome.ran and outcome.settled == settled
    if not settled:
        assert any("more than 10 % from the target" in reason for reason in outcome.reasons)


def test_the_settle_time_is_the_rcs_closed_form_from_the_ramps_end(tmp_path):
    """tau ln 100 after the ramp, to the 1 us output step; the 10 us ramp adds its lag."""
    outcome = _simulate(tmp_path, _rc(TARGET / 3.3, 10e-6))
    assert outcome.settle_us == pytest.approx(10 * math.log(100), abs=1.5)
    tau = 10e-6
    lag = tau / 10e-6 * (1 - math.exp(-10e-6 / tau))
    outcome = _simulate(tmp_path / "slow", _rc(TARGET / 3.3, tau), ramp_us=10)
    assert outcome.settle_us == pytest.approx(10 * math.log(100 * lag), abs=1.5)
