# ----------------------------------------------------------------------------
# derive.py    Symbolic derivation of the core and its compensation
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy
import sympy

from hoptrim import files

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

SERIES_TERMS = 3
KEPT_POWER   = 4

COMMAND = "hoptrim derive"
PAPER   = ('Li and Feng, "Design of a CMOS bandgap reference circuit with '
           'high-order curvature compensation"')


class DeriveError(Exception):
    pass


class UnitsError(Exception):
    pass


# ============================================================================
# Symbols
# ============================================================================

SYMBOL = {}


def _make(names, **assumptions):
    made = [sympy.Symbol(name, **assumptions) for name in names.split()]
    SYMBOL.update((symbol.name, symbol) for symbol in made)
    return made


T, T0, T1, VT, k, q                 = _make("T T0 T1 VT k q", positive=True)
n, r, nF, beta_F, IS                = _make("n r nF beta_F IS", positive=True)
R2, R5, R6, R7, R8, R9, Rc          = _make("R2 R5 R6 R7 R8 R9 Rc", positive=True)
VBE, VBE2, VBE0, VG0, VTH0, mu      = _make("VBE VBE2 VBE0 VG0 VTH0 mu", positive=True)
S, W, L, WL17, WL18                 = _make("S W L WL17 WL18", positive=True)
alpha, beta, M, g, p                = _make("alpha beta M g p", positive=True)
ICTAT, ICQ5, P17, m18               = _make("ICTAT ICQ5 P17 m18", positive=True)
INM18, VDS18, VBE7, VBE8            = _make("INM18 VDS18 VBE7 VBE8", positive=True)
I10, Rd                             = _make("I10 Rd", positive=True)
sense, bias, feed8, feed17, n8      = _make("sense bias feed8 feed17 n8", positive=True)
channel_modulation,                 = _make("lambda", positive=True)
N, s                                = _make("N s", positive=True)
a, b, c, d, e                       = _make("a b c d e", positive=True)
eta, zeta                           = _make("eta zeta", real=True)
I1, I2, VX, VY, VE1, VE, VF, VB     = _make("I1 I2 VX VY VE1 VE VF VB", real=True)
VG7, VD18, VQ8, I9, VP17            = _make("VG7 VD18 VQ8 I9 VP17", real=True)
dVBE, shift                         = _make("dVBE x", real=True)
u                                   = _make(" ".join(f"u{j}" for j in range(5)), real=True)
w                                   = _make(" ".join(f"w{j}" for j in range(5)), real=True)

THERMAL = k * T / q

# Paper's resistor names onto the drawn core (doc/core.md section 4)
MAPPING         = {R5: R5 - R8, R8: R8, R9: R9}
INVERSE_MAPPING = {R5: R5 + R8, R8: R8, R9: R9}


# ============================================================================
# Solver
# ============================================================================

def solve_unique(equations, unknowns, step):
    """The one solution of a system, or DeriveError naming the step."""
    unknowns = list(unknowns)
    try:
        found = sympy.solve(equations, unknowns, dict=True)
    except (NotImplementedError, ValueError, TypeError) as error:
        raise DeriveError(f"{step}: sympy cannot solve the equations ({error})") from None
    if not found:
        raise DeriveError(f"{step}: the equations have no solution")
    if len(found) > 1:
        raise DeriveError(f"{step}: the equations have {len(found)} solutions, not one")
    solution = found[0]
    loose = [str(x) for x in unknowns
             if x not in solution or solution[x].free_symbols & set(unknowns)]
    if loose:
        raise DeriveError(f"{step}: {', '.join(loose)} not fixed by the equations")
    return solution


def _same(left, right):
    difference = sympy.expand(sympy.expand_log(left - right, force=True))
    return difference == 0 or sympy.simplify(difference) == 0


def _require(condition, reason):
    if not condition:
        raise DeriveError(reason)


# ============================================================================
# Core
# ============================================================================

@dataclass(frozen=True)
class Core:
    ratio:      sympy.Expr
    junction:   sympy.Expr
    amplifier:  tuple
    equations:  tuple
    solved:     dict
    ideal:      dict
    vref:       sympy.Expr
    vref_first: sympy.Expr
    gain:       sympy.Expr
    feeds:      tuple
    follower:   sympy.Expr
    gate17:     sympy.Expr
    g:          sympy.Expr
    p:          sympy.Expr
    collector:  sympy.Expr


def _collected(expression):
    terms = [VBE2, dVBE, ICTAT, ICQ5]
    return sympy.collect(sympy.expand(expression), terms, sympy.factor)


@lru_cache(maxsize=None)
def core():
    # amplifier holds X and Y equal
    amplifier = (
        ("amplifier input X", sympy.Eq(VX, VB - I1 * R6)),
        ("amplifier input Y", sympy.Eq(VY, VB - I2 * R7)),
        ("amplifier balance", sympy.Eq(VX, VY)),
    )
    held = solve_unique([eq for _, eq in amplifier], [VX, VY, I2], "amplifier")
    ratio = sympy.simplify(held[I2].subs(R6, r * R7))

    # junction law, Q1 with n times the units of Q2
    vbe_q1 = nF * THERMAL * sympy.log(I1 / (n * IS))
    vbe_q2 = nF * THERMAL * sympy.log(ratio / IS)
    raw = sympy.expand(sympy.expand_log(vbe_q2 - vbe_q1, force=True))
    junction = nF * THERMAL * sympy.logcombine(sympy.expand(raw / (nF * THERMAL)), force=True)
    _require(_same(junction, raw), "junction law: the difference does not reduce to one logarithm")

    # loop B-E1-E and nodes E and F, with dVBE = VBE2 - VBE1
    emitter = 1 + 1 / beta_F
    equations = (
        ("Q2 base-emitter",        sympy.Eq(VB - VE, VBE2)),
        ("Q1 base-emitter",        sympy.Eq(VB - VE1, VBE2 - dVBE)),
        ("R8, Q1 emitter current", sympy.Eq(VE1 - VE, emitter * I1 * R8)),
        ("R5, node E",             sympy.Eq(VE - VF, R5 * (emitter * (I1 + ratio) + (VB - VE) / Rc))),
        ("R9, node F",             sympy.Eq(VF, R9 * ((VE - VF) / R5 + ICQ5))),
    )
    unknowns = (I1, VE1, VE, VF, VB)
    solved = solve_unique([eq for _, eq in equations], unknowns, "core loop and nodes")
    solved = {x: _collected(solved[x]) for x in unknowns}
    ideal = {x: _collected(sympy.limit(solved[x], beta_F, sympy.oo)) for x in unknowns}

    # results, with the junction difference put back
    diode = {dVBE: junction}
    vref = ideal[VB].xreplace(diode)
    vref_first = vref.subs(ICQ5, 0)
    gain = sympy.factor(sympy.expand(ideal[VB]).coeff(VBE2) - 1) + 1

    # node B, where NM10 and NM9 supply the emitter string above F
    feeds = (
        ("node B",        sympy.Eq(I10 + I9, (VE - VF) / R5)),
        ("PM12 into NM9", sympy.Eq(I9, bias * I10 / sense)),
        ("PM20 into Rd",  sympy.Eq(VP17, Rd * feed17 * I10 / sense)),
    )
    fed = solve_unique([eq.subs({VE: ideal[VE], VF: ideal[VF]}) for _, eq in feeds],
                       (I10, I9, VP17), "follower and NM17's gate")
    follower = _collected(fed[I10]).xreplace(diode)
    gate = _collected(fed[VP17])
    g = sympy.factor(sympy.expand(gate).coeff(VBE2))
    p = sympy.factor(sympy.expand(gate).coeff(dVBE)) * nF * sympy.log(n * r)
    gate17 = gate.xreplace(diode)
    _require(_same(gate17, g * VBE2 + p * THERMAL), "V(P17) does not split into VBE2 and VT")

    collector = _collected(ratio.subs(I1, solved[I1])).xreplace(diode)
    return Core(ratio, junction, amplifier, equations, solved, ideal, vref, vref_first,
                gain, feeds, follower, gate17, g, p, collector)


