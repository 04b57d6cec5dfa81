# ----------------------------------------------------------------------------
# trim_check.py    Trim picks against a brute-force ngspice search
# ----------------------------------------------------------------------------

import json
import math
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from hoptrim import curve, files, predict, spice, trim
from hoptrim import deck as deck_parts
from hoptrim.design import ROOT

DESIGN   = ROOT / "designs" / "bandgap.toml"
LIMITS   = ROOT / "signoff" / "bandgap.limits.toml"
NETLISTS = tuple(ROOT / "build" / "netlist" / f"{cell}.spice"
                 for cell in ("npn_array", "rstring", "bandgap"))
OUT      = ROOT / "reports" / "trim.md"
FOLDER   = ROOT / "build" / "run" / "trim-check"

CORNER_CASES = ("ss_cold",)
SEEDS        = (1, 2)
SAMPLE_AT    = "tt"

MAG_CODES  = 16
CURV_CODES = 8
TEMPS_C    = predict.TEMPS_C
TRIM_AT_C  = trim.READING_TEMPS_C[0]
READ_AT_C  = trim.READING_TEMPS_C

# A pick whose simulated TC exceeds the brute-force best by more than this
MISS_PPM = 2.0

# Spread allowed between the reset-code readings of one case's processes,
# the bench's own limit for one mismatch draw (architecture section 6, CR9)
DRAW_TOLERANCE_V = 10e-6

PROBES = ("v(vref)",)


class TrimCheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name:     str
    sections: dict
    vdd_v:    float
    seed:     object = None


@dataclass(frozen=True)
class Grid:
    at_27c:        dict
    curves:        dict
    reading_85c_v: float
    checks:        tuple
    retried:       tuple


@dataclass(frozen=True)
class Best:
    mag:       int
    curv:      int
    at_27c_v:  float
    tc_ppm:    float
    in_window: int


@dataclass(frozen=True)
class Gap:
    mag:         int
    curv:        int
    predicted_v: float
    simulated_v: float
    gap_pct:     float


@dataclass(frozen=True)
class Outcome:
    case:         Case
    readings:     tuple
    pick:         object
    pick_tc_ppm:  float
    pick_error:   float
    best:         Best
    best_trim:    object
    model_gap:    object
    model_all:    object
    unpredicted:  tuple
    spread_v:     float
    retried:      tuple
    misses:       tuple
    window_rows:  tuple


# ============================================================================
# Cases
# ============================================================================

