# ----------------------------------------------------------------------------
# size_check.py    The solve from the committed and the moved fits
# ----------------------------------------------------------------------------

# Each case runs the whole solve, so `make size-check` runs this file by name
# and the plain pytest run does not collect it.

import os
import tomllib

import pytest

from cases import fit_perturb
from hoptrim import size
from hoptrim.design import ROOT
from hoptrim.fit import store

COMMITTED = ROOT / "designs" / "bandgap.toml"
TABLES    = ("npn_array", "rstring.units", "rstring.trim", "amplifier", "mirror", "compensation", "startup")
JOBS      = int(os.environ.get("SIZE_JOBS", "1"))


def whole_units(text):
    """Every value of the design's unit tables, by table and key."""
    loaded, found = tomllib.loads(text), {}
    for table in TABLES:
        section = loaded
        for part in table.split("."):
            section = section[part]
        found.update({f"{table}.{key}": value for key, value in section.items() if not isinstance(value, dict)})
    return found


def solve_from(folder):
    spec = size.read_spec()
    return size.render_design(size.solve(spec, size.Evaluator(spec, folder), JOBS))


def test_the_committed_fits_give_the_committed_file():
    assert solve_from(store.FIT_DIR) == COMMITTED.read_text()


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_moved_fits_give_the_committed_whole_units(sign, tmp_path):
    assert fit_perturb.perturbed_copy(store.FIT_DIR, tmp_path, sign) > 1000
    committed = whole_units(COMMITTED.read_text())
    found = whole_units(solve_from(tmp_path))
    changed = {key: (committed.get(key), found.get(key)) for key in committed.keys() | found.keys()
               if committed.get(key) != found.get(key)}
    assert not changed, f"whole units that moved (committed, solved): {changed}"
