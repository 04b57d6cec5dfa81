# ----------------------------------------------------------------------------
# ring_cases.py    Small GDS cases for the guard-ring check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":   (1, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "pSD":     (14, 0),
    "TRANS":   (26, 0),
    "NWell":   (31, 0),
    "EmWind":  (33, 0),
    "PolyRes": (128, 0),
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

    def ring(self, x1, y1, x2, y2, split=None, contacts=True, metal=True):
        """Tie ring by its inner edge, the right side in two pieces when split is given.

        split is the gap between the pieces in um, zero for abutting pieces and
        negative for overlapping ones.
        """
        w = RING_WIDTH
        draw = dict(contacts=contacts, metal=metal)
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


def _nwell(x1, y1, x2, y2):
    layout, page = sheet()
    page.ringed_bars(0, 0)
    page.box("NWell", x1, y1, x2, y2)
    return layout


def _bar_to(x2):
    """Closed ring with one extra bar from inside the ring to x2."""
    layout, page = sheet()
    page.ringed_bars(0, 0)
    page.box("PolyRes", bars_right(0) + BAR_PITCH - BAR_WIDTH, 0, x2, BAR_LENGTH)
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


def _npn(tie_ring):
    """One HBT marker inside its own contactless Activ and pSD ring, like the npn13G2 PCell."""
    layout, page = sheet()
    page.box("TRANS", -2.45, -2.43, 2.45, 2.88)
    page.box("EmWind", -0.035, -0.45, 0.035, 0.45)
    page.ring(-2.85, -2.83, 2.85, 3.28, contacts=False, metal=False)
    if tie_ring:
        page.ring(-4.45, -4.43, 4.45, 4.88)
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


# Builder and the exit status the check must give, by case
CASES = {
    "closed":                  (0, lambda: _ringed()),
    "gap_1um":                 (1, lambda: _ringed(split=1.0)),
    "gap_1dbu":                (1, lambda: _ringed(split=DBU)),
    "abutting_pieces":         (0, lambda: _ringed(split=0.0)),
    "overlapping_pieces":      (0, lambda: _ringed(split=-0.5)),
    "no_contacts":             (1, lambda: _ringed(contacts=False)),
    "no_metal1":               (1, lambda: _ringed(metal=False)),
    "contacts_beside_ring":    (1, _contacts_beside),
    "in_nwell":                (1, lambda: _nwell(-4, -4, 11, 8)),
    "nwell_across_side":       (1, lambda: _nwell(INNER[2] - 0.1, 1.0, INNER[2] + 1.0, 2.0)),
    "nwell_touching":          (0, lambda: _nwell(INNER[2] + RING_WIDTH, -4, INNER[2] + 5, 8)),
    "nwell_leaves_0.149um":    (1, lambda: _nwell(INNER[2] + 0.149, 1.0, INNER[2] + 1.0, 2.0)),
    "nwell_leaves_0.150um":    (0, lambda: _nwell(INNER[2] + 0.150, 1.0, INNER[2] + 1.0, 2.0)),
    "bar_across_ring":         (1, lambda: _bar_to(INNER[2] + 2.0)),
    "bar_1dbu_into_ring":      (1, lambda: _bar_to(INNER[2] + DBU)),
    "bar_touching_ring":       (0, lambda: _bar_to(INNER[2])),
    "two_rings":               (0, _two_rings),
    "two_arrays_ringed_first": (1, lambda: _two_arrays(True)),
    "two_arrays_bare_first":   (1, lambda: _two_arrays(False)),
    "npn_in_tie_ring":         (0, lambda: _npn(True)),
    "npn_own_ring_only":       (1, lambda: _npn(False)),
    "no_top_cell":             (2, _no_cells),
    "two_top_cells":           (2, _two_tops),
    "empty_top_cell":          (2, _empty_top),
    "ring_without_devices":    (2, _ring_only),
}

EXPECTED = {name: expected for name, (expected, _) in CASES.items()}


def write(name, folder):
    path = Path(folder) / f"{name}.gds"
    CASES[name][1]().write(str(path))
    return path


def write_all(folder):
    return {name: write(name, folder) for name in CASES}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    Path(sys.argv[1]).mkdir(parents=True, exist_ok=True)
    for name, path in write_all(sys.argv[1]).items():
        print(f"{EXPECTED[name]}  {path}")
