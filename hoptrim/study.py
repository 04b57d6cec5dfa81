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

ANSWER = "study.txt"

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
    converged:   bool
    vref_v:      object
    predicted_v: object
    seconds:     object
    iterations:  object
    stage:       str = ""
    reason:      str = ""


@dataclass(frozen=True)
class Summary:
    points:        int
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

def deck(point, models, netlists=NETLISTS):
    """One .op under OP_SOLVER, with no nodeset and no further option."""
    sections = deck_parts.MISMATCH if point.seed is not None else point.corner.sections()
    body = [f"* study-op point {point.name}"]
    body += deck_parts.libraries(models, sections)
    if point.seed is not None:
        body.append(f".option seed={point.seed}")
    body += [f".temp {point.temp_c:g}", f".param vdd={point.vdd_v:g}"]
    body += [f'.include "{path}"' for path in netlists]
    body += [
        "VDD vdd 0 {vdd}",
        *deck_parts.trim_sources(point.codes),
        f"XDUT vdd 0 vref {' '.join(deck_parts.PORTS)} bandgap",
        "CL vref 0 1p",
    ]
    control = [spice.OP_SOLVER, "op", f"print v(vref) > {ANSWER}",
               f"rusage totiter traniter >> {ANSWER}"]
    return "\n".join(body) + "\n" + spice.control(control) + ".end\n"


# ============================================================================
# Output
# ============================================================================

VREF_LINE       = re.compile(r"^v\(vref\)\s*=\s*(\S+)\s*$")
ITERATIONS_LINE = re.compile(r"^Total iterations\s*=\s*(\S+)\s*$")


def read_answer(text):
    """Vref and the total Newton iteration count from the deck's answer file."""
    vrefs, counts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        vref = VREF_LINE.match(line)
        count = ITERATIONS_LINE.match(line)
        if vref:
            try:
                vrefs.append(float(vref.group(1)))
            except ValueError:
                raise StudyError(f"line {number}: unparsed vref '{line}'") from None
        elif count:
            if not count.group(1).isdigit():
                raise StudyError(f"line {number}: unparsed iteration count '{line}'")
            counts.append(int(count.group(1)))
        elif not line.startswith("Transient iterations"):
            raise StudyError(f"line {number}: unparsed line '{line}'")
    if len(vrefs) != 1:
        raise StudyError(f"{len(vrefs)} vref lines, expected 1")
    if len(counts) != 1:
        raise StudyError(f"{len(counts)} iteration counts, expected 1")
    if not math.isfinite(vrefs[0]):
        raise StudyError(f"vref is {vrefs[0]}")
    return vrefs[0], counts[0]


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
                                         predict.beta_of_code(model, curv), point.temp_c)
            found[key] = (float(solved.vref_v), "")
        except PREDICT_ERRORS as error:
            found[key] = (None, str(error))
    return {point.name: found[(point.corner.name, point.codes, point.temp_c)]
            for point in points}


# ============================================================================
# Runs
# ============================================================================

def _read_run(job, found):
    answer = Path(found[ANSWER])
    try:
        vref, iterations = read_answer(answer.read_text(errors="replace"))
    except StudyError as error:
        raise StudyError(f"{answer.name}: {error}") from None
    log = answer.with_name(f"{job.name}.log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    banner = answer.with_name(f"{job.name}.out")
    version = ngspice_version(banner.read_text(errors="replace")) if banner.is_file() else ""
    return vref, iterations, read_stage(text), version


def run_point(job, slot):
    start = time.perf_counter()
    try:
        vref, iterations, stage, version = spice.run([job], _read_run, folder=slot)[0]
    except spice.SpiceError as error:
        return (False, None, None, time.perf_counter() - start, "", str(error)), ""
    except StudyError as error:
        return (False, None, None, time.perf_counter() - start, "", str(error)), ""
    return (True, vref, iterations, time.perf_counter() - start, stage, ""), version


def run(points, workers=3, folder=FOLDER, fit_dir=None,
        netlists=NETLISTS, progress=None):
    """Records of every point, in the points' order, and the ngspice version."""
    for path in netlists:
        if not Path(path).is_file():
            raise StudyError(f"{path}: netlist not found; run make netlist")
    expected = predictions(points, fit_dir=fit_dir)
    models = spice.models_dir()
    folder = Path(folder)
    workers = max(1, int(workers))

    # Each slot is one run folder, so no two ngspice runs share a folder
    slots = queue.Queue()
    for index in range(workers):
        slots.put(folder / f"slot{index}")

    def task(point):
        job = spice.Job(point.job, deck(point, models, netlists), (ANSWER,))
        slot = slots.get()
        try:
            result = run_point(job, slot)
        finally:
            slots.put(slot)
        if progress:
            progress(point, result[0])
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(task, points))

    records = []
    for point, ((converged, vref, iterations, seconds_taken, stage, reason), _) in \
            zip(points, results):
        predicted, why = expected[point.name]
        if converged and predicted is None:
            reason = f"no prediction: {why}"
        records.append(Record(point.name, converged, vref, predicted, seconds_taken,
                              iterations, stage, reason))
    versions = sorted({version for _, version in results if version})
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
        rows.append([record.name, "yes" if record.converged else "no",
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
        "one ngspice deck with one .op on build/netlist/bandgap.spice and its two cells. The "
        f"deck's .control block runs `{spice.OP_SOLVER}` before `op`, as "
        "hoptrim.spice.OP_SOLVER gives it, and has no nodeset and no further option.",
        "",
        "The corner points are the five corners of signoff/bandgap.limits.toml, each with its "
        "process and its res, cap and hbt sections, at -40, 27 and 125 C and at 2.7, 3.3 and "
        "3.6 V, at the trim codes (mag, curv) of 8,4, 0,0, 0,7, 15,0 and 15,7. The mismatch "
        "points are 10 samples at tt, 27 C and 3.3 V at the same codes, on the kit's "
        "mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch sections, "
        "where sample k runs with `.option seed=k+1`.",
        "",
        "A point converged when ngspice printed one finite vref and its iteration count and "
        "reported no error. The iteration count is the line 'Total iterations' that "
        "`rusage totiter` prints after the .op, the Newton iterations of the run summed over "
        "every stage of OP_SOLVER. Every run is bounded by counts, which are ngspice's "
        "default iteration limits for each Newton solve and each gmin stepping stage, since "
        "OP_SOLVER leaves source stepping and the transient fallback off. The "
        "time is the wall time of the whole ngspice run, netlist reading included.",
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
        "The table gives the count over all points. The study passes only with no failure, no "
        "wrong state and no point without a prediction.",
        "",
    ]
    lines += _table(["figure", "value"], summary_rows(summary))
    lines += [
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
    header = ["point", "converged", "vref (V)", "predicted (V)", "gap (%)", "state", "time (s)",
              "iterations", "stage", "reason"]
    lines += ["## 3 Corner points", "",
              "The table gives every corner point. The stage is the last step of OP_SOLVER "
              "that ngspice reported as successful.", ""]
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