def _limits_data(limits):
    path = Path(limits)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TrimCheckError(f"{path}: limits file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TrimCheckError(f"{path}: not a readable TOML file ({error})") from None


def corner_supply(limits, name):
    entries = [e for e in _limits_data(limits).get("corner", []) if e.get("name") == name]
    if len(entries) != 1:
        raise TrimCheckError(f"{limits}: {len(entries)} corners named {name}, expected 1")
    vdd = entries[0].get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or \
            not math.isfinite(vdd) or vdd <= 0:
        raise TrimCheckError(f"{limits}: corner {name} has no positive vdd")
    return float(vdd)


def cases(limits=LIMITS):
    """The corner cases with their sections and supply, then the samples at tt."""
    try:
        corners = {corner.name: corner for corner in deck_parts.corners(limits)}
    except deck_parts.DeckError as error:
        raise TrimCheckError(str(error)) from None
    found = []
    for name in CORNER_CASES:
        if name not in corners:
            raise TrimCheckError(f"{limits}: no corner named {name}")
        found.append(Case(name, corners[name].sections(), corner_supply(limits, name)))
    supply = corner_supply(limits, SAMPLE_AT)
    for seed in SEEDS:
        found.append(Case(f"mc{seed}", dict(deck_parts.MISMATCH), supply, seed))
    return tuple(found)


# ============================================================================
# Decks
# ============================================================================

def body(case, models, netlists=NETLISTS):
    """The bench circuit at one case, with the trim inputs on .param mag and curv.

    The bench's title line comes first, since ngspice drops a deck's first line.
    """
    text = deck_parts.coded_bench(f"trim-check {case.name}", netlists, trim.RESET_CODES)
    lines = deck_parts.libraries(models, case.sections)
    if case.seed is not None:
        lines.append(f".option seed={case.seed}")
    lines.append(f".param vdd={case.vdd_v:g}")
    return text + "\n".join(lines) + "\n"


def _point(name, codes, temp_c):
    return spice.OpPoint(name, (("mag", codes[0]), ("curv", codes[1])), temp_c)


def _checked(name, points):
    """Points between two readings of the reset code at 27 C.

    Every process of a case carries them, so a mismatch draw that differs
    between processes or between resets shows as a spread.
    """
    first = _point(f"{name} check first", trim.RESET_CODES, TRIM_AT_C)
    last = _point(f"{name} check last", trim.RESET_CODES, TRIM_AT_C)
    return (first, *points, last)


def sweep_points(mag):
    """Each curvature code of one magnitude code at 27 C, and the hot reading at the reset code."""
    points = [_point(f"{mag},{curv} {TRIM_AT_C:g} C", (mag, curv), TRIM_AT_C)
              for curv in range(CURV_CODES)]
    if mag == trim.RESET_CODES[0]:
        points.append(_point(f"reading {READ_AT_C[1]:g} C", trim.RESET_CODES, READ_AT_C[1]))
    return _checked(f"magnitude {mag}", points)


def curve_points(codes):
    """Every temperature at each of the given code pairs."""
    points = [_point(f"{mag},{curv} {temp:g} C", (mag, curv), temp)
              for mag, curv in codes for temp in TEMPS_C]
    return _checked(" ".join(f"{mag},{curv}" for mag, curv in codes), points)


# ============================================================================
# Results of the processes
# ============================================================================

def _volts(where, values, count):
    """Vref of each point of one process, between its two check readings."""
    if len(values) != count:
        raise TrimCheckError(f"{where}: {len(values)} values, expected {count}")
    volts = []
    for index, row in enumerate(values):
        if len(row) != len(PROBES):
            raise TrimCheckError(f"{where}: point {index} has {len(row)} probes, "
                                 f"expected {len(PROBES)}")
        value = row[0]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value) or value <= 0:
            raise TrimCheckError(f"{where}: point {index} has Vref {value!r}, "
                                 f"not a positive number")
        volts.append(float(value))
    return volts


def assemble(case_name, sweeps, curves):
    """One case's grid from its sweeps, by magnitude code, and its curves, by their code pairs."""
    if sorted(sweeps) != list(range(MAG_CODES)):
        raise TrimCheckError(f"{case_name}: sweeps for magnitude codes {sorted(sweeps)}, "
                             f"expected 0 to {MAG_CODES - 1}")
    at_27c, checks, retried = {}, [], []
    hot = None
    for mag in range(MAG_CODES):
        values, again = sweeps[mag]
        extra = 1 if mag == trim.RESET_CODES[0] else 0
        volts = _volts(f"{case_name} magnitude {mag}", values, CURV_CODES + extra + 2)
        for curv in range(CURV_CODES):
            at_27c[(mag, curv)] = volts[1 + curv]
        if extra:
            hot = volts[1 + CURV_CODES]
        checks += [volts[0], volts[-1]]
        retried += [f"{case_name} {name}" for name in again]

    swept = {}
    for codes in sorted(curves):
        values, again = curves[codes]
        names = " ".join(f"{mag},{curv}" for mag, curv in codes)
        volts = _volts(f"{case_name} codes {names}", values, len(codes) * len(TEMPS_C) + 2)
        for index, key in enumerate(codes):
            if key not in at_27c or key in swept:
                raise TrimCheckError(f"{case_name}: a curve for codes {key}, not a code pair "
                                     f"or not the only one")
            start = 1 + index * len(TEMPS_C)
            swept[key] = tuple(volts[start:start + len(TEMPS_C)])
        checks += [volts[0], volts[-1]]
        retried += [f"{case_name} {name}" for name in again]
    return Grid(at_27c, swept, hot, tuple(checks), tuple(retried))


