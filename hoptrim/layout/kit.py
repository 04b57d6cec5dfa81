# ----------------------------------------------------------------------------
# kit.py    SG13G2 layers, PCells and drawing helpers
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal1pin": (8, 2),
    "Metal1lbl": (8, 25),
    "Metal2":    (10, 0),
    "Metal2pin": (10, 2),
    "Metal2lbl": (10, 25),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Metal3pin": (30, 2),
    "Metal3lbl": (30, 25),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "TRANS":     (26, 0),
    "NWell":     (31, 0),
    "EmWind":    (33, 0),
    "PolyRes":   (128, 0),
}

# Cut sizes and spacings of the kit's rules, in um
CONT_SIZE   = 0.16
CONT_SPACE  = 0.18
VIA_SIZE    = 0.19
VIA_SPACE   = 0.22
ACTIV_CONT  = 0.07
PSD_ACTIV   = 0.03
METAL_WIDTH = 0.30


class KitError(Exception):
    pass


# ============================================================================
# PCell library
# ============================================================================

def klayout_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"{path}: the kit's PCell library is missing")
    return path


def load_pcells():
    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    path = klayout_path()
    for entry in (path / "python", path / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(entry) not in sys.path:
            sys.path.append(str(entry))
    import pya  # noqa: F401  the PCell library imports it by this name
    import sg13g2_pycell_lib  # noqa: F401

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the SG13_dev PCell library did not register")
    return library


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise KitError(f"PCell {name} could not be made with {params}")
    return cell


# ============================================================================
# Drawing
# ============================================================================

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def place(self, child, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))

    def via(self, cut, x, y):
        half = VIA_SIZE / 2
        self.box(cut, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal + "lbl")).insert(db.DText(text, x, y))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.box(metal + "pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def cut_row(self, cut, size, space, x1, x2, y):
        """Centres of as many cuts as fit between x1 and x2 on line y."""
        pitch = size + space
        count = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            cx = start + i * pitch
            self.box(cut, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)

    def frame(self, name, x1, y1, x2, y2, width):
        outer = db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))
        inner = db.Region(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(DBU))
        self.cell.shapes(self.layer(name)).insert(outer - inner)

    def tie_ring(self, x1, y1, x2, y2, width):
        """Closed p+ substrate-tie ring with contacts and Metal1, outer edge given."""
        self.frame("Activ", x1, y1, x2, y2, width)
        self.frame("Metal1", x1, y1, x2, y2, width)
        self.frame("pSD", x1 - PSD_ACTIV, y1 - PSD_ACTIV, x2 + PSD_ACTIV, y2 + PSD_ACTIV,
                   width + 2 * PSD_ACTIV)

        middle = width / 2
        margin = ACTIV_CONT + CONT_SIZE / 2
        for y in (y1 + middle, y2 - middle):
            self.cut_row("Cont", CONT_SIZE, CONT_SPACE, x1 + margin, x2 - margin, y)
        for x in (x1 + middle, x2 - middle):
            self._cut_column(x, y1 + width + CONT_SPACE, y2 - width - CONT_SPACE)

    def _cut_column(self, x, y1, y2):
        size, pitch = CONT_SIZE, CONT_SIZE + CONT_SPACE
        count = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            cy = start + i * pitch
            self.box("Cont", x - size / 2, cy - size / 2, x + size / 2, cy + size / 2)


def write(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path
