# ----------------------------------------------------------------------------
# study.py    Convergence count of the bandgap's plain .op
# ----------------------------------------------------------------------------

import math
import queue
import re
import statistics
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import files, kitcard, predict, spice, vbe
from hoptrim.design import ROOT
from hoptrim.fit import mos, store

DESIGN    = ROOT / "designs" / "bandgap.toml"
LIMITS    = ROOT / "signoff" / "bandgap.limits.toml"
NETLISTS  = tuple(ROOT / "build" / "netlist" / f"{cell}.spice"
                  for cell in ("npn_array", "rstring", "bandgap"))
OUT       = ROOT / "reports" / "study-op.md"
FOLDER    = ROOT / "build" / "run" / "study-op"

TEMPS_C    = (-40.0, 27.0, 125.0)
SUPPLIES_V = (2.7, 3.3, 3.6)
CODES      = ((8, 4), (0, 0), (0, 7), (15, 0), (15, 7))
SAMPLES    = 10

RIGHT_STATE_PCT = 10.0

PROBES = ("v(vref)",)
AFTER  = ("rusage totiter",)

# Names of the attempts, with 0 for a point that converged at neither
ATTEMPTS = {1: "first", 2: "second"}

# Notes that ngspice prints as each stage of OP_SOLVER ends well
STAGES = (
    ("Dynamic gmin stepping completed", "gmin"),
    ("True gmin stepping completed",    "true gmin"),
    ("spice3 gmin stepping completed",  "spice3 gmin"),
    ("Source stepping completed",       "source"),
    ("Transient op finished successfully", "transient"),
)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name:   str
    job:    str
    corner: deck_parts.Corner
    temp_c: float
    vdd_v:  float
    codes:  tuple
    seed:   object = None


@dataclass(frozen=True)
class Record:
    name:        str
    attempt:     int
    vref_v:      object
    predicted_v: object
    seconds:     object
    iterations:  object
    stage:       str = ""
    reason:      str = ""

    @property
    def converged(self):
        return self.attempt in ATTEMPTS


@dataclass(frozen=True)
class Summary:
    points:        int
    first:         int
    second:        tuple
    converged:     int
    right:         int
    failures:      tuple
    wrong:         tuple
    unpredicted:   tuple
    median_s:      object
    worst_s:       object
    median_iter:   object
    worst_iter:    object
    worst_gap_pct: object
    stages:        tuple

    @property
    def passed(self):
        return not (self.failures or self.wrong or self.unpredicted) and self.points > 0


# ============================================================================
# Points
# ============================================================================

def read_corners(limits=LIMITS):
    try:
        return tuple(deck_parts.corners(limits))
    except deck_parts.DeckError as error:
        raise StudyError(str(error)) from None


def _label(value):
    return f"{value:g}".replace("-", "m").replace(".", "p")


def corner_points(corners):
    points = []
    for corner in corners:
        for temp in TEMPS_C:
            for vdd in SUPPLIES_V:
                for mag, curv in CODES:
                    points.append(Point(
                        f"{corner.name} {temp:g} C {vdd:g} V {mag},{curv}",
                        f"{corner.name}_{_label(temp)}_{_label(vdd)}_{mag}_{curv}",
                        corner, temp, vdd, (mag, curv)))
    return points


def mismatch_points(corners, samples=SAMPLES):
    """Samples at tt, 27 C and 3.3 V; sample k runs with seed k + 1."""
    typical = next((c for c in corners if c.name == "tt"), None)
    if typical is None:
        raise StudyError("the limits file has no corner named tt for the mismatch samples")
    points = []
    for sample in range(samples):
        for mag, curv in CODES:
            points.append(Point(
                f"mc{sample + 1} tt 27 C 3.3 V {mag},{curv}",
                f"mc{sample + 1}_{mag}_{curv}",
                typical, 27.0, 3.3, (mag, curv), seed=sample + 1))
    return points


# ============================================================================
# Deck
# ============================================================================

