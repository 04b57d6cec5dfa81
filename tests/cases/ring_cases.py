# ----------------------------------------------------------------------------
# ring_cases.py    Small GDS cases for the guard-ring check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal1lbl": (8, 25),
    "Metal2":    (10, 0),
    "Metal2lbl": (10, 25),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "TRANS":     (26, 0),
    "NWell":     (31, 0),
    "EmWind":    (33, 0),
    "PolyRes":   (128, 0),
}

# Ring and bar geometry, um
RING_WIDTH  = 0.60
PSD_GROW    = 0.03
CUT_SIZE    = 0.16
CUT_PITCH   = 0.34
CUT_MARGIN  = 0.07
BAR_WIDTH   = 0.50
BAR_LENGTH  = 4.00
BAR_PITCH   = 2.00
BARS        = 4
CLEARANCE   = 2.00
VIA_SIZE    = 0.19


# ============================================================================
# Drawing
# ============================================================================

class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[name])
        (cell or self.cell).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def remove(self, name, x1, y1, x2, y2):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[name]))
        kept = db.Region(shapes) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))
        shapes.clear()
        shapes.insert(kept)

    def label(self, name, text, x, y):
        index = self.layout.layer(*LAYERS[name + "lbl"])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def piece(self, x1, y1, x2, y2, contacts=True, metal=True):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - PSD_GROW, y1 - PSD_GROW, x2 + PSD_GROW, y2 + PSD_GROW)
        if metal:
            self.box("Metal1", x1, y1, x2, y2)
        if contacts:
            self.cuts(x1, y1, x2, y2)

    def cuts(self, x1, y1, x2, y2):
        vertical = (y2 - y1) > (x2 - x1)
        start, end = (y1, y2) if vertical else (x1, x2)
        middle = (x1 + x2) / 2 if vertical else (y1 + y2) / 2
        half = CUT_SIZE / 2
        position = start + CUT_MARGIN + half
        while position + half + CUT_MARGIN <= end + 1e-9:
            if vertical:
                self.box("Cont", middle - half, position - half, middle + half, position + half)
            else:
                self.box("Cont", position - half, middle - half, position + half, middle + half)
            position += CUT_PITCH

    def ring(self, x1, y1, x2, y2, split=None, contacts=True, metal=True, port=True):
        """Tie ring by its inner edge, the right side in two pieces when split is given.

        split is the gap between the pieces in um, zero for abutting pieces and
        negative for overlapping ones. The port label sits on the bottom side
        whether or not Metal1 is drawn there.
        """
        w = RING_WIDTH
        draw = dict(contacts=contacts, metal=metal)
        if port:
            self.label("Metal1", "vss", x1, y1 - w / 2)
        self.piece(x1 - w, y1 - w, x2 + w, y1, **draw)
        self.piece(x1 - w, y2, x2 + w, y2 + w, **draw)
        self.piece(x1 - w, y1, x1, y2, **draw)
        if split is None:
            self.piece(x2, y1, x2 + w, y2, **draw)
            return
        middle = (y1 + y2) / 2
        self.piece(x2, y1, x2 + w, middle - split / 2, **draw)
        self.piece(x2, middle + split / 2, x2 + w, y2, **draw)

    def bars(self, x, y, count=BARS):
        bar = self.layout.cell("bar") or self.layout.create_cell("bar")
        if bar.is_empty():
            self.box("PolyRes", 0, 0, BAR_WIDTH, BAR_LENGTH, cell=bar)
        for number in range(count):
            trans = db.DCplxTrans(x + number * BAR_PITCH, y)
            self.cell.insert(db.DCellInstArray(bar.cell_index(), trans))

    def ringed_bars(self, x, y, **ring):
        self.bars(x, y)
        x2, y2 = bars_right(x), y + BAR_LENGTH
        self.ring(x - CLEARANCE, y - CLEARANCE, x2 + CLEARANCE, y2 + CLEARANCE, **ring)


def bars_right(x):
    return x + (BARS - 1) * BAR_PITCH + BAR_WIDTH


