# ----------------------------------------------------------------------------
# test_stab.py    Stab bench, its readers and the planted loops
# ----------------------------------------------------------------------------


import pytest

from cases import bench_inputs
from hoptrim import design as design_file
from hoptrim import size, spice
from hoptrim.design import ROOT

stab = bench_inputs.load_bench("stab")

RATIO_ROW = "1.0 2900.0 -0.07 -6.2 -8.9e6\n"


# ============================================================================
# Readers
# ============================================================================

def test_the_operating_point_file_gives_vref(tmp_path):
    path = tmp_path / "stab_op.txt"
    path.write_text("v(vref) = 1.173828e+00\nv(xdut.g) = 2.119513e+00\n")
    assert stab.read_operating_point(path)["v(vref)"] == pytest.approx(1.173828)


@pytest.mark.parametrize("text, words", [
    (None, "wrote no operating point"),
    ("v(xdut.g) = 2.1\n", "no v\\(vref\\)"),
    ("v(vref) = 1.17\nnot a value line\n", "unparsed line"),
    ("v(vref) = one\n", "not a number"),
])
def test_a_damaged_operating_point_file_fails(text, words, tmp_path):
    path = tmp_path / "stab_op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stab.BenchError, match=words):
        stab.read_operating_point(path)


@pytest.mark.parametrize("text, words", [
    (None, "wrote no output"),
    (RATIO_ROW + "1.1 2900.0 -0.08 -6.1\n", "4 fields, expected 5"),
    (RATIO_ROW + "1.1 2900.0 -0.08 -6.1 nan-ish\n", "unparsed line"),
    ("\n", "no data rows"),
])
def test_a_damaged_ratio_file_fails(text, words, tmp_path):
    path = tmp_path / "stab_ratios.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stab.BenchError, match=words):
        stab.read_ratios(path)


def test_the_ratios_combine_into_the_return_ratio(tmp_path):
    path = tmp_path / "stab_ratios.txt"
    path.write_text(RATIO_ROW)
    freqs, gains = stab.read_ratios(path)
    assert freqs == [1.0]
    assert gains[0].real == pytest.approx(2900.0, rel=1e-3)


@pytest.mark.parametrize("vref, passed", [
    (1.2 * 1.0999, True), (1.2 * 1.1001, False), (1.2 * 0.9001, True), (1.2 * 0.8999, False)])
def test_the_operating_point_holds_to_10_percent_of_the_target(vref, passed):
    if passed:
        stab.in_window(vref, 1.2)
    else:
        with pytest.raises(stab.BenchError, match="not at its working point"):
            stab.in_window(vref, 1.2)


@pytest.mark.parametrize("text, words", [
    ("", "no \\[target\\] vref_v"),
    ("[target]\nvref_v = -1.0\n", "not a positive number"),
    ('[target]\nvref_v = "1.2"\n', "not a positive number"),
])
def test_a_design_without_a_target_fails(text, words, tmp_path):
    committed = (ROOT / "designs" / "bandgap.toml").read_text()
    start = committed.index("[target]")
    end = committed.index("\n\n", start)
    path = tmp_path / "bandgap.toml"
    path.write_text(committed[:start] + text + committed[end:])
    with pytest.raises(stab.BenchError, match=words):
        stab.target_v(path)


def test_the_committed_design_has_its_target():
    assert 1.15 < stab.target_v() < 1.30


def test_a_netlist_without_the_follower_is_refused(tmp_path):
    with pytest.raises(stab.BenchError, match="cannot be opened"):
        stab.prepare(tmp_path, "header.spice", ".subckt bandgap vdd vss vref\n.ends bandgap\n")


def test_the_deck_runs_the_benches_operating_point_procedure():
    lines = [line.strip() for line in stab.DECK.read_text().splitlines()]
    assert lines.index(spice.OP_SOLVER) < lines.index("op") < lines.index("ac dec 20 1 10g")
    assert '.include "header.spice"' in lines and '.include "opened.spice"' in lines
    assert "XDUT  vdd 0 vref tm0 tm1 tm2 tm3 tc0 tc1 tc2 gopen bandgap_open" in lines
    assert "CL    vref 0 1p" in lines


# ============================================================================
# Runs on the committed design and the planted loops
# ============================================================================

def _header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join(bench_inputs.header_lines()) + "\n")
    return path


def _measure(folder, patch=None):
    return stab.measure(folder / "run", _header(folder), bench_inputs.netlists(folder, patch),
                         stab.target_v())


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return _measure(tmp_path_factory.mktemp("stab"))


def _figure(lines, name):
    return float(next(line.split("=")[1] for line in lines if line.startswith(f"{name} =")))


def test_the_committed_design_meets_both_margins_at_tt(committed):
    assert _figure(committed, "pm_deg") >= 45
    assert _figure(committed, "gm_db") >= 10


def test_the_unity_gain_frequency_matches_the_loop_model_at_tt(committed):
    """The sizer's equations: the pair's gm, the core's feedback factor and the follower over C at g."""
    spec = size.read_spec()
    evaluator = size.Evaluator(spec)
    loaded = design_file.load("bandgap")
    candidate = size.candidate_of(loaded)
    miller = loaded.tables["amplifier"]["miller_units"]
    model = size.loop_model(spec, evaluator, candidate, size.model_of(candidate), "tt", miller)
    assert _figure(committed, "ugf_khz") * 1e3 == pytest.approx(model.ugf_hz, rel=0.30)


# Listed miss: since the repair of the compensation NM17 has its gate on p17 and
# its source on vss, so NM11 on g closes no loop through the core and the bench
# finds negative sense. The fault cascode_on_g now stands for review CR3.
@pytest.mark.xfail(strict=True, reason="NM11 on g closes no loop through the repaired core")
def test_nm11_on_g_is_a_loop_of_positive_sense(tmp_path):
    with pytest.raises(stab.BenchError, match="positive sense"):
        _measure(tmp_path, "nm11_on_g.patch")


def test_cascode_on_g_is_a_loop_of_positive_sense(tmp_path):
    with pytest.raises(stab.BenchError, match="positive sense"):
        _measure(tmp_path, "cascode_on_g.patch")


def test_swapped_amplifier_inputs_fail(tmp_path):
    """The loop turns positive, and its DC point latches far from the target."""
    with pytest.raises(stab.BenchError, match="not at its working point"):
        _measure(tmp_path, "amplifier_inputs_swapped.patch")


def test_the_bench_outside_signoff_fails_with_its_reason(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stab.main() == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
