# ----------------------------------------------------------------------------
# predict.py    Vref(T) of a design from the fits
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from hoptrim import curve, derive, kitcard, spice, vbe
from hoptrim.design import ROOT
from hoptrim.fit import hbt, mos, store

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
TEMPS_C = tuple(float(t) for t in range(-40, 130, 5))
RESISTOR_TNOM_C = 27.0
NMOS            = "sg13_hv_nmos"


class PredictError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    mos:  str
    hbt:  str
    res:  str


@dataclass(frozen=True)
class Model:
    status:         str
    q2_units:       int
    ratio:          int
    r5_ohm:         float
    r8_ohm:         float
    r9_ohm:         float
    rc_ohm:         float
    mag_reset:      int
    mag_ratio_zero: float
    mag_step:       float
    mag_codes:      int
    curv_reset:     int
    curv_codes:     int
    alpha_zero:     float
    alpha_step:     float
    beta:           float
    m_ratio:        int
    sense_units:    int
    bias_units:     int
    q8_feed:        int
    q8_units:       int
    rd_feed:        int
    rd_ohm:         float
    q9_units:       int
    nm17_w_um:      float
    nm17_l_um:      float
    nm18_w_um:      float
    nm18_l_um:      float


@dataclass(frozen=True)
class Point:
    temp_c:      float
    vref_v:      float
    first_v:     float
    vbe2_v:      float
    ictat_a:     float
    inm18_a:     float
    icq5_a:      float
    follower_a:  float
    gate17_v:    float
    gate18_v:    float
    excess_a:    float


@dataclass(frozen=True)
class Prediction:
    design:       str
    status:       str
    corner:       Corner
    codes:        tuple
    points:       tuple
    box_tc_ppm:   float
    first_tc_ppm: float
    extrema:      tuple
    t1_c:         object


# ============================================================================
# Inputs
# ============================================================================

