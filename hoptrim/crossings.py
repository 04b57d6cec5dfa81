# ----------------------------------------------------------------------------
# crossings.py    Operating points of the bandgap's opened loop
# ----------------------------------------------------------------------------

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import files, spice
from hoptrim.design import ROOT

LIMITS   = ROOT / "signoff" / "bandgap.limits.toml"
NETLISTS = ROOT / "build" / "netlist"
OUT      = ROOT / "build" / "crossings.md"
FOLDER   = ROOT / "build" / "run" / "crossings"

SUPPLIES_V   = (2.7, 3.6)
CODES        = (8, 4)

# One step for the whole sweep. Sweeps of 5 mV with a second sweep of 0.5 mV
# around each crossing were tried first and left out. Each second sweep starts
# from a fresh operating point mid-range, and at tt and 3.3 V the one around
# the crossing took 27 s of ngspice, more than half of the 52 s that both
# whole sweeps take at 1 mV.
STEP_V       = 0.001
VREF_MIN_V   = 0.9
VREF_MAX_V   = 1.5

# Near the crossing v(g) moves by volts per millivolt of gate, and the up and
# down sweeps there differ by about 2 mV from Newton's tolerance alone. A
# second state of a loop left closed inside differs by far more than 0.1 V.
HYSTERESIS_V = 0.1

GRID_TOLERANCE_V = 1e-6

# Below about 0.8 V of gate the core is off and many nodes hang on off
# devices. Without a shunt the sweeps stopped there at ss_cold, fs_cold_high
# and tt at 2.7 V, where Newton, gmin and source stepping failed at every
# point. ngspice's rshunt puts this resistance from every node to ground. At
# tt and 3.3 V, 1e12 ohm moved vref by 24 mV at 0.48 V of gate and 1e13 ohm
# by 4 mV, against the sweep without a shunt. 1e15 ohm failed at tt and 3.3 V
# and at ss_cold and 2.7 V, and 1e14 ohm converged at all ten points. No
# shunt moved a crossing by more than 0.1 mV of gate where both runs completed.
RSHUNT_OHM = 1e14

SUBCIRCUIT = "bandgap"
OPENED     = "bandgap_open"
PORTS      = ("vdd", "vss", "vref", "trim_mag[0]", "trim_mag[1]", "trim_mag[2]", "trim_mag[3]",
              "trim_curv[0]", "trim_curv[1]", "trim_curv[2]")
FOLLOWER   = "XNM10"
GATE       = "g"
OPEN_GATE  = "gopen"
CELLS      = ("npn_array", "rstring")
OUTPUTS    = ("up.txt", "down.txt")


class CrossingsError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: deck_parts.Corner
    vdd_v:  float

    @property
    def name(self):
        return f"{self.corner.name}_{self.vdd_v:g}v".replace(".", "p")


@dataclass(frozen=True)
class Sweep:
    """One DC sweep in rising gate voltage: the gate, v(g) and vref."""
    volts:  tuple
    output: tuple
    vref:   tuple

    @property
    def difference(self):
        return tuple(out - gate for gate, out in zip(self.volts, self.output))


@dataclass(frozen=True)
class Crossing:
    """A sign change of f between two points, or one run of zeros."""
    lower:    int
    upper:    int
    fraction: float
    gate_v:   float

    def at(self, series):
        return series[self.lower] + self.fraction * (series[self.upper] - series[self.lower])


@dataclass(frozen=True)
class Verdict:
    crossings: tuple
    failures:  tuple

    @property
    def passed(self):
        return not self.failures


@dataclass(frozen=True)
class Result:
    point:   Point
    verdict: Verdict
    points:  int
    seconds: float


# ============================================================================
# Crossing finder
# ============================================================================

