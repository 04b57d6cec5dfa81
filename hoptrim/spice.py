# ----------------------------------------------------------------------------
# spice.py    Batch ngspice runs through spicelib in a worker pool
# ----------------------------------------------------------------------------

import math
import os
import queue
import re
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

# Each point's tolerance, set after its reset, since a reset restores the
# defaults. At the default reltol of 1e-3 one .op of a tc sweep (tt sample 24,
# 120 C) converged with 4.4 mV across the 35 ohm head of one rppd strip of R5
# at an unchanged current, and vref 3.9 mV high. At 1e-4 the same point gave
# the true value and the other 35 points moved by less than 2 uV.
OP_TOLERANCE = "option reltol=1e-4"

# Second attempt at a point whose operating point failed. Dynamic gmin
# stepping with a factor of 3 takes other steps past the turning point of the
# shunt-loaded path (doc/core.md section 9). In counts of 1660 points each,
# the two step sequences failed at 8 and 5 points and never at the same one.
OP_RETRY = "option gminfactor=3"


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


def _execute(simulator, folder, job):
    """Exit status, log path and log text of one ngspice run of the job's deck."""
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
    return report, text


def _run_one(simulator, folder, job):
    report, text = _execute(simulator, folder, job)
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


# ============================================================================
# Operating points with a bounded second attempt
# ============================================================================

@dataclass(frozen=True)
class OpPoint:
    """One operating point of a deck, with its .param values and temperature.

    The after lines are control lines that run right after the point's .op in
    each attempt, inside its markers, so their output in the log is the point's.
    """
    name:   str
    params: tuple = ()
    temp_c: float = None
    after:  tuple = ()


@dataclass(frozen=True)
class OpResult:
    values:  tuple
    retried: tuple


MARKER  = re.compile(r"hoptrim point (\d+) (begin|end)")
FAILURE = re.compile(r"error|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)

POINTS_FILE = "points.txt"


def points_deck(body, points, probes, retry=False):
    """A deck that runs each point's .op under OP_SOLVER and saves the probes.

    Each point stands between two echoed markers, so the log tells which
    point an error belongs to. With retry, OP_RETRY precedes every .op. The
    deck quits at its end, since ngspice in batch mode otherwise reports an
    empty netlist after a last .op that failed.
    """
    count = len(points)
    lines = ["setplot const", f"let point_index = vector({count})"]
    lines += [f"let probe{j} = vector({count})" for j in range(len(probes))]
    for index, point in enumerate(points):
        lines.append(f"echo hoptrim point {index} begin")
        lines += [f"alterparam {name} = {value}" for name, value in point.params]
        lines.append("reset")
        if point.temp_c is not None:
            lines.append(f"option temp = {point.temp_c:g}")
        lines.append(OP_TOLERANCE)
        if retry:
            lines.append(OP_RETRY)
        lines += [OP_SOLVER, "op", *point.after]
        lines += [f"let const.probe{j}[{index}] = {probe}" for j, probe in enumerate(probes)]
        lines.append(f"echo hoptrim point {index} end")
    lines += ["setplot const", "setscale point_index",
              f"wrdata {POINTS_FILE} " + " ".join(f"probe{j}" for j in range(len(probes))),
              "quit"]
    return body.rstrip("\n") + "\n" + control(lines) + ".end\n"


def failed_points(log_text, count):
    """Indices of the points whose markers enclose an error or lack an end.

    An error outside every point's markers fails the whole run.
    """
    failed = set()
    begun = set()
    ended = set()
    current = None
    for line in log_text.splitlines():
        found = MARKER.search(line)
        if found:
            index, edge = int(found.group(1)), found.group(2)
            if edge == "begin":
                current = index
                begun.add(index)
            else:
                ended.add(index)
                current = None
            continue
        if FAILURE.search(line):
            if current is None:
                raise SpiceError(f"ngspice reported '{line.strip()}' outside any operating point")
            failed.add(current)
    failed |= {index for index in range(count) if index not in begun or index not in ended}
    return sorted(failed)


def _points_values(path, count, probes):
    rows = read_table(path, 1 + probes)
    if len(rows) != count:
        raise SpiceError(f"{Path(path).name}: {len(rows)} rows, expected {count}")
    return [tuple(row[1:]) for row in rows]


def _run_points(simulator, folder, name, body, points, probes, retry):
    job = Job(name, points_deck(body, points, probes, retry), (POINTS_FILE,))
    report, _ = _execute(simulator, folder, job)
    if not report.is_file():
        raise SpiceError(f"{name}: ngspice wrote no log {report}")
    failed = failed_points(report.read_text(errors="replace"), len(points))
    values = _points_values(folder / POINTS_FILE, len(points), len(probes))
    return values, failed


def run_points(name, body, points, probes, folder):
    """Values of the probes at every point, with one second attempt.

    A point whose .op fails runs once more under OP_RETRY, in a deck of the
    failed points alone. A point that fails twice fails the run. Every value
    must be finite.
    """
    if not points or not probes:
        raise SpiceError(f"{name}: no points or no probes")
    kit_root()
    os.environ["PDK"] = KIT
    simulator = _simulator()
    folder = Path(folder)
    _prepare(folder)

    values, failed = _run_points(simulator, folder, name, body, points, probes, False)
    if failed:
        again = [points[index] for index in failed]
        second, still = _run_points(simulator, folder, f"{name}_retry", body, again, probes, True)
        if still:
            names = ", ".join(again[index].name for index in still)
            raise SpiceError(f"{name}: the operating point failed twice at {names} "
                             f"(log {folder / (name + '_retry.log')})")
        for index, row in zip(failed, second):
            values[index] = row

    for point, row in zip(points, values):
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{name}: a value at {point.name} is not finite ({row})")
    return OpResult(tuple(values), tuple(points[index].name for index in failed))