def parse_codes(text):
    parts = str(text).split(",")
    if len(parts) != 2:
        raise PredictError(f"codes '{text}' must be two whole numbers, mag,curv")
    try:
        return int(parts[0]), int(parts[1])
    except ValueError:
        raise PredictError(f"codes '{text}' must be two whole numbers, mag,curv") from None


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise PredictError(f"{limits}: limits file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictError(f"{limits}: not a readable TOML file ({error})") from None
    found = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        process = entry.get("process")
        if not isinstance(name, str) or not isinstance(process, str):
            raise PredictError(f"{limits}: a corner without name or process")
        found[name] = Corner(name, f"mos_{process}", f"hbt_{entry.get('hbt', 'typ')}",
                             f"res_{entry.get('res', 'typ')}")
    if not found:
        raise PredictError(f"{limits}: no corners")
    return found


def _number(table, key, where, kind=float, least=None):
    if key not in table:
        raise PredictError(f"{where}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictError(f"{where}: key '{key}' is not a number ({value!r})")
    if kind is int and not isinstance(value, int):
        raise PredictError(f"{where}: key '{key}' must be a whole number ({value!r})")
    if not math.isfinite(value) or (least is not None and value < least):
        raise PredictError(f"{where}: key '{key}' is {value}, below {least}")
    return kind(value)


def load_model(path):
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: design file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: not a readable TOML file ({error})") from None

    npn = data.get("npn_array")
    values = data.get("prediction")
    if not isinstance(npn, dict):
        raise PredictError(f"{path}: table [npn_array] is missing")
    if not isinstance(values, dict):
        raise PredictError(f"{path}: table [prediction] is missing")
    where = f"{path} [prediction]"

    def number(key, kind=float, least=0.0):
        return _number(values, key, where, kind, least)

    model = Model(
        status         = str(values.get("status", data.get("status", ""))),
        q2_units       = _number(npn, "q2_units", f"{path} [npn_array]", int, 1),
        ratio          = _number(npn, "ratio", f"{path} [npn_array]", int, 2),
        r5_ohm         = number("r5_kohm") * 1e3,
        r8_ohm         = number("r8_kohm") * 1e3,
        r9_ohm         = number("r9_kohm") * 1e3,
        rc_ohm         = number("rc_kohm") * 1e3,
        mag_reset      = number("mag_reset", int),
        mag_ratio_zero = number("mag_ratio_zero"),
        mag_step       = number("mag_step"),
        mag_codes      = number("mag_codes", int, 2),
        curv_reset     = number("curv_reset", int),
        curv_codes     = number("curv_codes", int, 2),
        alpha_zero     = number("alpha_zero"),
        alpha_step     = number("alpha_step"),
        beta           = number("beta"),
        m_ratio        = number("m_ratio", int, 1),
        sense_units    = number("sense_units", int, 1),
        bias_units     = number("bias_units", int, 1),
        q8_feed        = number("q8_feed", int, 1),
        q8_units       = number("q8_units", int, 1),
        rd_feed        = number("rd_feed", int, 1),
        rd_ohm         = number("rd_kohm") * 1e3,
        q9_units       = number("q9_units", int, 1),
        nm17_w_um      = number("nm17_w_um"),
        nm17_l_um      = number("nm17_l_um"),
        nm18_w_um      = number("nm18_w_um"),
        nm18_l_um      = number("nm18_l_um"),
    )
    # Rc of 0 means no resistor across Q2's junction
    if model.rc_ohm == 0:
        model = dataclasses.replace(model, rc_ohm=math.inf)
    for key in ("r5_ohm", "r8_ohm", "r9_ohm", "rd_ohm", "mag_ratio_zero", "alpha_zero",
                "alpha_step", "beta", "nm17_w_um", "nm17_l_um", "nm18_w_um", "nm18_l_um"):
        if getattr(model, key) <= 0:
            raise PredictError(f"{where}: {key} must be above 0")
    return model


# ============================================================================
# Circuit at one temperature
# ============================================================================

def ratio_of_code(model, mag):
    """Q2 over Q1 collector current, R6eff/R7, at a magnitude code."""
    if not 0 <= mag < model.mag_codes:
        raise PredictError(f"magnitude code {mag} is outside 0 to {model.mag_codes - 1}")
    return model.mag_ratio_zero + mag * model.mag_step


def alpha_of_code(model, curv):
    """PM15 over PM14, the fixed units and the switched ones, at a curvature code."""
    if not 0 <= curv < model.curv_codes:
        raise PredictError(f"curvature code {curv} is outside 0 to {model.curv_codes - 1}")
    return model.alpha_zero + curv * model.alpha_step


def _resistance(value_ohm, sheet_factor, card, temp_c):
    delta = temp_c - RESISTOR_TNOM_C
    return value_ohm * sheet_factor * (1 + card.tc1 * delta + card.tc2 * delta * delta)


def _emission(fits, low_a, high_a, temp_c):
    pair = vbe.nearest_pair(low_a, high_a, fits.pairs)
    return hbt.emission(pair.nf, pair.tnf_per_k, fits.tnom_c, temp_c)


def _vbe_at_bias(fits, bias, current, temp_c, what="VBE"):
    try:
        return vbe.evaluate(fits, bias, current, [temp_c])[0]
    except vbe.VbeError as error:
        raise PredictError(f"{what}: {error}") from None


def _vbe_at(fits, current, temp_c, what):
    return _vbe_at_bias(fits, "constant", current, temp_c, what)


def _vbe_below(fits, current, temp_c, what):
    """VBE of one emitter, carried below the fit's least current on the ideal law."""
    if not current > 0:
        raise PredictError(f"{temp_c:g} C, {what}: current {current:.3g} A is not positive")
    least = min(fits.currents("constant"))
    if current >= least:
        return _vbe_at(fits, current, temp_c, what)

    # Q8 and Q9 run under 0.1 uA when cold, where no curve was fitted. The fitted VBE at
    # the least current steps down by nF VT ln(I/Imin), with nF of the lowest pair.
    thermal = hbt.thermal_voltage(temp_c + hbt.KELVIN)
    step = _emission(fits, current, least, temp_c) * thermal * math.log(current / least)
    return _vbe_at(fits, least, temp_c, what) + step


def _drain(nmos, width, length, gate, drain, source, temp_c, what):
    try:
        return mos.drain_current(nmos, NMOS, width, length, gate, drain, source, temp_c)
    except mos.MosError as error:
        raise PredictError(f"{temp_c:g} C, {what}: {error}") from None


def clamped_gate(fits, feed, rd, units, temp_c):
    """Voltage of node p17, where PM20's feed splits into Rd and the units of Q9."""
    most = max(fits.currents("constant"))

    def surplus(log_unit):
        unit = math.exp(log_unit)
        return units * unit + _vbe_below(fits, unit, temp_c, "Q9") / rd - feed

    # Q9 takes at most all of the feed, and the root lies below that
    high = math.log(min(feed / units, most))
    if surplus(high) < 0:
        raise PredictError(f"{temp_c:g} C: Q9 carries more than {most:g} A per emitter, "
                           f"above the fitted currents")
    low = high - 60.0
    if surplus(low) > 0:
        raise PredictError(f"{temp_c:g} C: no voltage of p17 balances PM20's {feed:.3g} A")
    unit = math.exp(brentq(surplus, low, high, xtol=1e-12, maxiter=200))
    return _vbe_below(fits, unit, temp_c, "Q9")


@dataclass(frozen=True)
class Shifts:
    """Errors of one part: Q2's VBE and the pair's VBE step in volts, and the
    relative errors of the PTAT gain (1/R8), of NM17's current and of alpha."""
    vbe2_v:     float = 0.0
    delta_v:    float = 0.0
    ptat_gain:  float = 0.0
    ictat_gain: float = 0.0
    alpha_gain: float = 0.0


NO_SHIFTS = Shifts()


def solve_point(model, fits, nmos, sheet, card, r, alpha, temp_c, shifts=NO_SHIFTS):
    temp_k = temp_c + hbt.KELVIN
    thermal = hbt.thermal_voltage(temp_k)
    r5, r8, r9, rc, rd = (_resistance(value, sheet, card, temp_c)
                          for value in (model.r5_ohm, model.r8_ohm, model.r9_ohm, model.rc_ohm,
                                        model.rd_ohm))
    r8 = r8 / (1 + shifts.ptat_gain)
    alpha = alpha * (1 + shifts.alpha_gain)

    # Core currents and VBE2
    q2_unit_guess = 1e-6
    nf = _emission(fits, q2_unit_guess / model.ratio, q2_unit_guess, temp_c)
    i1 = nf * thermal * math.log(model.ratio * r) / r8
    q2_unit = r * i1 / model.q2_units
    nf = _emission(fits, q2_unit / model.ratio, q2_unit, temp_c)
    i1 = nf * thermal * math.log(model.ratio * r) / r8
    q2_unit = r * i1 / model.q2_units
    vbe2 = _vbe_at(fits, q2_unit, temp_c, "Q2 unit") + shifts.vbe2_v

    # A shift of the VBE step adds to the junction difference on R8
    extra = (1 + r) * shifts.delta_v / r8
    first = derive.first_order_vref(vbe2, nf, temp_k, r5, r8, r9, rc, r, model.ratio) + extra * (r5 + r9)

    # NM10's current, less the share that PM12 returns through NM9
    share = model.sense_units / (model.sense_units + model.bias_units)
    follower = float(derive.follower_current(vbe2, nf, temp_k, r8, rc, r, model.ratio,
                                             model.sense_units, model.bias_units)) + extra * share

    # Gates of NM17 and NM18 from NM10's mirror
    gate17 = clamped_gate(fits, model.rd_feed / model.sense_units * follower, rd,
                          model.q9_units, temp_c)
    q8_unit = model.q8_feed / model.sense_units * follower / model.q8_units
    gate18 = _vbe_below(fits, q8_unit, temp_c, "Q8")

    # NM11 holds NM17's drain a little above vref, where NM17 is saturated, so the
    # first-order term stands in for it
    ictat = _drain(nmos, model.nm17_w_um, model.nm17_l_um, gate17, first, 0.0, temp_c, "NM17")
    ictat = ictat * (1 + shifts.ictat_gain)
    if not ictat > 0:
        raise PredictError(f"{temp_c:g} C: NM17 carries {ictat:.3g} A, no current for Q6 and Q7")

    # Q7 (one unit, beta ICTAT) sets the base of Q6 (M units), whose emitter is NM18's
    # drain, so NM18's VDS is the VBE step between Q7 and Q6 at Q6's current. Only the
    # step enters, so Q7 needs no fitted VBE.
    q7 = model.beta * ictat
    step = _emission(fits, q7 / model.m_ratio, q7, temp_c) * thermal

    def mismatch(log_i6):
        drain = step * (math.log(model.m_ratio * q7) - log_i6)
        return math.log(_drain(nmos, model.nm18_w_um, model.nm18_l_um, gate18, drain, 0.0,
                               temp_c, "NM18")) - log_i6

    # Q6 at M beta ICTAT leaves NM18 no VDS, so the root lies below it
    high = math.log(model.m_ratio * q7) - 1e-9
    low = high - 40.0
    inm18 = math.exp(brentq(mismatch, low, high, xtol=1e-12, maxiter=200))

    # Below T1 the circuit saturates Q6, which then carries no more than PM15 and PM16
    # give. INM18 and the excess there are NM18's draw with Q6 active, whose sign holds.
    excess = alpha * ictat - inm18
    icq5 = max(0.0, excess)

    # Refuse a current that the MOS fit has not seen where it reaches Vref, which is
    # while Q5 conducts. NM17 falls under the fit's least current when cold, where Q5 is
    # off and its current reaches no output, so only its upper edge holds always.
    window = nmos.devices[NMOS]
    checked = [("NM17", ictat), ("NM18", inm18)] if icq5 > 0 else []
    if ictat > window.current_max_a:
        checked.append(("NM17", ictat))
    for name, current in checked:
        if not window.current_min_a <= current <= window.current_max_a:
            raise PredictError(f"{temp_c:g} C: {name} carries {current:.3g} A, outside the fitted "
                               f"{window.current_min_a:g} A to {window.current_max_a:g} A")

    return Point(temp_c, first + r9 * icq5, first, vbe2, ictat, inm18, icq5, follower,
                 gate17, gate18, excess)


# ============================================================================
# Curve
# ============================================================================

def crossover(points):
    """Lowest temperature where alpha ICTAT crosses INM18 in either sense, or None."""
    points = sorted(points, key=lambda point: point.temp_c)
    for a, b in zip(points, points[1:]):
        da, db = a.excess_a, b.excess_a
        if (da > 0 >= db) or (da <= 0 < db):
            return a.temp_c + (b.temp_c - a.temp_c) * da / (da - db)
    return None


@dataclass(frozen=True)
class Inputs:
    corner: Corner
    fits:   object
    nmos:   object
    card:   object
    sheet:  float


def corner_inputs(corner_name="tt", fit_dir=None, limits=LIMITS):
    table = corners(limits)
    if corner_name not in table:
        raise PredictError(f"unknown corner '{corner_name}' (known: {', '.join(table)})")
    corner = table[corner_name]
    fit_dir = Path(fit_dir) if fit_dir else store.FIT_DIR
    fits = vbe.load(corner.hbt, fit_dir)
    nmos = mos.load(corner.mos, fit_dir)
    try:
        card = kitcard.rppd(corner.res)
        sheet = card.rsh / kitcard.rppd("res_typ").rsh
    except kitcard.CardError as error:
        raise PredictError(str(error)) from None
    return Inputs(corner, fits, nmos, card, sheet)


def predict_model(model, inputs, codes=(8, 4), temps_c=TEMPS_C, shifts=NO_SHIFTS, design=""):
    mag, curv = codes
    r = ratio_of_code(model, mag)
    alpha = alpha_of_code(model, curv)
    points = tuple(solve_point(model, inputs.fits, inputs.nmos, inputs.sheet, inputs.card, r, alpha,
                               t, shifts) for t in temps_c)
    temps = [p.temp_c for p in points]
    vrefs = [p.vref_v for p in points]
    try:
        box = curve.box_tc_ppm(temps, vrefs)
        first = curve.box_tc_ppm(temps, [p.first_v for p in points])
        found = tuple(curve.extrema(temps, vrefs))
    except curve.CurveError as error:
        raise PredictError(str(error)) from None

    return Prediction(str(design), model.status, inputs.corner, (mag, curv), points, box, first,
                      found, crossover(points))


def predict(design, corner_name="tt", codes=(8, 4), fit_dir=None, limits=LIMITS,
            temps_c=TEMPS_C):
    model = load_model(design)
    inputs = corner_inputs(corner_name, fit_dir, limits)
    return predict_model(model, inputs, codes, temps_c, design=design)


# ============================================================================
# Output
# ============================================================================

def render(result):
    mag, curv = result.codes
    lines = [f"# hoptrim predict {result.design} --corner {result.corner.name} "
             f"--codes {mag},{curv}"]
    if result.status:
        lines.append(f"# design status: {result.status}")
    lines.append(f"# corner: {result.corner.mos}, {result.corner.hbt}, {result.corner.res}")
    lines.append(f"{'temp_c':>7} {'vref_v':>10} {'first_v':>10} {'p17_v':>8} {'q8_v':>8} "
                 f"{'ictat_ua':>9} {'icq5_ua':>9}")
    for p in result.points:
        lines.append(f"{p.temp_c:7.1f} {p.vref_v:10.6f} {p.first_v:10.6f} {p.gate17_v:8.4f} "
                     f"{p.gate18_v:8.4f} {p.ictat_a * 1e6:9.4f} {p.icq5_a * 1e6:9.4f}")
    extrema = ", ".join(f"{e.kind} {e.temp_c:.1f}" for e in result.extrema) or "none"
    t1 = "none in range" if result.t1_c is None else f"{result.t1_c:.1f}"
    lines += [
        f"box_tc_ppm       {result.box_tc_ppm:.3f}",
        f"first_tc_ppm     {result.first_tc_ppm:.3f}",
        f"extrema_c        {extrema}",
        f"t1_c             {t1}",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# First-order Vref against ngspice
# ============================================================================

PAIR_CURRENT_A = 2e-6
PAIR_TEMPS_C   = (-40.0, 27.0, 125.0)
PAIR_LIMIT_PCT = 0.1


def pair_deck(corner, current, ratio):
    """One Q2 unit and ratio Q1 units, each side diode-connected at I0 T/T0."""
    source = f"{current:.6e} * (temper + {hbt.KELVIN}) / {hbt.T0}"
    lines = [
        f"* Q2 unit and {ratio} Q1 units at PTAT currents, {corner}",
        f".lib cornerHBT.lib {corner}",
        hbt.OPTIONS,
        f"B2 0 b2 I = {source}",
        f"B1 0 b1 I = {source}",
        "X2 b2 b2 0 0 npn13G2 Nx=1",
    ]
    lines += [f"X1_{index} b1 b1 0 0 npn13G2 Nx=1" for index in range(1, ratio + 1)]
    control = spice.control([
        f"dc temp {hbt.TEMP_MIN_C:g} {hbt.TEMP_MAX_C:g} {hbt.SWEEP_STEP_C:g}",
        "wrdata pair.txt v(b2) v(b1)",
    ])
    return "\n".join(lines) + "\n" + control + ".end\n"


def read_pair(path):
    """Temperatures, VBE2 and VBE1 of the pair run, on the fit's grid."""
    rows = spice.read_table(Path(path), 3)
    temps = [row[0] for row in rows]
    expected = [float(t) for t in hbt.sweep_temps()]
    if len(temps) != len(expected) or max(abs(a - b) for a, b in zip(temps, expected)) > 1e-6:
        raise PredictError(f"{Path(path).name}: {len(temps)} temperatures, expected {len(expected)}")
    return temps, [row[1] for row in rows], [row[2] for row in rows]


def simulate_pair(corner, current, ratio, folder=None):
    job = spice.Job(f"pair_{corner}", pair_deck(corner, current, ratio), ("pair.txt",))
    return spice.run([job], lambda item, files: read_pair(files["pair.txt"]), folder=folder)[0]


def first_order_against_ngspice(design, corner="hbt_typ", current=PAIR_CURRENT_A,
                                temps_c=PAIR_TEMPS_C, fit_dir=None, folder=None, simulated=None):
    """derive.first_order_vref from the fits against G VBE2 + K dVBE of a pair run.

    Both sides use the design's resistors at their drawn values, r = 1.
    simulated replaces the ngspice run, for tests.
    """
    model = load_model(design)
    fits = vbe.load(corner, fit_dir)
    temps, vbe2_sim, vbe1_sim = simulated or simulate_pair(corner, current, model.ratio, folder)
    gain = 1.0 + (model.r5_ohm + model.r9_ohm) / model.rc_ohm
    ptat_gain = 2.0 * (model.r5_ohm + model.r9_ohm) / model.r8_ohm

    rows = []
    for temp in temps_c:
        where = f"pair run at {temp:g} C"
        try:
            index = hbt.at(temps, list(range(len(temps))), temp, where)
        except hbt.FitError as error:
            raise PredictError(str(error)) from None
        index = int(index)
        vbe2_v = vbe2_sim[index]
        delta_v = vbe2_v - vbe1_sim[index]
        ngspice_v = gain * vbe2_v + ptat_gain * delta_v

        fitted = _vbe_at_bias(fits, "ptat", current, temp)
        nf = _emission(fits, current / model.ratio, current, temp)
        model_v = derive.first_order_vref(fitted, nf, temp + hbt.KELVIN, model.r5_ohm,
                                          model.r8_ohm, model.r9_ohm, model.rc_ohm, 1.0,
                                          model.ratio)
        model_v = float(model_v)
        error = (model_v - ngspice_v) / ngspice_v * 100
        rows.append({"temp_c": temp, "model_v": model_v, "ngspice_v": ngspice_v,
                     "vbe2_v": vbe2_v, "delta_vbe_mv": delta_v * 1e3, "error_pct": error,
                     "pass": bool(abs(error) <= PAIR_LIMIT_PCT)})
    return rows
