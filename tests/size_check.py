# ----------------------------------------------------------------------------
# size_check.py    The solve from fits moved in their sixth digit
# ----------------------------------------------------------------------------

# Each case runs the whole solve, so `make size-check` runs this file by name
# and the plain pytest run does not collect it.

import tomllib

import pytest

from cases import fit_perturb
from hoptrim import design, size
from hoptrim.design import ROOT
from hoptrim.fit import store

COMMITTED = ROOT / "designs" / "bandgap.toml"
COMMAND   = "hoptrim size bandgap"
SOURCES   = "signoff/bandgap.limits.toml and models/fit"


def _units(loaded):
    """Every whole-unit value of a design file, by table and key."""
    found = {}
    for table in ("npn_array", "rstring.units", "rstring.trim", "amplifier", "mirror", "compensation",
                  "startup"):
        section = loaded
        for part in table.split("."):
            section = section[part]
        found.update({f"{table}.{key}": value for key, value in section.items()
                      if not isinstance(value, dict)})
    return found


@pytest.fixture(scope="module", params=[1, -1], ids=["up", "down"])
def moved(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    count = fit_perturb.perturbed_copy(store.FIT_DIR, folder, request.param)
    assert count > 1000
    spec = size.read_spec()
    solution = size.solve(spec, size.Evaluator(spec, folder))
    path = folder / "bandgap.toml"
    path.write_text(size.render_design(solution, COMMAND, SOURCES))
    return path


def test_moved_fits_give_the_committed_whole_units(moved):
    committed = _units(tomllib.loads(COMMITTED.read_text()))
    found = _units(tomllib.loads(moved.read_text()))
    changed = {key: (committed.get(key), found.get(key)) for key in committed.keys() | found.keys()
               if committed.get(key) != found.get(key)}
    assert not changed, f"whole units that moved (committed, moved): {changed}"
    assert design.load(moved).rstring.units == design.load(COMMITTED).rstring.units


def test_moved_fits_give_the_committed_file(moved):
    assert moved.read_text() == COMMITTED.read_text()