# Inner ring edges of the closed case, um
INNER = (-CLEARANCE, -CLEARANCE, bars_right(0) + CLEARANCE, BAR_LENGTH + CLEARANCE)


def sheet():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, Sheet(layout, layout.create_cell("case"))


# ============================================================================
# Cases
# ============================================================================

def _ringed(**ring):
    layout, page = sheet()
    page.ringed_bars(0, 0, **ring)
    return layout


def _contacts_beside():
    """Contactless ring with Metal1-covered cuts that touch its inner edge from the hole."""
    layout, page = sheet()
    page.ringed_bars(0, 0, contacts=False)
    x1, y1, _, y2 = INNER
    page.box("Metal1", x1, y1, x1 + 0.3, y2)
    page.cuts(x1, y1, x1 + CUT_SIZE, y2)
    return layout


def _single_contact():
    """Ring with one contact, on its bottom side."""
    layout, page = sheet()
    page.ringed_bars(0, 0, contacts=False)
    x1, y1, _, _ = INNER
    half = CUT_SIZE / 2
    page.box("Cont", x1 + 1.0 - half, y1 - RING_WIDTH / 2 - half,
             x1 + 1.0 + half, y1 - RING_WIDTH / 2 + half)
    return layout


def _nwell(x1, y1, x2, y2):
    layout, page = sheet()
    page.ringed_bars(0, 0)
    page.box("NWell", x1, y1, x2, y2)
    return layout


def _bar_to(x2):
    """Closed ring with one extra bar cell from inside the ring to x2."""
    layout, page = sheet()
    page.ringed_bars(0, 0)
    x1 = bars_right(0) + BAR_PITCH - BAR_WIDTH
    extra = Sheet(layout, layout.create_cell("extra_bar"))
    extra.box("PolyRes", 0, 0, x2 - x1, BAR_LENGTH)
    page.cell.insert(db.DCellInstArray(extra.cell.cell_index(), db.DCplxTrans(x1, 0)))
    return layout


def _two_rings():
    layout, page = sheet()
    page.ringed_bars(0, 0)
    page.ringed_bars(30, 0)
    return layout


def _two_arrays(ringed_first):
    layout, page = sheet()
    if ringed_first:
        page.ringed_bars(0, 0)
        page.bars(30, 0)
    else:
        page.bars(0, 0)
        page.ringed_bars(30, 0)
    return layout


def _corner(layers, square=None, cross=None):
    """Closed ring with its top right corner square cut from some layers.

    square, in um, puts back a square of Activ at the inner corner, which
    joins the two sides through a neck square um wide. cross, in um, runs
    each side on into the corner by that much, so that the sides overlap in
    a small square and meet across a diagonal neck of cross times root 2.
    """
    layout, page = sheet()
    page.ringed_bars(0, 0)
    _, _, x2, y2 = INNER
    w = RING_WIDTH
    grow = PSD_GROW if layers == ("pSD",) else 0.0
    for name in layers:
        page.remove(name, x2, y2, x2 + w + grow, y2 + w + grow)
    if square:
        page.box("Activ", x2, y2, x2 + square, y2 + square)
    if cross:
        page.box("Activ", x2, y2, x2 + cross, y2 + w)
        page.box("Activ", x2, y2, x2 + w, y2 + cross)
    return layout


def _right_side(layers, keep):
    """Closed ring whose right side keeps only its inner keep um on some layers, over 1 um.

    A keep of zero cuts those layers across the side over 1 dbu only.
    """
    layout, page = sheet()
    page.ringed_bars(0, 0)
    _, y1, x2, y2 = INNER
    middle = (y1 + y2) / 2
    for name in layers:
        if keep:
            page.remove(name, x2 + keep, middle - 0.5, x2 + RING_WIDTH + 0.1, middle + 0.5)
        else:
            page.remove(name, x2 - 0.1, middle, x2 + RING_WIDTH + 0.1, middle + DBU)
    return layout


