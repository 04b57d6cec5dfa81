# ----------------------------------------------------------------------------
# tc.py    Vref over temperature of the bandgap after the two-temperature trim
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from hoptrim import curve, spice, trim
from hoptrim import deck as deck_parts
from hoptrim.design import ROOT

DESIGN  = ROOT / "designs" / "bandgap.toml"
RESET   = trim.RESET_CODES
TEMPS_C = tuple(float(t) for t in range(-40, 130, 5))
PROBES  = ("v(vref)",)
TABLE   = "trim.csv"
TITLE   = "tc bench, readings and sweeps of the bandgap's trimmed Vref"

# The tester's two temperatures; the second lies on the sweep's grid
READING_C, SECOND_C = trim.READING_TEMPS_C

# The reset code read again after the sweep may differ from the first reading
# by this much at most, since both must see one mismatch draw (review CR9)
REREAD_LIMIT_UV = 10.0


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    pick:      object
    readings:  tuple      # Vref at the reset code at 27 C and 85 C
    untrimmed: tuple      # Vref at the reset code over TEMPS_C, empty for a mismatch sample
    trimmed:   tuple      # Vref at the chosen codes over TEMPS_C
    at_27c_v:  float      # Vref at the chosen codes at 27 C
    reread_v:  float      # Vref at the reset code at 27 C after the sweep
    retried:   tuple      # (run, point name) of each point that took the second attempt


# ============================================================================
# Decks and points
# ============================================================================

def body(header, netlist):
    """The circuit of both runs: signoff's header and cells, coded trim inputs, 1 pF on vref."""
    return deck_parts.coded_bench(TITLE, (header, netlist), RESET)


def _point(name, codes, temp_c):
    return spice.OpPoint(name, (("mag", codes[0]), ("curv", codes[1])), temp_c)


def reading_points(whole=True):
    """The reset code at 27 C, then at every temperature of the grid, or at 85 C alone."""
    first = [_point(f"the reading at {READING_C:g} C at the reset code {RESET[0]},{RESET[1]}",
                    RESET, READING_C)]
    if not whole:
        return first + [_point(f"the reading at {SECOND_C:g} C at the reset code", RESET, SECOND_C)]
    return first + [_point(f"{temp:g} C at the reset code", RESET, temp) for temp in TEMPS_C]


def sweep_points(codes):
    """The chosen codes at every temperature and at 27 C, then the reset code at 27 C again."""
    label = f"the codes {codes[0]},{codes[1]}"
    return [_point(f"{temp:g} C at {label}", codes, temp) for temp in TEMPS_C] + [
        _point(f"{READING_C:g} C at {label}", codes, READING_C),
        _point(f"the re-reading at {READING_C:g} C at the reset code", RESET, READING_C),
    ]


def run(name, text, points, folder):
    """Vref at each point, and the names of the points that took the second attempt."""
    try:
        result = spice.run_points(name, text, points, PROBES, folder)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if len(result.values) != len(points):
        raise BenchError(f"{name}: {len(result.values)} values for {len(points)} points")
    return [row[0] for row in result.values], result.retried


# ============================================================================
# Checks and figures
# ============================================================================

def reread_shift_uv(first_v, again_v, limit_uv=REREAD_LIMIT_UV):
    """Shift of the re-reading from the first reading in uV, or BenchError past the limit."""
    for value in (first_v, again_v):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"the reading {value!r} is not a number")
    shift = (again_v - first_v) * 1e6
    if abs(shift) > limit_uv:
        raise BenchError(f"the reset code read {first_v:.8f} V at {READING_C:g} C before the "
                         f"trim and {again_v:.8f} V after the sweep, {shift:+.2f} uV apart, more "
                         f"than {limit_uv:g} uV: the runs did not see one mismatch draw")
    return shift


def target_v(design=DESIGN):
    """[target] vref_v of the design, the trimmed Vref's aim at 27 C."""
    try:
        return trim.target_v(design)
    except trim.TrimError as error:
        raise BenchError(str(error)) from None


def box_tc(temps, vrefs, what, grid=TEMPS_C):
    """Box TC in ppm/C of a curve that holds every temperature of the grid, in order."""
    if len(temps) != len(grid) or any(abs(a - b) > 1e-9 for a, b in zip(temps, grid)):
        raise BenchError(f"the {what} curve holds {len(temps)} temperatures, expected the "
                         f"{len(grid)} from {grid[0]:g} to {grid[-1]:g} C")
    try:
        return curve.box_tc_ppm(temps, vrefs)
    except curve.CurveError as error:
        raise BenchError(f"the {what} curve: {error}") from None