def _check_series(volts, values):
    if len(volts) != len(values):
        raise CrossingsError(f"{len(volts)} gate voltages against {len(values)} values")
    if len(volts) < 2:
        raise CrossingsError(f"a sweep of {len(volts)} points has no interval")
    for volt, value in zip(volts, values):
        if not (math.isfinite(volt) and math.isfinite(value)):
            raise CrossingsError(f"a value that is not a number at gate {volt} V")
    for low, high in zip(volts, volts[1:]):
        if not high > low:
            raise CrossingsError(f"gate voltages not rising at {low:g} V then {high:g} V")


def find(volts, values):
    """Every crossing of zero by values over rising volts.

    A run of zero points counts once, at its middle. A run of zeros between
    points of the same sign is counted as well, since f = 0 there is a closed
    loop operating point even without a sign change.
    """
    volts, values = list(volts), list(values)
    _check_series(volts, values)
    found = []
    index = 0
    while index < len(values):
        if values[index] == 0:
            last = index
            while last + 1 < len(values) and values[last + 1] == 0:
                last += 1
            found.append(Crossing(index, last, 0.5, (volts[index] + volts[last]) / 2))
            index = last + 1
            continue
        following = index + 1
        if following < len(values) and values[following] != 0 and \
                (values[index] > 0) != (values[following] > 0):
            fraction = values[index] / (values[index] - values[following])
            gate = volts[index] + fraction * (volts[following] - volts[index])
            found.append(Crossing(index, following, fraction, gate))
        index += 1
    return found


# ============================================================================
# Verdict
# ============================================================================

def _listed(sweep, crossings):
    return ", ".join(f"gate {c.gate_v:.4f} V (vref {c.at(sweep.vref):.4f} V)" for c in crossings)


def hysteresis(up, down):
    """Largest |v(g) up - v(g) down| and its gate voltage, on a common grid."""
    if len(up.volts) != len(down.volts) or any(
            abs(a - b) > GRID_TOLERANCE_V for a, b in zip(up.volts, down.volts)):
        raise CrossingsError("the up and down sweeps hold different gate voltages")
    worst, where = 0.0, up.volts[0]
    for volt, rising, falling in zip(up.volts, up.output, down.output):
        if abs(rising - falling) > worst:
            worst, where = abs(rising - falling), volt
    return worst, where


def judge(up, down):
    """Crossings of the up sweep and every reason the run fails."""
    failures = []
    rising = find(up.volts, up.difference)
    falling = find(down.volts, down.difference)

    worst, where = hysteresis(up, down)
    if worst > HYSTERESIS_V:
        failures.append(f"the up and down sweeps differ by {worst:.3f} V in v(g) at gate "
                        f"{where:.4f} V, so a loop stays closed inside")
    if len(rising) != len(falling):
        failures.append(f"the up sweep crosses {len(rising)} times and the down sweep "
                        f"{len(falling)} times")
    else:
        for up_crossing, down_crossing in zip(rising, falling):
            if abs(up_crossing.gate_v - down_crossing.gate_v) > STEP_V:
                failures.append(f"the up sweep crosses at gate {up_crossing.gate_v:.4f} V and "
                                f"the down sweep at {down_crossing.gate_v:.4f} V")

    if not rising:
        failures.append("no crossing, so the closed loop has no operating point in 0 V to vdd")
    elif len(rising) > 1:
        failures.append(f"{len(rising)} crossings: {_listed(up, rising)}")
    else:
        vref = rising[0].at(up.vref)
        if not VREF_MIN_V <= vref <= VREF_MAX_V:
            failures.append(f"vref {vref:.4f} V at the crossing is outside "
                            f"{VREF_MIN_V:g} V to {VREF_MAX_V:g} V")
    crossings = tuple((c.gate_v, c.at(up.vref)) for c in rising)
    return Verdict(crossings, tuple(failures))


# ============================================================================
# Sweep grids and output files
# ============================================================================

def grid(start, stop, step):
    """Gate voltages of a sweep from start to stop in whole steps, rising."""
    low, high = min(start, stop), max(start, stop)
    count = round((high - low) / step)
    if count < 1 or abs(count * step - (high - low)) > GRID_TOLERANCE_V:
        raise CrossingsError(f"{low:g} V to {high:g} V is not a whole number of {step:g} V steps")
    return tuple(round(low + number * step, 9) for number in range(count + 1))


