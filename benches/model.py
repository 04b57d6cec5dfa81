# ----------------------------------------------------------------------------
# model.py    Predicted Vref(T) of the bandgap against ngspice
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import curve, kitcard, predict, spice, vbe
from hoptrim.design import ROOT
from hoptrim.fit import mos, store

DESIGN    = ROOT / "designs" / "bandgap.toml"
CODES     = (8, 4)
TEMPS_C   = tuple(float(t) for t in range(-40, 130, 5))

PROBES    = ("v(vref)",)


class BenchError(Exception):
    pass


# ============================================================================
# Simulated curve
# ============================================================================

def points(codes=CODES, temps_c=TEMPS_C):
    """One fresh .op per temperature at the codes.

    A .dc sweep of temp failed at its first point at fs_cold_high and in some
    samples, where a fresh .op at the same temperature converged.
    """
    mag, curv = codes
    return [spice.OpPoint(f"{temp:g} C", (("mag", mag), ("curv", curv)), temp)
            for temp in temps_c]


def simulate(folder, header, netlist, codes=CODES, temps_c=TEMPS_C):
    """Temperatures and Vref at the codes, and the points that took the second attempt."""
    text = deck_parts.coded_bench(f"model bench, Vref over temperature at codes "
                                  f"{codes[0]},{codes[1]}", (header, netlist), codes)
    try:
        result = spice.run_points("model", text, points(codes, temps_c), PROBES, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if len(result.values) != len(temps_c):
        raise BenchError(f"{len(result.values)} values for {len(temps_c)} temperatures")
    return (list(temps_c), [row[0] for row in result.values]), result.retried


# ============================================================================
# Comparison
# ============================================================================

def vref_error_pct(predicted, simulated):
    """Largest |model - ngspice| / ngspice over the common grid, in percent."""
    (model_temps, model_vrefs), (sim_temps, sim_vrefs) = predicted, simulated
    if len(model_temps) != len(sim_temps) or \
            any(abs(a - b) > 1e-6 for a, b in zip(model_temps, sim_temps)):
        raise BenchError("the prediction and ngspice have different temperatures")
    worst = 0.0
    for model_v, sim_v in zip(model_vrefs, sim_vrefs):
        if sim_v <= 0:
            raise BenchError(f"ngspice gives Vref of {sim_v} V, not above 0")
        worst = max(worst, abs(model_v - sim_v) / sim_v * 100)
    return worst


def _listed(found):
    return ", ".join(f"{e.kind} at {float(e.temp_c):.1f} C" for e in found) or "none"


def extremum_error_c(predicted, simulated):
    """Largest gap between the extrema matched in rising temperature."""
    if len(predicted) != len(simulated):
        raise BenchError(f"the prediction has {len(predicted)} extrema ({_listed(predicted)}) "
                         f"and ngspice {len(simulated)} ({_listed(simulated)})")
    for model, sim in zip(predicted, simulated):
        if model.kind != sim.kind:
            raise BenchError(f"the prediction has a {model.kind} at {float(model.temp_c):.1f} C "
                             f"where ngspice has a {sim.kind} at {float(sim.temp_c):.1f} C")
    return max((abs(float(m.temp_c) - float(s.temp_c)) for m, s in zip(predicted, simulated)),
               default=0.0)


def figures(prediction, simulated):
    temps, vrefs = simulated
    model_points = ([p.temp_c for p in prediction.points], [p.vref_v for p in prediction.points])
    try:
        found = curve.extrema(temps, vrefs)
    except curve.CurveError as error:
        raise BenchError(str(error)) from None
    lines = [f"vref_error_pct = {vref_error_pct(model_points, simulated):.6g}"]

    # Extrema that do not pair up leave the extremum row without a value, and
    # the Vref row keeps its own
    try:
        lines.append(f"extremum_error_c = {extremum_error_c(prediction.extrema, found):.4g}")
    except BenchError as error:
        lines.append(f"no extremum figure, since {error}")
    return lines + [
        f"extrema of the prediction: {_listed(prediction.extrema)}",
        f"extrema in ngspice: {_listed(found)}",
    ]


# ============================================================================
# Command
# ============================================================================

def main():
    try:
        corner = deck_parts.environment("SIGNOFF_CORNER")
        header = deck_parts.environment("SIGNOFF_HEADER")
        netlist = deck_parts.environment("SIGNOFF_NETLIST")
        folder = Path(deck_parts.environment("SIGNOFF_DIR"))
        simulated, retried = simulate(folder, header, netlist)
        try:
            prediction = predict.predict(DESIGN, corner, CODES, temps_c=TEMPS_C)
        except (predict.PredictError, vbe.VbeError, mos.MosError, store.FitFileError,
                kitcard.CardError, OSError) as error:
            raise BenchError(f"prediction at {corner}: {error}") from None
        lines = figures(prediction, simulated)
        lines += [f"second attempt at {name}" for name in retried]
    except (BenchError, deck_parts.DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