def body(point, models, netlists=NETLISTS):
    """The point's circuit, with no nodeset, no solver option and no .control block."""
    sections = deck_parts.MISMATCH if point.seed is not None else point.corner.sections()
    lines = [f"* study-op point {point.name}"]
    lines += deck_parts.libraries(models, sections)
    if point.seed is not None:
        lines.append(f".option seed={point.seed}")
    lines += [f".temp {point.temp_c:g}", f".param vdd={point.vdd_v:g}"]
    lines += [f'.include "{path}"' for path in netlists]
    lines += [
        "VDD vdd 0 {vdd}",
        *deck_parts.trim_sources(point.codes),
        f"XDUT vdd 0 vref {' '.join(deck_parts.PORTS)} bandgap",
        "CL vref 0 1p",
    ]
    return "\n".join(lines) + "\n"


def op_point(point):
    return spice.OpPoint(point.name, after=AFTER)


def deck(point, models, netlists=NETLISTS, retry=False):
    """The deck of one attempt at the point, as spice.run_points writes it."""
    return spice.points_deck(body(point, models, netlists), [op_point(point)], PROBES, retry)


# ============================================================================
# Output
# ============================================================================

ITERATIONS_LINE = re.compile(r"^Total iterations\s*=\s*(\S+)\s*$")


def point_section(text):
    """The log's lines between the begin and end markers of the deck's one point."""
    lines = text.splitlines()
    edges = [(number, found.group(1), found.group(2))
             for number, found in enumerate(spice.MARKER.search(line) for line in lines)
             if found]
    if [(index, edge) for _, index, edge in edges] != [("0", "begin"), ("0", "end")]:
        named = ", ".join(f"{index} {edge}" for _, index, edge in edges) or "none"
        raise StudyError(f"point markers {named}, expected 0 begin and 0 end")
    return lines[edges[0][0] + 1:edges[1][0]]


def read_attempt(text):
    """Total Newton iteration count and last reported stage of one attempt's log."""
    lines = point_section(text)
    counts = []
    for line in lines:
        found = ITERATIONS_LINE.match(line.strip())
        if found:
            if not found.group(1).isdigit():
                raise StudyError(f"unparsed iteration count '{line.strip()}'")
            counts.append(int(found.group(1)))
    if len(counts) != 1:
        raise StudyError(f"{len(counts)} iteration counts, expected 1")
    return counts[0], read_stage("\n".join(lines))


def read_stage(text):
    """The last stage of OP_SOLVER that reported success, or 'unreported'."""
    stage = "unreported"
    for line in text.splitlines():
        for note, name in STAGES:
            if note.lower() in line.lower():
                stage = name
    return stage


def ngspice_version(text):
    found = re.search(r"\*\*\s*ngspice-(\S+)", text)
    return found.group(1) if found else ""


# ============================================================================
# Judgement
# ============================================================================

def right_state(vref, predicted, limit_pct=RIGHT_STATE_PCT):
    """Vref within limit_pct of the prediction, the gap taken on the prediction."""
    if predicted is None or vref is None:
        raise StudyError("a state needs both a vref and a prediction")
    if not (math.isfinite(vref) and math.isfinite(predicted)) or predicted <= 0:
        raise StudyError(f"vref {vref} or prediction {predicted} is not usable")
    return abs(vref - predicted) / predicted * 100 <= limit_pct


def state(record):
    if not record.converged:
        return "failed"
    if record.predicted_v is None:
        return "no prediction"
    return "right" if right_state(record.vref_v, record.predicted_v) else "wrong"


def gap_pct(record):
    """Vref over the prediction, less 1, in percent, or None."""
    if record.vref_v is None or record.predicted_v is None:
        return None
    return (record.vref_v - record.predicted_v) / record.predicted_v * 100


def _worst(records, key):
    found = [r for r in records if getattr(r, key) is not None]
    if not found:
        return None, None
    values = [getattr(r, key) for r in found]
    worst = max(found, key=lambda r: getattr(r, key))
    return statistics.median(values), (getattr(worst, key), worst.name)


