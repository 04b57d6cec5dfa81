# ----------------------------------------------------------------------------
# size.py    Equation solve of the bandgap from its specification
# ----------------------------------------------------------------------------

import dataclasses
import functools
import itertools
import math
import multiprocessing
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import kitcard, loop, predict, study
from hoptrim.design import ROOT
from hoptrim.fit import hbt, mos, store
from hoptrim.predict import PredictError

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
OUT    = ROOT / "designs" / "bandgap.toml"

# ============================================================================
# Fixed choices
# ============================================================================

RATIO             = 8           # density ratio n, the 1:8 of architecture 2.5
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
PM14_UNITS        = 40          # a curvature code adds 1/40 to alpha
PM16_UNITS        = 28          # beta of 0.7, fixed
Q8_UNITS          = 8           # emitters of NM18's gate diode
Q8_FEED_UNITS     = 1           # PM19 units of the dn mirror
RD_FEED_UNITS     = 3           # PM20 units of the dn mirror
Q9_UNITS          = 1           # emitters of the clamp on NM17's gate
NM17_W_UM         = 3.2
CURV_UNITS        = (1, 2, 4)
BIAS_UNITS        = 1           # PM12 units, into the cascode gate vc
SENSE_UNITS       = 8           # PM13 units, the diode in NM10's drain
PAIR_UNITS        = 16
Q10_UNITS         = 1           # release sense beside Q4, in pair units
Q10_COPY_UNITS    = 2           # PM23 units into node a, copies of Q10's diode PM22
TAIL_UNITS        = 2 * PAIR_UNITS + Q10_UNITS      # Q3, Q4 and Q10 on the one tail
MOS_L_UM          = 2.0         # the fitted channel length of NM17 and NM18
MOS_W_MIN_UM      = 1.0
MOS_W_MAX_UM      = 40.0
MOS_GRID_UM       = 0.05
MIRROR_L_UM       = 10.0
LOAD_L_UM         = 10.0
FOLLOWER_W_UM     = 20.0
FOLLOWER_L_UM     = 2.0

# Loop compensation, cap_cmim units from g to vss. Each unit's PLUS pin is on
# vss: the kit's subcircuit ties an internal node to PLUS by 55 mohm, and on
# g, a node of a few pS, that made SPARSE's pivoting fail the .op.
PM_MIN_DEG        = 60.0        # 15 degrees over the specification's 45
GM_MIN_DB         = 16.0        # 6 dB over the specification's 10
MILLER_MAX_UNITS  = 40
CAP_UNIT_W_UM     = 10.0
CAP_UNIT_L_UM     = 10.0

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
CROSSING_MARGIN     = 0.02        # of alpha ICTAT, either side of T1

# The trim temperatures moved in by 3 sigma of T1, 4 K from the 20 mismatch
# samples of trial p10 in reports/compensation-study.md
T1_WINDOW_C         = (39.0, 73.0)
SUPPLY_MARGIN_A     = 1.0e-6

# The start-up pull-down's current, booked from one ngspice run of its 16
# devices at mos_ff, 3.6 V and -40 C (0.22 uA, doc/core.md section 8)
STARTUP_BLEED_A = 0.25e-6

# Mismatch of the kit's cards
HBT_AREA_SIGMA  = 0.10          # agauss(1, 0.1) per npn13G2 instance

# One 1 um by 20 um rppd strip, from 300 strips in one ngspice run at
# res_typ_mismatch (0.40 %, sheet, width and length terms together)
RPPD_STRIP_SIGMA = 0.004

# Parasitics of the loop, booked from the stab bench on the schematic at tt
# (doc/core.md section 10): g's own capacitance, and the two equal poles that
# stand for the parasitic nodes, from the -180 degree frequency
GATE_OWN_F        = 0.15e-12
PARASITIC_POLE_HZ = 2.75e6

# Estimates of the kit's hv devices at ss and -40 C, from kit notes section 1
NM10_VGS_SS_COLD_V = 1.113      # W = L = 2 um at 1 uA, source at 1.25 V
PM13_VSG_SS_COLD_V = 0.997      # W = L = 2 um at 1 uA
MIRROR_W_UM        = 2.0
FOLLOWER_VDS_MIN_V = 0.2        # NM10 stays saturated
SLOPE_FACTOR       = 1.3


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
    rd:        int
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

@functools.lru_cache(maxsize=None)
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