def readings(grid):
    """Vref at the reset code at 27 C and 85 C."""
    return grid.at_27c[trim.RESET_CODES], grid.reading_85c_v


def spread_v(grid):
    return max(grid.checks) - min(grid.checks)


def box_tc(grid, key):
    if key not in grid.curves:
        raise TrimCheckError(f"codes {key[0]},{key[1]} have no simulated curve")
    try:
        return curve.box_tc_ppm(TEMPS_C, grid.curves[key])
    except curve.CurveError as error:
        raise TrimCheckError(f"codes {key[0]},{key[1]}: {error}") from None


def window_codes(grid, target, half_pct):
    return sorted(key for key, value in grid.at_27c.items()
                  if trim.in_window(value, target, half_pct))


def trim_error_pct(vref_v, target):
    return (vref_v / target - 1) * 100


# ============================================================================
# Brute force and judgement
# ============================================================================

def brute_force(grid, target, half_pct):
    """The code of least simulated box TC whose Vref at 27 C lies in the window.

    Equal TCs go to the lower magnitude code, then the lower curvature code.
    """
    inside = window_codes(grid, target, half_pct)
    if not inside:
        raise TrimCheckError(f"no code brings the simulated Vref at 27 C within "
                             f"{half_pct:g} % of {target:g} V")
    tc, key = min((box_tc(grid, key), key) for key in inside)
    return Best(key[0], key[1], grid.at_27c[key], tc, len(inside))


def is_miss(pick_tc_ppm, best_tc_ppm, limit_ppm=MISS_PPM):
    return pick_tc_ppm - best_tc_ppm > limit_ppm


def largest_gap(gaps):
    """The gap of largest size, the first of equal ones."""
    if not gaps:
        return None
    return max(gaps, key=lambda gap: abs(gap.gap_pct))


def model_gaps(predicted, at_27c, selected):
    """Predicted over simulated Vref at 27 C, less 1, in percent, at the selected codes.

    predicted maps a code pair to the model's Vref or to None where the model
    gives none; those codes are returned apart.
    """
    gaps, missing = [], []
    for key in selected:
        simulated = at_27c[key]
        value = predicted.get(key)
        if value is None:
            missing.append(key)
            continue
        gaps.append(Gap(key[0], key[1], value, simulated, (value / simulated - 1) * 100))
    return gaps, tuple(missing)


def predictions(chosen, pick):
    """The picker's Vref at 27 C at every code, with the part's fitted errors.

    The same call as trim.search makes for its window test.
    """
    shifts = predict.Shifts(ptat_gain=pick.gain_error, ictat_gain=pick.curvature_error)
    found = {}
    for mag in range(MAG_CODES):
        for curv in range(CURV_CODES):
            try:
                found[(mag, curv)] = float(trim.vref_at(chosen, (mag, curv), TRIM_AT_C, shifts))
            except predict.PredictError:
                found[(mag, curv)] = None
    return found