def summarize(records):
    states = [(record, state(record)) for record in records]
    median_s, worst_s = _worst(records, "seconds")
    median_iter, worst_iter = _worst(records, "iterations")
    gaps = [(abs(gap_pct(r)), r.name) for r in records
            if r.converged and gap_pct(r) is not None]
    return Summary(
        points        = len(records),
        first         = sum(1 for r in records if r.attempt == 1),
        second        = tuple(r.name for r in records if r.attempt == 2),
        converged     = sum(1 for r in records if r.converged),
        right         = sum(1 for _, s in states if s == "right"),
        failures      = tuple(r.name for r, s in states if s == "failed"),
        wrong         = tuple(r.name for r, s in states if s == "wrong"),
        unpredicted   = tuple(r.name for r, s in states if s == "no prediction"),
        median_s      = median_s,
        worst_s       = worst_s,
        median_iter   = median_iter,
        worst_iter    = worst_iter,
        worst_gap_pct = max(gaps, key=lambda pair: pair[0], default=None),
        stages        = tuple(sorted(Counter(r.stage for r in records if r.converged).items())),
    )


# ============================================================================
# Prediction
# ============================================================================

PREDICT_ERRORS = (predict.PredictError, vbe.VbeError, mos.MosError, store.FitFileError,
                  kitcard.CardError, OSError)


def predictions(points, design=DESIGN, fit_dir=None, limits=LIMITS):
    """Predicted Vref per point, or the reason it has none.

    The model has no supply term, and mismatch samples take the tt prediction.
    Each temperature is solved on its own, as predict.predict_model does point
    by point, so one temperature outside the fits leaves the others standing.
    """
    try:
        model = predict.load_model(design)
    except PREDICT_ERRORS as error:
        raise StudyError(f"prediction: {error}") from None
    inputs, found = {}, {}
    for point in points:
        key = (point.corner.name, point.codes, point.temp_c)
        if key in found:
            continue
        try:
            if point.corner.name not in inputs:
                inputs[point.corner.name] = predict.corner_inputs(point.corner.name, fit_dir,
                                                                  limits)
            given = inputs[point.corner.name]
            mag, curv = point.codes
            solved = predict.solve_point(model, given.fits, given.nmos, given.sheet, given.card,
                                         predict.ratio_of_code(model, mag),
                                         predict.alpha_of_code(model, curv), point.temp_c)
            found[key] = (float(solved.vref_v), "")
        except PREDICT_ERRORS as error:
            found[key] = (None, str(error))
    return {point.name: found[(point.corner.name, point.codes, point.temp_c)]
            for point in points}


# ============================================================================
# Runs
# ============================================================================

def _attempt_logs(point, slot):
    """Logs of the first and second attempt, as spice.run_points names them."""
    return slot / f"{point.job}.log", slot / f"{point.job}_retry.log"


def _read_log(path):
    if not path.is_file():
        raise StudyError(f"{path.name}: no log")
    try:
        return read_attempt(path.read_text(errors="replace"))
    except StudyError as error:
        raise StudyError(f"{path.name}: {error}") from None


def run_point(point, text, slot):
    """Attempt, vref, iterations, stage and reason of one point, and the ngspice version.

    The iterations are summed over the attempts the point took, and the stage
    is the one of the attempt that converged.
    """
    logs = _attempt_logs(point, slot)
    banner = slot / f"{point.job}.out"

    # A log left by an earlier study must not stand in for a run that wrote none
    for path in (*logs, banner):
        path.unlink(missing_ok=True)

    try:
        result = spice.run_points(point.job, text, [op_point(point)], PROBES, slot)
        attempts = [_read_log(path) for path in logs[:2 if result.retried else 1]]
    except (spice.SpiceError, StudyError) as error:
        return (0, None, None, "", str(error)), ""
    version = ngspice_version(banner.read_text(errors="replace")) if banner.is_file() else ""
    attempt = len(attempts)
    iterations = sum(count for count, _ in attempts)
    return (attempt, result.values[0][0], iterations, attempts[-1][1], ""), version