def read_sweep(path, volts, rising=True):
    """A wrdata file of gate, v(g) and vref, checked against the asked grid."""
    try:
        rows = spice.read_table(Path(path), 3)
    except spice.SpiceError as error:
        raise CrossingsError(str(error)) from None
    name = Path(path).name
    if len(rows) != len(volts):
        raise CrossingsError(f"{name}: the sweep holds {len(rows)} points, {len(volts)} were asked")
    if not rising:
        rows = rows[::-1]
    for row, volt in zip(rows, volts):
        if abs(row[0] - volt) > GRID_TOLERANCE_V:
            raise CrossingsError(f"{name}: gate {row[0]:g} V where the sweep asked {volt:g} V")
        if not all(math.isfinite(value) for value in row):
            raise CrossingsError(f"{name}: a value that is not a number at gate {volt:g} V")
    return Sweep(tuple(volts), tuple(row[1] for row in rows), tuple(row[2] for row in rows))


# ============================================================================
# Corners
# ============================================================================

def corners(limits=LIMITS):
    try:
        return deck_parts.corners(limits)
    except deck_parts.DeckError as error:
        raise CrossingsError(str(error)) from None


def points(limits=LIMITS, supplies=SUPPLIES_V):
    return [Point(corner, vdd) for corner in corners(limits) for vdd in supplies]


# ============================================================================
# Opened netlist and decks
# ============================================================================

def open_loop(text):
    """The bandgap netlist with the follower's gate on a new port gopen."""
    lines = text.splitlines()
    headers = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", SUBCIRCUIT]]
    followers = [n for n, line in enumerate(lines) if line.split()[:1] == [FOLLOWER]]
    if len(headers) != 1:
        raise CrossingsError(f"the netlist holds {len(headers)} .subckt {SUBCIRCUIT} lines, not 1")
    if len(followers) != 1:
        raise CrossingsError(f"the netlist holds {len(followers)} {FOLLOWER} lines, not 1")

    header = lines[headers[0]].split()
    if tuple(header[2:]) != PORTS:
        raise CrossingsError(f"the ports of {SUBCIRCUIT} are {' '.join(header[2:])}, "
                             f"expected {' '.join(PORTS)}")
    follower = lines[followers[0]].split()
    if len(follower) < 5 or follower[2] != GATE:
        raise CrossingsError(f"{FOLLOWER}'s gate is not on {GATE}: {lines[followers[0]]}")
    if OPEN_GATE in {word for line in lines for word in line.split()}:
        raise CrossingsError(f"the netlist already holds a net {OPEN_GATE}")

    follower[2] = OPEN_GATE
    lines[headers[0]] = " ".join([".subckt", OPENED, *header[2:], OPEN_GATE])
    lines[followers[0]] = " ".join(follower)
    ends = [n for n, line in enumerate(lines) if line.split()[:1] == [".ends"]]
    for number in ends:
        if lines[number].split()[1:] == [SUBCIRCUIT]:
            lines[number] = f".ends {OPENED}"
    return "\n".join(lines) + "\n"


def _header(point, netlists, opened):
    models = spice.models_dir()
    corner = point.corner
    return [
        f"* crossings bench, loop opened at {FOLLOWER}'s gate, {corner.name} at "
        f"{point.vdd_v:g} V, codes {CODES[0]},{CODES[1]}",
        *deck_parts.libraries(models, corner.sections()),
        f".temp {corner.temp_c:g}",
        f".option rshunt={RSHUNT_OHM:g}",
        f".param vdd={point.vdd_v:g}",
        *(f'.include "{Path(netlists) / f"{cell}.spice"}"' for cell in CELLS),
        f'.include "{opened}"',
        "VDD vdd 0 {vdd}",
        *deck_parts.trim_sources(CODES),
        f"VGATE {OPEN_GATE} 0 0",
        f"XDUT vdd 0 vref {' '.join(deck_parts.PORTS)} {OPEN_GATE} {OPENED}",
    ]


