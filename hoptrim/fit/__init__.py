# ----------------------------------------------------------------------------
# __init__.py    Device fits from the kit's models
# ----------------------------------------------------------------------------

import importlib
from pathlib import Path

from hoptrim.fit import store

KINDS = {
    "hbt": "hoptrim.fit.hbt",
    "mos": "hoptrim.fit.mos",
}


class FitError(Exception):
    pass


def module(kind):
    if kind not in KINDS:
        raise FitError(f"unknown fit kind '{kind}'")
    return importlib.import_module(KINDS[kind])


def corners(kind):
    return module(kind).CORNERS


# ============================================================================
# Remake and compare
# ============================================================================

def make(kind, corner, workers, out, folder=None):
    """Fit one corner and write its file; nothing is written on failure."""
    fitter = module(kind)
    if corner not in fitter.CORNERS:
        raise FitError(f"unknown {kind} corner '{corner}'")
    data = fitter.fit(corner, workers=workers, folder=folder)
    path = Path(out) / fitter.file_name(corner)
    store.write(path, data, fitter.header(corner))
    return path


def check(kind, corner, workers, committed_dir, remade_dir, folder=None):
    """Differences between the committed fit and a fresh one."""
    remade = make(kind, corner, workers, remade_dir, folder)
    committed = Path(committed_dir) / remade.name
    return store.differences(store.load(committed), store.load(remade))
