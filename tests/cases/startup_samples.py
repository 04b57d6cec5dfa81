# ----------------------------------------------------------------------------
# startup_samples.py    Start-up bench over mismatch samples
# ----------------------------------------------------------------------------

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from hoptrim import deck as deck_parts
from hoptrim import spice, startup_study
from hoptrim.design import ROOT

DECK    = ROOT / "benches" / "startup.sp"
LIMITS  = ROOT / "signoff" / "bandgap.limits.toml"
FIGURE  = re.compile(r"^(fast_settle_us|slow_settle_us)\s*=\s*(\S+)\s*$")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
RAMPS   = {"fast": "startup_fast", "slow": "startup_slow"}

# Seeds 1 to 24 at ss_cold and 1 to 8 at sf_hot_low, the counts of issue 27
SAMPLES = {"ss_cold": tuple(range(1, 25)), "sf_hot_low": tuple(range(1, 9))}


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    figures: dict
    failed:  str
    printed: str


# ============================================================================
# Deck
# ============================================================================

def header_lines(corner_name, seed, limits=LIMITS):
    """One corner on the kit's mismatch sections of its own models, with a fixed seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SampleError(f"seed {seed!r} is not a positive whole number")
    corner = {c.name: c for c in deck_parts.corners(limits)}.get(corner_name)
    if corner is None:
        raise SampleError(f"{limits.name}: no corner named {corner_name}")
    try:
        vdd = startup_study.corner_supply(corner, limits)
    except startup_study.StartupStudyError as error:
        raise SampleError(str(error)) from None
    sections = {kind: f"{name}_mismatch" for kind, name in corner.sections().items()}
    lines = [f"* {corner_name} seed {seed}"] + deck_parts.libraries(spice.models_dir(), sections)
    return lines + [f".temp {corner.temp_c:g}", f".param vdd={vdd:g}", f".option seed={seed}"]


def deck(header, cells_path):
    """The start-up bench behind the header, with the cells in place of signoff's."""
    return "\n".join(header) + f'\n.include "{cells_path}"\n' + DECK.read_text().split("\n", 1)[1]


# ============================================================================
# Runs
# ============================================================================

def run(folder, header, cells_text):
    """The bench's figures, the run's error and every line that ngspice printed."""
    cells = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(cells_text)
    job = spice.Job("startup", deck(header, cells), ())
    try:
        spice.run([job], lambda item, found: None, folder=folder / "run")
        failed = ""
    except spice.SpiceError as error:
        failed = str(error)
    printed = ""
    for name in ("startup.out", "startup.log"):
        path = folder / "run" / "worker0" / name
        if path.is_file():
            printed += path.read_text(errors="replace")
    return Outcome(read_figures(printed), failed, printed)


def run_samples(folder, cells_text, samples=SAMPLES, workers=1):
    """Every sample's outcome by (corner, seed), each in its own run folder."""
    cases = [(corner, seed) for corner, seeds in samples.items() for seed in seeds]

    def one(case):
        corner, seed = case
        return run(folder / f"{corner}_{seed}", header_lines(corner, seed), cells_text)

    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        return dict(zip(cases, pool.map(one, cases)))


# ============================================================================
# Verdict
# ============================================================================

def read_figures(printed):
    """The settle times that the bench printed, by name."""
    figures = {}
    for line in printed.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        if not NUMBER.match(text):
            raise SampleError(f"unparsed figure line '{line.strip()}'")
        if name in figures:
            raise SampleError(f"{name} printed twice")
        figures[name] = float(text)
    return figures


def limit_us(ramp, limits=LIMITS):
    """The specification's largest settle time of one ramp."""
    data = tomllib.loads(limits.read_text())
    row = next((spec for spec in data.get("spec", []) if spec.get("name") == RAMPS[ramp]), None)
    if row is None or not isinstance(row.get("max"), (int, float)):
        raise SampleError(f"{limits.name}: no max of {RAMPS[ramp]}")
    return float(row["max"])


def verdict(outcome, ramp, limit):
    """Empty when the ramp's settle time was printed and lies within the limit, else the reason."""
    name = f"{ramp}_settle_us"
    if name not in outcome.figures:
        reasons = sorted({line.strip() for line in outcome.printed.splitlines()
                          if line.startswith(f"startup: {ramp} ramp")})
        return " / ".join(reasons) or outcome.failed or f"the bench printed no {name}"
    value = outcome.figures[name]
    if not 0 <= value <= limit:
        return f"{name} = {value:g} us, outside 0 us to {limit:g} us"
    return ""