def alpha_table(candidate):
    return candidate.pm15 / PM14_UNITS, 1 / PM14_UNITS


def model_of(candidate, status="sized"):
    unit = unit_ohm()
    zero, step = ratio_table(candidate)
    alpha_zero, alpha_step = alpha_table(candidate)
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
        alpha_zero     = alpha_zero,
        alpha_step     = alpha_step,
        beta           = candidate.pm16 / PM14_UNITS,
        m_ratio        = candidate.m_ratio,
        sense_units    = SENSE_UNITS,
        bias_units     = BIAS_UNITS,
        q8_feed        = Q8_FEED_UNITS,
        q8_units       = Q8_UNITS,
        rd_feed        = RD_FEED_UNITS,
        rd_ohm         = candidate.rd * unit,
        q9_units       = Q9_UNITS,
        nm17_w_um      = candidate.nm17_w_um,
        nm17_l_um      = MOS_L_UM,
        nm18_w_um      = candidate.nm18_w_um,
        nm18_l_um      = MOS_L_UM,
    )


def pair_step(q2_units=4, fit_dir=None):
    """nF VT ln n of the core pair at 27 C and the planned branch current, in volts."""
    return _pair_step(q2_units, Path(fit_dir or store.FIT_DIR).resolve())


@functools.lru_cache(maxsize=None)
def _pair_step(q2_units, fit_dir):
    fits = predict.vbe.load("hbt_typ", fit_dir)
    nf = predict._emission(fits, BRANCH_CURRENT_A / q2_units / RATIO, BRANCH_CURRENT_A / q2_units, 27.0)
    return nf * hbt.thermal_voltage(27.0 + hbt.KELVIN) * math.log(RATIO)


def core_units(q2_units, fit_dir=None):
    """R8 from the branch current, R7 from the collector drop and R3 from the tail, in strips."""
    unit = unit_ohm()
    r8 = max(1, round(pair_step(q2_units, fit_dir) / BRANCH_CURRENT_A / unit))
    tail = max(1, round(0.55 / TAIL_CURRENT_A / unit))
    return r8, core_r7(r8, q2_units, fit_dir), tail


# ============================================================================
# Figures of a candidate
# ============================================================================

class Evaluator:
    def __init__(self, spec, fit_dir=None, limits=LIMITS):
        self.spec = spec
        self.fit_dir = fit_dir
        self.inputs = {name: predict.corner_inputs(name, fit_dir, limits) for name in spec.corners}
        try:
            self.sections = {corner.name: corner.sections() for corner in deck_parts.corners(limits)}
        except deck_parts.DeckError as error:
            raise SizeError(str(error)) from None
        self.calls = 0
        self._model, self._points = None, {}

    def curve(self, model, corner="tt", codes=(MAG_RESET, CURV_RESET), shifts=predict.NO_SHIFTS,
              temps_c=predict.TEMPS_C):
        self.calls += 1
        return predict.predict_model(model, self.inputs[corner], codes, temps_c, shifts)

    def point(self, model, corner, temp_c, codes=(MAG_RESET, CURV_RESET), shifts=predict.NO_SHIFTS):
        # The constraints ask for the same points of one model many times over
        if model != self._model:
            self._model, self._points = model, {}
        key = (corner, temp_c, tuple(codes), shifts)
        if key not in self._points:
            try:
                self._points[key] = self._solve_point(model, corner, temp_c, codes, shifts)
            except (PredictError, mos.MosError, ZeroDivisionError) as error:
                self._points[key] = error
        found = self._points[key]
        if isinstance(found, Exception):
            raise found
        return found

    def _solve_point(self, model, corner, temp_c, codes, shifts):
        inputs = self.inputs[corner]
        r = predict.ratio_of_code(model, codes[0])
        alpha = predict.alpha_of_code(model, codes[1])
        return predict.solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card,
                                   r, alpha, temp_c, shifts)


def core_current(candidate, point):
    """Current of the emitter string above F, which NM10 and NM9 feed together."""
    return point.follower_a * (SENSE_UNITS + BIAS_UNITS) / SENSE_UNITS


def branch_current(model, point):
    """Current of the compensation's branches: NM17's mirror and the two gate feeds."""
    alpha = predict.alpha_of_code(model, model.curv_reset)
    mirror = point.ictat_a * (1 + alpha + model.beta)
    feeds = point.follower_a * (model.q8_feed + model.rd_feed) / model.sense_units
    return mirror + feeds