def vref_form(item):
    """The solved vref written with G, checked against the solve."""
    form = item.gain * VBE2 + (1 + r) * item.junction * (R5 + R9) / R8 + R9 * ICQ5
    _require(_same(form, item.vref), "core: vref does not take the form G VBE2 + PTAT + R9 ICQ5")
    return form


def reduction():
    """First-order vref at G = 1, nF = 1, r = 1 against the paper's section 2.2."""
    item = core()
    reduced = sympy.limit(item.vref_first, Rc, sympy.oo).subs({nF: 1, r: 1})
    printed = paper_first_order()
    mapped = printed.xreplace(MAPPING)

    # the whole vref, with ICQ5 R9, against the printed total with R8 for R2
    total = sympy.limit(vref_form(item), Rc, sympy.oo).subs({nF: 1, r: 1})
    printed_total = parse(PRINTED["vref"]).subs(R2, R8).subs(VT, THERMAL)
    return {
        "reduced":   _collected(reduced),
        "printed":   printed,
        "mapped":    sympy.simplify(reduced - mapped),
        "unmapped":  sympy.simplify(reduced - printed),
        "total":     _collected(total),
        "total_gap": sympy.simplify(total - printed_total.xreplace(MAPPING)),
    }


def paper_first_order():
    return parse(FIRST_ORDER_PRINTED).subs(VT, THERMAL)


# ============================================================================
# Numeric helpers for the predict step
# ============================================================================

@lru_cache(maxsize=None)
def _lambdified():
    item = core()
    constants = {k: BOLTZMANN, q: CHARGE}

    # Expanded so that Rc enters only as 1/Rc, and an open Rc (inf) gives 0 there
    vref = sympy.expand(item.vref_first.subs(constants), log=False)
    follower = sympy.expand(item.follower.subs(constants), log=False)
    gate = sympy.expand(item.gate17.subs(constants), log=False)

    # In the base fraction 1/beta_F, so that beta_f = inf gives the ideal current
    fraction = sympy.Symbol("fraction", positive=True)
    current = sympy.factor(item.collector.subs(constants).subs(beta_F, 1 / fraction))

    return {
        "vref":      sympy.lambdify((VBE2, nF, T, R5, R8, R9, Rc, r, n), vref, "numpy"),
        "follower":  sympy.lambdify((VBE2, nF, T, R8, Rc, r, n, sense, bias), follower, "numpy"),
        "gate17":    sympy.lambdify((VBE2, nF, T, R8, Rc, r, n, Rd, feed17, sense, bias), gate,
                                    "numpy"),
        "collector": sympy.lambdify((nF, T, R8, r, n, fraction), current, "numpy"),
    }


def _checked(values, open_allowed=()):
    checked = []
    for name, value in values.items():
        try:
            array = numpy.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise DeriveError(f"{name} is not a number ({value!r})") from None
        if numpy.isnan(array).any():
            raise DeriveError(f"{name} is not a number ({value!r})")
        if numpy.isinf(array).any() and name not in open_allowed:
            raise DeriveError(f"{name} is not finite ({value!r})")
        if (array <= 0).any():
            raise DeriveError(f"{name} must be positive ({value!r})")
        checked.append(array if array.ndim else float(array))
    return checked


def first_order_vref(vbe2, nf, temp, r5, r8, r9, rc, r, n):
    """vref of the drawn core without ICQ5, in volts. rc = inf opens Rc."""
    values = {"vbe2": vbe2, "nf": nf, "temp": temp, "r5": r5, "r8": r8, "r9": r9,
              "rc": rc, "r": r, "n": n}
    return _lambdified()["vref"](*_checked(values, open_allowed=("rc",)))


def follower_current(vbe2, nf, temp, r8, rc, r, n, sense, bias):
    """Drain current of NM10, the emitter string's less NM9's share, in amperes."""
    values = {"vbe2": vbe2, "nf": nf, "temp": temp, "r8": r8, "rc": rc, "r": r, "n": n,
              "sense": sense, "bias": bias}
    return _lambdified()["follower"](*_checked(values, open_allowed=("rc",)))


def gate17(vbe2, nf, temp, r8, rc, r, n, rd, feed, sense, bias):
    """NM17's gate on Rd with PM20's feed and Q9 open, in volts."""
    values = {"vbe2": vbe2, "nf": nf, "temp": temp, "r8": r8, "rc": rc, "r": r, "n": n,
              "rd": rd, "feed": feed, "sense": sense, "bias": bias}
    return _lambdified()["gate17"](*_checked(values, open_allowed=("rc",)))


def q2_collector_current(nf, temp, r8, r, n, beta_f):
    """Collector current of Q2, where VBE2 is to be read, in amperes."""
    values = {"nf": nf, "temp": temp, "r8": r8, "r": r, "n": n, "beta_f": beta_f}
    *values, beta_f = _checked(values, open_allowed=("beta_f",))
    return _lambdified()["collector"](*values, 1 / beta_f)


# ============================================================================
# Drawn compensation branch
# ============================================================================

@dataclass(frozen=True)
class Branch:
    equations:   tuple
    solved:      dict
    vds18:       sympy.Expr
    inm18:       sympy.Expr
    icq5:        sympy.Expr
    conducting:  sympy.Expr
    reverse:     sympy.Expr
    vds_paper:   sympy.Expr
    vds_t1:      sympy.Expr
    vds_gap:     sympy.Expr
    vds_equal:   tuple
    units:       tuple


def _one_log(expression, scale, step):
    """scale times one logarithm, with any numeric factor kept outside it."""
    inner = sympy.expand(sympy.expand_log(expression / scale, force=True))
    factor, rest = inner.as_content_primitive()
    combined = scale * factor * sympy.logcombine(rest, force=True)
    _require(_same(combined, expression), f"{step}: the form does not reduce to one logarithm")
    return combined


