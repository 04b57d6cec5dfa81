# ----------------------------------------------------------------------------
# deck.py    Corners and trim inputs of the bandgap's decks
# ----------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from hoptrim.design import ROOT

LIMITS = ROOT / "signoff" / "bandgap.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("typ", "bcs", "wcs")
MAG_BITS  = 4
CURV_BITS = 3
PORTS     = [f"tm{bit}" for bit in range(MAG_BITS)] + [f"tc{bit}" for bit in range(CURV_BITS)]

LIBRARIES = (("mos", "cornerMOShv.lib"), ("res", "cornerRES.lib"),
             ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib"))
MISMATCH  = {"mos": "mos_tt_mismatch", "res": "res_typ_mismatch",
             "cap": "cap_typ_mismatch", "hbt": "hbt_typ_mismatch"}


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    cap:     str
    hbt:     str
    temp_c:  float

    def sections(self):
        return {"mos": f"mos_{self.process}", "res": f"res_{self.res}",
                "cap": f"cap_{self.cap}", "hbt": f"hbt_{self.hbt}"}


def libraries(models, sections):
    """The .lib lines of the kit's corner files for the given sections."""
    return [f".lib {Path(models) / name} {sections[kind]}" for kind, name in LIBRARIES]


# ============================================================================
# Corners
# ============================================================================

def _choice(entry, key, choices, where, default=None):
    value = entry.get(key, default)
    if value not in choices:
        raise DeckError(f"{where}: {key} is {value!r}, not one of {', '.join(choices)}")
    return value


def corners(limits=LIMITS):
    """The corners of the limits file. An absent res, cap or hbt is typ, as in signoff."""
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DeckError(f"{path}: limits file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: not a readable TOML file ({error})") from None
    found = []
    for entry in data.get("corner", []):
        name = entry.get("name")
        temp = entry.get("temp")
        if not isinstance(name, str):
            raise DeckError(f"{path}: a corner without a name")
        where = f"{path} corner {name}"
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise DeckError(f"{where}: temp is {temp!r}, not a number")
        found.append(Corner(name, _choice(entry, "process", PROCESSES, where),
                            _choice(entry, "res", PASSIVES, where, "typ"),
                            _choice(entry, "cap", PASSIVES, where, "typ"),
                            _choice(entry, "hbt", PASSIVES, where, "typ"), float(temp)))
    if not found:
        raise DeckError(f"{path}: no corners")
    return found


# ============================================================================
# Trim inputs
# ============================================================================

def trim_sources(codes):
    """Static trim inputs, each bit at 0 V or vdd."""
    mag, curv = codes
    lines = []
    for prefix, code, bits in (("VTM", mag, MAG_BITS), ("VTC", curv, CURV_BITS)):
        for bit in range(bits):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"{prefix}{bit} {prefix[1:].lower()}{bit} 0 {level}")
    return lines


def coded_sources():
    """Trim inputs driven from .param mag and .param curv, so alterparam moves them."""
    lines = []
    for prefix, name, bits in (("VTM", "mag", MAG_BITS), ("VTC", "curv", CURV_BITS)):
        for bit in range(bits):
            weight = 2 ** bit
            lines.append(f"{prefix}{bit} {prefix[1:].lower()}{bit} 0 "
                         f"{{vdd * (floor({name} / {weight}) - 2 * floor({name} / {2 * weight}))}}")
    return lines


def coded_bench(title, includes, codes=(8, 4)):
    """A bench deck's circuit with coded trim inputs, 1 pF on vref and no analysis."""
    mag, curv = codes
    return "\n".join([
        f"* {title}",
        *(f'.include "{path}"' for path in includes),
        f".param mag  = {mag}",
        f".param curv = {curv}",
        "VDD vdd 0 {vdd}",
        *coded_sources(),
        f"XDUT vdd 0 vref {' '.join(PORTS)} bandgap",
        "CL vref 0 1p",
    ]) + "\n"


# ============================================================================
# Benches under signoff
# ============================================================================

def environment(name):
    """A variable that signoff sets for a command bench, or DeckError when it is absent."""
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; the bench runs under signoff")
    return value
