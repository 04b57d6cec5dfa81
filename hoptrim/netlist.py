# ----------------------------------------------------------------------------
# netlist.py    Cell netlists from the jinja2 templates
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2

from hoptrim import design as design_file
from hoptrim.layout.placement import common_centroid

TEMPLATES = Path(__file__).resolve().parent / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def _relative(path):
    try:
        return path.relative_to(design_file.ROOT)
    except ValueError:
        return path


# ============================================================================
# Cell contexts
# ============================================================================

def npn_array_context(design):
    npn = design.npn_array
    units = common_centroid(npn.q2_units, npn.ratio)
    return {
        "q1_units": npn.q1_units,
        "q2_units": npn.q2_units,
        "dummies":  sum(1 for u in units if u.role == "dummy"),
        "nx":       npn.nx,
    }


def rstring_context(design):
    raise NotImplementedError("rstring netlist")


CELLS = {
    "npn_array": npn_array_context,
    "rstring":   rstring_context,
}


def render(cell, design):
    if cell not in CELLS:
        raise KeyError(f"no netlist template for cell {cell}")
    context = CELLS[cell](design)
    context["design_path"] = _relative(design.path)
    return _environment().get_template(f"{cell}.spice.j2").render(**context)


def write(cell, design, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, design))
    return path