@lru_cache(maxsize=None)
def branch():
    # Q8 diode on NM18's gate, Q7 diode on node G7, Q6 from G7 to NM18's drain D18, node K
    equations = (
        ("Q8 base-emitter, node Q8",  sympy.Eq(VQ8, nF * THERMAL * sympy.log(feed8 * I10 / (sense * n8 * IS)))),
        ("Q7 base-emitter, node G7",  sympy.Eq(VG7, nF * THERMAL * sympy.log(beta * ICTAT / IS))),
        ("Q6 base-emitter, node D18", sympy.Eq(VG7 - VD18, nF * THERMAL * sympy.log(INM18 / (M * IS)))),
        ("node K",                    sympy.Eq(alpha * ICTAT, INM18 + ICQ5)),
    )
    solved = solve_unique([eq for _, eq in equations], [VQ8, VG7, VD18, ICQ5], "compensation branch")
    solved = {x: _one_log(value, nF * THERMAL, f"compensation branch, {x}") if x != ICQ5
              else value for x, value in solved.items()}

    # NM18's source is on vss, so its VDS is V(D18)
    vds18 = solved[VD18]

    # drawn equation 3, and Q5 cut off where node K has no excess
    vth = VTH0 - mu * (T - T0)
    inm18 = S * WL18 / 2 * (VBE8 - vth) ** 2 * (1 + channel_modulation * VDS18)
    conducting = solved[ICQ5]
    icq5 = sympy.Max(0, conducting)
    reverse = sympy.expand(conducting + (INM18 - alpha * ICTAT))

    # the printed VDS against the drawn one at the crossover, INM18 = alpha ICTAT
    vds_paper = THERMAL * sympy.log(M * alpha / beta)
    vds_t1 = _one_log(vds18.subs({INM18: alpha * ICTAT, nF: 1}), THERMAL, "VDS18 at T1")
    vds_gap = _one_log(vds_t1 - vds_paper, THERMAL, "VDS18 at T1 against the print")
    vds_equal = tuple(sympy.solve(sympy.expand_log(vds_gap, force=True), alpha))

    # units of the drawn forms
    units = []
    for name, form, expected in (
            ("VBE8",  solved[VQ8], volt),
            ("VBE7",  solved[VG7], volt),
            ("VDS18", vds18, volt),
            ("INM18", inm18.subs({VBE8: solved[VQ8], VDS18: vds18}), ampere),
            ("ICQ5",  icq5, ampere)):
        balances, unit = balance(form, expected)
        _require(balances, f"compensation branch: the units of {name} do not balance ({unit})")
        units.append((name, unit))

    return Branch(equations, solved, vds18, inm18, icq5, conducting, reverse, vds_paper,
                  vds_t1, vds_gap, vds_equal, tuple(units))


# ============================================================================
# Compensation currents and the form of equation 5
# ============================================================================

@dataclass(frozen=True)
class Compensation:
    series:    sympy.Expr
    vbe:       sympy.Expr
    vth:       sympy.Expr
    u:         tuple
    w:         tuple
    degrees:   dict
    general:   dict
    paper:     dict
    full:      dict
    harmonic:  dict
    dropped:   sympy.Expr


DIFFERENCE = "INM18 - alpha ICTAT"

SIGNS = {"a": (4, -1), "b": (3, 1), "c": (2, 1), "d": (1, -1), "e": (0, -1)}

PAPER_CONDITIONS = {g: 1, p: sympy.log(n) * (R7 + R8) / R5, WL17: W / L, WL18: W / L}


def log_series(terms):
    x = T / T0 - 1
    return sum(sympy.Rational((-1) ** (j + 1), j) * x ** j for j in range(1, terms + 1))


def _coefficients(expression, highest):
    polynomial = sympy.expand(expression)
    return tuple(sympy.factor(polynomial.coeff(T, j)) for j in range(highest + 1))


@lru_cache(maxsize=None)
def compensation():
    item = core()

    # VBE of section 1.2 with the series of equation 1, VTH of equation 4
    series = log_series(SERIES_TERMS)
    vbe = VG0 - (VG0 - VBE0) * T / T0 - (eta - zeta) * THERMAL * series
    vth = VTH0 - mu * (T - T0)

    # gate drives of NM18 and NM17
    drive18 = sympy.expand(vbe - vth)
    drive17 = sympy.expand(g * vbe + p * THERMAL - vth)
    u_values = _coefficients(drive18, KEPT_POWER)
    w_values = _coefficients(drive17, KEPT_POWER)
    _require(sympy.degree(drive18, T) == KEPT_POWER, "VBE(T) is not a polynomial of degree 4")

    # equations 2, 3 and 5 as printed, INM18 - alpha ICTAT
    channel = channel_modulation * THERMAL * sympy.log(M * alpha / beta)
    inm18 = sympy.expand(S * WL18 / 2 * drive18 ** 2 * (1 + channel))
    ictat = sympy.expand(S * WL17 / 2 * drive17 ** 2)
    difference = sympy.expand(inm18 - alpha * ictat)
    degrees = {"VBE": sympy.degree(drive18, T), "ICTAT": sympy.degree(ictat, T),
               "INM18": sympy.degree(inm18, T), DIFFERENCE: sympy.degree(difference, T)}

    # the same product with the drive coefficients as symbols, for display
    generic18 = sympy.expand(sum(u[j] * T ** j for j in range(5)) ** 2 * (1 + m18 * T))
    generic17 = sympy.expand(sum(w[j] * T ** j for j in range(5)) ** 2)
    values = dict(zip(u, u_values)) | dict(zip(w, w_values))
    values |= {m18: channel / T}

    general, paper, full = {}, {}, {}
    same_drive = {w[0]: u[0], w[1]: u[1] + P17, w[2]: u[2], w[3]: u[3], w[4]: u[4],
                  WL17: W / L, WL18: W / L}
    for name, (power, sign) in SIGNS.items():
        form = sign * S / 2 * (WL18 * generic18.coeff(T, power)
                               - alpha * WL17 * generic17.coeff(T, power))
        direct = sign * difference.coeff(T, power)
        _require(sympy.expand(form.subs(values) - direct) == 0,
                 f"coefficient {name}: the drive form differs from the direct expansion")
        inner = sympy.expand(form.subs(same_drive) / (S * W / (2 * L)))
        general[name] = form
        paper[name] = S * W / (2 * L) * sympy.collect(sympy.factor_terms(inner), [alpha], sympy.factor)
        full[name] = direct

    harmonic = {terms: sympy.expand(T * log_series(terms)).coeff(T, 1) for terms in (3, 4, 5)}
    dropped = sum(difference.coeff(T, j) * T0 ** j
                  for j in range(KEPT_POWER + 1, degrees[DIFFERENCE] + 1))
    return Compensation(series, vbe, vth, u_values, w_values, degrees, general, paper,
                        full, harmonic, sympy.expand(dropped))


def paper_values():
    """Substitutions that take the display symbols to the paper's conditions."""
    item = compensation()
    values = dict(zip(u, item.u)) | dict(zip(w, item.w))
    values = {x: sympy.expand(v.subs(PAPER_CONDITIONS)) for x, v in values.items()}
    values[P17] = PAPER_CONDITIONS[p] * k / q
    values[m18] = channel_modulation * k * sympy.log(M * alpha / beta) / q
    return values


# ============================================================================
# Units
# ============================================================================

volt, ampere, kelvin, second, micrometre = sympy.symbols("volt ampere kelvin second micrometre",
                                                         positive=True)
UNIT_NAMES = {"volt": "V", "ampere": "A", "kelvin": "K", "second": "s", "micrometre": "um"}

OHM   = volt / ampere
JOULE = volt * ampere * second


@dataclass(frozen=True)
class Entry:
    unit:    object
    meaning: str
    defined: bool = True
    core:    bool = True