def supply_estimate(model, point):
    """Current from vdd at one point, with the booked tail and start-up bleed.

    NM9's current comes from vdd through PM12 and returns into vref, so the
    core's current counts once.
    """
    core = point.follower_a * (model.sense_units + model.bias_units) / model.sense_units
    return core + branch_current(model, point) + TAIL_CURRENT_A * point.vref_v / 1.2 + STARTUP_BLEED_A


def supply_current(candidate, model, point):
    """Current from vdd at one point, with the tail of the drawn R3."""
    tail = max(0.0, point.vref_v - DROP_V - point.vbe2_v) / (candidate.tail * unit_ohm())
    return core_current(candidate, point) + branch_current(model, point) + tail + STARTUP_BLEED_A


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
    width_ratio = MIRROR_W_UM / MIRROR_L_UM
    vsg = PM13_VSG_SS_COLD_V + SLOPE_FACTOR * thermal * math.log(
        unit_current(candidate, point) / 1e-6 / width_ratio)
    return corner["vdd"] - vsg - point.vref_v


def vce_estimate(evaluator, model):
    """Largest HBT VCE, Q3 and Q4 at the drop plus VBE when cold, Q6 at F plus VBE when hot."""
    cold = evaluator.point(model, "tt", -40.0)
    hot = evaluator.point(model, "tt", 125.0)
    f_node = model.r9_ohm * (core_current(None, hot) + hot.icq5_a)
    return max(DROP_V + cold.vbe2_v, f_node + hot.vbe2_v)


def readings(evaluator, model, corner, mag, curv):
    return [evaluator.point(model, corner, temp, (mag, curv)).vref_v for temp in READINGS_C]


def trim_sensitivity(evaluator, model, corner, curv=CURV_RESET):
    """Reading changes for one magnitude code and one curvature code, rows 27 C and 85 C."""
    base = readings(evaluator, model, corner, MAG_RESET, curv)
    mag = readings(evaluator, model, corner, MAG_RESET + 1, curv)
    up = readings(evaluator, model, corner, MAG_RESET, curv + 1)
    return [[mag[0] - base[0], up[0] - base[0]], [mag[1] - base[1], up[1] - base[1]]]


def crossing_margins(evaluator, model, corner):
    """Q5's excess over alpha ICTAT at the ends of the T1 window.

    The cold end takes the largest alpha and must lie below zero, so Q5 is
    off there at every code; the hot end takes the least and must lie above.
    """
    cold_code, hot_code = model.curv_codes - 1, 0
    low, high = T1_WINDOW_C
    cold = evaluator.point(model, corner, low, (MAG_RESET, cold_code))
    hot = evaluator.point(model, corner, high, (MAG_RESET, hot_code))
    cold_alpha = predict.alpha_of_code(model, cold_code)
    hot_alpha = predict.alpha_of_code(model, hot_code)

    # The model refuses NM17 under the MOS fit only while Q5 conducts, so the
    # margins check both currents against the fit themselves
    window = evaluator.inputs[corner].nmos.devices[predict.NMOS]
    for temp, point in ((low, cold), (high, hot)):
        for name, current in (("NM17", point.ictat_a), ("NM18", point.inm18_a)):
            if not window.current_min_a <= current <= window.current_max_a:
                raise PredictError(f"{corner}, {temp:g} C: {name} carries {current:.3g} A, outside "
                                   f"the fitted {window.current_min_a:g} A to {window.current_max_a:g} A")
    return cold.excess_a / (cold_alpha * cold.ictat_a), hot.excess_a / (hot_alpha * hot.ictat_a)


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
        alpha = predict.alpha_of_code(model, model.curv_reset)
        mirror = candidate.r9 * unit_ohm() * alpha * point.ictat_a / \
            pmos_early_v(evaluator, temp_c, MIRROR_L_UM)
    return load + mirror


# ============================================================================
# Solve
# ============================================================================

def _grid(value):
    return min(MOS_W_MAX_UM, max(MOS_W_MIN_UM, round(value / MOS_GRID_UM) * MOS_GRID_UM))


def core_r7(r8, q2_units=4, fit_dir=None):
    """R7 for the collector drop at the branch current that R8 sets."""
    return max(2, round(DROP_V * r8 / pair_step(q2_units, fit_dir)))


