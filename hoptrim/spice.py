# ----------------------------------------------------------------------------
# spice.py    Batch ngspice runs through spicelib in a worker pool
# ----------------------------------------------------------------------------

import os
import queue
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hoptrim.design import ROOT

KIT = "ihp-sg13g2"

# Operating-point procedure of every bandgap deck. The direct Newton step from
# the all-zero guess ended with NaN in every node at chance points, and the
# stepping that followed did not recover, so it is skipped (the leading 0).
# Dynamic and then true gmin stepping follow. Source stepping failed in every
# failed run that was read and cost minutes, so it is off. The transient
# fallback is off too (a step of 0): ngspice runs it with delmin = 0 inside
# .control, where it ran 12 minutes at one point, and while the loop has no
# compensation it does not settle. A point that fails ends with an error.
OP_SOLVER = "optran 0 1 0 0 10u 0"


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    name:    str
    deck:    str
    outputs: tuple


# ============================================================================
# Kit and simulator
# ============================================================================

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"{path}: kit not found")
    return path


def models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def _spiceinit():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's .spiceinit is missing")
    return path


def _simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    executable = shutil.which(os.environ.get("HOPTRIM_NGSPICE", "ngspice"))
    if executable is None:
        raise SpiceError("ngspice not found on PATH")

    # spicelib adds ngbehavior=kiltpsa by default, which changes how the kit's decks parse
    simulator = NGspiceSimulator.create_from(executable)
    simulator.set_compatibility_mode(None)
    return simulator


# ============================================================================
# Output files
# ============================================================================

def read_table(path, columns):
    """Rows of a wrdata file, each with the given count of numbers."""
    if not path.is_file():
        raise SpiceError(f"{path.name}: ngspice wrote no output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path.name}:{number}: unparsed line '{line.strip()}'") from None
        if len(values) != columns:
            raise SpiceError(f"{path.name}:{number}: {len(values)} fields, expected {columns}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path.name}: no data rows")
    return rows


# ============================================================================
# Runs
# ============================================================================

def _prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(_spiceinit(), folder / ".spiceinit")


def _run_one(simulator, folder, job):
    for name in job.outputs:
        (folder / name).unlink(missing_ok=True)
    deck = folder / f"{job.name}.cir"
    deck.write_text(job.deck)
    log = folder / f"{job.name}.out"
    with open(log, "w") as stream:
        status = simulator.run(deck.name, cmd_line_switches=[], stdout=stream,
                               stderr=stream, cwd=folder)

    # ngspice writes its messages to the -o file that spicelib names .log
    report = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    if report.is_file():
        text += report.read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"{job.name}: ngspice exited {status} (log {report})")
    for line in text.splitlines():
        if "error" in line.lower() and "simulation interrupted" not in line.lower():
            raise SpiceError(f"{job.name}: ngspice reported '{line.strip()}' (log {report})")
    return {name: folder / name for name in job.outputs}


def run(jobs, parse, workers=1, folder=None):
    """Run each job and return parse(job, files) in the jobs' order.

    Each worker owns one run folder, and parse() runs in that worker before
    the folder is reused.
    """
    kit_root()
    os.environ["PDK"] = KIT
    simulator = _simulator()
    base = Path(folder) if folder else ROOT / "build" / "run"
    workers = max(1, int(workers))

    folders = queue.Queue()
    for index in range(workers):
        path = base / f"worker{index}"
        _prepare(path)
        folders.put(path)

    def task(job):
        path = folders.get()
        try:
            return parse(job, _run_one(simulator, path, job))
        finally:
            folders.put(path)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(task, jobs))


def control(lines):
    """A .control block that runs ngspice on one thread."""
    body = "\n".join(lines)
    return f".control\nset num_threads=1\nset wr_singlescale\n{body}\n.endc\n"