def deck(point, netlists, opened):
    """The deck that sweeps the open gate up, then down."""
    control = [spice.OP_SOLVER]
    for name, (start, stop, step) in zip(OUTPUTS, ((0.0, point.vdd_v, STEP_V),
                                                   (point.vdd_v, 0.0, -STEP_V))):
        control += [f"dc VGATE {start:.6g} {stop:.6g} {step:.6g}",
                    f"wrdata {name} v(xdut.{GATE}) v(vref)"]
    return "\n".join(_header(point, netlists, opened)) + "\n" + spice.control(control) + ".end\n"


# ============================================================================
# Runs
# ============================================================================

def _read(point, found):
    volts = grid(0.0, point.vdd_v, STEP_V)
    return read_sweep(found[OUTPUTS[0]], volts, rising=True), \
        read_sweep(found[OUTPUTS[1]], volts, rising=False)


def partial(folder, point):
    """How far the sweeps of a failed run got, and their largest gap where both reach."""
    volts = grid(0.0, point.vdd_v, STEP_V)
    tables, notes = [], []
    for name in OUTPUTS:
        # spice.run with one worker runs in the folder worker0
        try:
            rows = spice.read_table(Path(folder) / "worker0" / name, 3)
        except spice.SpiceError:
            rows = []
        tables.append(rows)
        notes.append(f"{name} ends at gate {rows[-1][0]:.3f} V" if rows else f"{name} holds no points")

    # The up sweep holds the grid from its start, the down sweep from its end
    up, down = tables
    last = len(volts) - 1
    pairs = [(up[index], down[last - index])
             for index in range(max(len(volts) - len(down), 0), min(len(up), len(volts)))]
    if pairs:
        rising, falling = max(pairs, key=lambda pair: abs(pair[0][1] - pair[1][1]))
        notes.append(f"where both reach, v(g) differs by up to {abs(rising[1] - falling[1]):.3f} V, "
                     f"at gate {rising[0]:.4f} V")
    return ", ".join(notes)


def analyse(point, netlists, opened, folder):
    """The verdict of one corner and supply, with its count of points and ngspice time."""
    started = time.perf_counter()
    job = spice.Job(point.name, deck(point, netlists, opened), OUTPUTS)
    count = 0
    try:
        up, down = spice.run([job], lambda job, found: _read(point, found), folder=folder)[0]
        count = len(up.volts) + len(down.volts)
        verdict = judge(up, down)
    except spice.SpiceError as error:
        verdict = Verdict((), (f"the run did not complete: {error} ({partial(folder, point)})",))
    except CrossingsError as error:
        verdict = Verdict((), (f"the run did not complete: {error}",))
    return Result(point, verdict, count, time.perf_counter() - started)


def run(netlist_text, run_points, workers=1, netlists=NETLISTS, folder=FOLDER):
    """Every point's result, in the order of run_points.

    Each point runs its own hoptrim.spice.run in its own folder, so that an
    ngspice failure at one point leaves the others' results.
    """
    for cell in CELLS:
        if not (Path(netlists) / f"{cell}.spice").is_file():
            raise CrossingsError(f"{Path(netlists) / cell}.spice: netlist not found (make netlist)")
    spice.kit_root()
    folder, netlists = Path(folder).resolve(), Path(netlists).resolve()
    opened = files.write_whole(folder / f"{OPENED}.spice", open_loop(netlist_text))
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        return list(pool.map(lambda point: analyse(point, netlists, opened, folder / point.name),
                             run_points))


# ============================================================================
# Report
# ============================================================================

def line(result):
    point, verdict = result.point, result.verdict
    where = f"{point.corner.name} at {point.vdd_v:g} V and {point.corner.temp_c:g} C"
    found = ", ".join(f"gate {gate:.4f} V vref {vref:.4f} V" for gate, vref in verdict.crossings)
    state = "pass" if verdict.passed else "FAIL: " + "; ".join(verdict.failures)
    return f"{where}: {len(verdict.crossings)} crossing(s){', ' + found if found else ''}, {state}"