def reset_top(r7, segment):
    """R6 above the segment, so that the reset code sits nearest r = 1."""
    return max(1, round(r7 - MAG_RESET / (TRIM_TAPS - 1) * segment_units(segment)))


def model_misses(evaluator, model):
    """Points of the convergence study's grid, over every corner, where the model cannot evaluate."""
    missed = 0
    for name in evaluator.inputs:
        for temp in study.TEMPS_C:
            for codes in study.CODES:
                try:
                    evaluator.point(model, name, temp, codes)
                except (PredictError, mos.MosError, ZeroDivisionError):
                    missed += 1
    return missed


def violations(spec, evaluator, candidate, model):
    """Sum of the constraint misses that the solve can steer, each relative to its limit.

    It holds the Vref window at tt, the supply current and the trim sensitivity
    at the reset code at every corner (DR3), and the trim reach against 3 sigma
    plus the corner spread (DR8). A model failure anywhere is infinite.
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
        total += max(0.0, normalised_condition(matrix) / CONDITION_MAX - 1.0) if \
            math.isfinite(normalised_condition(matrix)) else 10.0
        lsb = max(abs(matrix[0][1]), abs(matrix[1][1]))
        total += max(0.0, 1.0 - lsb / CURV_LSB_MIN_V)
        cold, hot = crossing_margins(evaluator, model, name)
        total += max(0.0, cold / CROSSING_MARGIN + 1.0) + max(0.0, 1.0 - hot / CROSSING_MARGIN)
    reach_low, reach_high = trim_range(evaluator, model)
    if reach_low >= 0 or reach_high <= 0 or model_misses(evaluator, model):
        return math.inf
    down, up = trim_need(evaluator, candidate, model)
    total += max(0.0, down / -reach_low - 1.0) + max(0.0, up / reach_high - 1.0)
    step = (reach_high - reach_low) / (TRIM_TAPS - 1)
    total += max(0.0, step / STEP_MAX_PCT - 1.0)
    return total


def box_tc(evaluator, candidate):
    """Predicted box TC at tt and the reset code in ppm/C, infinite where the model fails."""
    try:
        return evaluator.curve(model_of(candidate)).box_tc_ppm
    except (PredictError, mos.MosError, ZeroDivisionError):
        return math.inf


def penalised(spec, evaluator, candidate, model=None, tc_ppm=None):
    """Box TC at tt and the reset code in ppm/C, plus 1000 for each relative miss."""
    model = model or model_of(candidate)
    try:
        tc_ppm = evaluator.curve(model).box_tc_ppm if tc_ppm is None else tc_ppm
        miss = violations(spec, evaluator, candidate, model)
    except (PredictError, mos.MosError, ZeroDivisionError):
        return math.inf
    return tc_ppm + 1e3 * miss


# ============================================================================
# Whole-unit descent
# ============================================================================

# The descent starts from fixed whole units, so that its path does not follow
# the fits (review CR6). The start is the compensation of trial p10 of
# reports/compensation-study.md at L = 2 um, with the core, Rd and alpha moved
# in scratch scans of the model until every constraint held.
START = {"q2_units": 8, "r5": 18, "r8": 6, "r9": 7, "rc": 190, "pm15": 14, "rd": 70, "m_ratio": 7,
         "nm18_w_um": 1.3}
START_SEGMENT  = 3
BOX_KEYS       = ("r5", "r9", "r8", "rc", "pm15", "rd", "m_ratio", "nm18_w_um")
UNIT_BOUNDS    = {"r5": (1, 96), "r9": (1, 96), "r8": (5, 16), "rc": (40, 400), "pm15": (2, 32),
                  "rd": (10, 160), "m_ratio": (1, 16), "nm18_w_um": (MOS_W_MIN_UM, 20.0)}
TIE_PPM        = 0.02       # three times the move of every score when the fits move in their sixth digit
DESCENT_ROUNDS = 40
LINE_STEPS     = 8
SEGMENT_ROUNDS = 3


def whole(q2_units, r5, r8, r9, rc, pm15, rd, m_ratio, nm18_w_um, segment=START_SEGMENT,
          fit_dir=None):
    """A candidate from its free whole units; R7, R6 and the tail follow from them."""
    r7 = core_r7(r8, q2_units, fit_dir)
    return Candidate(
        q2_units  = q2_units,
        r5        = r5,
        r6        = reset_top(r7, segment),
        r7        = r7,
        r8        = r8,
        r9        = r9,
        rc        = rc,
        segment   = segment,
        tail      = core_units(q2_units, fit_dir)[2],
        pm15      = pm15,
        pm16      = PM16_UNITS,
        rd        = rd,
        m_ratio   = m_ratio,
        nm17_w_um = NM17_W_UM,
        nm18_w_um = _grid(nm18_w_um),
    )


def candidate_of(loaded):
    """The candidate of a design file read by hoptrim.design.load."""
    tables = loaded.tables
    strips = loaded.rstring.units
    return Candidate(
        q2_units  = loaded.npn_array.q2_units,
        r5        = strips["r5"],
        r6        = strips["r6"],
        r7        = strips["r7"],
        r8        = strips["r8"],
        r9        = strips["r9"],
        rc        = tables["compensation"]["rc_units"],
        segment   = loaded.rstring.trim_segment_units,
        tail      = tables["amplifier"]["tail_units"],
        pm15      = tables["mirror"]["pm15_units"],
        pm16      = tables["mirror"]["pm16_units"],
        rd        = tables["compensation"]["rd_units"],
        m_ratio   = tables["compensation"]["m_ratio"],
        nm17_w_um = tables["compensation"]["nm17_w_um"],
        nm18_w_um = tables["compensation"]["nm18_w_um"],
    )


def start_candidate(fit_dir=None):
    return whole(**START, fit_dir=fit_dir)


def units(candidate):
    """The free whole units of a candidate, widths counted in grid steps."""
    return tuple(round(getattr(candidate, key) / MOS_GRID_UM) if key.startswith("nm")
                 else getattr(candidate, key) for key in BOX_KEYS)


def moved(candidate, move, times=1, fit_dir=None):
    """The candidate moved by times the unit steps of move, None outside UNIT_BOUNDS."""
    values = {}
    for key, step in zip(BOX_KEYS, move):
        low, high = UNIT_BOUNDS[key]
        if key.startswith("nm"):
            values[key] = (round(getattr(candidate, key) / MOS_GRID_UM) + times * step) * MOS_GRID_UM
            inside = low - MOS_GRID_UM / 2 < values[key] < high + MOS_GRID_UM / 2
        else:
            values[key] = getattr(candidate, key) + times * step
            inside = low <= values[key] <= high
        if not inside:
            return None
    return whole(candidate.q2_units, segment=candidate.segment, fit_dir=fit_dir, **values)


def box(candidate, fit_dir=None):
    """Every candidate within one step of each free unit, the candidate itself first."""
    found = []
    for move in itertools.product((0, -1, 1), repeat=len(BOX_KEYS)):
        trial = moved(candidate, move, fit_dir=fit_dir)
        if trial is not None:
            found.append((move, trial))
    return found


def pick(scored, current=None):
    """The choice among scored candidates: the least score, and within TIE_PPM of it the
    current one, else the fewest units, else the first. None when no score is finite."""
    finite = [(value, candidate) for value, candidate in scored if math.isfinite(value)]
    if not finite:
        return None
    least_value = min(value for value, _ in finite)
    near = [(value, candidate) for value, candidate in finite if value <= least_value + TIE_PPM]
    for value, candidate in near:
        if candidate == current:
            return value, candidate
    return min(near, key=lambda item: sum(units(item[1])))


# Forked workers find the evaluator here, so the pool sends them candidates only
_SHARED = None


def _shared_tc(candidate):
    return box_tc(_SHARED, candidate)


class Descent:
    """Box descent over the free whole units, with one line search along each move."""

    def __init__(self, spec, evaluator, jobs=1):
        self.spec, self.evaluator, self.jobs = spec, evaluator, jobs
        self.tc, self.scores = {}, {}
        self.pool = None

    def __enter__(self):
        global _SHARED
        if self.jobs > 1:
            _SHARED = self.evaluator
            self.pool = multiprocessing.get_context("fork").Pool(self.jobs)
        return self

    def __exit__(self, *exc):
        if self.pool is not None:
            self.pool.close()
            self.pool.join()

    def _fill(self, candidates):
        missing = [c for c in dict.fromkeys(candidates) if c not in self.tc]
        if self.pool is None:
            values = [box_tc(self.evaluator, c) for c in missing]
        else:
            values = self.pool.map(_shared_tc, missing, chunksize=32)
        self.tc.update(zip(missing, values))

    def score(self, candidate):
        if candidate not in self.scores:
            self._fill([candidate])
            tc_ppm = self.tc[candidate]
            self.scores[candidate] = tc_ppm if not math.isfinite(tc_ppm) else \
                penalised(self.spec, self.evaluator, candidate, tc_ppm=tc_ppm)
        return self.scores[candidate]

    def best_in_box(self, candidate):
        """The box's pick; scores are taken in rising TC until no later one can come within TIE_PPM."""
        members = box(candidate, self.evaluator.fit_dir)
        self._fill([trial for _, trial in members])
        order = sorted(range(len(members)), key=lambda i: self.tc[members[i][1]])
        scored, least_value = [], math.inf
        for i in order:
            move, trial = members[i]
            if self.tc[trial] > least_value + TIE_PPM:
                break
            value = self.score(trial)
            scored.append((i, value))
            least_value = min(least_value, value)
        chosen = pick([(value, members[i][1]) for i, value in sorted(scored)], candidate)
        if chosen is None:
            return None, None
        move = next(move for move, trial in members if trial == chosen[1])
        return chosen, move

    def run(self, candidate, rounds=DESCENT_ROUNDS, report=None):
        """The settled candidate and its score, and whether it settled within rounds."""
        current = (self.score(candidate), candidate)
        for index in range(rounds):
            chosen, move = self.best_in_box(current[1])
            if report:
                report(f"round {index + 1}, box TC {current[0]:.3f} ppm/C at {units(current[1])}, "
                       f"{len(self.tc)} candidates so far")
            if chosen is None or chosen[1] == current[1]:
                return current, True
            for times in range(2, LINE_STEPS + 2):
                further = moved(current[1], move, times, self.evaluator.fit_dir)
                if further is None or not self.score(further) < chosen[0] - TIE_PPM:
                    break
                chosen = (self.score(further), further)
            current = chosen
        return current, False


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

    add("model_grid", 0, "max", "points", "grid points where the model cannot evaluate",
        lambda: model_misses(evaluator, model))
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
        add(f"q5_off_{name}", -CROSSING_MARGIN, "max", "",
            f"Q5's excess over alpha ICTAT at {T1_WINDOW_C[0]:g} C and the top curvature code, {name}",
            lambda name=name: crossing_margins(evaluator, model, name)[0])
        add(f"q5_on_{name}", CROSSING_MARGIN, "min", "",
            f"Q5's excess over alpha ICTAT at {T1_WINDOW_C[1]:g} C and curvature code 0, {name}",
            lambda name=name: crossing_margins(evaluator, model, name)[1])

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


