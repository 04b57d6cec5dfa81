# ----------------------------------------------------------------------------
# vbe.py    VBE(T) of the npn13G2 from the fits
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from hoptrim import kitcard
from hoptrim.fit import hbt, store

# Largest gap of the card's mapping from the fitted curve. A factor 2 in the ln
# term or a swapped TNF moves it by 6 mV or more.
CARD_GAP_LIMIT_MV = 1.5

# vbe() against a fresh ngspice run (DR2)
NGSPICE_LIMIT_MV  = 0.3
NGSPICE_LIMIT_PCT = 0.3
NGSPICE_HOT_C     = 125.0

# Currents between the fitted ones, stepped from below (0.15, 4.5 uA) and from above
CHECK_TEMPS    = (-40.0, 27.0, 125.0)
CHECK_CURRENTS = (1.5e-7, 5.5e-7, 2e-6, 4.5e-6, 6e-6)

# Relative slack at the ends of the fitted range, for values computed as 0.1 * 1e-6
RANGE_SLACK = 1e-9


class VbeError(Exception):
    pass


@dataclass(frozen=True)
class Curve:
    current_a:      float
    vg0_v:          float
    vbe_t0_v:       float
    eta_minus_zeta: float
    vbe_raw_v:      tuple


@dataclass(frozen=True)
class Pair:
    name:      str
    low_a:     float
    high_a:    float
    nf:        float
    tnf_per_k: float


@dataclass(frozen=True)
class Fits:
    corner:      str
    t0_k:        float
    temp_min_c:  float
    temp_max_c:  float
    tnom_c:      float
    raw_temps_c: tuple
    curves:      dict
    pairs:       tuple

    def currents(self, bias):
        return [curve.current_a for curve in self.curves[bias]]


# ============================================================================
# Fit file
# ============================================================================

def _table(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise store.FitFileError(f"{where}: table '{key}' is missing")
    return value


def _numbers(table, key, where, count):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, list) or len(values) != count:
        raise store.FitFileError(f"{where}: key '{key}' is not a list of {count} numbers")
    return tuple(store.require({key: value}, key, where) for value in values)


def load(corner, fit_dir=None):
    if corner not in hbt.CORNERS:
        raise VbeError(f"unknown HBT corner '{corner}' (known: {', '.join(hbt.CORNERS)})")
    path = Path(fit_dir or store.FIT_DIR) / hbt.file_name(corner)
    data = store.load(path)
    where = path.name

    if data.get("corner") != corner:
        raise store.FitFileError(f"{where}: holds corner {data.get('corner')!r}, expected '{corner}'")
    raw_temps = _numbers(data, "raw_temps_c", where, len(hbt.REPORT_TEMPS))

    # Curves per bias
    curves = {}
    for bias in hbt.BIASES:
        entries = []
        for name, table in _table(data, bias, where).items():
            inner = f"{where} [{bias}.{name}]"
            entries.append(Curve(
                current_a      = store.require(table, "current_a", inner),
                vg0_v          = store.require(table, "vg0_v", inner),
                vbe_t0_v       = store.require(table, "vbe_t0_v", inner),
                eta_minus_zeta = store.require(table, "eta_minus_zeta", inner),
                vbe_raw_v      = _numbers(table, "vbe_raw_v", inner, len(raw_temps)),
            ))
        if not entries:
            raise store.FitFileError(f"{where}: table '{bias}' holds no fitted current")
        if any(entry.current_a <= 0 for entry in entries):
            raise store.FitFileError(f"{where}: table '{bias}' holds a current that is not positive")
        curves[bias] = sorted(entries, key=lambda entry: entry.current_a)

    # nF pairs
    nf_table = _table(data, "nf", where)
    pairs = []
    for name, table in nf_table.items():
        if not isinstance(table, dict):
            continue
        inner = f"{where} [nf.{name}]"
        pairs.append(Pair(
            name      = name,
            low_a     = store.require(table, "low_a", inner),
            high_a    = store.require(table, "high_a", inner),
            nf        = store.require(table, "nf", inner),
            tnf_per_k = store.require(table, "tnf_per_k", inner),
        ))
    if not pairs:
        raise store.FitFileError(f"{where}: table 'nf' holds no pair")
    if any(pair.low_a <= 0 or pair.high_a <= pair.low_a for pair in pairs):
        raise store.FitFileError(f"{where}: an nF pair has currents out of order")

    return Fits(
        corner      = corner,
        t0_k        = store.require(data, "t0_k", where),
        temp_min_c  = store.require(data, "temp_min_c", where),
        temp_max_c  = store.require(data, "temp_max_c", where),
        tnom_c      = store.require(nf_table, "tnom_c", f"{where} [nf]"),
        raw_temps_c = raw_temps,
        curves      = curves,
        pairs       = tuple(pairs),
    )