def _open_metal1_plate():
    """Metal1 open on the right side, with a plate from the bottom side over half of each bar."""
    layout = _right_side(("Metal1",), 0.0)
    page = Sheet(layout, layout.top_cell())
    x1, y1, x2, _ = INNER
    page.box("Metal1", x1, y1, x2, BAR_LENGTH / 2)
    return layout


def _port_through_via(overlap, label=True):
    """Port label on a Metal2 strap whose via overlaps the ring's Metal1 by overlap um."""
    layout, page = sheet()
    page.ringed_bars(0, 0, port=False)
    x1, y1, _, _ = INNER
    edge = x1 - RING_WIDTH
    page.box("Via1", edge + overlap - VIA_SIZE, y1 + 1.0, edge + overlap, y1 + 1.0 + VIA_SIZE)
    page.box("Metal2", edge - 3.0, y1 + 0.9, edge + 0.3, y1 + 1.3)
    if label:
        page.label("Metal2", "vss", edge - 2.5, y1 + 1.1)
    return layout


def _port_elsewhere():
    """Port label on a Metal1 plate that nothing joins to the ring."""
    layout, page = sheet()
    page.ringed_bars(0, 0, port=False)
    page.box("Metal1", -6.0, 0.0, -4.0, 2.0)
    page.label("Metal1", "vss", -5.0, 1.0)
    return layout


def _port_other_name():
    layout, page = sheet()
    page.ringed_bars(0, 0, port=False)
    x1, y1, _, _ = INNER
    page.label("Metal1", "vdd", x1, y1 - RING_WIDTH / 2)
    return layout


# One HBT marker inside its own contactless Activ and pSD frame, like the
# npn13G2 PCell, whose outer Activ edge lies at these coordinates.
NPN_OUTER = (-3.45, -3.43, 3.45, 3.88)


def _npn_cell(layout):
    cell = layout.create_cell("npn")
    device = Sheet(layout, cell)
    device.box("TRANS", -2.45, -2.43, 2.45, 2.88)
    device.box("EmWind", -0.035, -0.45, 0.035, 0.45)
    device.ring(-2.85, -2.83, 2.85, 3.28, contacts=False, metal=False, port=False)
    return cell


def _npn(gap):
    """One HBT cell, with a tie ring gap um outside its own Activ when gap is given."""
    layout, page = sheet()
    cell = _npn_cell(layout)
    page.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans()))
    if gap is not None:
        x1, y1, x2, y2 = NPN_OUTER
        page.ring(x1 - gap, y1 - gap, x2 + gap, y2 + gap)
    else:
        page.label("Metal1", "vss", 0.0, 0.0)
    return layout


def _npn_sides(right, top):
    """One HBT cell with the ring 1 um off on the left and bottom, right and top um off elsewhere."""
    layout, page = sheet()
    cell = _npn_cell(layout)
    page.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans()))
    x1, y1, x2, y2 = NPN_OUTER
    page.ring(x1 - 1.0, y1 - 1.0, x2 + right, y2 + top)
    return layout


def _nested(inner_first, inner_contacts=True):
    """Bars inside two nested rings, the inner one drawn first or last."""
    layout, page = sheet()
    page.bars(0, 0)
    x1, y1, x2, y2 = INNER
    inner = dict(contacts=inner_contacts, port=False)
    outer = dict(port=True)
    rings = [((x1, y1, x2, y2), inner), ((x1 - 3, y1 - 3, x2 + 3, y2 + 3), outer)]
    if not inner_first:
        rings.reverse()
    for edges, options in rings:
        page.ring(*edges, **options)

    # Inner ring's Metal1 strapped to the outer ring
    page.box("Metal1", x1 - 3, y2 + RING_WIDTH / 2 - 0.2, x1, y2 + RING_WIDTH / 2 + 0.2)
    return layout