def half_tail(candidate, point):
    """PM7's current, Q3's share of the amplifier's tail beside Q4 and Q10, with
    Q3's VBE taken as Q2's."""
    tail = max(0.0, point.vref_v - DROP_V - point.vbe2_v) / (candidate.tail * unit_ohm())
    return tail * PAIR_UNITS / TAIL_UNITS


def release_units(evaluator, candidate, model):
    """PM6 units, copies of PM7, that give twice the pull-down's booked current at the
    least half tail of any corner."""
    least = min(half_tail(candidate, evaluator.point(model, name, temp))
                for name in evaluator.inputs for temp in (-40.0, 27.0, 125.0))
    return max(1, math.ceil(2 * STARTUP_BLEED_A / least))


# ============================================================================
# Loop compensation
# ============================================================================

def cap_unit_f(section="cap_typ"):
    area, perimeter = kitcard.cmim(section)
    return area * CAP_UNIT_W_UM * CAP_UNIT_L_UM + perimeter * 2 * (CAP_UNIT_W_UM + CAP_UNIT_L_UM)


def loop_model(spec, evaluator, candidate, model, corner, miller):
    """The loop broken at NM10's gate at one corner, at its own temperature and the reset code."""
    sections = evaluator.sections[corner]
    temp = spec.corners[corner]["temp"]
    point = evaluator.point(model, corner, temp)
    unit = unit_ohm(sections["res"])
    thermal = hbt.thermal_voltage(temp + hbt.KELVIN)
    ratio = predict.ratio_of_code(model, MAG_RESET)

    r5, r7, r8, r9 = (count * unit for count in (candidate.r5, candidate.r7, candidate.r8, candidate.r9))
    rc = candidate.rc * unit if candidate.rc else math.inf
    total = core_current(candidate, point)
    first = (total - (0.0 if math.isinf(rc) else point.vbe2_v / rc)) / (1 + ratio)
    second = ratio * first
    core = (first / thermal, second / thermal)
    # NM17's gate hangs on NM10's mirror, not on vref, so it adds no path inside the loop
    feedback = loop.core_feedback(*core, ratio * r7, r7, r8, r5, r9, rc)

    # Q3 runs at a lower density than Q2, so its VBE sits below Q2's
    tail = max(0.0, point.vref_v - second * r7 - point.vbe2_v) / (candidate.tail * unit)
    for _ in range(8):
        density = (tail / TAIL_UNITS) / (second / candidate.q2_units)
        vbe3 = point.vbe2_v + thermal * math.log(density)
        tail = max(1e-12, point.vref_v - second * r7 - vbe3) / (candidate.tail * unit)
    follower = total * SENSE_UNITS / (SENSE_UNITS + BIAS_UNITS) / (SLOPE_FACTOR * thermal)
    load = loop.core_conductance(*core, r8, r5, r9, rc)
    return loop.LoopModel(
        gm_pair_s = tail * PAIR_UNITS / TAIL_UNITS / thermal,
        feedback  = feedback,
        follower  = loop.follower_gain(follower, load),
        c_gate_f  = miller * cap_unit_f(sections["cap"]) + GATE_OWN_F,
        pole_hz   = PARASITIC_POLE_HZ,
    )