# ============================================================================
# Evaluation
# ============================================================================

def nearest_current(current, currents):
    """The fitted current nearest in log; the lower one on a tie."""
    # Distances are rounded so that a tie in exact arithmetic stays a tie in floats
    return min(currents, key=lambda fitted: (round(abs(math.log(current / fitted)), 12), fitted))


def nearest_pair(low, high, pairs):
    """The nF pair whose geometric mean is nearest in log to that of the step."""
    centre = math.sqrt(low * high)
    distances = [abs(math.log(math.sqrt(pair.low_a * pair.high_a) / centre)) for pair in pairs]
    return pairs[distances.index(min(distances))]


def curve_vbe(curve, t0_k, temp_c):
    temp_k = temp_c + hbt.KELVIN
    return (curve.vg0_v - (curve.vg0_v - curve.vbe_t0_v) * temp_k / t0_k
            - curve.eta_minus_zeta * hbt.thermal_voltage(temp_k) * math.log(temp_k / t0_k))


def _check_inputs(fits, bias, current, temps_c):
    if bias not in fits.curves:
        raise VbeError(f"unknown bias '{bias}' (known: {', '.join(hbt.BIASES)})")

    currents = fits.currents(bias)
    low, high = min(currents), max(currents)
    if not isinstance(current, (int, float)) or not math.isfinite(current):
        raise VbeError(f"current {current!r} is not a finite number")
    if not low * (1 - RANGE_SLACK) <= current <= high * (1 + RANGE_SLACK):
        raise VbeError(f"current {current:g} A is outside the fitted range {low:g} A to {high:g} A")

    if len(temps_c) == 0:
        raise VbeError("no temperature given")
    for temp in temps_c:
        if not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise VbeError(f"temperature {temp!r} is not a finite number")
        if not fits.temp_min_c <= temp <= fits.temp_max_c:
            raise VbeError(f"temperature {temp:g} C is outside the fitted range "
                           f"{fits.temp_min_c:g} C to {fits.temp_max_c:g} C")


def evaluate(fits, bias, current, temps_c):
    """VBE in volts, stepped from the nearest fitted current with nF(T) VT ln(I/I1)."""
    temps_c = list(temps_c)
    _check_inputs(fits, bias, current, temps_c)

    # Start curve and nF pair
    start = nearest_current(current, fits.currents(bias))
    curve = next(item for item in fits.curves[bias] if item.current_a == start)
    pair = nearest_pair(min(current, start), max(current, start), fits.pairs)

    # Step in current
    values = []
    for temp in temps_c:
        temp_k = temp + hbt.KELVIN
        emission = hbt.emission(pair.nf, pair.tnf_per_k, fits.tnom_c, temp)
        step = emission * hbt.thermal_voltage(temp_k) * math.log(current / start)
        values.append(curve_vbe(curve, fits.t0_k, temp) + step)
    if not all(math.isfinite(value) for value in values):
        raise VbeError(f"{fits.corner} {bias} {current:g} A: VBE is not finite")
    return values


def vbe(corner, bias, current, temps_c, fit_dir=None):
    if corner not in hbt.CORNERS:
        raise VbeError(f"unknown HBT corner '{corner}' (known: {', '.join(hbt.CORNERS)})")
    if bias not in hbt.BIASES:
        raise VbeError(f"unknown bias '{bias}' (known: {', '.join(hbt.BIASES)})")
    return evaluate(load(corner, fit_dir), bias, current, temps_c)


# ============================================================================
# Card mapping
# ============================================================================

def card_vbe(temp_c, vbe0, zeta, card, t0_k=hbt.T0):
    """VBE(T) of the card's own mapping, VBE0 taken at t0_k.

    ngspice's VBIC scales the bracket by 1 + TNF (T - Tnom), so the bracket's
    value at T0 is VBE0 / (1 + TNF (T0 - Tnom)). With T0 = Tnom = 300.15 K the
    divisor is exactly 1.
    """
    temp_k = temp_c + hbt.KELVIN
    tnom_k = card.tnom_c + hbt.KELVIN
    bracket0 = vbe0 / (1 + card.tnf * (t0_k - tnom_k))
    bracket = (card.ea - (card.ea - bracket0) * temp_k / t0_k
               - (card.xis - card.nf * zeta) * hbt.thermal_voltage(temp_k) * math.log(temp_k / t0_k))
    return (1 + card.tnf * (temp_k - tnom_k)) * bracket


