# ----------------------------------------------------------------------------
# size.py    Equation solve of the bandgap from its specification
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import differential_evolution

from hoptrim import kitcard, predict
from hoptrim.design import ROOT
from hoptrim.fit import hbt, mos, store
from hoptrim.predict import PredictError

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
OUT    = ROOT / "designs" / "bandgap.toml"

# ============================================================================
# Fixed choices
# ============================================================================

RATIO             = 8           # density ratio n, the 1:8 of architecture 2.5
Q2_CHOICES        = (8, 12)
UNIT_W_UM         = 1.0
UNIT_L_UM         = 20.0
RPPD_WIDTH_GROW_M = 0.006e-6    # weff = w + 6 nm in the kit's rppd subcircuit
RPPD_HEAD_OHM_M   = 35e-6       # each head adds 35 ohm um / w
BRANCH_CURRENT_A  = 1.0e-6      # each core branch at 27 C
DROP_V            = 0.12        # collector drop I R7 at 27 C
TAIL_CURRENT_A    = 1.0e-6      # amplifier tail at 27 C
TRIM_TAPS         = 16
MAG_RESET         = 8
CURV_CODES        = 8
CURV_RESET        = 4
PM14_UNITS        = 20
CURV_UNITS        = (1, 2, 4)

# PM13 senses NM10's current, and PM12 and PM6 mirror it. Eight units keep
# each near a third of a microamp, so PM6 is set in steps of that size, and
# one unit of PM12 gives NM9 a ninth of the core current, enough for a diode
# that only sets the cascode gate and returns its current into vref.
SENSE_UNITS       = 8           # PM13 units, the diode in NM10's drain
BIAS_UNITS        = 1           # PM12 units, into the cascode gate vc
PAIR_UNITS        = 16
MOS_L_UM          = 2.0         # the fitted channel length of NM17 and NM18
MOS_W_MIN_UM      = 1.0
MOS_W_MAX_UM      = 40.0
MOS_GRID_UM       = 0.05
M_CHOICES         = (1, 2, 4, 8)
MIRROR_L_UM       = 10.0
LOAD_L_UM         = 10.0
FOLLOWER_W_UM     = 20.0
FOLLOWER_L_UM     = 2.0

# No cap_cmim on the amplifier output. With four units there, the .op failed
# to converge at 6 of 35 corner and code points of the bring-up runs, and
# none failed without it. The loop's compensation is left to the stability bench.
MILLER_UNITS      = 0

# Margins and bounds of the sizer's own constraints
VREF_MARGIN_V       = 0.02
T1_WINDOW_C         = (35.0, 80.0)
CONDITION_MAX       = 30.0
CURV_LSB_MIN_V      = 0.1e-3      # architecture 2.4, the reading resolution
HEADROOM_MIN_V      = 0.15        # PM8's VSD at ss_cold and 2.7 V
VCE_MARGIN_V        = 0.2
SENSITIVITY_MAX_V_V = 0.5e-3      # architecture 2.3, at 125 C
STEP_MAX_PCT        = 0.8         # half a step stays after trim, 0.1 % is left for the trim's own error
READINGS_C          = (27.0, 85.0)
CROSSING_MARGIN     = 0.02        # of ICTAT, either side of T1
SUPPLY_MARGIN_A     = 1.0e-6
RC_MAX_UNITS        = 150

# The start-up pull-down's current, booked from one ngspice run of its 16
# devices at mos_ff, 3.6 V and -40 C (0.22 uA, doc/core.md section 8)
STARTUP_BLEED_A = 0.25e-6
RELEASE_TEMPS_C = (-40.0, 27.0, 125.0)

# Mismatch of the kit's cards
HBT_AREA_SIGMA  = 0.10          # agauss(1, 0.1) per npn13G2 instance

# One 1 um by 20 um rppd strip, from 300 strips in one ngspice run at
# res_typ_mismatch (0.40 %, sheet, width and length terms together)
RPPD_STRIP_SIGMA = 0.004

# Estimates of the kit's hv devices at ss and -40 C, from kit notes section 1
NM10_VGS_SS_COLD_V = 1.113      # W = L = 2 um at 1 uA, source at 1.25 V
PM13_VSG_SS_COLD_V = 0.997      # W = L = 2 um at 1 uA, diode
MIRROR_W_UM        = 2.0
SLOPE_FACTOR       = 1.3

# NM10's drain sits one VSG of PM13 below vdd. 0.2 V is several VT above
# the VDS at which NM10 in weak inversion leaves saturation.
FOLLOWER_VDS_MIN_V = 0.2


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    vref_min_v:     float
    vref_max_v:     float
    supply_max_a:   float
    vce_max_v:      float
    tc_max_ppm:     float
    corners:        dict


@dataclass(frozen=True)
class Candidate:
    q2_units:  int
    r5:        int
    r6:        int
    r7:        int
    r8:        int
    r9:        int
    rc:        int
    segment:   int
    tail:      int
    pm15:      int
    pm16:      int
    m_ratio:   int
    nm17_w_um: float
    nm18_w_um: float


# ============================================================================
# Specification
# ============================================================================

def _row(rows, name, key, where):
    for row in rows:
        if row.get("name") == name:
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizeError(f"{where}: row {name} has no number '{key}'")
            return float(value)
    raise SizeError(f"{where}: row {name} is missing")


def read_spec(limits=LIMITS):
    path = Path(limits)
    if not path.is_file():
        raise SizeError(f"{path}: limits file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not a readable TOML file ({error})") from None
    rows = data.get("spec")
    if not isinstance(rows, list):
        raise SizeError(f"{path}: no [[spec]] rows")
    corners = {}
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizeError(f"{path}: corners are not [[corner]] tables")
    for entry in entries:
        name, vdd, temp = entry.get("name"), entry.get("vdd"), entry.get("temp")
        if not isinstance(name, str) or not isinstance(vdd, (int, float)) or not isinstance(temp, (int, float)):
            raise SizeError(f"{path}: a corner without name, vdd or temp")
        corners[name] = {"vdd": float(vdd), "temp": float(temp)}
    for name in ("tt", "ss_cold"):
        if name not in corners:
            raise SizeError(f"{path}: corner {name} is missing")
    return Spec(
        vref_min_v   = _row(rows, "vref_untrimmed", "min", path),
        vref_max_v   = _row(rows, "vref_untrimmed", "max", path),
        supply_max_a = _row(rows, "supply_current", "max", path) * 1e-6,
        vce_max_v    = _row(rows, "hbt_vce", "max", path),
        tc_max_ppm   = _row(rows, "tc_typical", "max", path),
        corners      = corners,
    )


