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
    rstring = design.rstring

    def string(prefix, first, last, count):
        nodes = [first, *(f"{prefix}_{i}" for i in range(1, count)), last]
        return list(zip(nodes, nodes[1:]))

    # Trim segment, tap by tap
    trim = []
    for tap, step in enumerate(rstring.trim_step_units):
        trim += string(f"t{tap}", f"tap{tap}", f"tap{tap + 1}", step)

    strings = [
        {"name": "R5", "units": string("r5", "r5a", "r5b", rstring.units["r5"])},
        {"name": "R6", "units": string("r6", "r6a", "r6b", rstring.units["r6"])},
        {"name": "R7", "units": string("r7", "r7a", "r7b", rstring.units["r7"])},
        {"name": "R8", "units": string("r8", "r8a", "tap0", rstring.units["r8"])},
        {"name": "RT", "units": trim},
        {"name": "R9", "units": string("r9", f"tap{rstring.trim_taps - 1}", "r9b", rstring.units["r9"])},
    ]
    return {
        "taps":    [f"tap{i}" for i in range(rstring.trim_taps)],
        "strings": strings,
        "dummies": 2 * rstring.dummies_each_end,
        "w":       f"{rstring.unit_w_um:g}e-6",
        "l":       f"{rstring.unit_l_um:g}e-6",
    }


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