def _npn_flat():
    """The same HBT drawn straight into the top cell."""
    layout, page = sheet()
    page.box("TRANS", -2.45, -2.43, 2.45, 2.88)
    page.ring(-2.85, -2.83, 2.85, 3.28, contacts=False, metal=False, port=False)
    x1, y1, x2, y2 = NPN_OUTER
    page.ring(x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    return layout


def _npn_pair_in_one_cell():
    layout, page = sheet()
    cell = _npn_cell(layout)
    pair = layout.create_cell("pair")
    for x in (0.0, 8.0):
        pair.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(x, 0)))
    pair.flatten(True)
    page.cell.insert(db.DCellInstArray(pair.cell_index(), db.DCplxTrans()))
    x1, y1, x2, y2 = NPN_OUTER
    page.ring(x1 - 1.0, y1 - 1.0, x2 + 9.0, y2 + 1.0)
    return layout


def _two_tops():
    layout, page = sheet()
    page.ringed_bars(0, 0)
    other = Sheet(layout, layout.create_cell("other"))
    other.ringed_bars(30, 0)
    return layout


def _empty_top():
    layout, _ = sheet()
    return layout


def _no_cells():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def _ring_only():
    layout, page = sheet()
    page.ring(0, 0, 10, 10)
    return layout


# Words of the verdict that each kind of case must print
PASSES     = "PASS"
NO_RING    = "FAIL no closed tie ring around"
NO_CONTACT = "FAIL no contact joins the ring's diffusion to Metal1"
OPEN_METAL = "FAIL the ring's Metal1 is not closed"
NO_PORT    = "FAIL the ring's Metal1 is not joined to the vss port"
TOO_CLOSE  = "FAIL npn13G2 at (0.000, 0.225) um has its own diffusion"
CANNOT     = "FAIL cannot check"