# ============================================================================
# Resistors and devices
# ============================================================================

def unit_ohm(section="res_typ"):
    """One rppd strip of the string at 27 C."""
    card = kitcard.rppd(section)
    width = UNIT_W_UM * 1e-6
    return card.rsh * UNIT_L_UM * 1e-6 / (width + RPPD_WIDTH_GROW_M) + 2 * RPPD_HEAD_OHM_M / width


def segment_units(segment, steps=TRIM_TAPS - 1):
    """The trim segment in parallel with its divider, in strips."""
    return segment * steps / (segment + steps)


def ratio_table(candidate):
    """R6eff/R7 at code 0 and its step per code."""
    step = segment_units(candidate.segment) / (TRIM_TAPS - 1) / candidate.r7
    return candidate.r6 / candidate.r7, step


def beta_table(candidate):
    return candidate.pm16 / PM14_UNITS, 1 / PM14_UNITS


def model_of(candidate, status="sized"):
    unit = unit_ohm()
    zero, step = ratio_table(candidate)
    beta_zero, beta_step = beta_table(candidate)
    return predict.Model(
        status         = status,
        q2_units       = candidate.q2_units,
        ratio          = RATIO,
        r5_ohm         = candidate.r5 * unit,
        r8_ohm         = candidate.r8 * unit,
        r9_ohm         = candidate.r9 * unit,
        rc_ohm         = candidate.rc * unit if candidate.rc else math.inf,
        mag_reset      = MAG_RESET,
        mag_ratio_zero = zero,
        mag_step       = step,
        mag_codes      = TRIM_TAPS,
        curv_reset     = CURV_RESET,
        curv_codes     = CURV_CODES,
        beta_zero      = beta_zero,
        beta_step      = beta_step,
        alpha          = candidate.pm15 / PM14_UNITS,
        m_ratio        = candidate.m_ratio,
        nm17_w_um      = candidate.nm17_w_um,
        nm17_l_um      = MOS_L_UM,
        nm18_w_um      = candidate.nm18_w_um,
        nm18_l_um      = MOS_L_UM,
    )


def pair_step(fits, q2_units):
    """nF VT ln n of the core pair at 27 C and the planned branch current, in volts, from hbt_typ's fits."""
    nf = predict._emission(fits, BRANCH_CURRENT_A / q2_units / RATIO, BRANCH_CURRENT_A / q2_units, 27.0)
    return nf * hbt.thermal_voltage(27.0 + hbt.KELVIN) * math.log(RATIO)


def core_units(fits, q2_units):
    """R8 from the branch current, R7 from the collector drop and R3 from the tail, in strips."""
    unit = unit_ohm()
    r8 = max(1, round(pair_step(fits, q2_units) / BRANCH_CURRENT_A / unit))
    tail = max(1, round(0.55 / TAIL_CURRENT_A / unit))
    return r8, core_r7(fits, r8, q2_units), tail


# ============================================================================
# Figures of a candidate
# ============================================================================

# Models whose points are kept. One score asks for two, the candidate's and
# the one whose ratio is moved for dVref/dr.
KEPT_MODELS = 4


class Evaluator:
    """The corners' fits, and a store of the points of the last few models and of every score.

    A point depends only on the model, corner, temperature, codes and shifts,
    so a stored point is the one solve_point would give again.
    """

    def __init__(self, spec, fit_dir=None, limits=LIMITS):
        self.spec = spec
        self.inputs = {name: predict.corner_inputs(name, fit_dir, limits) for name in spec.corners}
        self.typical = predict.vbe.load("hbt_typ", fit_dir)
        self.calls = 0
        self.points = {}
        self.scores = {}

    def _kept(self, model):
        found = self.points.get(model)
        if found is None:
            if len(self.points) >= KEPT_MODELS:
                del self.points[next(iter(self.points))]
            found = self.points[model] = {}
        return found

    def curve(self, model, corner="tt", codes=(MAG_RESET, CURV_RESET), shifts=predict.NO_SHIFTS,
              temps_c=predict.TEMPS_C):
        self.calls += 1
        result = predict.predict_model(model, self.inputs[corner], codes, temps_c, shifts)
        kept = self._kept(model)
        for point in result.points:
            kept[(corner, float(point.temp_c), tuple(codes), shifts)] = point
        return result

    def point(self, model, corner, temp_c, codes=(MAG_RESET, CURV_RESET), shifts=predict.NO_SHIFTS):
        kept = self._kept(model)
        key = (corner, float(temp_c), tuple(codes), shifts)
        found = kept.get(key)
        if isinstance(found, str):
            raise PredictError(found)
        if found is not None:
            return found
        inputs = self.inputs[corner]
        try:
            r = predict.ratio_of_code(model, codes[0])
            beta = predict.beta_of_code(model, codes[1])
            found = predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                                        r, beta, temp_c, shifts)
        except PredictError as error:
            kept[key] = str(error)
            raise
        kept[key] = found
        return found


def core_current(candidate, point):
    """Current of the emitter string above F, which NM10 and NM9 feed into vref."""
    return point.source_v / (candidate.r9 * unit_ohm()) - point.ictat_a - point.icq5_a