GLOSSARY = {
    "T":      Entry(kelvin, "absolute temperature"),
    "T0":     Entry(kelvin, "reference temperature of the VBE form, 300.15 K in the fits"),
    "T1":     Entry(kelvin, "crossover temperature where alpha ICTAT equals INM18"),
    "k":      Entry(JOULE / kelvin, "Boltzmann constant"),
    "q":      Entry(ampere * second, "electron charge"),
    "VT":     Entry(volt, "thermal voltage k T/q"),
    "n":      Entry(1, "units of Q1 over units of Q2, the density ratio"),
    "r":      Entry(1, "collector current of Q2 over Q1, R6eff/R7, 1 at the reset code"),
    "nF":     Entry(1, "emission coefficient nF(T) = NF (1 + TNF (T - Tnom)) at the temperature of use"),
    "beta_F": Entry(1, "forward current gain of Q1 and Q2"),
    "IS":     Entry(ampere, "saturation current of one npn13G2 unit, as in Q2, Q6, Q7 and Q8"),
    "R2":     Entry(OHM, "start-up resistor of section 2.1", core=False),
    "R5":     Entry(OHM, "upper part of the shared emitter string"),
    "R6":     Entry(OHM, "collector load of Q1 up to the trim tap (R6eff)"),
    "R7":     Entry(OHM, "collector load of Q2"),
    "R8":     Entry(OHM, "emitter resistor of Q1"),
    "R9":     Entry(OHM, "lower part of the shared emitter string"),
    "Rc":     Entry(OHM, "resistor across Q2's base-emitter junction (R4 in the netlist)"),
    "Rd":     Entry(OHM, "resistor from NM17's gate P17 to vss"),
    "VBE":    Entry(volt, "base-emitter voltage of section 1.2"),
    "VBE2":   Entry(volt, "base-emitter voltage of Q2"),
    "VBE0":   Entry(volt, "VBE(T0)"),
    "VG0":    Entry(volt, "VG0(T0) of section 1.2"),
    "VTH0":   Entry(volt, "threshold at zero source-bulk voltage, read as VTH(T0) of equation 4"),
    "mu":     Entry(volt / kelvin, "temperature coefficient of the threshold, equation 4"),
    "eta":    Entry(1, "process constant of the VBE form"),
    "zeta":   Entry(1, "temperature exponent of the collector current"),
    "S":      Entry(ampere / volt ** 2, "process constant of the square law"),
    "W":      Entry(micrometre, "gate width"),
    "L":      Entry(micrometre, "gate length"),
    "WL17":   Entry(1, "W/L of NM17"),
    "WL18":   Entry(1, "W/L of NM18"),
    "alpha":  Entry(1, "mirror ratio PM15/PM14"),
    "beta":   Entry(1, "mirror ratio PM16/PM14"),
    "M":      Entry(1, "emitter ratio of Q6 to Q7"),
    "sense":  Entry(1, "units of PM13, the diode that carries NM10's current"),
    "bias":   Entry(1, "units of PM12, which feeds NM9"),
    "feed8":  Entry(1, "units of PM19, which feeds Q8"),
    "feed17": Entry(1, "units of PM20, which feeds Rd"),
    "n8":     Entry(1, "emitters of Q8"),
    "lambda": Entry(1 / volt, "not defined in the paper, read as channel-length modulation"),
    "g":      Entry(1, "VBE2 coefficient of NM17's gate voltage V(P17)"),
    "p":      Entry(1, "VT coefficient of NM17's gate voltage V(P17)"),
    "P17":    Entry(volt / kelvin, "p k/q, the PTAT slope of NM17's gate voltage"),
    "m18":    Entry(1 / kelvin, "lambda k ln(M alpha/beta)/q, the channel-length term of equation 3 as printed"),
    "I10":    Entry(ampere, "drain current of the follower NM10"),
    "ICTAT":  Entry(ampere, "drain current of NM17"),
    "ICQ5":   Entry(ampere, "current of the diode-connected Q5 into node F"),
    "INM18":  Entry(ampere, "drain current of NM18, the emitter current of Q6"),
    "VBE7":   Entry(volt, "base-emitter voltage of Q7, the base of Q6"),
    "VBE8":   Entry(volt, "base-emitter voltage of Q8, the gate of NM18"),
    "VDS18":  Entry(volt, "drain-source voltage of NM18"),
    "N":      Entry(None, "never defined, printed in ln N", defined=False),
    "s":      Entry(None, "never defined, printed in lower case in b", defined=False),
    "a":      Entry(ampere / kelvin ** 4, "T^4 coefficient of equation 5"),
    "b":      Entry(ampere / kelvin ** 3, "T^3 coefficient of equation 5"),
    "c":      Entry(ampere / kelvin ** 2, "T^2 coefficient of equation 5"),
    "d":      Entry(ampere / kelvin, "T^1 coefficient of equation 5"),
    "e":      Entry(ampere, "constant term of equation 5"),
}

# Readings of the undefined symbols, used for the units check only
READINGS = {s: S, N: n}


def unit_text(dimension):
    text = str(dimension).replace("**", "^")
    return re.sub(r"[a-z]+", lambda match: UNIT_NAMES.get(match.group(0), match.group(0)), text)


def units_of(symbol):
    entry = GLOSSARY.get(symbol.name)
    if entry is None or entry.unit is None:
        raise UnitsError(f"{symbol} has no unit")
    return sympy.sympify(entry.unit)


def dimension(expression):
    """Unit of an expression, or UnitsError at the first sum that does not balance."""
    expression = sympy.sympify(expression)
    if expression.is_Number or expression in (sympy.pi, sympy.E):
        return sympy.Integer(1)
    if expression.is_Symbol:
        return units_of(expression)
    if expression.is_Add:
        terms = sympy.Add.make_args(expression)
        first = dimension(terms[0])
        for term in terms[1:]:
            other = dimension(term)
            if other != first:
                raise UnitsError(f"{_text(terms[0])} is {unit_text(first)} "
                                 f"but {_text(term)} is {unit_text(other)}")
        return first
    if expression.is_Mul:
        result = sympy.Integer(1)
        for factor in expression.args:
            result *= dimension(factor)
        return result
    if expression.is_Pow:
        base, exponent = expression.args
        if dimension(exponent) != 1:
            raise UnitsError(f"the exponent of {_text(expression)} is not a pure number")
        return dimension(base) ** exponent
    if isinstance(expression, (sympy.Max, sympy.Min)):
        # A zero branch takes the unit of the others
        return dimension(sympy.Add(*[arg for arg in expression.args if arg != 0],
                                   evaluate=False))
    if isinstance(expression, (sympy.log, sympy.exp)):
        inner = dimension(expression.args[0])
        if inner != 1:
            raise UnitsError(f"{_text(expression)} takes a logarithm of {unit_text(inner)}")
        return sympy.Integer(1)
    raise UnitsError(f"cannot take the unit of {_text(expression)}")


def balance(expression, expected):
    """(True, unit) when the form balances and has the expected unit, else (False, reason)."""
    try:
        found = dimension(expression.xreplace(READINGS))
    except UnitsError as error:
        return False, str(error)
    expected = sympy.sympify(expected)
    if found != expected:
        return False, f"the form is {unit_text(found)} where {unit_text(expected)} belongs"
    return True, unit_text(found)