# Exit status, verdict words and builder, by case
CASES = {
    # Tie diffusion closed, Act.a 0.15 um
    "closed":                  (0, PASSES,     lambda: _ringed()),
    "gap_1um":                 (1, NO_RING,    lambda: _ringed(split=1.0)),
    "gap_1dbu":                (1, NO_RING,    lambda: _ringed(split=DBU)),
    "abutting_pieces":         (0, PASSES,     lambda: _ringed(split=0.0)),
    "overlapping_pieces":      (0, PASSES,     lambda: _ringed(split=-0.5)),
    "activ_corner_point":      (1, NO_RING,    lambda: _corner(("Activ",))),
    "activ_corner_0.149um":    (1, NO_RING,    lambda: _corner(("Activ",), square=0.149)),
    "activ_corner_0.150um":    (0, PASSES,     lambda: _corner(("Activ",), square=0.150)),
    "activ_diagonal_0.106um":  (1, NO_RING,    lambda: _corner(("Activ",), cross=0.106)),
    "activ_diagonal_0.107um":  (0, PASSES,     lambda: _corner(("Activ",), cross=0.107)),
    "psd_corner_point":        (1, NO_RING,    lambda: _corner(("pSD",))),
    "psd_gap_1dbu":            (1, NO_RING,    lambda: _right_side(("pSD",), 0.0)),
    "psd_leaves_0.149um":      (1, NO_RING,    lambda: _right_side(("pSD",), 0.149)),
    "psd_leaves_0.150um":      (0, PASSES,     lambda: _right_side(("pSD",), 0.150)),
    "in_nwell":                (1, NO_RING,    lambda: _nwell(-4, -4, 11, 8)),
    "nwell_across_side":       (1, NO_RING,    lambda: _nwell(INNER[2] - 0.1, 1.0, INNER[2] + 1.0, 2.0)),
    "nwell_touching":          (0, PASSES,     lambda: _nwell(INNER[2] + RING_WIDTH, -4, INNER[2] + 5, 8)),
    "nwell_leaves_0.149um":    (1, NO_RING,    lambda: _nwell(INNER[2] + 0.149, 1.0, INNER[2] + 1.0, 2.0)),
    "nwell_leaves_0.150um":    (0, PASSES,     lambda: _nwell(INNER[2] + 0.150, 1.0, INNER[2] + 1.0, 2.0)),

    # Contacts between diffusion and Metal1
    "single_contact":          (0, PASSES,     _single_contact),
    "no_contacts":             (1, NO_CONTACT, lambda: _ringed(contacts=False)),
    "no_metal1":               (1, NO_CONTACT, lambda: _ringed(metal=False)),
    "contacts_beside_ring":    (1, NO_CONTACT, _contacts_beside),

    # Metal1 closed, M1.a 0.16 um
    "metal1_corner_point":     (1, OPEN_METAL, lambda: _corner(("Metal1",))),
    "metal1_gap_1dbu":         (1, OPEN_METAL, lambda: _right_side(("Metal1",), 0.0)),
    "metal1_leaves_0.159um":   (1, OPEN_METAL, lambda: _right_side(("Metal1",), 0.159)),
    "metal1_leaves_0.160um":   (0, PASSES,     lambda: _right_side(("Metal1",), 0.160)),
    "metal1_open_plate":       (1, OPEN_METAL, _open_metal1_plate),

    # Metal1 joined to the vss port
    "port_via_overlap_1dbu":   (0, PASSES,     lambda: _port_through_via(DBU)),
    "port_via_touching":       (1, NO_PORT,    lambda: _port_through_via(0.0)),
    "port_on_other_metal1":    (1, NO_PORT,    _port_elsewhere),

    # Devices inside the ring
    "bar_across_ring":         (1, NO_RING,    lambda: _bar_to(INNER[2] + 2.0)),
    "bar_1dbu_into_ring":      (1, NO_RING,    lambda: _bar_to(INNER[2] + DBU)),
    "bar_touching_ring":       (0, PASSES,     lambda: _bar_to(INNER[2])),
    "two_rings":               (0, PASSES,     _two_rings),
    "two_arrays_ringed_first": (1, NO_RING,    lambda: _two_arrays(True)),
    "two_arrays_bare_first":   (1, NO_RING,    lambda: _two_arrays(False)),
    "npn_in_tie_ring":         (0, PASSES,     lambda: _npn(1.0)),
    "npn_own_ring_only":       (1, NO_RING,    lambda: _npn(None)),

    # Own diffusion clear of the ring, Act.b 0.21 um
    "npn_clearance_0.210um":   (0, PASSES,     lambda: _npn(0.210)),
    "npn_clearance_0.209um":   (1, TOO_CLOSE,  lambda: _npn(0.209)),
    "npn_touching_ring":       (1, TOO_CLOSE,  lambda: _npn(0.0)),
    "npn_merged_into_ring":    (1, TOO_CLOSE,  lambda: _npn(-0.3)),
    "npn_nearest_right":       (1, TOO_CLOSE + " 0.209 um", lambda: _npn_sides(0.209, 0.3)),
    "npn_nearest_top":         (1, TOO_CLOSE + " 0.209 um", lambda: _npn_sides(0.3, 0.209)),

    # Innermost of nested rings
    "nested_inner_first":      (0, PASSES,     lambda: _nested(True)),
    "nested_outer_first":      (0, PASSES,     lambda: _nested(False)),
    "nested_bad_inner_first":  (1, NO_CONTACT, lambda: _nested(True, inner_contacts=False)),
    "nested_bad_outer_first":  (1, NO_CONTACT, lambda: _nested(False, inner_contacts=False)),

    # Inputs that cannot be checked
    "no_port_label":           (2, CANNOT,     lambda: _port_through_via(DBU, label=False)),
    "port_of_other_name":      (2, CANNOT,     _port_other_name),
    "npn_in_top_cell":         (2, CANNOT,     _npn_flat),
    "two_npn_in_one_cell":     (2, CANNOT,     _npn_pair_in_one_cell),
    "no_top_cell":             (2, CANNOT,     _no_cells),
    "two_top_cells":           (2, CANNOT,     _two_tops),
    "empty_top_cell":          (2, CANNOT,     _empty_top),
    "ring_without_devices":    (2, CANNOT,     _ring_only),
}

EXPECTED = {name: (status, words) for name, (status, words, _) in CASES.items()}


def write(name, folder):
    path = Path(folder) / f"{name}.gds"
    CASES[name][2]().write(str(path))
    return path


def write_all(folder):
    return {name: write(name, folder) for name in CASES}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for name, path in write_all(sys.argv[1]).items():
        print(f"{EXPECTED[name][0]}  {path}")