def supply_estimate(model, point):
    """Current from vdd at one point, with the booked tail and start-up bleed.

    NM9's current comes from NM10's own through PM12 and returns into vref,
    so it adds nothing here.
    """
    beta = model.beta_zero + model.curv_reset * model.beta_step
    mirror = point.ictat_a * (1 + model.alpha + beta)
    core = point.source_v / model.r9_ohm - point.ictat_a - point.icq5_a
    return core + mirror + TAIL_CURRENT_A * point.vref_v / 1.2 + STARTUP_BLEED_A


def supply_current(candidate, model, point):
    """Current from vdd at one point, with the tail of the drawn R3."""
    beta = model.beta_zero + model.curv_reset * model.beta_step
    mirror = point.ictat_a * (1 + model.alpha + beta)
    tail = max(0.0, point.vref_v - DROP_V - point.vbe2_v) / (candidate.tail * unit_ohm())
    return core_current(candidate, point) + mirror + tail + STARTUP_BLEED_A


def headroom(spec, evaluator, candidate, model):
    """PM8's VSD at ss_cold and its supply, with NM10's VGS scaled from the kit notes."""
    corner = spec.corners["ss_cold"]
    point = evaluator.point(model, "ss_cold", corner["temp"])
    thermal = hbt.thermal_voltage(corner["temp"] + hbt.KELVIN)
    width_ratio = FOLLOWER_W_UM / FOLLOWER_L_UM
    vgs = NM10_VGS_SS_COLD_V + SLOPE_FACTOR * thermal * math.log(
        core_current(candidate, point) / 1e-6 / width_ratio)
    return corner["vdd"] - point.vref_v - vgs


def follower_vds(spec, evaluator, candidate, model):
    """NM10's VDS at ss_cold and its supply, with PM13's VSG scaled from the kit notes."""
    corner = spec.corners["ss_cold"]
    point = evaluator.point(model, "ss_cold", corner["temp"])
    thermal = hbt.thermal_voltage(corner["temp"] + hbt.KELVIN)

    # The PMOS fit holds L = 2 um only and W/L from 0.5 up, so it does not
    # cover the 2 um by 10 um unit at W/L 0.2. PM13's VSG is therefore the kit
    # notes' value of a 2 um by 2 um diode, scaled to the unit's current and W/L.
    width_ratio = MIRROR_W_UM / MIRROR_L_UM
    current = unit_current(candidate, point)
    if not current > 0:
        raise SizeError(f"NM10 carries {current:.3g} A a PM13 unit at ss_cold")
    vsg = PM13_VSG_SS_COLD_V + SLOPE_FACTOR * thermal * math.log(current / 1e-6 / width_ratio)
    return corner["vdd"] - vsg - point.vref_v


def vce_estimate(evaluator, model):
    """Largest HBT VCE, Q3 and Q4 at the drop plus VBE when cold, Q6 at F plus VBE when hot."""
    cold = evaluator.point(model, "tt", -40.0)
    hot = evaluator.point(model, "tt", 125.0)
    return max(DROP_V + cold.vbe2_v, hot.source_v + hot.vbe2_v)


def readings(evaluator, model, corner, mag, curv):
    return [evaluator.point(model, corner, temp, (mag, curv)).vref_v for temp in READINGS_C]


def trim_sensitivity(evaluator, model, corner, curv=CURV_RESET):
    """Reading changes for one magnitude code and one curvature code, rows 27 C and 85 C."""
    base = readings(evaluator, model, corner, MAG_RESET, curv)
    mag = readings(evaluator, model, corner, MAG_RESET + 1, curv)
    up = readings(evaluator, model, corner, MAG_RESET, curv + 1)
    return [[mag[0] - base[0], up[0] - base[0]], [mag[1] - base[1], up[1] - base[1]]]


def condition(matrix):
    """2-norm condition number of a 2 by 2 matrix, infinite when singular."""
    (a, b), (c, d) = matrix
    total = a * a + b * b + c * c + d * d
    det = abs(a * d - b * c)
    if det == 0:
        return math.inf
    root = math.sqrt(max(0.0, total * total - 4 * det * det))
    return math.sqrt((total + root) / (total - root)) if total > root else math.inf


def ratio_slope(evaluator, model, temp_c=27.0):
    """dVref/dr at the reset code."""
    step = 1e-4
    moved = dataclasses.replace(model, mag_ratio_zero=model.mag_ratio_zero + step)
    return (evaluator.point(moved, "tt", temp_c).vref_v - evaluator.point(model, "tt", temp_c).vref_v) / step


def sigma_vref(evaluator, candidate, model):
    """Vref sigma at 27 C from the HBT and rppd mismatch of the kit's cards."""
    temp = 27.0
    base = evaluator.point(model, "tt", temp)
    step = 1e-3
    a = (evaluator.point(model, "tt", temp, shifts=predict.Shifts(vbe2_v=step)).vref_v - base.vref_v) / step
    b = (evaluator.point(model, "tt", temp, shifts=predict.Shifts(delta_v=step)).vref_v - base.vref_v) / step
    slope = ratio_slope(evaluator, model, temp)
    thermal = hbt.thermal_voltage(temp + hbt.KELVIN)

    # Q2's VBE enters directly and through the step, Q1's only through the step
    q2 = thermal * HBT_AREA_SIGMA / math.sqrt(candidate.q2_units)
    q1 = thermal * HBT_AREA_SIGMA / math.sqrt(RATIO * candidate.q2_units)

    # The pair's offset over the collector drop and the R6 to R7 mismatch move r
    pair = thermal * HBT_AREA_SIGMA * math.sqrt(2 / PAIR_UNITS)
    r6 = candidate.r6 + segment_units(candidate.segment)
    ratio = RPPD_STRIP_SIGMA * math.sqrt(1 / r6 + 1 / candidate.r7)
    ptat = base.first_v - base.vbe2_v
    string = RPPD_STRIP_SIGMA * math.sqrt(1 / candidate.r8 + 1 / (candidate.r5 + candidate.r9)) * ptat
    terms = {
        "q2":     (a + b) * q2,
        "q1":     b * q1,
        "pair":   slope * pair / DROP_V,
        "r6_r7":  slope * ratio,
        "string": string,
    }
    return math.sqrt(sum(value * value for value in terms.values())), terms