def loop_checks(spec, evaluator, candidate, model, miller):
    found = []
    for corner in evaluator.inputs:
        try:
            found_model = loop_model(spec, evaluator, candidate, model, corner, miller)
            pm, gm = found_model.pm_deg, found_model.gm_db
        except (PredictError, mos.MosError, ZeroDivisionError, ValueError):
            pm = gm = -math.inf
        found.append(Check(f"loop_pm_{corner}", pm, PM_MIN_DEG, "min", "deg",
                           f"phase margin of the loop model at {corner}"))
        found.append(Check(f"loop_gm_{corner}", gm, GM_MIN_DB, "min", "dB",
                           f"gain margin of the loop model at {corner}"))
    return found


def compensation_units(spec, evaluator, candidate, model):
    """The least cap_cmim count on g that meets both margins of the model at every corner."""
    for miller in range(1, MILLER_MAX_UNITS + 1):
        if all(row.passed for row in loop_checks(spec, evaluator, candidate, model, miller)):
            return miller
    raise SizeError(f"no count of cap_cmim units up to {MILLER_MAX_UNITS} meets "
                    f"{PM_MIN_DEG:g} deg and {GM_MIN_DB:g} dB at every corner")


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
    miller:    int   = 0
    target_v:  float = 0.0


def finish(spec, evaluator, candidate, score_ppm):
    """The solution of a whole-unit candidate: its checks, mismatch, start-up and compensation."""
    model = model_of(candidate)
    rows = list(checks(spec, evaluator, candidate))
    try:
        sigma, terms = sigma_vref(evaluator, candidate, model)
        release = release_units(evaluator, candidate, model)
        target = evaluator.point(model, "tt", 27.0).vref_v
    except (PredictError, mos.MosError) as error:
        sigma, terms, release, target = math.nan, {}, 0, 0.0
        rows.append(Check("model_range", math.inf, 0.0, "max", "",
                          f"the model cannot evaluate the solution ({error})"))
    try:
        miller = compensation_units(spec, evaluator, candidate, model)
    except SizeError:
        miller = MILLER_MAX_UNITS
    rows += loop_checks(spec, evaluator, candidate, model, miller)
    return Solution(candidate, score_ppm, tuple(rows), sigma, terms, release, miller, target)


