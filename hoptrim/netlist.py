# ----------------------------------------------------------------------------
# netlist.py    Cell netlists from the jinja2 templates
# ----------------------------------------------------------------------------

from pathlib import Path

import jinja2

from hoptrim import design as design_file
from hoptrim.layout.placement import common_centroid

TEMPLATES = Path(__file__).resolve().parent / "templates"


def _environment(templates=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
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


def _series(prefix, first, last, count):
    nodes = [first, *(f"{prefix}_{i}" for i in range(1, count)), last]
    return list(zip(nodes, nodes[1:]))


def rstring_context(design):
    rstring = design.rstring
    string = _series

    # Trim divider, tap by tap
    trim = []
    for tap, step in enumerate(rstring.trim_step_units):
        trim += string(f"t{tap}", f"tap{tap}", f"tap{tap + 1}", step)

    upper = string("r6", "r6a", "r6m", rstring.units["r6"])
    segment = string("r6s", "r6m", "r6b", rstring.trim_segment_units)
    strings = [
        {"name": "R5", "units": string("r5", "r5a", "r5b", rstring.units["r5"])},
        {"name": "R6", "units": upper + segment},
        {"name": "R7", "units": string("r7", "r7a", "r7b", rstring.units["r7"])},
        {"name": "R8", "units": string("r8", "r8a", "r8b", rstring.units["r8"])},
        {"name": "RT", "units": trim},
        {"name": "R9", "units": string("r9", "r9a", "r9b", rstring.units["r9"])},
    ]
    return {
        "taps":    [f"tap{i}" for i in range(rstring.trim_taps)],
        "strings": strings,
        "dummies": 2 * rstring.dummies_each_end,
        "w":       f"{rstring.unit_w_um:g}e-6",
        "l":       f"{rstring.unit_l_um:g}e-6",
    }


def _parallel(first, last, count):
    return [(first, last)] * count


def _size(value):
    return f"{value:g}u"


def _table(design, key):
    table = design.tables.get(key)
    if not isinstance(table, dict):
        raise design_file.DesignError(f"{design.path}: table [{key}] is missing")
    return table


def _mux(taps, ports, inverses):
    """Switches of a binary tree that connects tap number code to the root."""
    switches = []
    level = list(taps)
    for bit, (port, inverse) in enumerate(zip(ports, inverses)):
        last = bit == len(ports) - 1
        upper = []
        for pair in range(len(level) // 2):
            node = "xt" if last else f"m{bit}_{pair}"
            for side, gate in ((0, inverse), (1, port)):
                switches.append({"name": f"{bit}_{2 * pair + side}", "a": level[2 * pair + side],
                                 "gate": gate, "b": node})
            upper.append(node)
        level = upper
    return switches


def bandgap_context(design):
    rstring = design.rstring
    where = f"{design.path}"
    amplifier    = _table(design, "amplifier")
    follower     = _table(design, "follower")
    mirror       = _table(design, "mirror")
    compensation = _table(design, "compensation")
    startup      = _table(design, "startup")
    logic        = _table(design, "logic")
    capacitor    = _table(design, "capacitor")

    def value(table, name, key, kind=float, least=0):
        return design_file._number(table, key, f"{where} [{name}]", kind, least)

    bits = rstring.trim_taps.bit_length() - 1
    if 2 ** bits != rstring.trim_taps:
        raise design_file.DesignError(f"{where} [rstring.trim]: taps must be a power of 2")
    mag_ports = [f"trim_mag[{bit}]" for bit in range(bits)]
    mag_inverses = [f"trim_mag_b{bit}" for bit in range(bits)]
    taps = ["r6m", *(f"tap{i}" for i in range(1, rstring.trim_taps - 1)), "x"]

    curv_units = mirror.get("curv_units")
    if not isinstance(curv_units, list) or not all(isinstance(u, int) and not isinstance(u, bool) and u >= 1
                                                   for u in curv_units):
        raise design_file.DesignError(f"{where} [mirror]: curv_units must list whole numbers of units")
    curv_bits = [{"index": bit, "port": f"trim_curv[{bit}]", "inverse": f"trim_curv_b{bit}",
                  "gate": f"pc{bit}", "units": units} for bit, units in enumerate(curv_units)]

    pulldown_count = value(startup, "startup", "pulldown_devices", int, 1)
    rc_units = value(compensation, "compensation", "rc_units", int)
    return {
        "mag_ports":     mag_ports,
        "curv_ports":    [bit["port"] for bit in curv_bits],
        "taps":          taps,
        "mag_inverters": [{"index": bit, "port": port, "inverse": inverse}
                          for bit, (port, inverse) in enumerate(zip(mag_ports, mag_inverses))],
        "mag_switches":  _mux(taps, mag_ports, mag_inverses),
        "curv_bits":     curv_bits,
        "unit":          {"w": f"{rstring.unit_w_um:g}e-6", "l": f"{rstring.unit_l_um:g}e-6"},
        "rc":            _series("rc", "vref", "e", rc_units) if rc_units else [],
        "tail":          _series("r3", "et", "vss", value(amplifier, "amplifier", "tail_units", int, 1)),
        "follower":      {"w": _size(value(follower, "follower", "w_um", least=0.3)),
                          "l": _size(value(follower, "follower", "l_um", least=0.5)),
                          "ng": value(follower, "follower", "fingers", int, 1)},
        "amplifier":     {"pair_units": value(amplifier, "amplifier", "pair_units", int, 1)},
        "cascode":       {"w": _size(value(amplifier, "amplifier", "cascode_w_um", least=0.3)),
                          "l": _size(value(amplifier, "amplifier", "cascode_l_um", least=0.5))},
        "load":          {"w": _size(value(amplifier, "amplifier", "load_w_um", least=0.3)),
                          "l": _size(value(amplifier, "amplifier", "load_l_um", least=0.5))},
        "miller":        _parallel("vss", "g", value(amplifier, "amplifier", "miller_units", int)),
        "mirror":        {"w": _size(value(mirror, "mirror", "unit_w_um", least=0.3)),
                          "l": _size(value(mirror, "mirror", "unit_l_um", least=0.5)),
                          "pm14": value(mirror, "mirror", "pm14_units", int, 1),
                          "pm15": value(mirror, "mirror", "pm15_units", int, 1),
                          "pm16": value(mirror, "mirror", "pm16_units", int, 1),
                          "bias_units": value(mirror, "mirror", "bias_units", int, 1),
                          "sense_units": value(mirror, "mirror", "sense_units", int, 1),
                          "q8_feed": value(mirror, "mirror", "q8_feed_units", int, 1),
                          "rd_feed": value(mirror, "mirror", "rd_feed_units", int, 1)},
        "compensation":  {"w17": _size(value(compensation, "compensation", "nm17_w_um", least=0.3)),
                          "l17": _size(value(compensation, "compensation", "nm17_l_um", least=0.5)),
                          "w18": _size(value(compensation, "compensation", "nm18_w_um", least=0.3)),
                          "l18": _size(value(compensation, "compensation", "nm18_l_um", least=0.5)),
                          "m":   value(compensation, "compensation", "m_ratio", int, 1),
                          "q8_units": value(compensation, "compensation", "q8_units", int, 1),
                          "q9_units": value(compensation, "compensation", "q9_units", int, 1)},
        "rd":            _series("rd", "p17", "vss", value(compensation, "compensation", "rd_units", int, 1)),
        "startup":       {"w": _size(value(startup, "startup", "pulldown_w_um", least=0.3)),
                          "l": _size(value(startup, "startup", "pulldown_l_um", least=0.5)),
                          "inject_w": _size(value(startup, "startup", "inject_w_um", least=0.3)),
                          "inject_l": _size(value(startup, "startup", "inject_l_um", least=0.5)),
                          "release_units": value(startup, "startup", "release_units", int, 1),
                          "q10_units": value(startup, "startup", "q10_units", int, 1),
                          "q10_copy_units": value(startup, "startup", "q10_copy_units", int, 1)},
        "pulldown":      _series("a", "a", "vss", pulldown_count),
        "hold":          _parallel("a", "vss", value(startup, "startup", "hold_units", int)),
        "logic":         {"pw": _size(value(logic, "logic", "pmos_w_um", least=0.3)),
                          "nw": _size(value(logic, "logic", "nmos_w_um", least=0.3)),
                          "sw": _size(value(logic, "logic", "switch_w_um", least=0.3)),
                          "l":  _size(value(logic, "logic", "l_um", least=0.45))},
        "cap":           {"w": _size(value(capacitor, "capacitor", "unit_w_um", least=1)),
                          "l": _size(value(capacitor, "capacitor", "unit_l_um", least=1))},
    }


CELLS = {
    "npn_array": npn_array_context,
    "rstring":   rstring_context,
    "bandgap":   bandgap_context,
}


def render(cell, design, templates=TEMPLATES):
    if cell not in CELLS:
        raise KeyError(f"no netlist template for cell {cell}")
    context = CELLS[cell](design)
    context["design_path"] = _relative(design.path)
    return _environment(templates).get_template(f"{cell}.spice.j2").render(**context)


def write(cell, design, folder, templates=TEMPLATES):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, design, templates))
    return path