def trim_range(evaluator, model):
    """Vref change in % at 27 C from the reset code to codes 0 and 15, at tt."""
    reset = evaluator.point(model, "tt", 27.0).vref_v
    low = evaluator.point(model, "tt", 27.0, (0, CURV_RESET)).vref_v
    high = evaluator.point(model, "tt", 27.0, (TRIM_TAPS - 1, CURV_RESET)).vref_v
    return (low - reset) / reset * 100, (high - reset) / reset * 100


def corner_spread(evaluator, model):
    """Largest moves of Vref at 27 C above and below tt over the corners' processes, in %."""
    typical = evaluator.point(model, "tt", 27.0).vref_v
    moves = [(evaluator.point(model, name, 27.0).vref_v - typical) / typical * 100
             for name in evaluator.inputs]
    return max(0.0, max(moves)), max(0.0, -min(moves))


def pmos_early_v(evaluator, temp_c, l_um):
    """Early voltage of an hv PMOS from the fit at 2 um, scaled by its length."""
    nmos = evaluator.inputs["tt"].nmos
    device = "sg13_hv_pmos"
    fit = nmos.devices[device]
    width = fit.geometries[0].w_um
    low, high = (mos.drain_current(nmos, device, width, fit.l_um, 2.5, 3.3 - drain, 3.3, temp_c)
                 for drain in (1.0, 2.0))
    if not high > low:
        raise SizeError("the PMOS fit gives no output conductance")
    return (low / (high - low) - 1.0) * l_um / fit.l_um


def supply_sensitivity(evaluator, candidate, model, temp_c=125.0):
    """dVref/dVDD from PM8's conductance and, while Q5 conducts, PM15's."""
    point = evaluator.point(model, "tt", temp_c)
    thermal = hbt.thermal_voltage(temp_c + hbt.KELVIN)
    load = abs(ratio_slope(evaluator, model, temp_c)) * thermal / DROP_V / \
        pmos_early_v(evaluator, temp_c, LOAD_L_UM)
    mirror = 0.0
    if point.icq5_a > 0:
        mirror = candidate.r9 * unit_ohm() * model.alpha * point.ictat_a / \
            pmos_early_v(evaluator, temp_c, MIRROR_L_UM)
    return load + mirror


# ============================================================================
# Solve
# ============================================================================

def _grid(value):
    steps = round(min(MOS_W_MAX_UM, max(MOS_W_MIN_UM, value)) / MOS_GRID_UM)
    return round(steps * MOS_GRID_UM, 6)


def core_r7(fits, r8, q2_units):
    """R7 for the collector drop at the branch current that R8 sets."""
    return max(2, round(DROP_V * r8 / pair_step(fits, q2_units)))


def reset_top(r7, segment):
    """R6 above the segment, so that the reset code sits nearest r = 1."""
    return max(1, round(r7 - MAG_RESET / (TRIM_TAPS - 1) * segment_units(segment)))


def score(spec, evaluator, candidate):
    """Predicted box TC at tt and the reset code, in ppm/C, with the solve's penalties added."""
    found = evaluator.scores.get(candidate)
    if found is None:
        found = evaluator.scores[candidate] = penalised(spec, evaluator, candidate)
    return found


# Scores that round to the same step of this are equal, and the least
# whole-unit tuple wins. A change of the fits in their sixth digit moves a
# score by about 0.01 ppm/C, so finer steps would order noise.
SCORE_RESOLUTION_PPM = 0.01


def units(candidate):
    """A candidate's whole-unit tuple, widths counted in grid steps."""
    return tuple(round(value / MOS_GRID_UM) if isinstance(value, float) else value
                 for value in dataclasses.astuple(candidate))


def rank(value, candidate):
    return round(value / SCORE_RESOLUTION_PPM), units(candidate)


def least(scored):
    """The finite-scored candidate of least rank; None when no score is finite."""
    finite = [(value, candidate) for value, candidate in scored if math.isfinite(value)]
    if not finite:
        return None
    return min(finite, key=lambda item: rank(*item))


# Bounds of the continuous search: R8 in strips, (R5 + R9)/R8, R5/(R5 + R9),
# G, NM17's W, alpha, beta at the reset code, NM18's W and M
BOUNDS = ((5.0, 16.0), (2.0, 6.0), (0.05, 0.95), (1.0, 1.25), (MOS_W_MIN_UM, 8.0),
          (0.1, 5.0), (0.2, 8.0), (MOS_W_MIN_UM, 20.0), (1.0, 16.0))
SEEDS           = (1, 2, 3)
GENERATIONS     = 40
POPULATION      = 6
DESCENT_MOVES   = 200

# A fresh end replaces the committed design only when its score is lower by
# more than this. The search does not converge within its count, so the ends
# of different seeds spread over about 2 ppm/C, and a change of the fits in
# their sixth digit sends a seed to another end. The committed design moves
# only for a gain larger than that spread.
HOLD_PPM        = 2.0

# A singular trim matrix counts as this miss, and so does any condition
# number past it. Without the cap a nearly singular matrix scored far worse
# than a singular one, and a sixth-digit change of the fits could flip a
# candidate between the two.
CONDITION_MISS_MAX = 10.0


def condition_miss(matrix):
    """Relative miss of the trim matrix's condition number, capped."""
    return min(CONDITION_MISS_MAX, max(0.0, normalised_condition(matrix) / CONDITION_MAX - 1.0))


