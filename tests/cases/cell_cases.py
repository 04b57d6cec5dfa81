# ----------------------------------------------------------------------------
# cell_cases.py    Damaged copies of a cell's GDS for the guard-ring check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":   (1, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "pSD":     (14, 0),
    "TRANS":   (26, 0),
    "PolyRes": (128, 0),
}

RING_LAYERS = ("Activ", "pSD", "Cont", "Metal1")


# ============================================================================
# Ring geometry
# ============================================================================

def region(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*LAYERS[name])))


def remove(layout, cell, names, area):
    for name in names:
        shapes = cell.shapes(layout.layer(*LAYERS[name]))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def ring_edges(layout, cell):
    """Outer and inner box of the ring, from the top cell's own Activ frame."""
    frames = [polygon for polygon in region(layout, cell, "Activ").merged().each()
              if polygon.holes() == 1]
    if len(frames) != 1:
        raise ValueError(f"cell {cell.name}: {len(frames)} closed Activ frames, expected 1")
    frame = frames[0]
    inner = db.Polygon(list(frame.each_point_hole(0))).bbox()
    return frame.bbox(), inner


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(x1, y1, x2, y2))


# ============================================================================
# Damage
# ============================================================================

def open_side(layout, cell):
    """Every ring layer cut over 1 um of the right side."""
    outer, inner = ring_edges(layout, cell)
    middle = outer.center().y
    half = int(round(0.5 / layout.dbu))
    reach = int(round(0.1 / layout.dbu))
    remove(layout, cell, RING_LAYERS,
           box_region(inner.right - reach, middle - half, outer.right + reach, middle + half))


def drop_contacts(layout, cell):
    """Every contact of the top cell removed, the devices' own cells untouched."""
    remove(layout, cell, ["Cont"], db.Region(cell.bbox()))


def corner_removed(layout, cell):
    """The ring's Activ without its top right corner square, so two sides meet at a point."""
    outer, inner = ring_edges(layout, cell)
    remove(layout, cell, ["Activ"], box_region(inner.right, inner.top, outer.right, outer.top))


def metal1_island(layout, cell):
    """The ring's Metal1 removed but for an island over two contacts of the right side."""
    outer, inner = ring_edges(layout, cell)
    band = box_region(outer.left, outer.bottom, outer.right, outer.top) - \
        box_region(inner.left, inner.bottom, inner.right, inner.top)

    side = box_region(inner.right, inner.top - 1, outer.right, inner.bottom + 1)
    cuts = sorted(region(layout, cell, "Cont").inside(side).each(),
                  key=lambda cut: abs(cut.bbox().center().y - outer.center().y))
    if len(cuts) < 2:
        raise ValueError(f"cell {cell.name}: fewer than two contacts on the ring's right side")
    pair = cuts[0].bbox() + cuts[1].bbox()
    margin = int(round(0.05 / layout.dbu))
    island = box_region(inner.right, pair.bottom - margin, outer.right, pair.top + margin)
    remove(layout, cell, ["Metal1"], band - island)


def device_moved(shift_um):
    """The device nearest the middle of the ring's right side moved right by shift_um."""
    def damage(layout, cell):
        outer, _ = ring_edges(layout, cell)
        markers = [layout.layer(*LAYERS[name]) for name in ("TRANS", "PolyRes")]
        devices = [inst for inst in cell.each_inst()
                   if any(not inst.cell.shapes(index).is_empty() for index in markers)]
        if not devices:
            raise ValueError(f"cell {cell.name}: no instance draws a device marker")
        nearest = min(devices, key=lambda inst: (outer.right - inst.bbox().right,
                                                 abs(inst.bbox().center().y - outer.center().y)))
        nearest.transform(db.DTrans(shift_um, 0.0))
    return damage


CASES = {
    "open_side":            open_side,
    "drop_contacts":        drop_contacts,
    "corner_removed":       corner_removed,
    "metal1_island":        metal1_island,
    "device_moved_1.500um": device_moved(1.5),
    "device_moved_0.990um": device_moved(0.990),
    "device_moved_0.991um": device_moved(0.991),
}


# ============================================================================
# Files
# ============================================================================

def damaged(source, name, folder):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    CASES[name](layout, cell)
    path = Path(folder) / f"{Path(source).stem}_{name}.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cell_cases.py CELL.gds FOLDER")
    Path(sys.argv[2]).mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(damaged(sys.argv[1], name, sys.argv[2]))