def run(points, workers=3, folder=FOLDER, fit_dir=None,
        netlists=NETLISTS, progress=None, design=DESIGN):
    """Records of every point, in the points' order, and the ngspice version."""
    for path in netlists:
        if not Path(path).is_file():
            raise StudyError(f"{path}: netlist not found; run make netlist")
    expected = predictions(points, design, fit_dir=fit_dir)
    models = spice.models_dir()
    folder = Path(folder)
    workers = max(1, int(workers))

    # Each slot is one run folder, so no two ngspice runs share a folder
    slots = queue.Queue()
    for index in range(workers):
        slots.put(folder / f"slot{index}")

    def task(point):
        text = body(point, models, netlists)
        slot = slots.get()
        start = time.perf_counter()
        try:
            outcome, version = run_point(point, text, slot)
        finally:
            seconds_taken = time.perf_counter() - start
            slots.put(slot)
        if progress:
            progress(point, outcome)
        return outcome, seconds_taken, version

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(task, points))

    records = []
    for point, ((attempt, vref, iterations, stage, reason), seconds_taken, _) in \
            zip(points, results):
        predicted, why = expected[point.name]
        if attempt in ATTEMPTS and predicted is None:
            reason = f"no prediction: {why}"
        records.append(Record(point.name, attempt, vref, predicted, seconds_taken,
                              iterations, stage, reason))
    versions = sorted({version for _, _, version in results if version})
    return records, ", ".join(versions)


# ============================================================================
# Report
# ============================================================================

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _figure(value, form):
    return "" if value is None else format(value, form)


def _named(names):
    return ", ".join(names) if names else "none"


def _gap(record):
    gap = gap_pct(record)
    return "" if gap is None else f"{gap:+.2f}"


def _rows(records):
    rows = []
    for record in records:
        rows.append([record.name, ATTEMPTS.get(record.attempt, "none"),
                     _figure(record.vref_v, ".5f"), _figure(record.predicted_v, ".5f"),
                     _gap(record), state(record), _figure(record.seconds, ".1f"),
                     _figure(record.iterations, "d"), record.stage,
                     record.reason.replace(f"{ROOT}/", "").replace("|", "/")])
    return rows


def summary_rows(summary):
    def worst(pair, form):
        return "" if pair is None else f"{format(pair[0], form)} ({pair[1]})"

    return [
        ["points", summary.points],
        ["converged at the first attempt", summary.first],
        ["converged only at the second attempt", len(summary.second)],
        ["converged", summary.converged],
        ["in the right state", summary.right],
        ["failures", len(summary.failures)],
        ["wrong states", len(summary.wrong)],
        ["converged without a prediction", len(summary.unpredicted)],
        ["median time (s)", _figure(summary.median_s, ".1f")],
        ["worst time (s)", worst(summary.worst_s, ".1f")],
        ["median iterations", _figure(summary.median_iter, "g")],
        ["worst iterations", worst(summary.worst_iter, "d")],
        ["largest gap to the prediction (%)", worst(summary.worst_gap_pct, ".2f")],
        ["converged points by last stage", ", ".join(f"{name} {count}"
                                                     for name, count in summary.stages)],
        ["result", "pass" if summary.passed else "FAIL"],
    ]