def violations(spec, evaluator, candidate, model):
    """Sum of the constraint misses that the solve can steer, each relative to its limit.

    It holds the Vref window at tt, the supply current and the trim sensitivity
    at the reset code at every corner (DR3), NM10's VDS at ss_cold, and the
    trim reach against 3 sigma plus the corner spread (DR8). A model failure
    anywhere is infinite.
    """
    total = 0.0
    vref = evaluator.point(model, "tt", 27.0).vref_v
    low, high = spec.vref_min_v + VREF_MARGIN_V, spec.vref_max_v - VREF_MARGIN_V
    total += (max(0.0, low - vref) + max(0.0, vref - high)) / 0.01
    for name in evaluator.inputs:
        for temp in (-40.0, 125.0):
            evaluator.point(model, name, temp)
        current = supply_estimate(model, evaluator.point(model, name, 27.0))
        total += max(0.0, current / (spec.supply_max_a - SUPPLY_MARGIN_A) - 1.0)
        matrix = trim_sensitivity(evaluator, model, name)
        total += condition_miss(matrix)
        lsb = max(abs(matrix[0][1]), abs(matrix[1][1]))
        total += max(0.0, 1.0 - lsb / CURV_LSB_MIN_V)
    total += max(0.0, 1.0 - follower_vds(spec, evaluator, candidate, model) / FOLLOWER_VDS_MIN_V)
    reach_low, reach_high = trim_range(evaluator, model)
    if reach_low >= 0 or reach_high <= 0:
        return math.inf
    down, up = trim_need(evaluator, candidate, model)
    total += max(0.0, down / -reach_low - 1.0) + max(0.0, up / reach_high - 1.0)
    step = (reach_high - reach_low) / (TRIM_TAPS - 1)
    total += max(0.0, step / STEP_MAX_PCT - 1.0)
    return total


def penalised(spec, evaluator, candidate, model=None):
    """Box TC at tt and the reset code in ppm/C, plus 1000 for each relative miss."""
    model = model or model_of(candidate)
    try:
        result = evaluator.curve(model)
        miss = violations(spec, evaluator, candidate, model)
    except (PredictError, SizeError, mos.MosError, ZeroDivisionError):
        return math.inf
    return result.box_tc_ppm + 1e3 * miss


def rounded(evaluator, start, x):
    """The whole-unit candidate nearest a point of the continuous search."""
    r8, k59, f5, gain, w17, alpha, beta, w18, m_ratio = x
    r8 = max(1, round(r8))
    total = k59 * r8
    r7 = core_r7(evaluator.typical, r8, start.q2_units)
    return dataclasses.replace(
        start, r8=r8, m_ratio=int(round(m_ratio)), r5=max(1, round(f5 * total)),
        r9=max(1, round((1 - f5) * total)),
        rc=0 if gain <= 1.0 + total / RC_MAX_UNITS else max(1, round(total / (gain - 1))),
        r7=r7, r6=reset_top(r7, start.segment),
        nm17_w_um=_grid(w17), nm18_w_um=_grid(w18),
        pm15=max(1, round(alpha * PM14_UNITS)),
        pm16=max(1, round(beta * PM14_UNITS) - reset_curv_units()))


def _continuous(spec, evaluator, start, generations=GENERATIONS, seed=SEEDS[0]):
    """Seeded differential evolution whose every point is rounded to whole units before it is scored."""
    # An infinite cost, not a large finite one, since the search stops as
    # converged once every member scores the same finite value
    def cost(x):
        value = score(spec, evaluator, rounded(evaluator, start, x))
        return value if math.isfinite(value) else math.inf

    found = differential_evolution(cost, BOUNDS, seed=seed, maxiter=generations, popsize=POPULATION,
                                   tol=1e-7, polish=False)
    return rounded(evaluator, start, found.x)


def reset_curv_units(code=CURV_RESET):
    return sum(count for bit, count in enumerate(CURV_UNITS) if code >> bit & 1)


def _neighbours(evaluator, candidate):
    """Candidates one strip, unit or grid step away, R7 and R6 following R8."""
    for key in ("r5", "r9", "rc", "pm15", "pm16"):
        for step in (-1, 1):
            value = getattr(candidate, key) + step
            if value >= 1 and not (key == "rc" and (value > RC_MAX_UNITS or candidate.rc == 0)):
                yield dataclasses.replace(candidate, **{key: value})
    for step in (-1, 1):
        m_ratio = candidate.m_ratio + step
        if BOUNDS[8][0] <= m_ratio <= BOUNDS[8][1]:
            yield dataclasses.replace(candidate, m_ratio=m_ratio)
    for step in (-1, 1):
        r8 = candidate.r8 + step
        if BOUNDS[0][0] <= r8 <= BOUNDS[0][1]:
            r7 = core_r7(evaluator.typical, r8, candidate.q2_units)
            yield dataclasses.replace(candidate, r8=r8, r7=r7, r6=reset_top(r7, candidate.segment))
    for key in ("nm17_w_um", "nm18_w_um"):
        for step in (-MOS_GRID_UM, MOS_GRID_UM):
            value = _grid(getattr(candidate, key) + step)
            if value != getattr(candidate, key):
                yield dataclasses.replace(candidate, **{key: value})


def descend(spec, evaluator, candidate):
    """Whole-unit steepest descent in rank order, to a candidate that no neighbour outranks.

    Rank is a strict order, so the descent cannot cycle, and starts whose
    paths meet end at the same candidate.
    """
    current = (score(spec, evaluator, candidate), candidate)
    for _ in range(DESCENT_MOVES):
        found = least([current] + [(score(spec, evaluator, neighbour), neighbour)
                                   for neighbour in _neighbours(evaluator, current[1])])
        if found is None or found[1] == current[1]:
            return current
        current = found
    raise SizeError(f"the whole-unit descent did not settle within {DESCENT_MOVES} moves")


def start_candidate(fits, q2_units, segment):
    r8, r7, tail = core_units(fits, q2_units)
    scale = r8 / 6
    return Candidate(
        q2_units  = q2_units,
        r5        = max(1, round(8 * scale)),
        r6        = reset_top(r7, segment),
        r7        = r7,
        r8        = r8,
        r9        = max(1, round(17 * scale)),
        rc        = 0,
        segment   = segment,
        tail      = tail,
        pm15      = 12,
        pm16      = 36 - reset_curv_units(),
        m_ratio   = 8,
        nm17_w_um = _grid(1.6 / scale),
        nm18_w_um = 1.0,
    )