def _models(corner):
    return f"mos_{corner.process}, res_{corner.res}, cap_{corner.cap}, hbt_{corner.hbt}"


def render(results, command, commit, workers=1):
    passed = sum(result.verdict.passed for result in results)
    points = sum(result.points for result in results)
    seconds = sum(result.seconds for result in results)
    rows = []
    for result in results:
        point, verdict = result.point, result.verdict
        gates = " / ".join(f"{gate:.4f}" for gate, _ in verdict.crossings) or "none"
        vrefs = " / ".join(f"{vref:.4f}" for _, vref in verdict.crossings) or "none"
        rows.append(f"| {point.corner.name} | {_models(point.corner)} | {point.corner.temp_c:g} | "
                    f"{point.vdd_v:g} | {len(verdict.crossings)} | {gates} | {vrefs} | "
                    f"{result.points} | {result.seconds:.1f} | "
                    f"{'pass' if verdict.passed else 'FAIL'} |")
    lines = [
        f"<!-- Generated by hoptrim/crossings.py with `{command}` at commit {commit}; "
        "do not edit. -->",
        "",
        "# Operating points of the bandgap",
        "",
        "## 1 Method",
        "",
        f"The regulation loop is opened at the gate of the follower {FOLLOWER}, which moves to a "
        f"new net {OPEN_GATE} driven by a source. The amplifier output g keeps its own load. "
        f"Each run sweeps {OPEN_GATE} from 0 V to vdd and back in {STEP_V * 1e3:g} mV steps. A "
        f"sign change of f = v(g) - V({OPEN_GATE}) is a closed-loop operating point. The sweeps "
        f"use the operating-point procedure of hoptrim.spice ({spice.OP_SOLVER}), so a point "
        "that does not converge ends the run as incomplete. "
        f"Every node has {RSHUNT_OHM:g} ohm to ground (ngspice's rshunt), which lets the sweeps "
        "pass the region where the core is off.",
        "",
        f"A run passes with exactly one crossing, vref from {VREF_MIN_V:g} V to {VREF_MAX_V:g} V "
        f"there, and up and down sweeps within {HYSTERESIS_V:g} V of each other in v(g). The "
        f"trim code is the reset code {CODES[0]},{CODES[1]}. The corners are those of "
        "signoff/bandgap.limits.toml, each at 2.7 V and 3.6 V.",
        "",
        "## 2 Results",
        "",
        f"The table gives one row per corner and supply. {passed} of {len(results)} runs pass. "
        f"The time of a run is the wall time of its ngspice run and the reading of its output, "
        f"with {workers} runs at once. The runs took {seconds:.1f} s for {points} sweep points, "
        f"{seconds / max(points, 1) * 1e3:.1f} ms per point.",
        "",
        "| corner | models | temp (C) | vdd (V) | crossings | gate (V) | vref (V) | points | "
        "time (s) | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    failed = [result for result in results if not result.verdict.passed]
    if failed:
        lines += ["## 3 Failures", "", "The list gives the reasons of each failed run.", ""]
        for result in failed:
            lines += [f"- {result.point.corner.name} at {result.point.vdd_v:g} V: "
                      + "; ".join(result.verdict.failures)]
        lines.append("")
    return "\n".join(lines)


def write(out=OUT, workers=1, command="hoptrim crossings", netlists=NETLISTS, limits=LIMITS):
    """Run every point, write the report whole and return its path and the results."""
    from hoptrim import report

    commit = report.commit()
    path = Path(netlists) / f"{SUBCIRCUIT}.spice"
    if not path.is_file():
        raise CrossingsError(f"{path}: netlist not found (make netlist)")
    results = run(path.read_text(), points(limits), workers, netlists)
    return files.write_whole(out, render(results, command, commit, workers)), results