def render(records, mismatch_from, command, commit, date, version, workers):
    corner_records = records[:mismatch_from]
    sample_records = records[mismatch_from:]
    summary = summarize(records)
    lines = [
        f"<!-- Generated by `{command}` at commit {commit} on {date}; do not edit. -->",
        "",
        "# Convergence study of the bandgap's .op",
        "",
        "## 1 Run",
        "",
        f"Every figure below comes from one run of `{command}` at commit {commit} on {date}, "
        f"with ngspice {version or '(version not read)'} on {workers} workers. Each point is "
        "one ngspice deck with one .op on build/netlist/bandgap.spice and its two cells, "
        "written and run by hoptrim.spice.run_points. The deck's .control block reloads the "
        f"circuit with `reset` and runs `{spice.OP_SOLVER}` before `op`, as "
        "hoptrim.spice.OP_SOLVER gives it. The deck has no nodeset and no further option.",
        "",
        "A point whose first attempt fails runs once more in a second deck. The second deck is "
        f"the first with the line `{spice.OP_RETRY}` before OP_SOLVER, as "
        "hoptrim.spice.OP_RETRY gives it. This option sets the starting factor by which "
        "dynamic gmin stepping lowers gmin, so the second attempt is a changed sequence of "
        "gmin steps. It is not a changed circuit. The netlist, the model sections, the seed "
        "and every other option stay as they were. A point converges when its first attempt "
        "converges or when its second does, and it fails when both fail. The first "
        "attempt's failures remain counted in the summary, as the points that converged only "
        "at the second attempt, and the tables give each of them the attempt second.",
        "",
        "The corner points are the five corners of signoff/bandgap.limits.toml, each with its "
        "process and its res, cap and hbt sections, at -40, 27 and 125 C and at 2.7, 3.3 and "
        "3.6 V, at the trim codes (mag, curv) of 8,4, 0,0, 0,7, 15,0 and 15,7. The mismatch "
        "points are 10 samples at tt, 27 C and 3.3 V at the same codes, on the kit's "
        "mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch sections, "
        "where sample k runs with `.option seed=k+1`.",
        "",
        "An attempt converged when ngspice reported no error between the point's echoed "
        "markers in the attempt's log and wrote one finite vref, and the log holds the "
        "attempt's iteration count. The iteration count is the line 'Total iterations' that "
        "`rusage totiter` prints after each attempt's .op, the Newton iterations of that "
        "ngspice run summed over every stage of OP_SOLVER. For a point that took the second "
        "attempt it is the sum over both attempts. Every run is bounded by counts, which are "
        "ngspice's default iteration limits for each Newton solve and each gmin stepping "
        "stage, since OP_SOLVER leaves source stepping and the transient fallback off, and a "
        "point runs at most twice. The time is the wall time of the point's one or two "
        "ngspice runs, netlist reading included.",
        "",
        f"A converged point is in the right state when vref lies within {RIGHT_STATE_PCT:g} % "
        "of the prediction of hoptrim.predict for designs/bandgap.toml at the point's corner, "
        "temperature and codes. The prediction has no supply term, so the three supplies of a "
        "point share one prediction. The model has no mismatch term either, so the mismatch "
        "samples are held to the tt prediction. A point where the model gives no prediction "
        "cannot be judged and fails the study.",
        "",
        "## 2 Summary",
        "",
        "The table gives the count over all points. A point that converged only at the "
        "second attempt failed its first. The study passes only with no failure, no wrong "
        "state and no point without a prediction.",
        "",
    ]
    lines += _table(["figure", "value"], summary_rows(summary))
    lines += [
        "",
        "The points that converged only at the second attempt are listed below.",
        "",
        _named(summary.second),
        "",
        "The points that failed to converge are listed below.",
        "",
        _named(summary.failures),
        "",
        "The points that converged in the wrong state are listed below.",
        "",
        _named(summary.wrong),
        "",
        "The points that converged without a prediction are listed below.",
        "",
        _named(summary.unpredicted),
        "",
    ]
    header = ["point", "attempt", "vref (V)", "predicted (V)", "gap (%)", "state", "time (s)",
              "iterations", "stage", "reason"]
    lines += ["## 3 Corner points", "",
              "The table gives every corner point. The attempt is the one that converged, "
              "first or second, or none when both failed. The stage is the last step of "
              "OP_SOLVER that ngspice reported as successful in that attempt.", ""]
    lines += _table(header, _rows(corner_records))
    lines += ["", "## 4 Mismatch points", "",
              "The table gives every mismatch sample in the same form.", ""]
    lines += _table(header, _rows(sample_records))
    return "\n".join(lines) + "\n", summary


def write(out=OUT, workers=3, folder=FOLDER, fit_dir=None,
          command="hoptrim study-op", progress=None):
    """Run the study, write the report whole and return its path and summary."""
    from hoptrim import report

    try:
        commit = report.commit()
    except report.ReportError as error:
        raise StudyError(str(error)) from None
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = read_corners()
    points = corner_points(corners)
    samples = mismatch_points(corners)
    records, version = run(points + samples, workers, folder, fit_dir, progress=progress)
    text, summary = render(records, len(points), command, commit, date, version, workers)
    return files.write_whole(out, text), summary
