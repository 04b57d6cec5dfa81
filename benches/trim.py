# ----------------------------------------------------------------------------
# trim.py    Step sizes of the magnitude and curvature trims
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from hoptrim import deck as deck_parts
from hoptrim import spice
from hoptrim.trim import RESET_CODES

RESET       = RESET_CODES
MAG_CODES   = tuple(range(2 ** deck_parts.MAG_BITS))
CURV_CODES  = tuple(range(2 ** deck_parts.CURV_BITS))
MAG_TEMP_C  = 27.0
CURV_TEMP_C = 125.0

# A larger magnitude code takes Q4's tap further from vref and raises Vref
MAG_SENSE = 1

# A larger curvature code raises alpha, so more ICQ5 reaches R9 at 125 C
CURV_SENSE = 1

# ngspice's vntol. An average step below it cannot be told from the solver's
# tolerance, so such a sweep fails the run instead of giving a figure.
RESOLUTION_V = 1e-6

PROBES = ("v(vref)",)
TITLE  = "trim bench, Vref over the magnitude and curvature codes"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Steps:
    figure_lsb: float
    average_v:  float
    least_v:    float
    steps_v:    tuple


# ============================================================================
# Deck
# ============================================================================

def body(header, netlist):
    """Signoff's header and cells with coded trim inputs at the reset code."""
    return deck_parts.coded_bench(TITLE, (header, netlist), RESET)


def points():
    mag = [spice.OpPoint(f"mag {code} at {MAG_TEMP_C:g} C", (("mag", code), ("curv", RESET[1])), MAG_TEMP_C)
           for code in MAG_CODES]
    curv = [spice.OpPoint(f"curv {code} at {CURV_TEMP_C:g} C", (("mag", RESET[0]), ("curv", code)), CURV_TEMP_C)
            for code in CURV_CODES]
    return tuple(mag + curv)


# ============================================================================
# Step figure
# ============================================================================

def steps(vrefs, sense, what):
    """Least step between neighbouring codes, in units of the average step.

    A sweep that runs against the design's sense on average gives a figure
    of -1 or below, so that it fails the row and is not void.
    """
    if len(vrefs) < 2:
        raise BenchError(f"{what}: {len(vrefs)} codes, a step needs two")
    found = tuple(sense * (upper - lower) for lower, upper in zip(vrefs, vrefs[1:]))
    average = sum(found) / len(found)
    if abs(average) < RESOLUTION_V:
        raise BenchError(f"{what}: the average step is {average * 1e3:.6f} mV, below the "
                         f"solver's {RESOLUTION_V * 1e3:g} mV, so the sweep is flat")
    least = min(found)
    return Steps(least / abs(average), average, least, found)


def _listed(values, scale, digits):
    return " ".join(f"{value * scale:.{digits}f}" for value in values)


def figures(result):
    """Printed lines from the OpResult of points()."""
    if len(result.values) != len(MAG_CODES) + len(CURV_CODES):
        raise BenchError(f"{len(result.values)} operating points, expected "
                         f"{len(MAG_CODES) + len(CURV_CODES)}")
    vrefs = [row[0] for row in result.values]
    mag_vrefs, curv_vrefs = vrefs[:len(MAG_CODES)], vrefs[len(MAG_CODES):]
    mag = steps(mag_vrefs, MAG_SENSE, "magnitude sweep")
    curv = steps(curv_vrefs, CURV_SENSE, "curvature sweep")
    lines = [
        f"mag_min_step_lsb = {mag.figure_lsb:.6g}",
        f"curv_min_step_lsb = {curv.figure_lsb:.6g}",
        f"mag_step_mv = {mag.average_v * 1e3:.6g}",
        f"curv_step_mv = {curv.average_v * 1e3:.6g}",
        f"curv_min_step_mv = {curv.least_v * 1e3:.6g}",
        f"magnitude codes 0 to {MAG_CODES[-1]} at {MAG_TEMP_C:g} C, Vref in V: {_listed(mag_vrefs, 1, 6)}",
        f"magnitude steps in mV: {_listed(mag.steps_v, 1e3, 4)}",
        f"curvature codes 0 to {CURV_CODES[-1]} at {CURV_TEMP_C:g} C, Vref in V: {_listed(curv_vrefs, 1, 6)}",
        f"curvature steps in mV, in the design's sense: {_listed(curv.steps_v, 1e3, 4)}",
    ]
    lines += [f"second attempt at {name}" for name in result.retried]
    return lines


# ============================================================================
# Command
# ============================================================================

def measure(folder, header, netlist):
    try:
        result = spice.run_points("trim", body(header, netlist), points(), PROBES, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return figures(result)


def main():
    try:
        header = deck_parts.environment("SIGNOFF_HEADER")
        netlist = deck_parts.environment("SIGNOFF_NETLIST")
        folder = Path(deck_parts.environment("SIGNOFF_DIR"))
        lines = measure(folder, header, netlist)
    except (BenchError, deck_parts.DeckError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