# ============================================================================
# Constraints
# ============================================================================

@dataclass(frozen=True)
class Check:
    name:   str
    value:  float
    limit:  float
    sense:  str
    unit:   str
    about:  str

    @property
    def passed(self):
        if not math.isfinite(self.value):
            return False
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit


def normalised_condition(matrix):
    """Condition number with each column scaled to unit length, since the codes differ in size."""
    (a, b), (c, d) = matrix
    first, second = math.hypot(a, c), math.hypot(b, d)
    if first == 0 or second == 0:
        return math.inf
    return condition([[a / first, b / second], [c / first, d / second]])


def trim_need(evaluator, candidate, model):
    """Reach needed below and above the reset code, 3 sigma plus the corners on that side, in %."""
    sigma, _ = sigma_vref(evaluator, candidate, model)
    vref = evaluator.point(model, "tt", 27.0).vref_v
    above, below = corner_spread(evaluator, model)
    return 3 * sigma / vref * 100 + above, 3 * sigma / vref * 100 + below


def checks(spec, evaluator, candidate):
    """Every constraint of the solve on one candidate, at the corners that bind it.

    A figure that the model cannot evaluate is infinite, so its row fails.
    """
    model = model_of(candidate)
    found = []

    def add(name, limit, sense, unit, about, figure):
        try:
            value = float(figure())
        except (PredictError, SizeError, mos.MosError):
            value = math.inf if sense == "max" else -math.inf
        found.append(Check(name, value, float(limit), sense, unit, about))

    def vref():
        return evaluator.point(model, "tt", 27.0).vref_v

    add("vref_low", spec.vref_min_v + VREF_MARGIN_V, "min", "V", "untrimmed Vref at tt, 27 C", vref)
    add("vref_high", spec.vref_max_v - VREF_MARGIN_V, "max", "V", "untrimmed Vref at tt, 27 C", vref)

    for name in evaluator.inputs:
        add(f"supply_{name}", spec.supply_max_a * 1e6, "max", "uA", f"supply current at {name}, 27 C",
            lambda name=name: supply_current(candidate, model, evaluator.point(model, name, 27.0)) * 1e6)

    add("headroom", HEADROOM_MIN_V, "min", "V", "PM8's VSD at ss_cold and 2.7 V",
        lambda: headroom(spec, evaluator, candidate, model))
    add("follower_vds", FOLLOWER_VDS_MIN_V, "min", "V", "NM10's VDS at ss_cold and 2.7 V",
        lambda: follower_vds(spec, evaluator, candidate, model))
    add("vce", spec.vce_max_v - VCE_MARGIN_V, "max", "V", "largest HBT VCE, estimated",
        lambda: vce_estimate(evaluator, model))

    for name in evaluator.inputs:
        matrices = []

        def sweep(name=name):
            if not matrices:
                matrices.extend(trim_sensitivity(evaluator, model, name, curv)
                                for curv in range(CURV_CODES - 1))
            return matrices

        add(f"condition_{name}", CONDITION_MAX, "max", "",
            f"trim sensitivity at 27 C and 85 C, {name}, every curvature code",
            lambda: max(normalised_condition(matrix) for matrix in sweep()))
        add(f"curv_lsb_{name}", CURV_LSB_MIN_V * 1e3, "min", "mV",
            f"least reading change of one curvature code, {name}",
            lambda: min(max(abs(m[0][1]), abs(m[1][1])) for m in sweep()) * 1e3)

    try:
        low, high = trim_range(evaluator, model)
        need = trim_need(evaluator, candidate, model)
    except (PredictError, SizeError, mos.MosError):
        low, high, need = math.inf, -math.inf, (math.inf, math.inf)
    add("trim_down", need[0], "min", "%", "Vref reach of code 0 below the reset code, against the need",
        lambda: -low)
    add("trim_up", need[1], "min", "%", "Vref reach of code 15 above the reset code, against the need",
        lambda: high)
    add("trim_step", STEP_MAX_PCT, "max", "%", "mean magnitude step",
        lambda: (high - low) / (TRIM_TAPS - 1))
    add("sensitivity", SENSITIVITY_MAX_V_V * 1e3, "max", "mV/V", "supply sensitivity at tt, 125 C",
        lambda: supply_sensitivity(evaluator, candidate, model) * 1e3)
    return found


def trim_fit(evaluator, candidate):
    """The least segment whose reach covers the need on both sides."""
    for segment in range(1, 13):
        trial = dataclasses.replace(candidate, segment=segment, r6=reset_top(candidate.r7, segment))
        model = model_of(trial)
        try:
            low, high = trim_range(evaluator, model)
            down, up = trim_need(evaluator, trial, model)
            if -low >= down and high >= up:
                return trial
        except PredictError:
            return None
    return None


def unit_current(candidate, point):
    """Current of one PM13 unit, NM10's current over its units.

    NM10 feeds the core less NM9's share, and NM9 carries BIAS_UNITS of the
    SENSE_UNITS that NM10 does.
    """
    return core_current(candidate, point) / (SENSE_UNITS + BIAS_UNITS)


def release_units(evaluator, candidate, model):
    """PM6 units that give twice the pull-down's booked current at the least NM10 current."""
    least = min(unit_current(candidate, evaluator.point(model, name, temp))
                for name in evaluator.inputs for temp in RELEASE_TEMPS_C)
    if not least > 0:
        raise SizeError(f"NM10 carries {least:.3g} A a PM13 unit at one corner")
    return max(1, math.ceil(2 * STARTUP_BLEED_A / least))


def relative_miss(row):
    """How far a failed row lies past its limit, relative to the limit; infinite when unevaluated."""
    if not math.isfinite(row.value):
        return math.inf
    return abs(row.value - row.limit) / max(abs(row.limit), 1e-12)


@dataclass(frozen=True)
class Solution:
    candidate: Candidate
    score:     float
    checks:    tuple
    sigma_v:   float
    terms:     dict
    release:   int


