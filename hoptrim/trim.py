# ----------------------------------------------------------------------------
# trim.py    Trim codes of a part from two readings
# ----------------------------------------------------------------------------

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from hoptrim import kitcard, predict, vbe
from hoptrim.design import ROOT
from hoptrim.fit import mos, store

DESIGN = ROOT / "designs" / "bandgap.toml"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"

READING_TEMPS_C = (27.0, 85.0)
RESET_CODES     = (8, 4)
CORNER          = "tt"
WINDOW_ROW      = "vref_trimmed_mc"

# Largest gap between the model and ngspice in Vref at 27 C at a code other
# than the reset code, once the part's errors are fitted to its readings
# (doc/core.md section 11). The window is the specification's less this.
MODEL_ERROR_PCT = 0.1

# A reading moves by less than this for errors that the tester cannot tell
# apart (architecture section 2.4)
RESOLUTION_V = 1e-4

# Reference sizes of the part's errors, for the separation test
GAIN_STEP      = 0.01
CURVATURE_STEP = 0.1

# Bounds of the fitted errors; readings beyond them are out of the model's reach
GAIN_LIMIT      = 0.2
CURVATURE_LIMIT = 0.9

FIT_TOLERANCE_V = 1e-7
FIT_ITERATIONS  = 30

# Codes whose predicted box TC lies within this of the least tie
TIE_PPM = 0.01

READINGS_HEADER = ("part", "vref_27c_v", "vref_85c_v")
TABLE_HEADER    = ("part", "vref_27c_v", "vref_85c_v", "mag_code", "curv_code",
                   "predicted_27c_v", "predicted_tc_ppm", "extrema_c",
                   "gain_error", "curvature_error")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Pick:
    part:             str
    vref_27c_v:       float
    vref_85c_v:       float
    mag:              int
    curv:             int
    predicted_27c_v:  float
    predicted_tc_ppm: float
    extrema_c:        tuple
    gain_error:       float
    curvature_error:  float


@dataclass(frozen=True)
class Setting:
    model:      object
    inputs:     object
    target_v:   float
    window_pct: float


# ============================================================================
# Design and window
# ============================================================================

def _toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TrimError(f"{path}: {what} file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: not a readable TOML file ({error})") from None


def window_pct(limits=LIMITS, model_error_pct=MODEL_ERROR_PCT):
    """Half width of the trim window, the specification's less the model's error."""
    path = Path(limits)
    data = _toml(path, "limits")
    rows = [row for row in data.get("spec", []) if row.get("name") == WINDOW_ROW]
    if len(rows) != 1:
        raise TrimError(f"{path}: {len(rows)} rows named {WINDOW_ROW}, expected 1")
    low, high = rows[0].get("min"), rows[0].get("max")
    for value in (low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"{path}: {WINDOW_ROW} needs a numeric min and max")
    if low != -high or high <= 0:
        raise TrimError(f"{path}: {WINDOW_ROW} window {low} to {high} is not symmetric about 0")
    half = high - model_error_pct
    if half <= 0:
        raise TrimError(f"the model's error of {model_error_pct} % leaves no window")
    return half


def target_v(design=DESIGN):
    path = Path(design)
    data = _toml(path, "design")
    value = data.get("target", {}).get("vref_v")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value) or value <= 0:
        raise TrimError(f"{path}: [target] vref_v is missing or not a positive number")
    return float(value)


def setting(design=DESIGN, fit_dir=None, limits=LIMITS):
    """The typical model of the design, its target and window."""
    try:
        model = predict.load_model(design)
        inputs = predict.corner_inputs(CORNER, fit_dir, limits)
    except (predict.PredictError, vbe.VbeError, mos.MosError, store.FitFileError,
            kitcard.CardError) as error:
        raise TrimError(str(error)) from None
    if (model.mag_reset, model.curv_reset) != RESET_CODES:
        raise TrimError(f"{design}: reset code {model.mag_reset},{model.curv_reset}, "
                        f"expected {RESET_CODES[0]},{RESET_CODES[1]}")
    return Setting(model, inputs, target_v(design), window_pct(limits))


# ============================================================================
# Model of one part
# ============================================================================

