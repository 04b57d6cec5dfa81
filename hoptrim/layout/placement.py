# ----------------------------------------------------------------------------
# placement.py    Common-centroid placement of the HBT array
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    row:  int
    col:  int
    role: str


def active_grid(units):
    """Rows and columns of the active region, the most nearly square factorisation."""
    rows = int(math.isqrt(units))
    while units % rows:
        rows -= 1
    return rows, units // rows


def common_centroid(q2_units, ratio):
    """Q1, Q2 and dummy units on a grid with one ring of dummies around the active ones."""
    if q2_units < 1 or ratio < 1:
        raise PlacementError("q2_units and ratio must be at least 1")
    rows, cols = active_grid(q2_units * (ratio + 1))
    if rows == 1 and q2_units * (ratio + 1) > 3:
        raise PlacementError(f"{q2_units * (ratio + 1)} units make a single row")

    # Q2 units nearest the centre, taken in point-symmetric pairs
    centre_r, centre_c = (rows - 1) / 2, (cols - 1) / 2
    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda rc: ((rc[0] - centre_r) ** 2 + (rc[1] - centre_c) ** 2, rc))
    chosen = []
    for r, c in cells:
        if len(chosen) >= q2_units:
            break
        if (r, c) in chosen:
            continue
        mirror = (rows - 1 - r, cols - 1 - c)
        if mirror == (r, c):
            if (q2_units - len(chosen)) % 2 == 1:
                chosen.append((r, c))
        elif q2_units - len(chosen) >= 2:
            chosen += [(r, c), mirror]
    if len(chosen) != q2_units:
        raise PlacementError(f"no point-symmetric choice of {q2_units} Q2 units on {rows}x{cols}")

    units = []
    for r in range(rows + 2):
        for c in range(cols + 2):
            inside = 1 <= r <= rows and 1 <= c <= cols
            if not inside:
                role = "dummy"
            elif (r - 1, c - 1) in chosen:
                role = "q2"
            else:
                role = "q1"
            units.append(Unit(r, c, role))
    return units


def centroid(units, role):
    members = [u for u in units if u.role == role]
    if not members:
        raise PlacementError(f"no unit has role {role}")
    return (sum(u.row for u in members) / len(members),
            sum(u.col for u in members) / len(members))