def figures(result, target):
    """Lines 'name = number' for signoff, then plain lines for the reader."""
    if isinstance(target, bool) or not isinstance(target, (int, float)) or \
            not math.isfinite(target) or target <= 0:
        raise BenchError(f"the target {target!r} is not a positive number")
    shift = reread_shift_uv(result.readings[0], result.reread_v)
    lines = [
        f"tc_ppm = {box_tc(TEMPS_C, result.trimmed, 'trimmed'):.6g}",
        f"trim_error_pct = {(result.at_27c_v / target - 1) * 100:.6g}",
    ]
    if result.untrimmed:
        lines.append(f"tc_untrimmed_ppm = {box_tc(TEMPS_C, result.untrimmed, 'untrimmed'):.6g}")
    lines += [
        f"mag_code = {result.pick.mag}",
        f"curv_code = {result.pick.curv}",
        f"reread_shift_uv = {shift:.4g}",
    ]
    pick = result.pick
    lines += [
        f"readings at the reset code {RESET[0]},{RESET[1]}: {result.readings[0]:.8f} V at "
        f"{READING_C:g} C and {result.readings[1]:.8f} V at {SECOND_C:g} C",
        f"trim: codes {pick.mag},{pick.curv}, predicted {pick.predicted_27c_v:.6f} V at "
        f"{READING_C:g} C and {pick.predicted_tc_ppm:.3f} ppm/C",
        f"trimmed: {result.at_27c_v:.8f} V at {READING_C:g} C against the target {target:g} V",
        f"re-reading at the reset code: {result.reread_v:.8f} V at {READING_C:g} C",
    ]
    if not result.untrimmed:
        lines.append("untrimmed curve: not swept, since the part is a mismatch sample")
    lines += [f"second attempt at {name} in the {where} run" for where, name in result.retried]
    return lines


# ============================================================================
# Runs
# ============================================================================

def measure(folder, header, netlist, part, picker=None, design=DESIGN, whole=True):
    """Readings at the reset code, the trim, then the sweep at the chosen codes.

    picker stands in for trim.trim_part in the tests. Both runs include the
    same header, so they see one seed and one mismatch draw. Without whole,
    the readings run takes the two readings alone and no untrimmed curve.
    """
    picker = picker or trim.trim_part
    folder = Path(folder)
    text = body(header, netlist)

    first, retried_first = run("tc_readings", text, reading_points(whole), folder)
    if whole:
        untrimmed = tuple(first[1:])
        readings = (first[0], untrimmed[TEMPS_C.index(SECOND_C)])
    else:
        untrimmed = ()
        readings = (first[0], first[1])

    try:
        pick = picker(part, readings[0], readings[1], design=design)
    except trim.TrimError as error:
        raise BenchError(f"the trim failed: {error}") from None
    trim.write_table(folder / TABLE, [pick])

    codes = (pick.mag, pick.curv)
    second, retried_second = run("tc_sweep", text, sweep_points(codes), folder)
    count = len(TEMPS_C)
    result = Run(pick, readings, untrimmed, tuple(second[:count]), second[count], second[count + 1],
                 tuple(("readings", name) for name in retried_first) +
                 tuple(("sweep", name) for name in retried_second))
    reread_shift_uv(result.readings[0], result.reread_v)
    return result


def part_name():
    corner = deck_parts.environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED")
    return f"{corner} seed {seed}" if seed else corner


def main():
    try:
        header = deck_parts.environment("SIGNOFF_HEADER")
        netlist = deck_parts.environment("SIGNOFF_NETLIST")
        folder = Path(deck_parts.environment("SIGNOFF_DIR"))
        target = target_v()

        # A mismatch sample skips the untrimmed curve. No row of the specification
        # reads it, and over 40 samples its 32 further points took about 13 minutes
        # of CI's two cores.
        whole = not os.environ.get("SIGNOFF_SEED")
        result = measure(folder, header, netlist, part_name(), whole=whole)
        lines = figures(result, target)
    except (BenchError, deck_parts.DeckError) as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
