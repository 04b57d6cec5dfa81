# ----------------------------------------------------------------------------
# kitcard.py    Model parameters read from the kit's ngspice cards
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hoptrim import spice

HBT_FILE        = "sg13g2_hbt_mod.lib"
HBT_SUBCKT      = "npn13G2"
HBT_MODEL       = "npn13G2_NX_vbic"
HBT_CORNER_FILE = "cornerHBT.lib"

CAP_FILE        = "capacitors_mod.lib"
CAP_MODEL       = "cmim_core"
CAP_CORNER_FILE = "cornerCAP.lib"

RES_FILE        = "resistors_mod.lib"
RES_SUBCKT      = "rppd"
RES_MODEL       = "res_rppd"
RES_CORNER_FILE = "cornerRES.lib"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)

# The card writes IS as a unit value scaled by the emitter count and the corner factor
IS_FORM = re.compile(r"^\s*(\S+)\s*\*\s*\(\s*nx\s*\*\s*(\S+)\s*\)\s*\*\s*vbic_is\s*$",
                     re.IGNORECASE)


class CardError(Exception):
    pass


@dataclass(frozen=True)
class HbtCard:
    nf:            float
    tnf:           float
    ea:            float
    xis:           float
    vaf:           float
    tnom_c:        float
    is_expression: str
    is_unit:       float
    is_nx_scale:   float

    def saturation_current(self, nx=1, vbic_is=1.0):
        return self.is_unit * nx * self.is_nx_scale * vbic_is


@dataclass(frozen=True)
class RppdCard:
    section:       str
    rsh_parameter: str
    rsh:           float
    tc1:           float
    tc2:           float


# ============================================================================
# Card text
# ============================================================================

def number(text, where):
    """A SPICE number with an optional scale suffix, or a one-line reason."""
    token = text.strip().strip("'\"{}").strip()
    match = NUMBER.match(token)
    if not match:
        raise CardError(f"{where}: value '{text}' does not parse as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    if not math.isfinite(value):
        raise CardError(f"{where}: value '{text}' is not finite")
    return value


def product(text, where):
    """A product of SPICE numbers such as 0.9*1.5E-15, as the corner files write them."""
    token = text.strip().strip("'\"{}").strip()
    value = 1.0
    for factor in token.split("*"):
        value *= number(factor, where)
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: model file not found")

    # The kit's cards hold Latin-1 degree and micro signs in their comments
    try:
        return path.read_bytes().decode("latin-1")
    except OSError as error:
        raise CardError(f"{path}: cannot be read ({error})") from None


def _statements(text):
    """Logical lines with continuations joined and comments removed."""
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if statements:
                statements[-1] += " " + stripped[1:]
            continue
        statements.append(stripped)
    return statements


def _parameters(statement):
    words = statement.split(None, 3)
    body = words[3] if len(words) > 3 else ""
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", body)
    return {key.lower(): value for key, value in pairs}


def model(path, subckt, name):
    """Parameters of the first .model name inside .subckt subckt."""
    path = Path(path)
    inside = False
    for statement in _statements(_read(path)):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword == ".model" and len(words) > 2 and words[1] == name:
            return _parameters(statement)
    if not inside:
        raise CardError(f"{path.name}: subckt {subckt} not found")
    raise CardError(f"{path.name}: model {name} not found in subckt {subckt}")


def section_parameter(path, section, name):
    """A .param value inside the .LIB section of a corner file."""
    path = Path(path)
    inside = seen = False
    found = None
    for statement in _statements(_read(path)):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1] == section
            seen = seen or inside
        elif keyword == ".endl":
            if inside:
                break
        elif inside and keyword == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement[len(words[0]):]):
                if key.lower() == name.lower():
                    found = value
    if not seen:
        raise CardError(f"{path.name}: section {section} not found")
    if found is None:
        raise CardError(f"{path.name}: section {section} has no parameter {name}")
    return product(found, f"{path.name} {section} {name}")


def _number_or_corner(text, corner_file, section, where):
    """A card value that is a number, or a parameter set in a section of the corner file."""
    if NUMBER.match(text):
        return number(text, where)
    if re.fullmatch(r"\w+", text):
        return section_parameter(corner_file, section, text)
    raise CardError(f"{where}: '{text}' is neither a number nor a parameter name")


def _value(parameters, key, where):
    if key not in parameters:
        raise CardError(f"{where}: parameter {key} is missing")
    return number(parameters[key], f"{where} {key}")


# ============================================================================
# Devices
# ============================================================================

def npn13g2(models=None):
    models = Path(models) if models else spice.models_dir()
    where = f"{HBT_FILE} {HBT_MODEL}"
    parameters = model(models / HBT_FILE, HBT_SUBCKT, HBT_MODEL)

    if "is" not in parameters:
        raise CardError(f"{where}: parameter is is missing")
    expression = parameters["is"].strip("'\"")
    match = IS_FORM.match(expression)
    if not match:
        raise CardError(f"{where}: IS expression '{expression}' is not of the form a*(Nx*b)*vbic_is")

    return HbtCard(
        nf            = _value(parameters, "nf", where),
        tnf           = _value(parameters, "tnf", where),
        ea            = _value(parameters, "ea", where),
        xis           = _value(parameters, "xis", where),
        vaf           = _value(parameters, "vef", where),
        tnom_c        = _value(parameters, "tnom", where),
        is_expression = expression,
        is_unit       = number(match.group(1), f"{where} is"),
        is_nx_scale   = number(match.group(2), f"{where} is"),
    )


def hbt_is_factor(corner, models=None):
    """The corner's vbic_is factor from cornerHBT.lib."""
    models = Path(models) if models else spice.models_dir()
    return section_parameter(models / HBT_CORNER_FILE, corner, "vbic_is")


def rppd(section="res_typ", models=None):
    """Sheet resistance of a cornerRES.lib section, and the card's tc1 and tc2."""
    models = Path(models) if models else spice.models_dir()
    where = f"{RES_FILE} {RES_MODEL}"
    parameters = model(models / RES_FILE, RES_SUBCKT, RES_MODEL)

    if "rsh" not in parameters:
        raise CardError(f"{where}: parameter rsh is missing")
    rsh = parameters["rsh"].strip("'\"{}")

    # The card names a corner parameter for rsh, so its value comes from cornerRES.lib
    sheet = _number_or_corner(rsh, models / RES_CORNER_FILE, section, f"{where} rsh")

    return RppdCard(
        section       = section,
        rsh_parameter = rsh,
        rsh           = sheet,
        tc1           = _value(parameters, "tc1", where),
        tc2           = _value(parameters, "tc2", where),
    )


def cmim(section="cap_typ", models=None):
    """Area and perimeter capacitance of cap_cmim, in F/um2 and F/um.

    The subcircuit scales w and l by 1e6 before the model, so CJ and CJSW
    act per square micron and per micron.
    """
    models = Path(models) if models else spice.models_dir()
    where = f"{CAP_FILE} {CAP_MODEL}"
    statement = next((s for s in _statements(_read(models / CAP_FILE))
                      if s.split()[:2] == [".model", CAP_MODEL]), None)
    if statement is None:
        raise CardError(f"{where}: model not found")
    pairs = {key.lower(): value for key, value in
             re.findall(r"(\w+)\s*=\s*([^\s()=]+)", statement.split(None, 3)[-1])}
    for key in ("cj", "cjsw"):
        if key not in pairs:
            raise CardError(f"{where}: parameter {key} is missing")
    area = _number_or_corner(pairs["cj"], models / CAP_CORNER_FILE, section, f"{where} cj")
    return area, number(pairs["cjsw"], f"{where} cjsw")
