# ----------------------------------------------------------------------------
# test_spice.py    Batch runner refuses what it cannot read
# ----------------------------------------------------------------------------

import pytest

from hoptrim import spice

DIODE = """* diode-connected npn13G2
.lib cornerHBT.lib hbt_typ
I1 0 c 1u
V0 c b 0
XQ c b 0 0 {device} Nx=1
""" + spice.control(["op", "wrdata vbe.txt v(b)"]) + ".end\n"


def _vbe(job, files):
    return spice.read_table(files["vbe.txt"], 2)[0][1]


def _job(name, device="npn13G2"):
    return spice.Job(name, DIODE.format(device=device), ("vbe.txt",))


# ============================================================================
# Runs
# ============================================================================

def test_two_workers_return_results_in_the_jobs_order(tmp_path):
    jobs = [_job("a"), _job("b"), _job("c")]
    jobs[1] = spice.Job("b", jobs[1].deck.replace("I1 0 c 1u", "I1 0 c 8u"), ("vbe.txt",))
    low, high, again = spice.run(jobs, _vbe, workers=2, folder=tmp_path)
    assert low == again
    # 8 times the current is nF VT ln 8, about 54.7 mV at 27 C
    assert high - low == pytest.approx(0.0547, abs=0.002)
    assert (tmp_path / "worker0" / ".spiceinit").is_file()
    assert (tmp_path / "worker1" / ".spiceinit").is_file()


def test_an_unknown_subcircuit_stops_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run([_job("bad", device="nokit_npn")], _vbe, folder=tmp_path)


def test_a_missing_ngspice_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("HOPTRIM_NGSPICE", str(tmp_path / "no-ngspice"))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run([_job("a")], _vbe, folder=tmp_path)


def test_a_missing_kit_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="kit not found"):
        spice.run([_job("a")], _vbe, folder=tmp_path)


def test_an_output_the_deck_never_writes_stops_the_run(tmp_path):
    job = spice.Job("a", DIODE.format(device="npn13G2"), ("other.txt",))
    with pytest.raises(spice.SpiceError, match="wrote no output"):
        spice.run([job], lambda job, files: spice.read_table(files["other.txt"], 2),
                  folder=tmp_path)


# ============================================================================
# Output files
# ============================================================================

@pytest.mark.parametrize("text, reason", [
    ("1.0 2.0\n3.0 nan-ish\n", "unparsed line"),
    ("1.0 2.0\n3.0\n", "1 fields, expected 2"),
    ("\n\n", "no data rows"),
])
def test_a_garbled_table_is_refused(tmp_path, text, reason):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=reason):
        spice.read_table(path, 2)


def test_a_good_table_is_read_whole(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 1.0e+00  2.5e-01\n 2.0e+00 -3.0e-03\n")
    assert spice.read_table(path, 2) == [[1.0, 0.25], [2.0, -0.003]]


# ============================================================================
# Operating points with a second attempt
# ============================================================================

def _log(*segments, before="", after=""):
    lines = [before]
    for index, text in segments:
        lines += [f"hoptrim point {index} begin", text, f"hoptrim point {index} end"]
    return "\n".join(lines + [after])


def test_a_clean_log_has_no_failed_point():
    assert spice.failed_points(_log((0, "Note: done"), (1, "Note: done")), 2) == []


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_each_point_with_an_error_inside_its_markers_fails(first, second):
    segments = {first: "Error: The operating point could not be simulated successfully.",
                second: "op simulation(s) aborted", 1: "Note: done"}
    log = _log(*sorted(segments.items(), key=lambda item: item[0] != first))
    assert spice.failed_points(log, 3) == [0, 2]


def test_a_point_without_its_end_marker_fails():
    log = "hoptrim point 0 begin\nhoptrim point 0 end\nhoptrim point 1 begin\n"
    assert spice.failed_points(log, 3) == [1, 2]


def test_an_error_outside_every_point_fails_the_run():
    with pytest.raises(spice.SpiceError, match="outside any operating point"):
        spice.failed_points(_log((0, "Note: done"), before="Error: Library nokit.osdi"), 1)


DIODE_POINTS = """* diode-connected npn13G2 at two currents
.lib cornerHBT.lib hbt_typ
.param bias = 1u
I1 0 c {bias}
V0 c b 0
XQ c b 0 0 npn13G2 Nx=1
"""

POINTS = (spice.OpPoint("1 uA", (("bias", "1u"),), 27.0),
          spice.OpPoint("8 uA", (("bias", "8u"),), 27.0))


def _fail_first_attempt_at(index, original):
    """points_deck whose first attempt limits Newton to 3 steps at one point."""
    def deck(body, points, probes, retry=False):
        text = original(body, points, probes, retry)
        if retry:
            return text
        head, tail = text.split(f"echo hoptrim point {index} begin\n")
        return head + f"echo hoptrim point {index} begin\n" + \
            tail.replace("\nop\n", "\noption gminsteps=0 itl1=3\nop\n", 1)
    return deck


def test_both_points_converge_at_the_first_attempt(tmp_path):
    result = spice.run_points("diode", DIODE_POINTS, POINTS, ("v(b)",), tmp_path)
    low, high = (row[0] for row in result.values)
    assert result.retried == ()
    assert high - low == pytest.approx(0.0547, abs=0.002)


def test_a_failed_point_runs_again_and_gives_the_same_value(tmp_path, monkeypatch):
    clean = spice.run_points("diode", DIODE_POINTS, POINTS, ("v(b)",), tmp_path / "clean")
    monkeypatch.setattr(spice, "points_deck", _fail_first_attempt_at(1, spice.points_deck))
    result = spice.run_points("diode", DIODE_POINTS, POINTS, ("v(b)",), tmp_path / "again")
    assert result.retried == ("8 uA",)
    assert [row[0] for row in result.values] == pytest.approx([row[0] for row in clean.values], abs=1e-9)
    assert "gminfactor" in (tmp_path / "again" / "diode_retry.cir").read_text()


def test_a_point_that_fails_twice_fails_the_run(tmp_path, monkeypatch):
    original = spice.points_deck

    def deck(body, points, probes, retry=False):
        return original(body, points, probes, retry).replace("op\n", "option gminsteps=0 itl1=3\nop\n")

    monkeypatch.setattr(spice, "points_deck", deck)
    with pytest.raises(spice.SpiceError, match="failed twice at 1 uA, 8 uA"):
        spice.run_points("diode", DIODE_POINTS, POINTS, ("v(b)",), tmp_path)


def test_a_deck_without_points_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="no points"):
        spice.run_points("diode", DIODE_POINTS, (), ("v(b)",), tmp_path)


def test_lines_after_a_point_run_inside_its_markers(tmp_path):
    points = (spice.OpPoint("1 uA", (("bias", "1u"),), 27.0, after=("echo after the op",)),)
    spice.run_points("diode", DIODE_POINTS, points, ("v(b)",), tmp_path)
    log = (tmp_path / "diode.log").read_text().splitlines()
    begin, after, end = (log.index(line) for line in
                         ("hoptrim point 0 begin", "after the op", "hoptrim point 0 end"))
    assert begin < after < end