# ============================================================================
# Paper's printed forms
# ============================================================================

# Transcribed from the extracted text of sections 2.2 and 2.3, with the
# extraction's lost symbols left lost: the last logarithm of b has no beta.
FIRST_ORDER_PRINTED = "VBE2 + 2*VT*ln(n)/R8*(R5 + R8 + R9)"

PRINTED = {
    "a":    "S*W/L * k/q^2 * (eta - zeta)/T0 * [k*(VG0(T0) + VBE(T0)) + mu]",
    "b":    "s*W/L * k/q * [lambda*mu*ln(M*alpha/beta) + 2*k/(q*T0)"
            " - lambda*ln(M*alpha)*(VG0(T0) - VBE(T0))]",
    "c":    "S*W/L * k/q * ln(N)*(R7 + R8)/R5 * (VG0(T0) - VBE(T0) + mu*T0)",
    "d":    "1/2*S*W/L * k/q * [2*(R7 + R8)/R5*(VG0*ln(N) + ln(N)*mu*T0)"
            " - (VG0 - VTH0 + mu*T0)^2*lambda*ln(M*alpha/beta)]",
    "e":    "1/2*S*W/L * (VG0 - VTH0 + mu*T0)^2 * (1 - ln(M*alpha/beta))",
    "vref": "VBE2 + 2*VT*ln(n)/R2*(R5 + R8 + R9) + ICQ5*R9",
}

EQUATIONS_PRINTED = {
    "2": "ICTAT = 1/2*S*W/L(NM17)*(VBE + VT*ln(n)/R5*(R7 + R8) - VTH)^2",
    "3": "INM18 = 1/2*S*W/L(NM18)*(VBE - VTH)^2*(1 + lambda*VT*ln(M*alpha/beta))",
    "4": "VTH(T) = VTH(T0) - mu*(T - T0)",
    "5": "ICQ5 ~ INM18 - alpha*ICTAT = -a*T^4 + b*T^3 + c*T^2 - d*T - e*T1",
}

EXPECTED = {"a": ampere / kelvin ** 4, "b": ampere / kelvin ** 3, "c": ampere / kelvin ** 2,
            "d": ampere / kelvin, "e": ampere, "vref": volt}


def parse(text):
    """sympy form of a transcription, with the paper's own symbols."""
    source = text.replace("VG0(T0)", "VG0").replace("VBE(T0)", "VBE0")
    source = source.replace("[", "(").replace("]", ")").replace("^", "**")
    source = re.sub(r"\blambda\b", "channel_modulation", source)
    names = dict(SYMBOL) | {"channel_modulation": channel_modulation, "ln": sympy.log}
    try:
        return sympy.sympify(source, locals=names)
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise DeriveError(f"cannot read the transcription '{text}' ({error})") from None


@dataclass(frozen=True)
class Row:
    name:       str
    printed:    str
    recomputed: sympy.Expr
    balances:   bool
    units:      str
    verdict:    str
    reasons:    tuple


def recomputed_vref():
    """Compensated vref of the drawn core at G = 1, nF = 1, r = 1, in the paper's names."""
    item = core()
    paper_case = sympy.limit(vref_form(item), Rc, sympy.oo).subs({nF: 1, r: 1})
    return _collected(paper_case.xreplace(INVERSE_MAPPING)).subs(THERMAL, VT)


def compare(name, printed_text, recomputed, comparable, expected):
    """Verdict of one printed form against its recomputation."""
    printed = parse(printed_text)
    reasons = []
    names = sorted(x.name for x in printed.free_symbols)
    for symbol_name in names:
        entry = GLOSSARY.get(symbol_name)
        if entry is None or not entry.defined:
            reasons.append(f"{symbol_name} is never defined")
        elif not entry.core:
            reasons.append(f"{symbol_name} is not a device of the core ({entry.meaning})")
    balances, units = balance(printed, expected)
    if not balances:
        reasons.append("The units do not balance")

    if reasons:
        verdict = "cannot be recomputed"
    elif _same(printed.subs(VT, THERMAL), comparable):
        verdict = "agree"
    else:
        verdict = "differ"
        reasons.append("Printed minus recomputed is not zero")
    return Row(name, printed_text, recomputed, balances, units, verdict, tuple(reasons))


def comparison():
    item = compensation()
    values = paper_values()
    rows = []
    for name in SIGNS:
        recomputed = item.paper[name]
        rows.append(compare(name, PRINTED[name], recomputed, recomputed.subs(values),
                            EXPECTED[name]))
    vref = recomputed_vref()
    rows.append(compare("vref", PRINTED["vref"], vref, vref.subs(VT, THERMAL), volt))
    return rows


def last_term_check():
    """Units of eq. 5 with its last term read as e T1 and as e."""
    read_t1 = -a * T ** 4 + b * T ** 3 + c * T ** 2 - d * T - e * T1
    read_constant = -a * T ** 4 + b * T ** 3 + c * T ** 2 - d * T - e
    return balance(read_t1, ampere), balance(read_constant, ampere)


# ============================================================================
# Report
# ============================================================================

def _text(expression):
    text = str(expression).replace("**", "^").replace("log(", "ln(")
    return text


def _shortest(expression):
    forms = [sympy.factor(expression), sympy.expand(expression)]
    return min(forms, key=lambda form: (len(str(form)), str(form)))


def _code(expression):
    return f"`{_text(expression)}`"


def _equation(equation):
    return f"`{_text(equation.lhs)} = {_text(equation.rhs)}`"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def _section_scope():
    return [
        "## 1 Scope",
        "",
        "This report derives the first-order reference of the drawn core of doc/core.md and "
        "the compensation currents of the drawn circuit with sympy, and compares them with " + PAPER + ", "
        "sections 1.2, 2.2 and 2.3. Every expression below is the output of one run of "
        f"`{COMMAND}`, which repeats the whole derivation. No device value, fit or "
        "simulation enters it, so the report holds no measured figure.",
        "",
        "The paper is read from text extracted from its PDF. Its equations are broken across "
        "lines there and some symbols are lost, so each printed form below is a plain ASCII "
        "transcription of that text.",
        "",
    ]


def _section_symbols():
    rows = []
    for name, entry in GLOSSARY.items():
        unit = "none" if entry.unit is None else unit_text(sympy.sympify(entry.unit))
        rows.append((f"`{name}`", entry.meaning, unit))
    return [
        "## 2 Symbols and units",
        "",
        "The table lists every symbol with the unit that the units check gives it. The check "
        "works in volts, amperes, kelvin, seconds and micrometres, so k is V A s/K, q is A s "
        "and S W/L is A/V^2.",
        "",
        *_table(("symbol", "meaning", "unit"), rows),
        "",
    ]


