# ----------------------------------------------------------------------------
# tc_post.py    Box TC and extrema of the tc bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from hoptrim import curve, spice

SWEEPS  = ("tc_cold.txt", "tc_hot.txt")
TEMPS_C = tuple(float(t) for t in range(-40, 130, 5))


class PostError(Exception):
    pass


# ============================================================================
# Sweeps
# ============================================================================

def read_curve(folder, names=SWEEPS, temps_c=TEMPS_C):
    """Temperatures and Vref of the sweeps joined, in rising temperature."""
    rows = []
    for name in names:
        try:
            rows += spice.read_table(Path(folder) / name, 2)
        except spice.SpiceError as error:
            raise PostError(str(error)) from None
    rows.sort()
    temps = [row[0] for row in rows]
    if len(temps) != len(temps_c) or any(abs(a - b) > 1e-6 for a, b in zip(temps, temps_c)):
        raise PostError(f"the sweeps hold {len(temps)} temperatures, expected the "
                        f"{len(temps_c)} from {temps_c[0]:g} to {temps_c[-1]:g} C in 5 C steps")
    return temps, [row[1] for row in rows]


# ============================================================================
# Figures
# ============================================================================

def figures(temps, vrefs):
    """Lines 'name = number' for signoff, and lines without a value for the reader."""
    try:
        tc_ppm = curve.box_tc_ppm(temps, vrefs)
        found = curve.extrema(temps, vrefs)
    except curve.CurveError as error:
        raise PostError(str(error)) from None
    lines = [f"tc_ppm = {tc_ppm:.6g}", f"extrema = {len(found)}"]
    for index, extremum in enumerate(found, 1):
        lines.append(f"extremum{index}_c = {float(extremum.temp_c):.4g}")
        lines.append(f"extremum {index} is a {extremum.kind} of {float(extremum.value):.6f} V")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        lines = figures(*read_curve(folder))
    except PostError as error:
        print(f"tc_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
