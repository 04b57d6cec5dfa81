# ----------------------------------------------------------------------------
# curve.py    Box TC and extrema of a Vref(T) curve
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass


class CurveError(Exception):
    pass


@dataclass(frozen=True)
class Extremum:
    kind:   str
    temp_c: float
    value:  float


# ============================================================================
# Input
# ============================================================================

def _points(temps, values):
    if len(temps) != len(values):
        raise CurveError(f"{len(temps)} temperatures but {len(values)} values")
    if len(temps) < 3:
        raise CurveError(f"a curve needs at least 3 points, got {len(temps)}")
    for temp, value in zip(temps, values):
        if not (math.isfinite(temp) and math.isfinite(value)):
            raise CurveError(f"point ({temp}, {value}) is not finite")
    points = sorted(zip(temps, values))
    for (a, _), (b, _) in zip(points, points[1:]):
        if a == b:
            raise CurveError(f"temperature {a} appears twice")
    return points


# ============================================================================
# Box TC
# ============================================================================

def box_tc_ppm(temps, values):
    """(max - min) / (mean x span), in ppm per kelvin."""
    points = _points(temps, values)
    volts = [v for _, v in points]
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise CurveError(f"mean value {mean} is not positive")
    span = points[-1][0] - points[0][0]
    return (max(volts) - min(volts)) / (mean * span) * 1e6


# ============================================================================
# Extrema
# ============================================================================

def _vertex(p0, p1, p2):
    """Vertex of the parabola through three neighbouring points."""
    (x0, y0), (x1, y1), (x2, y2) = p0, p1, p2
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if a == 0:
        return x1, y1
    x = -b / (2 * a)
    x = min(max(x, x0), x2)
    c = y1 - a * x1 * x1 - b * x1
    return x, a * x * x + b * x + c


def extrema(temps, values):
    """Interior minima and maxima, refined by a parabola, in rising temperature.

    Equal neighbours are one flat step, so a flat curve has no extrema and a
    plateau counts once.
    """
    points = _points(temps, values)
    found = []
    last_slope = 0
    last_index = None
    for index in range(1, len(points)):
        slope = points[index][1] - points[index - 1][1]
        if slope == 0:
            continue
        sign = 1 if slope > 0 else -1
        if last_slope and sign != last_slope:
            kind = "max" if last_slope > 0 else "min"
            middle = last_index
            temp, value = _vertex(points[middle - 1], points[middle], points[middle + 1]) \
                if 0 < middle < len(points) - 1 else points[middle]
            found.append(Extremum(kind, temp, value))
        last_slope = sign
        last_index = index
    return found