def _section_core():
    item = core()
    lines = [
        "## 3 First-order reference of the drawn core",
        "",
        "### 3.1 Equations",
        "",
        "The amplifier holds its inputs X and Y equal. The amplifier's X input sits on the "
        "trim tap of R6, so R6 below stands for R6eff, and r is defined as R6eff/R7. The "
        "equations below give the collector current of Q2.",
        "",
        *_table(("equation", "sympy form"),
                [(label, _equation(eq)) for label, eq in item.amplifier]),
        "",
        f"The solve gives I2 = {_code(item.ratio)} with R6 = r R7.",
        "",
        "Q1 has n times the units of Q2, so its saturation current is n IS. The junction law "
        "VBE = nF VT ln(IC/IS) of both devices gives the difference below.",
        "",
        f"    dVBE = VBE2 - VBE1 = {_text(item.junction)}",
        "",
        "The loop B-E1-E and the nodes E and F give five equations in the unknowns I1, V(E1), "
        "V(E), V(F) and V(B), with VBE2 as the known junction voltage. Emitter currents are "
        "(1 + 1/beta_F) times the collector currents, and the base currents return to node B, "
        "which the follower drives. ICQ5 enters node F. NM17's source is on vss, so its "
        "current enters no node of the core.",
        "",
        *_table(("equation", "sympy form"),
                [(label, _equation(eq)) for label, eq in item.equations]),
        "",
        "### 3.2 Solved unknowns",
        "",
        "sympy.solve returns one solution. The table gives it with the base currents and in "
        "the limit beta_F to infinity, where the base currents are zero. dVBE stands for the "
        "junction difference above.",
        "",
        *_table(("unknown", "with base currents", "base currents zero"),
                [(str(x), _code(item.solved[x]), _code(item.ideal[x]))
                 for x in (I1, VE1, VE, VF, VB)]),
        "",
        "### 3.3 Follower and the gate of NM17",
        "",
        "NM10 and NM9 supply node B with the current of the emitter string above F. PM13, "
        "sense units on NM10's drain, carries NM10's current I10, and PM12, bias units of "
        "the same mirror, copies it into NM9, which returns it into node B. PM20, feed17 "
        "units, drives NM17's gate P17 into Rd. The clamp Q9 on P17 is left out here, so the "
        "gate voltage below holds while Q9 takes a small part of PM20's current. The "
        "equations below use V(E) and V(F) with the base currents zero.",
        "",
        *_table(("equation", "sympy form"),
                [(label, _equation(eq)) for label, eq in item.feeds]),
        "",
        "### 3.4 Results",
        "",
        "The output is node B, so vref is V(B). The table lists the results that the predict "
        "step uses.",
        "",
        *_table(("result", "form"), [
            ("vref", _code(vref_form(item))),
            ("G", _code(item.gain)),
            ("NM10 current I10", _code(item.follower)),
            ("NM17's gate V(P17), Q9 open", _code(item.gate17)),
            ("V(P17) as g VBE2 + p VT", f"g = {_code(item.g)}, p = {_code(item.p)}"),
            ("collector current of Q2", _code(item.collector)),
        ]),
        "",
        "The first-order vref is vref with ICQ5 set to zero. sympy checks that the written "
        "form of vref equals V(B) of the solve. ICQ5 R9 is the only term of vref that a MOS "
        "current sets.",
        "",
    ]
    independent = sympy.simplify(sympy.diff(item.solved[VB], beta_F)) == 0
    if independent:
        lines += [
            "V(B) with base currents does not depend on beta_F at a given VBE2, since R8 fixes "
            "Q1's emitter current and both emitter currents scale alike. beta_F enters only "
            "through the collector current of Q2, at which VBE2 is to be read.",
            "",
        ]
    else:
        lines += ["V(B) with base currents depends on beta_F at a given VBE2.", ""]
    lines += [
        "The predict step evaluates these forms through sympy.lambdify of the same "
        "expressions, with the exact SI values of k and q. The table lists the helpers.",
        "",
        *_table(("helper", "arguments", "result"), [
            ("`first_order_vref`", "vbe2, nf, temp, r5, r8, r9, rc, r, n", "vref without ICQ5, V"),
            ("`follower_current`", "vbe2, nf, temp, r8, rc, r, n, sense, bias", "I10, A"),
            ("`gate17`", "vbe2, nf, temp, r8, rc, r, n, rd, feed, sense, bias",
             "V(P17) with Q9 open, V"),
            ("`q2_collector_current`", "nf, temp, r8, r, n, beta_f", "collector current of Q2, A"),
        ]),
        "",
        "An open Rc is passed as rc = inf, and beta_f = inf sets the base currents to zero. "
        "nf is nF(T) at the temperature of the call.",
        "",
    ]
    return lines


def _section_reduction():
    result = reduction()
    return [
        "## 4 Reduction to the paper's first-order equation",
        "",
        "The paper's section 2.2 sums R5 + R8 + R9 as the resistance that carries both branch "
        "currents. In the drawn Brokaw core R8 carries Q1's current only, and the shared "
        "resistance is R5 + R9. The paper's names map onto the drawn core as the table shows "
        "(doc/core.md section 4).",
        "",
        *_table(("paper", "drawn core"),
                [(str(key), _code(value)) for key, value in MAPPING.items()]),
        "",
        "The reduction sets G = 1 (Rc open, the limit Rc to infinity), nF = 1, r = 1, the base "
        "currents and the compensation currents to zero, and VT = k T/q. The table gives the "
        "result.",
        "",
        *_table(("form", "expression"), [
            ("drawn core, reduced", _code(result["reduced"])),
            ("paper, section 2.2, as printed", f"`{FIRST_ORDER_PRINTED}`"),
            ("reduced minus printed, with the mapping", _code(result["mapped"])),
            ("reduced minus printed, without the mapping", _code(result["unmapped"])),
        ]),
        "",
        "The reduced form equals the printed one under the mapping. Without it they differ by "
        "one junction difference, 2 VT ln n.",
        "",
        "The same reduction with ICQ5 kept gives the whole vref of the drawn core. The table "
        "sets it against the paper's total vref of section 2.3, with R8 in place of the "
        "printed R2 (note vref of section 8).",
        "",
        *_table(("form", "expression"), [
            ("drawn core, whole vref, reduced", _code(result["total"])),
            ("paper, total vref, as printed", f"`{PRINTED['vref']}`"),
            ("reduced minus printed with R8 for R2, with the mapping", _code(result["total_gap"])),
        ]),
        "",
        "The whole vref equals the paper's total under the mapping, since ICQ5 R9 is its only "
        "MOS-derived term.",
        "",
    ]