def vref_at(setting, codes, temp_c, shifts):
    """Vref of the part with the given errors at one temperature and code pair."""
    model, inputs = setting.model, setting.inputs
    point = predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                                predict.ratio_of_code(model, codes[0]),
                                predict.alpha_of_code(model, codes[1]), temp_c, shifts)
    return point.vref_v


def readings_of(setting, errors, codes=RESET_CODES):
    """Predicted readings at 27 C and 85 C for a part with the given errors."""
    shifts = predict.Shifts(ptat_gain=errors[0], ictat_gain=errors[1])
    try:
        return numpy.array([vref_at(setting, codes, temp, shifts) for temp in READING_TEMPS_C])
    except predict.PredictError as error:
        raise TrimError(f"the model fails for errors {errors[0]:+.4f}, {errors[1]:+.4f}: "
                        f"{error}") from None


def sensitivity(setting, errors):
    """Readings and their change for one reference step of each error, in volts."""
    base = readings_of(setting, errors)
    columns = []
    for index, step in enumerate((GAIN_STEP, CURVATURE_STEP)):
        moved = list(errors)
        moved[index] += step / 10
        columns.append((readings_of(setting, moved) - base) * 10)
    return base, numpy.column_stack(columns)


def fit_errors(setting, readings):
    """The PTAT gain error and the curvature error that give both readings."""
    measured = numpy.array(readings, dtype=float)
    errors = numpy.zeros(2)
    for _ in range(FIT_ITERATIONS):
        base, jacobian = sensitivity(setting, errors)
        residual = measured - base
        if numpy.max(numpy.abs(residual)) < FIT_TOLERANCE_V:
            break
        smallest = numpy.linalg.svd(jacobian, compute_uv=False)[-1]
        if smallest < RESOLUTION_V:
            raise TrimError(_inseparable(smallest))
        errors = errors + numpy.linalg.solve(jacobian, residual) * (GAIN_STEP, CURVATURE_STEP)
        if abs(errors[0]) > GAIN_LIMIT or abs(errors[1]) > CURVATURE_LIMIT:
            raise TrimError(f"the readings need a PTAT gain error of {errors[0]:+.3f} and a "
                            f"curvature error of {errors[1]:+.3f}, beyond the model's reach of "
                            f"{GAIN_LIMIT} and {CURVATURE_LIMIT}")
    else:
        raise TrimError(f"the fit of the part's errors did not settle in {FIT_ITERATIONS} steps")

    # The separation is judged where the part sits
    smallest = numpy.linalg.svd(sensitivity(setting, errors)[1], compute_uv=False)[-1]
    if smallest < RESOLUTION_V:
        raise TrimError(_inseparable(smallest))
    return float(errors[0]), float(errors[1])


def _inseparable(smallest):
    return (f"the readings cannot separate the PTAT gain error from the curvature error: "
            f"one combination of {GAIN_STEP:.0%} and {CURVATURE_STEP:.0%} moves them by "
            f"{smallest * 1e3:.3f} mV, under the resolution of {RESOLUTION_V * 1e3:g} mV")


# ============================================================================
# Code search
# ============================================================================

def in_window(vref_v, target, half_pct):
    return abs(vref_v - target) <= target * half_pct / 100


def choose(candidates, reset=RESET_CODES):
    """The candidate (tc_ppm, mag, curv, ...) of least TC.

    Codes within TIE_PPM of the least go to the one nearest the reset code,
    then to the lower magnitude code, then to the lower curvature code.
    """
    least = min(candidate[0] for candidate in candidates)
    tied = [c for c in candidates if c[0] <= least + TIE_PPM]
    return min(tied, key=lambda c: (abs(c[1] - reset[0]) + abs(c[2] - reset[1]), c[1], c[2]))


def curvature_visible(setting, errors):
    """Whether the curvature code moves either reading by the resolution."""
    low = readings_of(setting, errors, (RESET_CODES[0], 0))
    high = readings_of(setting, errors, (RESET_CODES[0], setting.model.curv_codes - 1))
    return float(numpy.max(numpy.abs(high - low))) >= RESOLUTION_V