def card_check(corner, fit_dir=None, card=None, models=None):
    """Fitted VBE(T) against the card's mapping at -40, 27 and 125 C, one row per point."""
    fits = load(corner, fit_dir)
    if card is None:
        try:
            card = kitcard.npn13g2(models)
        except kitcard.CardError as error:
            raise VbeError(str(error)) from None

    t0_c = fits.t0_k - hbt.KELVIN
    matches = [index for index, temp in enumerate(fits.raw_temps_c) if abs(temp - t0_c) < 1e-9]
    if len(matches) != 1:
        raise VbeError(f"{corner}: no simulated VBE at T0 ({t0_c:g} C) in the fit file")

    rows = []
    for bias in hbt.BIASES:
        for curve in fits.curves[bias]:
            vbe0 = curve.vbe_raw_v[matches[0]]
            for temp in CHECK_TEMPS:
                fitted = curve_vbe(curve, fits.t0_k, temp)
                mapped = card_vbe(temp, vbe0, hbt.ZETA[bias], card, fits.t0_k)
                gap = (fitted - mapped) * 1e3
                if not math.isfinite(gap):
                    raise VbeError(f"{corner} {bias} {curve.current_a:g} A: card gap is not finite")
                rows.append({
                    "corner":    corner,
                    "bias":      bias,
                    "current_a": curve.current_a,
                    "temp_c":    temp,
                    "fitted_v":  fitted,
                    "card_v":    mapped,
                    "gap_mv":    gap,
                    "limit_mv":  CARD_GAP_LIMIT_MV,
                    "pass":      abs(gap) <= CARD_GAP_LIMIT_MV,
                })
    return rows


# ============================================================================
# Against ngspice
# ============================================================================

def within_ngspice_limits(temp_c, model_v, ngspice_v):
    gap = abs(model_v - ngspice_v)
    if not gap * 1e3 <= NGSPICE_LIMIT_MV:
        return False
    if temp_c == NGSPICE_HOT_C and not gap / abs(ngspice_v) * 100 <= NGSPICE_LIMIT_PCT:
        return False
    return True


def simulated_at(corner, points, temps_c, workers=1, folder=None):
    """Fresh ngspice VBE at the given (bias, current) points and temperatures."""
    sweeps = hbt.simulate(corner, workers=workers, folder=folder, plan=list(points))
    result = {}
    for point, (temps, values) in sweeps.items():
        where = f"{corner} {point[0]} {point[1]:g} A"
        try:
            result[point] = [hbt.at(temps, values, temp, where) for temp in temps_c]
        except hbt.FitError as error:
            raise VbeError(str(error)) from None
    return result


def vbe_against_ngspice(corner, currents=CHECK_CURRENTS, temps_c=CHECK_TEMPS, fit_dir=None,
                        workers=1, folder=None, fits=None, simulated=None):
    """vbe() at currents between the fitted ones against fresh ngspice runs.

    fits and simulated replace the fit file and the runs, for tests.
    """
    fits = fits or load(corner, fit_dir)
    points = [(bias, current) for bias in hbt.BIASES for current in currents]
    simulated = simulated or simulated_at(corner, points, temps_c, workers, folder)

    rows = []
    for bias, current in points:
        modelled = evaluate(fits, bias, current, temps_c)
        start = nearest_current(current, fits.currents(bias))
        curve = next(item for item in fits.curves[bias] if item.current_a == start)
        for temp, model_v, ngspice_v in zip(temps_c, modelled, simulated[(bias, current)]):
            gap = model_v - ngspice_v
            rows.append({
                "corner":    corner,
                "bias":      bias,
                "current_a": current,
                "from_a":    start,
                "temp_c":    temp,
                "step_mv":   (model_v - curve_vbe(curve, fits.t0_k, temp)) * 1e3,
                "model_v":   model_v,
                "ngspice_v": ngspice_v,
                "gap_mv":    gap * 1e3,
                "gap_pct":   gap / ngspice_v * 100,
                "pass":      within_ngspice_limits(temp, model_v, ngspice_v),
            })
    return rows


def worst(rows, key="gap_mv"):
    """The row with the largest magnitude of key; the first one on a tie."""
    if not rows:
        raise VbeError("no rows to judge")
    values = [abs(row[key]) for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise VbeError(f"a row's {key} is not finite")
    return rows[values.index(max(values))]