def judge(case, grid, chosen, pick, spec_pct, trim_pct, refusal=""):
    """Every figure of one case, with its listed misses.

    A pick of None is a part that the picker refused, for the given reason.
    """
    target = chosen.target_v
    best = brute_force(grid, target, spec_pct)
    try:
        best_trim = brute_force(grid, target, trim_pct)
    except TrimCheckError:
        best_trim = None
    inside = window_codes(grid, target, spec_pct)

    misses = []
    pick_tc = pick_error = gap = every = None
    gaps, unpredicted = [], ()
    if pick is None:
        misses.append(f"{case.name}: the picker refused the readings ({refusal})")
    else:
        key = (pick.mag, pick.curv)
        pick_tc = box_tc(grid, key)
        pick_error = trim_error_pct(grid.at_27c[key], target)
        if not trim.in_window(grid.at_27c[key], target, spec_pct):
            misses.append(f"{case.name}: the pick {pick.mag},{pick.curv} gives "
                          f"{pick_error:+.3f} % at 27 C, outside the specification's "
                          f"{spec_pct:g} %")
        if is_miss(pick_tc, best.tc_ppm):
            misses.append(f"{case.name}: the pick {pick.mag},{pick.curv} at {pick_tc:.2f} "
                          f"ppm/C is {pick_tc - best.tc_ppm:.2f} ppm/C worse than the best "
                          f"{best.mag},{best.curv} at {best.tc_ppm:.2f} ppm/C")
        predicted = predictions(chosen, pick)
        gaps, unpredicted = model_gaps(predicted, grid.at_27c, inside)
        every, _ = model_gaps(predicted, grid.at_27c, sorted(grid.at_27c))
        gap, every = largest_gap(gaps), largest_gap(every)
        if unpredicted:
            names = ", ".join(f"{mag},{curv}" for mag, curv in unpredicted)
            misses.append(f"{case.name}: the model gives no Vref at 27 C at codes {names} "
                          f"in the window")
    spread = spread_v(grid)
    if spread > DRAW_TOLERANCE_V:
        misses.append(f"{case.name}: the reset-code readings of its processes spread "
                      f"{spread * 1e6:.1f} uV, over {DRAW_TOLERANCE_V * 1e6:g} uV")

    by_code = {(each.mag, each.curv): each for each in gaps}
    rows = tuple((key, grid.at_27c[key], box_tc(grid, key), by_code.get(key)) for key in inside)
    return Outcome(case, readings(grid), pick, pick_tc, pick_error, best, best_trim, gap, every,
                   unpredicted, spread, grid.retried, tuple(misses), rows)


# ============================================================================
# Runs
# ============================================================================

def run_process(case, label, points, models, folder, netlists=NETLISTS):
    name = f"{case.name}_{label}"
    try:
        result = spice.run_points(name, body(case, models, netlists), points, PROBES,
                                  Path(folder) / name)
    except spice.SpiceError as error:
        raise TrimCheckError(f"{case.name} {label}: {error}") from None
    return result.values, result.retried


def run_all(jobs, models, workers, folder, netlists=NETLISTS, progress=None):
    """Values of each job (case, label, points), one ngspice process each, in the jobs' order."""
    def task(job):
        case, label, points = job
        start = time.perf_counter()
        values = run_process(case, label, points, models, folder, netlists)
        if progress:
            progress(f"{case.name} {label}", time.perf_counter() - start)
        return values

    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        return list(pool.map(task, jobs))


def sweep_jobs(chosen_cases):
    """Jobs (case, label, points) and their magnitude codes, for the first pass."""
    jobs = [(case, f"mag{mag}", sweep_points(mag))
            for case in chosen_cases for mag in range(MAG_CODES)]
    return jobs, [mag for _ in chosen_cases for mag in range(MAG_CODES)]


def curve_jobs(case, selected):
    """Jobs (case, label, points) and their code pairs, one job per magnitude code."""
    jobs, keys = [], []
    for mag in sorted({mag for mag, _ in selected}):
        codes = tuple(sorted(key for key in selected if key[0] == mag))
        jobs.append((case, f"curves{mag}", curve_points(codes)))
        keys.append(codes)
    return jobs, keys


def by_case(jobs, keys, values):
    """Each case's values, keyed by magnitude code or code pair."""
    found = {}
    for (case, _, _), key, value in zip(jobs, keys, values):
        found.setdefault(case.name, {})[key] = value
    return found


def snapshot(netlists, folder):
    """Copies of the netlists, so a remake of build/netlist during the run cannot reach it."""
    folder.mkdir(parents=True, exist_ok=True)
    copies = []
    for path in netlists:
        if not Path(path).is_file():
            raise TrimCheckError(f"{path}: netlist not found; run make netlist")
        copy = folder / Path(path).name
        shutil.copyfile(path, copy)
        copies.append(copy)
    return tuple(copies)


def save(grids, path):
    """The simulated values as JSON, for reading after the run."""
    data = {name: {"at_27c": {f"{m},{c}": v for (m, c), v in grid.at_27c.items()},
                   "curves": {f"{m},{c}": list(v) for (m, c), v in grid.curves.items()},
                   "reading_85c_v": grid.reading_85c_v, "checks": list(grid.checks),
                   "retried": list(grid.retried)}
            for name, grid in grids.items()}
    return files.write_whole(path, json.dumps(data, indent=1) + "\n")