def _section_compensation():
    item = core()
    drawn = branch()
    paper_names_p = sympy.factor(item.p.subs({nF: 1, r: 1}).xreplace(INVERSE_MAPPING))
    units = dict(drawn.units)
    if drawn.vds_equal:
        agree = " or ".join(f"alpha = {_text(value)}" for value in drawn.vds_equal)
        agree_text = f"so the two agree only at {agree}."
    else:
        agree_text = "so the two agree for no alpha."
    return [
        "## 5 Compensation currents",
        "",
        "### 5.1 Equations",
        "",
        "The table sets each equation of the paper's section 2.3 as printed beside the form "
        "of the drawn circuit. The VBE of equation 2 is the one VBE(T) of section 1.2. "
        "NM17's source is on vss, so its gate-source voltage is V(P17) of section 3.3. The "
        "cascode NM11 holds the drain of NM17 about one VGS below its gate vc, near vref. "
        "The gate of NM18 is VBE8, the VBE of Q8.",
        "",
        *_table(("equation", "printed", "drawn"), [
            ("2", f"`{EQUATIONS_PRINTED['2']}`", "`ICTAT = S*WL17/2*(g*VBE + p*VT - VTH)^2`"),
            ("3", f"`{EQUATIONS_PRINTED['3']}`",
             f"{_equation(sympy.Eq(INM18, drawn.inm18))} with "
             f"{_equation(sympy.Eq(VDS18, drawn.vds18))}"),
            ("4", f"`{EQUATIONS_PRINTED['4']}`", "`VTH = VTH0 - mu*(T - T0)`"),
            ("5", f"`{EQUATIONS_PRINTED['5']}`", _equation(sympy.Eq(ICQ5, drawn.icq5))),
        ]),
        "",
        "### 5.2 Branch of NM18, Q6, Q7 and Q8",
        "",
        "PM19, feed8 units of NM10's mirror, feeds Q8, n8 diode-connected npn13G2 units, "
        "whose VBE8 drives the gate of NM18. PM16 feeds beta ICTAT into Q7, one "
        "diode-connected unit. Its VBE7 drives the base of Q6, which has M units. The "
        "emitter of Q6 is the drain D18 of NM18, whose source is on vss. The collector of "
        "Q6 at node K takes alpha ICTAT from PM15, and the excess flows through the "
        "diode-connected Q5 into node F. Q6, Q7 and Q8 share nF and the unit saturation "
        "current IS. The base currents of Q6, Q7 and Q8 are neglected, so Q6 carries INM18. "
        "The equations below describe the branch.",
        "",
        *_table(("equation", "sympy form"),
                [(label, _equation(eq)) for label, eq in drawn.equations]),
        "",
        "sympy.solve returns one solution in V(Q8), V(G7), V(D18) and ICQ5. The table gives "
        "the results with the unit that the units check finds for each.",
        "",
        *_table(("result", "form", "unit"), [
            ("VBE8 = V(Q8)", _code(drawn.solved[VQ8]), units["VBE8"]),
            ("VBE7 = V(G7)", _code(drawn.solved[VG7]), units["VBE7"]),
            ("VDS18 = V(D18)", _code(drawn.vds18), units["VDS18"]),
            ("INM18", _code(drawn.inm18.subs({VBE8: drawn.solved[VQ8], VDS18: drawn.vds18})),
             units["INM18"]),
            ("ICQ5", _code(drawn.icq5), units["ICQ5"]),
        ]),
        "",
        "NM18's VDS is the VBE step from Q7 to Q6. INM18 enters its own VDS, so the drawn "
        "equation 3 holds INM18 on both sides and has no closed polynomial form. "
        "hoptrim/predict.py solves the branch at each temperature with the fitted MOS and "
        "HBT models in place of the square law. NM17 and NM18 both have their sources on "
        "vss, so one shift of the threshold enters both gate drives.",
        "",
        "### 5.3 Drawn forms against equations 3 and 5",
        "",
        "The table compares the drawn forms with the printed ones. Each entry is the output "
        "of sympy.",
        "",
        *_table(("comparison", "form"), [
            ("drawn ICQ5 plus printed INM18 - alpha ICTAT, where Q5 conducts",
             _code(drawn.reverse)),
            ("VDS of NM18 as printed in equation 3", _code(drawn.vds_paper)),
            ("drawn VDS18 at T1, where INM18 = alpha ICTAT, and nF = 1", _code(drawn.vds_t1)),
            ("drawn VDS18 at T1 minus the printed VDS", _code(drawn.vds_gap)),
        ]),
        "",
        "The drawn ICQ5 is alpha ICTAT - INM18, the reverse sign of the paper's "
        "INM18 - alpha ICTAT. Q5 conducts where alpha ICTAT exceeds INM18 and is cut off "
        "where INM18 is the larger. The paper's section 2.3 has Q5 conduct below T1, where "
        "its INM18 exceeds alpha ICTAT. With the currents crossing in that sense, Q5 of the "
        "drawn circuit conducts above T1, on the hot side, and is cut off below it. The "
        "sense follows from the realization, in which Q6 sinks INM18 from node K and Q5 "
        "takes what is left of alpha ICTAT. Below T1 node K falls until Q6 saturates, and "
        "the equations of section 5.2, which take Q6 as active, give NM18's draw there "
        "rather than its current. hoptrim predict gives T1 of a sized circuit.",
        "",
        "Equation 3 prints NM18's VDS as VT ln(M alpha/beta), a fixed multiple of VT. The "
        "drawn VDS18 is nF VT ln(M beta ICTAT/INM18) and follows the ratio of the two "
        "currents. At T1 and nF = 1 it is VT ln(M beta/alpha), with alpha and beta in the "
        f"reverse places of the print, {agree_text}",
        "",
        "### 5.4 Gate drive of NM17",
        "",
        "The coefficients g and p of V(P17) = g VBE + p VT are listed below for the drawn "
        "core and for the paper's equation 2.",
        "",
        *_table(("source", "g", "p"), [
            ("drawn core", _code(item.g), _code(item.p)),
            ("paper, equation 2", _code(PAPER_CONDITIONS[g]), _code(PAPER_CONDITIONS[p])),
        ]),
        "",
        "Under the mapping of section 4 and at nF = 1 and r = 1, the drawn core gives "
        f"p = {_code(paper_names_p)} in the paper's names. Equation 2 prints "
        f"{_code(PAPER_CONDITIONS[p])}. nF is held constant in the expansion below, so its "
        "slope TNF is carried by the numeric helpers only.",
        "",
    ]


def _section_series():
    item = compensation()
    harmonic_rows = [(str(terms), _code(value)) for terms, value in item.harmonic.items()]
    if item.dropped == 0:
        dropped_text = "The dropped terms sum to zero at T0."
    else:
        dropped_text = ("The dropped terms do not sum to zero at T0, so a to e alone do not "
                        "give the difference even there, and a model of ICQ5 takes the closed "
                        "forms of equations 2 and 3 instead.")
    series = log_series(SERIES_TERMS).subs(T, T0 * (1 + shift))
    vbe = VG0 - (VG0 - VBE0) * T / T0 - (eta - zeta) * k * T / q * sympy.expand(series)
    degree_rows = [(name, str(value)) for name, value in item.degrees.items()]
    return [
        "## 6 Series and truncation",
        "",
        "Sections 6 and 7 expand the paper's equations 2, 3 and 5 as printed, with NM18's "
        "VDS fixed at VT ln(M alpha/beta), since a to e are the paper's coefficients. The "
        "drawn ICQ5 is minus the difference INM18 - alpha ICTAT where Q5 conducts, with the "
        "drawn VDS18 of section 5.2 in INM18.",
        "",
        "Equation 1 survives in the extracted text only as a stray 2 and its last term, "
        "1/3*(T/T0 - 1)^3. It is read as the series of ln(T/T0) about T0 up to that term, "
        f"so ln(T/T0) is replaced by the first {SERIES_TERMS} terms of its series. The product "
        "VT ln(T/T0) then carries one more power of T, so VBE(T) is a polynomial of degree 4 "
        "in T.",
        "",
        f"    ln(T/T0) = {_text(sympy.expand(series))}, with x = T/T0 - 1",
        f"    VBE(T)   = {_text(vbe)}",
        f"    VTH(T)   = {_text(item.vth)}",
        "",
        "The gate drives are polynomials in T. NM18's drive VBE - VTH has the coefficients "
        "u0 to u4, and NM17's drive g VBE + p VT - VTH has w0 to w4, listed below.",
        "",
        *_table(("power of T", "u (NM18)", "w (NM17)"),
                [(str(j), _code(_shortest(item.u[j])), _code(_shortest(item.w[j])))
                 for j in range(5)]),
        "",
        "The currents reach the degrees in the table. ICTAT is the square of a quartic, and "
        "INM18 takes one more power from VT in its channel-length term.",
        "",
        *_table(("quantity", "degree in T"), degree_rows),
        "",
        f"The form of equation 5 keeps the powers T^0 to T^{KEPT_POWER} and drops T^5 to "
        f"T^{item.degrees[DIFFERENCE]}. The paper's form stops at T^4 because T^4 is the highest "
        "power of VBE itself with the three terms of equation 1. The cut is by power of T, "
        "not by order of smallness about T0. " + dropped_text,
        "",
        "a to e also depend on the number of series terms, since every power of (T/T0 - 1) "
        "adds to all lower powers of T. The T^1 coefficient of T ln(T/T0) is minus the "
        "harmonic number of the term count, as the table shows, and has no limit as terms "
        "are added. The coefficients below therefore hold for the three terms of equation 1 "
        "only.",
        "",
        *_table(("series terms", "T^1 coefficient of T ln(T/T0)"), harmonic_rows),
        "",
    ]


