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

# Two runs of temperature points outward from 27 C, each written to its own file
SWEEPS = (
    ("model_cold.txt", 25, -40, -5),
    ("model_hot.txt",  30, 125,  5),
)


class BenchError(Exception):
    pass


# ============================================================================
# Deck
# ============================================================================

def temperature_points(temps, vrefs, count):
    """One fresh .op per temperature of the const vector temps, Vref into vrefs.

    A .dc sweep of temp failed at its first point at fs_cold_high and in some
    samples, where a fresh .op at the same temperature converged.
    """
    return [
        "let point = 0",
        f"while point lt {count}",
        f"  let temp_c = const.{temps}[point]",
        "  reset",
        "  option temp = $&temp_c",
        f"  {spice.OP_SOLVER}",
        "  op",
        f"  let const.{vrefs}[point] = v(vref)",
        "  let point = point + 1",
        "end",
    ]


def deck(header, netlist, codes=CODES):
    body = [
        f"* model bench, Vref over temperature at codes {codes[0]},{codes[1]}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "VDD vdd 0 {vdd}",
        *deck_parts.trim_sources(codes),
        f"XDUT vdd 0 vref {' '.join(deck_parts.PORTS)} bandgap",
        "CL vref 0 1p",
    ]
    control = ["setplot const"]
    for index, (_, start, stop, step) in enumerate(SWEEPS):
        count = int(round((stop - start) / step)) + 1
        control += [f"let temps{index} = {start} + {step} * vector({count})", f"let vrefs{index} = vector({count})"]
    for index, (_, start, stop, step) in enumerate(SWEEPS):
        count = int(round((stop - start) / step)) + 1
        control += temperature_points(f"temps{index}", f"vrefs{index}", count)
    control.append("setplot const")
    for index, (name, _, _, _) in enumerate(SWEEPS):
        control += [f"setscale temps{index}", f"wrdata {name} vrefs{index}"]
    return "\n".join(body) + "\n" + spice.control(control) + ".end\n"


# ============================================================================
# Simulated curve
# ============================================================================

def read_curve(files, temps_c=TEMPS_C):
    """Temperatures and Vref of both sweeps joined, in rising temperature."""
    rows = []
    for name, _, _, _ in SWEEPS:
        try:
            rows += spice.read_table(Path(files[name]), 2)
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
    rows.sort()
    temps = [row[0] for row in rows]
    if len(temps) != len(temps_c) or any(abs(a - b) > 1e-6 for a, b in zip(temps, temps_c)):
        raise BenchError(f"the sweeps hold {len(temps)} temperatures, expected the "
                         f"{len(temps_c)} from {temps_c[0]:g} to {temps_c[-1]:g} C in 5 C steps")
    return temps, [row[1] for row in rows]


def simulate(folder, header, netlist, codes=CODES):
    job = spice.Job("model", deck(header, netlist, codes), tuple(name for name, *_ in SWEEPS))
    try:
        return spice.run([job], lambda item, files: read_curve(files), folder=folder)[0]
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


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
    return [
        f"vref_error_pct = {vref_error_pct(model_points, simulated):.6g}",
        f"extremum_error_c = {extremum_error_c(prediction.extrema, found):.4g}",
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
        simulated = simulate(folder, header, netlist)
        try:
            prediction = predict.predict(DESIGN, corner, CODES, temps_c=TEMPS_C)
        except (predict.PredictError, vbe.VbeError, mos.MosError, store.FitFileError,
                kitcard.CardError, OSError) as error:
            raise BenchError(f"prediction at {corner}: {error}") from None
        lines = figures(prediction, simulated)
    except (BenchError, deck_parts.DeckError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