def search(setting, errors):
    """The code pair of least predicted box TC with Vref at 27 C in the window."""
    model = setting.model
    shifts = predict.Shifts(ptat_gain=errors[0], ictat_gain=errors[1])
    candidates = []
    for mag in range(model.mag_codes):
        for curv in range(model.curv_codes):
            try:
                at_27c = vref_at(setting, (mag, curv), READING_TEMPS_C[0], shifts)
                if not in_window(at_27c, setting.target_v, setting.window_pct):
                    continue
                curve = predict.predict_model(model, setting.inputs, (mag, curv),
                                              shifts=shifts)
            except predict.PredictError:
                continue
            candidates.append((curve.box_tc_ppm, mag, curv, at_27c, curve))
    if not candidates:
        raise TrimError(f"no code brings the predicted Vref at 27 C within "
                        f"{setting.window_pct:g} % of {setting.target_v:g} V")
    return choose(candidates)


def trim_part(part, vref_27c_v, vref_85c_v, design=DESIGN, fit_dir=None, chosen=None):
    """Codes of one part from its readings at the reset code.

    chosen is a Setting already read, for a run over many parts.
    """
    for value in (vref_27c_v, vref_85c_v):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or \
                not math.isfinite(value) or value <= 0:
            raise TrimError(f"part {part}: reading {value!r} is not a positive number")
    chosen = chosen or setting(design, fit_dir)
    hidden = TrimError("the curvature code moves neither reading by "
                       f"{RESOLUTION_V * 1e3:g} mV, so Q5 is off at both temperatures")
    try:
        # Q5 off at both readings hides the curvature error too, so the fit would fail first
        if not curvature_visible(chosen, (0.0, 0.0)):
            raise hidden
        errors = fit_errors(chosen, (vref_27c_v, vref_85c_v))
        if not curvature_visible(chosen, errors):
            raise hidden
        tc, mag, curv, at_27c, curve = search(chosen, errors)
    except TrimError as error:
        raise TrimError(f"part {part}: {error}") from None
    return Pick(part, float(vref_27c_v), float(vref_85c_v), mag, curv, float(at_27c), float(tc),
                tuple(float(e.temp_c) for e in curve.extrema), errors[0], errors[1])


# ============================================================================
# Files
# ============================================================================

def read_readings(path):
    """Rows (part, Vref at 27 C, Vref at 85 C) of a readings file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: readings file not found") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    rows = list(csv.reader(line for line in lines if line.strip()))
    if not rows or tuple(field.strip() for field in rows[0]) != READINGS_HEADER:
        raise TrimError(f"{path}: the first line must be {','.join(READINGS_HEADER)}")
    parts, seen = [], set()
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(READINGS_HEADER):
            raise TrimError(f"{path}:{number}: {len(row)} fields, expected {len(READINGS_HEADER)}")
        name = row[0].strip()
        if not name or name in seen:
            raise TrimError(f"{path}:{number}: part name '{name}' is empty or repeated")
        seen.add(name)
        values = []
        for field in row[1:]:
            try:
                value = float(field)
            except ValueError:
                raise TrimError(f"{path}:{number}: '{field.strip()}' is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"{path}:{number}: reading {value} is not a positive number")
            values.append(value)
        parts.append((name, *values))
    if not parts:
        raise TrimError(f"{path}: no parts")
    return parts


def table_row(pick):
    extrema = " ".join(f"{temp:.1f}" for temp in pick.extrema_c)
    return [pick.part, f"{pick.vref_27c_v:.7f}", f"{pick.vref_85c_v:.7f}", str(pick.mag),
            str(pick.curv), f"{pick.predicted_27c_v:.7f}", f"{pick.predicted_tc_ppm:.3f}",
            extrema, f"{pick.gain_error:+.6f}", f"{pick.curvature_error:+.6f}"]


def write_table(path, picks):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(TABLE_HEADER)
        for pick in picks:
            writer.writerow(table_row(pick))
    return path


def trim_file(readings, out, design=DESIGN, fit_dir=None):
    """The trim table of every part that can be trimmed, and the reasons of the others."""
    parts = read_readings(readings)
    chosen = setting(design, fit_dir)
    picks, refused = [], []
    for part, at_27c, at_85c in parts:
        try:
            picks.append(trim_part(part, at_27c, at_85c, chosen=chosen))
        except TrimError as error:
            refused.append(str(error))
    write_table(out, picks)
    return picks, refused