def solve(spec, evaluator, jobs=1, rounds=DESCENT_ROUNDS, start=None, report=None):
    """The candidate where the descent from START settles, or SizeError with its reason."""
    candidate = start or start_candidate(evaluator.fit_dir)
    with Descent(spec, evaluator, jobs) as descent:
        for _ in range(SEGMENT_ROUNDS):
            (value, candidate), settled = descent.run(candidate, rounds, report)
            trimmed = trim_fit(evaluator, candidate)
            if not settled or trimmed is None or trimmed.segment == candidate.segment:
                break
            candidate = trimmed
    solution = finish(spec, evaluator, candidate, value)
    failed = [row for row in solution.checks if not row.passed]
    if failed:
        # A measured miss says more than a figure the model could not evaluate
        row = max(failed, key=lambda row: (math.isfinite(row.value), relative_miss(row)))
        error = SizeError(f"constraint {row.name} ({row.about}) is not met: best {row.value:.4g} {row.unit}, "
                          f"{'at most' if row.sense == 'max' else 'at least'} {row.limit:.4g} {row.unit}")
    elif not settled:
        error = SizeError(f"the descent did not settle in {rounds} rounds; last box TC {value:.3f} ppm/C")
    else:
        return solution
    error.solution = solution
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
                             ("load_w_um", 2.0), ("load_l_um", LOAD_L_UM), ("miller_units", solution.miller)]),
        "",
        _table("follower", [("w_um", FOLLOWER_W_UM), ("l_um", FOLLOWER_L_UM), ("fingers", 2)]),
        "",
        _table("mirror", [("unit_w_um", 2.0), ("unit_l_um", MIRROR_L_UM), ("pm14_units", PM14_UNITS),
                          ("pm15_units", candidate.pm15), ("pm16_units", candidate.pm16),
                          ("curv_units", list(CURV_UNITS)), ("bias_units", BIAS_UNITS),
                          ("sense_units", SENSE_UNITS), ("q8_feed_units", Q8_FEED_UNITS),
                          ("rd_feed_units", RD_FEED_UNITS)]),
        "",
        _table("compensation", [("rc_units", candidate.rc), ("m_ratio", candidate.m_ratio),
                                ("nm17_w_um", candidate.nm17_w_um), ("nm17_l_um", MOS_L_UM),
                                ("nm18_w_um", candidate.nm18_w_um), ("nm18_l_um", MOS_L_UM),
                                ("rd_units", candidate.rd), ("q8_units", Q8_UNITS),
                                ("q9_units", Q9_UNITS)]),
        "",
        _table("startup", [("pulldown_devices", 16), ("pulldown_w_um", 0.3), ("pulldown_l_um", 50.0),
                           ("inject_w_um", 0.5), ("inject_l_um", 10.0), ("release_units", solution.release),
                           ("q10_units", Q10_UNITS), ("q10_copy_units", Q10_COPY_UNITS), ("hold_units", 1)]),
        "",
        _table("logic", [("pmos_w_um", 1.0), ("nmos_w_um", 0.5), ("switch_w_um", 1.0), ("l_um", 0.5)]),
        "",
        _table("capacitor", [("unit_w_um", CAP_UNIT_W_UM), ("unit_l_um", CAP_UNIT_L_UM)]),
        "",
        _table("target", [("vref_v", round(solution.target_v, 4))],
               "Vref of the model at tt, 27 C and the reset code. The benches void a DC point\n"
               "# more than 10 % away from it."),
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
            ("alpha_zero", model.alpha_zero), ("alpha_step", model.alpha_step),
            ("beta", model.beta), ("m_ratio", candidate.m_ratio),
            ("nm17_w_um", candidate.nm17_w_um), ("nm17_l_um", MOS_L_UM),
            ("nm18_w_um", candidate.nm18_w_um), ("nm18_l_um", MOS_L_UM),
            ("sense_units", SENSE_UNITS), ("bias_units", BIAS_UNITS),
            ("q8_feed", Q8_FEED_UNITS), ("q8_units", Q8_UNITS),
            ("rd_feed", RD_FEED_UNITS), ("rd_kohm", model.rd_ohm / 1e3),
            ("q9_units", Q9_UNITS)],
            f"Resistors at 27 C from {unit:.1f} ohm per strip at res_typ."),
        "",
        _table("sizing", [("box_tc_ppm", round(solution.score, 3)),
                          ("sigma_vref_mv", round(solution.sigma_v * 1e3, 3))]
               + [(f"sigma_{key}_mv", round(float(value) * 1e3, 3)) for key, value in solution.terms.items()],
               "Figures of the solve, written for reading; nothing reads them back."),
        "",
        _table("sizing.checks", [(row.name, round(row.value, 4)) for row in solution.checks],
               "Each constraint's value; its limit is in hoptrim/size.py and the limits file."),
    ]
    return "\n".join(parts) + "\n"


def write(solution, path=OUT, command="hoptrim size bandgap",
          sources="signoff/bandgap.limits.toml and models/fit"):
    from hoptrim.files import write_whole
    return write_whole(Path(path), render_design(solution, command, sources))
