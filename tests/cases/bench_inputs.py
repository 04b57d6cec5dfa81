# ----------------------------------------------------------------------------
# bench_inputs.py    Netlists and headers for the bench tests
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

from hoptrim import deck as deck_parts
from hoptrim import design as design_file
from hoptrim import netlist, spice
from hoptrim.design import ROOT

FAULTS   = ROOT / "tests" / "faults"
TEMPLATE = "hoptrim/templates/bandgap.spice.j2"


def netlists(folder, patch=None):
    """npn_array, rstring and bandgap of the committed design, the last through
    a copy of its template with tests/faults/<patch> applied, if one is named."""
    templates = netlist.TEMPLATES
    if patch is not None:
        copy = folder / "copy"
        (copy / "hoptrim" / "templates").mkdir(parents=True)
        (copy / TEMPLATE).write_text((ROOT / TEMPLATE).read_text())
        subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, check=True)
        templates = copy / "hoptrim" / "templates"
    design = design_file.load("bandgap")
    return "".join(netlist.render(cell, design) for cell in ("npn_array", "rstring")) + \
        netlist.render("bandgap", design, templates)


def target_v():
    """The design's target, which the start-up deck's own window follows."""
    return design_file.load("bandgap").tables["target"]["vref_v"]


def rc_cell(share, tau_s):
    """A bandgap stand-in whose Vref is share of vdd, settling through tau_s."""
    r1 = 1e6
    r2 = r1 * share / (1 - share)
    parallel = r1 * r2 / (r1 + r2)
    return (".subckt bandgap vdd vss vref tm0 tm1 tm2 tm3 tc0 tc1 tc2\n"
            f"R1 vdd vref {r1:.6g}\nR2 vref vss {r2:.6g}\nC1 vref vss {tau_s / parallel:.6g}\n"
            ".ends bandgap\n")


def header_lines(corner_name="tt", vdd=3.3):
    """The model sections, temperature and supply of one corner, as signoff's header gives them."""
    corner = {c.name: c for c in deck_parts.corners()}[corner_name]
    lines = [f"* {corner_name}"] + deck_parts.libraries(spice.models_dir(), corner.sections())
    return lines + [f".temp {corner.temp_c:g}", f".param vdd={vdd:g}"]


def load_bench(path, name=None):
    """A bench script as a module. The benches run as scripts and are not installed."""
    path = ROOT / "benches" / f"{path}.py" if isinstance(path, str) else path
    spec = importlib.util.spec_from_file_location(name or f"bench_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module