# ============================================================================
# Report
# ============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _codes(mag, curv):
    return f"{mag},{curv}"


def _pick_cells(outcome):
    pick = outcome.pick
    if pick is None:
        return ["", "", "refused", "", "", ""]
    return [f"{pick.gain_error:+.5f}", f"{pick.curvature_error:+.5f}",
            _codes(pick.mag, pick.curv), f"{pick.predicted_tc_ppm:.2f}",
            f"{outcome.pick_tc_ppm:.2f}", f"{outcome.pick_error:+.3f}"]


def _best_cells(best, target):
    if best is None:
        return ["none", 0, "", ""]
    return [_codes(best.mag, best.curv), best.in_window, f"{best.tc_ppm:.2f}",
            f"{trim_error_pct(best.at_27c_v, target):+.3f}"]


def render(outcomes, target, spec_pct, trim_pct, command, commit, date, version, workers,
           seconds, points, every_code=True):
    misses = [miss for outcome in outcomes for miss in outcome.misses]
    lines = [
        f"<!-- Generated by `{command}` at commit {commit} on {date}; do not edit. -->",
        "",
        "# Trim picks against a brute-force search",
        "",
        "## 1 Run",
        "",
        f"Every figure below comes from one run of `{command}` at commit {commit} on {date}, "
        f"with ngspice {version or '(version not read)'} on {workers} workers, with "
        f"{points} operating points in {seconds / 60:.1f} minutes of wall time. The circuit "
        "is build/netlist/bandgap.spice with its two cells, copied at the run's start, "
        "driven as the bench of hoptrim.deck.coded_bench with 1 pF on vref.",
        "",
        "The cases are the corner ss_cold of signoff/bandgap.limits.toml, with its process and "
        "its res, cap and hbt sections at its own supply, and two Monte Carlo samples at the "
        "tt supply on the kit's mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and "
        "hbt_typ_mismatch sections, where sample k runs with `.option seed=k`. The table lists "
        "the cases.",
        "",
    ]
    lines += _table(["case", "sections", "vdd (V)", "seed"],
                    [[o.case.name, ", ".join(o.case.sections.values()), f"{o.case.vdd_v:g}",
                      "" if o.case.seed is None else o.case.seed] for o in outcomes])
    lines += [
        "",
        "Each case runs in two passes of ngspice processes. The first pass has one process "
        f"per magnitude code, with one .op at 27 C at each of the {CURV_CODES} "
        "curvature codes, and the process of magnitude code 8 adds the reset code at 85 C. "
        "The picker then picks from the two readings. The second pass has one process per "
        f"magnitude code, with one .op at each of the {len(TEMPS_C)} temperatures from -40 C "
        "to 125 C in 5 C steps at each code pair. " + (
            "It runs every code pair. " if every_code else
            f"It runs only the codes whose Vref at 27 C lies within {spec_pct:g} % of the "
            "target and the pick, since no other code's temperatures enter a figure here. ") +
        "Every .op runs under hoptrim.spice.OP_SOLVER with one second attempt under "
        "OP_RETRY.",
        "",
        "Every process reads the reset code 8,4 at 27 C first and last. The case is a listed "
        f"miss when these readings spread by more than {DRAW_TOLERANCE_V * 1e6:g} uV, which "
        "would mean that its processes saw different mismatch draws.",
        "",
        "The readings are the simulated Vref at the reset code at 27 C and 85 C. The pick is "
        "trim.trim_part on these two readings alone, with no knowledge of the case. The "
        f"simulated TC of a code is the box TC of its {len(TEMPS_C)} temperatures, and its "
        "trim error is Vref at 27 C over the target, less 1, "
        f"with the target of {target:g} V from [target] vref_v of designs/bandgap.toml. The "
        "brute-force best is the code of least simulated TC among the codes whose simulated "
        f"Vref at 27 C lies within the specification's {spec_pct:g} % of the target, with "
        "equal TCs going to the lower magnitude code. The same search within the trim's "
        f"narrower window of {trim_pct:g} % is given as a second line. A pick whose simulated "
        f"TC exceeds the best within {spec_pct:g} % by more than {MISS_PPM:g} ppm/C is a "
        f"miss, as is a pick whose simulated Vref at 27 C lies outside {spec_pct:g} %.",
        "",
        "## 2 Readings and picks",
        "",
        "The table gives each case's readings, the errors that the picker fitted to them, its "
        "pick with the predicted TC, and the pick's simulated TC and trim error.",
        "",
    ]
    lines += _table(
        ["case", "Vref 27 C (V)", "Vref 85 C (V)", "gain error", "curvature error", "pick",
         "predicted TC (ppm/C)", "simulated TC (ppm/C)", "simulated trim error (%)"],
        [[o.case.name, f"{o.readings[0]:.6f}", f"{o.readings[1]:.6f}", *_pick_cells(o)]
         for o in outcomes])
    lines += [
        "",
        "## 3 Brute force",
        "",
        "The table gives the best code in each window, its simulated TC and trim error, and "
        "the gap from the pick's simulated TC to the best's. Only the gap in the "
        f"specification's window is judged against {MISS_PPM:g} ppm/C.",
        "",
    ]
    rows = []
    for o in outcomes:
        for half, best in ((spec_pct, o.best), (trim_pct, o.best_trim)):
            gap = "" if best is None or o.pick is None else f"{o.pick_tc_ppm - best.tc_ppm:.2f}"
            if half != spec_pct:
                result = "not judged"
            elif o.pick is None:
                result = "no pick"
            else:
                result = "miss" if is_miss(o.pick_tc_ppm, best.tc_ppm) else "pass"
            rows.append([o.case.name, f"{half:g}", *_best_cells(best, target), gap, result])
    lines += _table(["case", "window (%)", "best", "codes in window", "best TC (ppm/C)",
                     "best trim error (%)", "gap (ppm/C)", "result"], rows)
    lines += [
        "",
        "## 4 Model error at 27 C",
        "",
        "The table compares the picker's Vref at 27 C, the typical model with the case's "
        "fitted errors as trim.search evaluates it, with ngspice at every code whose simulated "
        f"Vref at 27 C lies within {spec_pct:g} % of the target. The gap is the prediction "
        "over the simulation, less 1. The largest gap over all 128 codes is given beside it. "
        f"trim.MODEL_ERROR_PCT books {trim.MODEL_ERROR_PCT:g} %.",
        "",
    ]
    rows = []
    for o in outcomes:
        gap, every = o.model_gap, o.model_all
        rows.append([o.case.name, o.best.in_window,
                     "" if gap is None else f"{gap.gap_pct:+.3f}",
                     "" if gap is None else _codes(gap.mag, gap.curv),
                     "" if gap is None else f"{gap.predicted_v:.6f}",
                     "" if gap is None else f"{gap.simulated_v:.6f}",
                     "" if every is None else f"{every.gap_pct:+.3f} at "
                                              f"{_codes(every.mag, every.curv)}",
                     len(o.unpredicted)])
    lines += _table(["case", "codes in window", "largest gap (%)", "at code", "predicted (V)",
                     "simulated (V)", "largest over all codes (%)", "codes without a prediction"],
                    rows)
    lines += [
        "",
        "## 5 Draw and retries",
        "",
        "The table gives the spread of the reset-code readings at 27 C over each case's "
        "processes and the points that converged only at the second attempt.",
        "",
    ]
    lines += _table(["case", "spread (uV)", "retried", "retried points"],
                    [[o.case.name, f"{o.spread_v * 1e6:.2f}", len(o.retried),
                      ", ".join(o.retried) if o.retried else "none"] for o in outcomes])
    lines += ["", "## 6 Misses", "",
              "The listed misses are given below. Each one makes the command exit non-zero.", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["none"]
    lines += ["", "## 7 Codes in the window", ""]
    for number, o in enumerate(outcomes, 1):
        lines += [f"### 7.{number} {o.case.name}", "",
                  f"The table gives every code of {o.case.name} whose simulated Vref at 27 C "
                  f"lies within {spec_pct:g} % of the target.", ""]
        lines += _table(["codes", "simulated 27 C (V)", "predicted 27 C (V)", "gap (%)",
                         "simulated TC (ppm/C)"],
                        [[_codes(*key), f"{at_27c:.6f}",
                          "" if gap is None else f"{gap.predicted_v:.6f}",
                          "" if gap is None else f"{gap.gap_pct:+.3f}", f"{tc:.2f}"]
                         for key, at_27c, tc, gap in o.window_rows])
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n", misses


def write(out=OUT, workers=1, folder=FOLDER, design=DESIGN, fit_dir=None,
          command="hoptrim trim-check", progress=None, netlists=NETLISTS, every_code=True):
    """Run every case, write the report whole and return its path and misses.

    The first pass reads every code at 27 C and the reset code at 85 C. The
    picker then picks from the readings, and the second pass sweeps the
    temperatures at every code, or with every_code false only at the codes in
    the specification's window and at the pick.
    """
    from hoptrim import report

    try:
        commit = report.commit()
    except report.ReportError as error:
        raise TrimCheckError(str(error)) from None
    netlists = snapshot(netlists, Path(folder) / "netlist")
    try:
        models = spice.models_dir()
    except spice.SpiceError as error:
        raise TrimCheckError(str(error)) from None
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    chosen = trim.setting(design, fit_dir)
    spec_pct = trim.window_pct(model_error_pct=0)
    chosen_cases = cases()
    start = time.perf_counter()

    # Readings and every code at 27 C
    jobs, keys = sweep_jobs(chosen_cases)
    sweeps = by_case(jobs, keys, run_all(jobs, models, workers, folder, netlists, progress))
    count = sum(len(job[2]) for job in jobs)
    first = {case.name: assemble(case.name, sweeps.get(case.name, {}), {})
             for case in chosen_cases}

    # Picks from the readings alone
    picks = {}
    for case in chosen_cases:
        at_27c, at_85c = readings(first[case.name])
        try:
            picks[case.name] = (trim.trim_part(case.name, at_27c, at_85c, chosen=chosen), "")
        except trim.TrimError as error:
            picks[case.name] = (None, str(error))

    # Temperatures in the window and at the pick
    jobs, keys = [], []
    for case in chosen_cases:
        if every_code:
            selected = set(first[case.name].at_27c)
        else:
            selected = set(window_codes(first[case.name], chosen.target_v, spec_pct))
        pick = picks[case.name][0]
        if pick is not None:
            selected.add((pick.mag, pick.curv))
        more_jobs, more_keys = curve_jobs(case, sorted(selected))
        jobs += more_jobs
        keys += more_keys
    curves = by_case(jobs, keys, run_all(jobs, models, workers, folder, netlists, progress))
    count += sum(len(job[2]) for job in jobs)
    grids = {case.name: assemble(case.name, sweeps.get(case.name, {}),
                                 curves.get(case.name, {}))
             for case in chosen_cases}
    seconds = time.perf_counter() - start
    save(grids, Path(folder) / "values.json")

    outcomes = []
    for case in chosen_cases:
        pick, refusal = picks[case.name]
        outcomes.append(judge(case, grids[case.name], chosen, pick, spec_pct,
                              chosen.window_pct, refusal))
    text, misses = render(outcomes, chosen.target_v, spec_pct, chosen.window_pct, command,
                          commit, date, _version(folder, chosen_cases), workers, seconds, count,
                          every_code)
    return files.write_whole(out, text), misses


def _version(folder, chosen_cases):
    from hoptrim import study

    for case in chosen_cases:
        log = Path(folder) / f"{case.name}_mag0" / f"{case.name}_mag0.out"
        if log.is_file():
            found = study.ngspice_version(log.read_text(errors="replace"))
            if found:
                return found
    return ""
