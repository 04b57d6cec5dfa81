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