def _section_coefficients():
    item = compensation()
    rows = comparison()
    read_t1, read_constant = last_term_check()
    yes_no = {True: "balances", False: "does not balance"}
    general_rows = [(name, _code(item.general[name])) for name in SIGNS]
    compare_rows = []
    for row in rows:
        units = f"yes, {row.units}" if row.balances else f"no, {row.units}"
        reason = ". ".join(row.reasons) if row.reasons else "Printed minus recomputed is zero"
        compare_rows.append((row.name, f"`{row.printed}`", _code(row.recomputed), units,
                             row.verdict, reason))
    return [
        "## 7 Coefficients of equation 5",
        "",
        "### 7.1 Recomputed coefficients",
        "",
        "The paper's equation 5, INM18 - alpha ICTAT, is written as -a T^4 + b T^3 + c T^2 "
        "- d T - e. The table gives each coefficient in the drive coefficients of section 6, "
        "with m18 = lambda k ln(M alpha/beta)/q. sympy checks each against the direct "
        "expansion of the difference.",
        "",
        *_table(("coefficient", "recomputed"), general_rows),
        "",
        "The paper prints the last term of equation 5 as e T1. It is read as the constant "
        "term e, the T^0 of the descending powers. Read as e times the crossover temperature "
        f"T1, equation 5 {yes_no[read_t1[0]]} ({read_t1[1]}). Read as e, it "
        f"{yes_no[read_constant[0]]} ({read_constant[1]}).",
        "",
        "### 7.2 Comparison with the paper",
        "",
        "The comparison is made at the paper's conditions, where g = 1, (W/L)17 = (W/L)18 = "
        "W/L and p takes the value of equation 2. NM17's drive is then NM18's drive plus "
        "P17 T, with P17 = p k/q, so w1 = u1 + P17 and the other w equal the u. The printed "
        "forms are checked for units with the readings s as S and N as n, and for symbols "
        "that the paper never defines. A form that fails either check cannot be recomputed, "
        "and the two forms are compared only. Otherwise sympy takes printed minus recomputed "
        "with u, P17 and m18 substituted, and the verdict is agree when that is zero.",
        "",
        *_table(("row", "printed", "recomputed at the paper's conditions", "units of the print",
                 "verdict", "reason"), compare_rows),
        "",
        "The compensated vref is recomputed from the drawn core at G = 1, nF = 1 and r = 1, "
        "with the mapping of section 4 taken back into the paper's names.",
        "",
    ]


def _section_notes():
    return [
        "## 8 Notes on the rows",
        "",
        "a. The bracket adds k (VG0 + VBE0) to mu, which do not share a unit under either "
        "reading of k/q2 as k/q^2 or k/q times 2. The recomputed a holds the channel-length "
        "term m18 and the PTAT slope P17, and the print holds neither.",
        "",
        "b. The print opens with a lower-case s that the paper never defines. Its bracket "
        "adds terms in 1/K, V/K^2 and a pure number. The divisor beta of its last logarithm "
        "is lost in the extracted text.",
        "",
        "c. N is never defined, and ln N stands where equation 2 has ln n. With N read as n "
        "the form is one kelvin short of a T^2 coefficient. At alpha = 1 the recomputed term "
        "-alpha S W/L P17 u1 holds the part S W/L P17 (VG0 - VBE0 - mu T0)/T0. The print is "
        "that part times T0, with the sign of mu T0 reversed.",
        "",
        "d. N is never defined. With N read as n and alpha set to 1, the recomputed d is "
        "S W/L (2 P17 u0 - m18 u0^2)/2, which is the printed form with u0 written as "
        "VG0 + mu T0 in its first term and as VG0 - VTH0 + mu T0 in its second. The "
        "recomputed u0 is VG0 - VTH0 - mu T0.",
        "",
        "e. The print balances and uses defined symbols only, so it is compared in full. The "
        "recomputed e is S W/L (alpha - 1) u0^2/2. The print has (1 - ln(M alpha/beta)) in "
        "place of (alpha - 1), and + mu T0 where equation 4 gives - mu T0. The channel-length "
        "term of equation 3 is proportional to T and adds nothing to the constant term.",
        "",
        "vref. The print divides by R2, the start-up resistor of section 2.1, where section "
        "2.2 divides by R8. With R8 in its place the two forms agree, since NM17's current "
        "returns to vss and ICQ5 is the only current that the compensation adds to node F.",
        "",
    ]


def _section_limits():
    return [
        "## 9 What this report does not cover",
        "",
        "The report holds no numeric value of a to e, since no MOS or HBT fit enters it. "
        "NM17 and NM18 are modelled here by the paper's square law for the comparison only. "
        "The weak-to-moderate inversion model of architecture section 2.4, the Early factor "
        "of Q1 and Q2, the base current of the amplifier's input at X, the clamp Q9 on P17 "
        "and the mirror errors of PM12, PM19 and PM20 are not part of this derivation. "
        "hoptrim/predict.py solves the clamp with the HBT fits.",
        "",
    ]


def render():
    """The whole report as text."""
    lines = [
        f"Generated by hoptrim/derive.py. Remake it with `{COMMAND}` (make derive), "
        "since edits by hand are lost.",
        "",
        "# Derivation of the bandgap core and its curvature compensation",
        "",
    ]
    lines += _section_scope()
    lines += _section_symbols()
    lines += _section_core()
    lines += _section_reduction()
    lines += _section_compensation()
    lines += _section_series()
    lines += _section_coefficients()
    lines += _section_notes()
    lines += _section_limits()
    return "\n".join(lines).rstrip("\n") + "\n"


def write_report(path="reports/derivation.md"):
    """Render, then write through a temporary file so that no partial report is left."""
    path = Path(path)
    text = render()
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise DeriveError(f"cannot create the folder {path.parent} ({error.strerror})") from None
    try:
        return files.write_whole(path, text)
    except OSError as error:
        raise DeriveError(f"cannot write {path} ({error.strerror})") from None