def finish(spec, evaluator, candidate):
    """Whole-unit descent, the least trim segment that covers the need, and descent again."""
    value, candidate = descend(spec, evaluator, candidate)
    trimmed = trim_fit(evaluator, candidate)
    if trimmed is not None and trimmed != candidate:
        value, candidate = descend(spec, evaluator, trimmed)
    return value, candidate


def settle(spec, evaluator, start, generations=GENERATIONS, seed=SEEDS[0]):
    """One seed: differential evolution in whole units, then finish()."""
    return finish(spec, evaluator, _continuous(spec, evaluator, start, generations, seed))


def _whole(value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{value!r} is not a whole number")
    return value


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


def committed(evaluator, q2_units, path=OUT):
    """The committed design as a candidate of this sizer, or None.

    None when the file is missing or unreadable, or when its fixed choices
    are not this sizer's. R7 and R6 follow R8 and the segment by the rules
    above, since the fits set them.
    """
    try:
        data = tomllib.loads(Path(path).read_text())
        units, trim = data["rstring"]["units"], data["rstring"]["trim"]
        mirror, compensation = data["mirror"], data["compensation"]
        fixed = (data["npn_array"]["ratio"], trim["taps"], data["amplifier"]["pair_units"],
                 mirror["pm14_units"], list(mirror["curv_units"]), mirror["bias_units"],
                 mirror["sense_units"], compensation["nm17_l_um"], compensation["nm18_l_um"])
        if fixed != (RATIO, TRIM_TAPS, PAIR_UNITS, PM14_UNITS, list(CURV_UNITS), BIAS_UNITS,
                     SENSE_UNITS, MOS_L_UM, MOS_L_UM):
            return None
        if data["npn_array"]["q2_units"] != q2_units:
            return None
        r8, segment = _whole(units["r8"]), _whole(trim["segment_units"])
        r7 = core_r7(evaluator.typical, r8, q2_units)
        return Candidate(
            q2_units  = q2_units,
            r5        = _whole(units["r5"]),
            r6        = reset_top(r7, segment),
            r7        = r7,
            r8        = r8,
            r9        = _whole(units["r9"]),
            rc        = _whole(compensation["rc_units"]),
            segment   = segment,
            tail      = core_units(evaluator.typical, q2_units)[2],
            pm15      = _whole(mirror["pm15_units"]),
            pm16      = _whole(mirror["pm16_units"]),
            m_ratio   = _whole(compensation["m_ratio"]),
            nm17_w_um = _grid(_number(compensation["nm17_w_um"])),
            nm18_w_um = _grid(_number(compensation["nm18_w_um"])),
        )
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        return None


def choose(ends, held=None):
    """The end of least rank; the held end stays unless that one scores lower by more than HOLD_PPM."""
    best = least(ends)
    if held is None or not math.isfinite(held[0]):
        return best
    if best is None or best[0] >= held[0] - HOLD_PPM:
        return held
    return best


def solve(spec, evaluator, generations=GENERATIONS, q2_choices=Q2_CHOICES, seeds=SEEDS, incumbent=OUT):
    """The least-TC candidate that meets every constraint, or SizeError with the nearest one.

    Each seed of differential evolution ends in its own whole-unit descent,
    and the end of least rank is taken. The committed design, descended in
    the same way, is held against it, so fits remade on another machine leave
    the design as it is unless the search finds a clearly better one.
    """
    nearest = None
    for q2_units in q2_choices:
        start = start_candidate(evaluator.typical, q2_units, 3)
        ends = [settle(spec, evaluator, start, generations, seed) for seed in seeds]
        previous = committed(evaluator, q2_units, incumbent) if incumbent else None
        held = None
        if previous is not None:
            held = finish(spec, evaluator, previous)
            if not all(row.passed for row in checks(spec, evaluator, held[1])):
                held = None
        value, candidate = choose(ends, held) or ends[0]
        rows = list(checks(spec, evaluator, candidate))
        try:
            sigma, terms = sigma_vref(evaluator, candidate, model_of(candidate))
            release = release_units(evaluator, candidate, model_of(candidate))
        except (PredictError, SizeError, mos.MosError) as error:
            sigma, terms, release = math.nan, {}, 0
            rows.append(Check("model_range", math.inf, 0.0, "max", "",
                              f"the model cannot evaluate the solution ({error})"))
        failed = [row for row in rows if not row.passed]
        solution = Solution(candidate, value, tuple(rows), sigma, terms, release)
        if not failed:
            return solution
        if nearest is None or len(failed) < len(nearest[1]):
            nearest = (solution, failed)
    # A measured miss says more than a figure the model could not evaluate
    row = max(nearest[1], key=lambda row: (math.isfinite(row.value), relative_miss(row)))
    error = SizeError(f"constraint {row.name} ({row.about}) is not met: best {row.value:.4g} {row.unit}, "
                      f"{'at most' if row.sense == 'max' else 'at least'} {row.limit:.4g} {row.unit}")
    error.solution = nearest[0]
    raise error


# ============================================================================
# Design file
# ============================================================================

def _table(name, rows, note=""):
    width = max(len(key) for key, _ in rows)
    lines = [f"# {note}"] if note else []
    lines.append(f"[{name}]")
    for key, value in rows:
        if isinstance(value, str):
            text = f'"{value}"'
        elif isinstance(value, (list, tuple)):
            text = "[" + ", ".join(str(item) for item in value) + "]"
        elif isinstance(value, float):
            text = f"{value:.6g}"
        else:
            text = str(value)
        lines.append(f"{key:<{width}} = {text}")
    return "\n".join(lines)


# Decimals of the figures in the design file, by unit. A change of the fits
# in their sixth digit moved the figures of the design by 2e-5 of their value
# or less, the box TC by 0.01 ppm/C and a condition number by 0.007 at most.
# Each figure is written to a step at least 100 times its move, so remade fits
# leave the file as it is unless a figure lies within its move of a rounding
# edge, which `make size-check` would show.
DECIMALS      = {"V": 2, "uA": 1, "": 0, "mV": 2, "%": 2, "mV/V": 2, "ppm/C": 0, "sigma mV": 1}
VREF_DECIMALS = 3     # Vref is held 20 mV inside its window, read to 1 mV


def written(value, unit, name=""):
    """A figure rounded to the decimals of its unit; one that is not finite stays as it is."""
    if not math.isfinite(value):
        return float(value)
    decimals = VREF_DECIMALS if name.startswith("vref") else DECIMALS[unit]
    return round(float(value), decimals) + 0.0


def render_design(solution, command="hoptrim size bandgap", sources="signoff/bandgap.limits.toml and models/fit"):
    candidate = solution.candidate
    model = model_of(candidate)
    unit = unit_ohm()
    rule = "# " + "=" * 76
    parts = [
        f"# Generated by `{command}` (hoptrim/size.py) from {sources}; "
        "remake it with `make size`, since edits by hand are lost.",
        "# " + "-" * 76,
        "# bandgap.toml    Sizes of the bandgap reference",
        "# " + "-" * 76,
        "",
        'name   = "bandgap"',
        'status = "sized"',
        "",
        rule, "# Core", rule, "",
        _table("npn_array", [("q2_units", candidate.q2_units), ("ratio", RATIO), ("nx", 1)],
               "Q2 is q2_units single-emitter npn13G2 instances and Q1 is ratio times as many."),
        "",
        _table("rstring", [("unit_w_um", UNIT_W_UM), ("unit_l_um", UNIT_L_UM), ("dummies_each_end", 2)],
               "Every resistor is a series string of equal rppd strips, so ratios are strip counts."),
        "",
        _table("rstring.units", [("r5", candidate.r5), ("r6", candidate.r6), ("r7", candidate.r7),
                                 ("r8", candidate.r8), ("r9", candidate.r9)]),
        "",
        _table("rstring.trim", [("taps", TRIM_TAPS), ("segment_units", candidate.segment),
                                ("step_units", [1] * (TRIM_TAPS - 1))],
               "The divider spans the trim segment at R6's foot, one strip between neighbouring taps."),
        "",
        rule, "# Amplifier, follower and compensation", rule, "",
        _table("amplifier", [("pair_units", PAIR_UNITS), ("tail_units", candidate.tail),
                             ("cascode_w_um", 2.0), ("cascode_l_um", 2.0),
                             ("load_w_um", 2.0), ("load_l_um", LOAD_L_UM), ("miller_units", MILLER_UNITS)]),
        "",
        _table("follower", [("w_um", FOLLOWER_W_UM), ("l_um", FOLLOWER_L_UM), ("fingers", 2)]),
        "",
        _table("mirror", [("unit_w_um", MIRROR_W_UM), ("unit_l_um", MIRROR_L_UM), ("pm14_units", PM14_UNITS),
                          ("pm15_units", candidate.pm15), ("pm16_units", candidate.pm16),
                          ("curv_units", list(CURV_UNITS)), ("bias_units", BIAS_UNITS),
                          ("sense_units", SENSE_UNITS)]),
        "",
        _table("compensation", [("rc_units", candidate.rc), ("m_ratio", candidate.m_ratio),
                                ("nm17_w_um", candidate.nm17_w_um), ("nm17_l_um", MOS_L_UM),
                                ("nm18_w_um", candidate.nm18_w_um), ("nm18_l_um", MOS_L_UM)]),
        "",
        _table("startup", [("pulldown_devices", 16), ("pulldown_w_um", 0.3), ("pulldown_l_um", 50.0),
                           ("inject_w_um", 0.5), ("inject_l_um", 10.0), ("release_units", solution.release),
                           ("hold_units", 1)]),
        "",
        _table("logic", [("pmos_w_um", 1.0), ("nmos_w_um", 0.5), ("switch_w_um", 1.0), ("l_um", 0.5)]),
        "",
        _table("capacitor", [("unit_w_um", 10.0), ("unit_l_um", 10.0)]),
        "",
        rule, "# Prediction inputs and figures", rule, "",
        _table("prediction", [
            ("status", "sized"),
            ("r5_kohm", model.r5_ohm / 1e3), ("r8_kohm", model.r8_ohm / 1e3),
            ("r9_kohm", model.r9_ohm / 1e3),
            ("rc_kohm", 0.0 if candidate.rc == 0 else model.rc_ohm / 1e3),
            ("mag_codes", TRIM_TAPS), ("mag_reset", MAG_RESET),
            ("mag_ratio_zero", model.mag_ratio_zero), ("mag_step", model.mag_step),
            ("curv_codes", CURV_CODES), ("curv_reset", CURV_RESET),
            ("beta_zero", model.beta_zero), ("beta_step", model.beta_step),
            ("alpha", model.alpha), ("m_ratio", candidate.m_ratio),
            ("nm17_w_um", candidate.nm17_w_um), ("nm17_l_um", MOS_L_UM),
            ("nm18_w_um", candidate.nm18_w_um), ("nm18_l_um", MOS_L_UM)],
            f"Resistors at 27 C from {unit:.1f} ohm per strip at res_typ."),
        "",
        _table("sizing", [("box_tc_ppm", written(solution.score, "ppm/C")),
                          ("sigma_vref_mv", written(solution.sigma_v * 1e3, "sigma mV"))]
               + [(f"sigma_{key}_mv", written(float(value) * 1e3, "sigma mV"))
                  for key, value in solution.terms.items()],
               "Figures of the solve, written for reading; nothing reads them back."),
        "",
        _table("sizing.checks", [(row.name, written(row.value, row.unit, row.name)) for row in solution.checks],
               "Each constraint's value; its limit is in hoptrim/size.py and the limits file."),
    ]
    return "\n".join(parts) + "\n"


def write(solution, path=OUT, command="hoptrim size bandgap",
          sources="signoff/bandgap.limits.toml and models/fit"):
    from hoptrim.files import write_whole
    return write_whole(Path(path), render_design(solution, command, sources))
