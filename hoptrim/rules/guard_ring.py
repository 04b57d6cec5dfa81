# ----------------------------------------------------------------------------
# guard_ring.py    Closed substrate-tie ring around matched arrays
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hoptrim.layout.kit import LAYERS as KIT_LAYERS

LAYERS = {name: KIT_LAYERS[name]
          for name in ("Activ", "Cont", "Metal1", "pSD", "TRANS", "NWell", "PolyRes")}

# An HBT is counted by its TRANS region, one per npn13G2 instance whatever
# its emitter count, so the whole transistor must sit inside the ring and
# not only its emitter windows. TRANS also marks npn13G2L and npn13G2V, and
# PolyRes also marks rsil and rhigh, so those are held to the same rule.
DEVICES = {
    "npn13G2": "TRANS",
    "rppd":    "PolyRes",
}

# Limits, um
MIN_TIE_WIDTH  = 0.15
LOOSE_DISTANCE = 10.0

# Exit status
PASS  = 0
FAIL  = 1
ERROR = 2


class CheckError(Exception):
    pass


@dataclass
class Array:
    counts: dict
    box:    db.DBox
    ringed: bool


# ============================================================================
# Reading
# ============================================================================

def read_top(path):
    path = Path(path)
    if not path.exists():
        raise CheckError("file not found")
    if not path.is_file():
        raise CheckError("not a file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"not a readable layout ({str(error).strip()})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"the layout has {len(tops)} top cells ({names})")
    return layout, tops[0]


def flat_regions(layout, top):
    top.flatten(True)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.shapes(index))
    return regions


# ============================================================================
# Geometry
# ============================================================================

def tie_rings(regions, dbu):
    """Tie polygons that hold at least one Metal1-covered contact."""
    tie = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).merged()

    # An NWell or pSD edge can leave a sliver of tie that closes the ring on
    # paper only. Parts narrower than Act.a, 0.15 um, are cut out first.
    limit = int(round(MIN_TIE_WIDTH / dbu))
    narrow = tie.width_check(limit, False, db.Metrics.Projection).polygons()
    tie = (tie - narrow).merged()

    cuts = regions["Cont"].inside(regions["Metal1"]).inside(tie)
    return tie.interacting(cuts)


def ring_holes(rings):
    holes = []
    for polygon in rings.each_merged():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            holes.append((hole.area(), db.Region(hole)))

    # Innermost hole first
    holes.sort(key=lambda item: item[0])
    return holes


def matched_devices(regions):
    devices = []
    for kind, layer in DEVICES.items():
        devices.extend((kind, polygon) for polygon in regions[layer].each())
    return devices


def group(devices, holes, dbu):
    """Arrays of devices, one for each ring hole that holds devices.

    Devices outside every ring are grouped by distance only to name them in
    the report, each such group fails.
    """
    members = {}
    loose = []

    # Devices by ring hole
    for kind, polygon in devices:
        single = db.Region(polygon)
        for number, (_, hole) in enumerate(holes):
            if not single.inside(hole).is_empty():
                members.setdefault(number, []).append((kind, polygon))
                break
        else:
            loose.append((kind, polygon))

    arrays = [_array(found, dbu, True) for _, found in sorted(members.items())]

    # Unringed devices by distance
    reach = int(round(LOOSE_DISTANCE / 2 / dbu))
    clusters = db.Region([polygon for _, polygon in loose]).sized(reach).merged()
    for cluster in clusters.each():
        area = db.Region(cluster)
        found = [(kind, polygon) for kind, polygon in loose
                 if not db.Region(polygon).interacting(area).is_empty()]
        arrays.append(_array(found, dbu, False))
    return arrays


def _array(found, dbu, ringed):
    counts = {}
    box = db.Box()
    for kind, polygon in found:
        counts[kind] = counts.get(kind, 0) + 1
        box += polygon.bbox()
    return Array(counts=counts, box=box.to_dtype(dbu), ringed=ringed)


# ============================================================================
# Verdicts
# ============================================================================

def describe(counts):
    parts = [f"{number} {kind}" for kind, number in counts.items()]
    noun = "device" if sum(counts.values()) == 1 else "devices"
    return f"{' and '.join(parts)} {noun}"


def where(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def check_file(path):
    """Status and report lines of one file."""
    try:
        layout, top = read_top(path)
        regions = flat_regions(layout, top)
        devices = matched_devices(regions)
        if not devices:
            layers = " or ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}"
                                 for name in DEVICES.values())
            raise CheckError(f"no matched device ({layers}) in top cell {top.name}")
        arrays = group(devices, ring_holes(tie_rings(regions, layout.dbu)), layout.dbu)
    except CheckError as error:
        return ERROR, [f"{path}: FAIL cannot check, {error}"]

    lines = []
    for array in arrays:
        if array.ringed:
            lines.append(f"{path}: PASS {describe(array.counts)} inside one closed tie ring,"
                         f" {where(array.box)}")
        else:
            lines.append(f"{path}: FAIL no closed tie ring around {describe(array.counts)},"
                         f" {where(array.box)}")
    status = PASS if all(array.ringed for array in arrays) else FAIL
    return status, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoptrim.rules.guard_ring")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    statuses = []
    for path in args.gds:
        status, lines = check_file(path)
        statuses.append(status)
        print("\n".join(lines))

    failed = sum(status == FAIL for status in statuses)
    broken = sum(status == ERROR for status in statuses)
    if broken:
        print(f"guard_ring: FAIL, {broken} of {len(statuses)} files could not be checked"
              f" and {failed} failed")
        return ERROR
    if failed:
        print(f"guard_ring: FAIL, {failed} of {len(statuses)} files failed")
        return FAIL
    print(f"guard_ring: PASS, all {len(statuses)} files")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
