# ----------------------------------------------------------------------------
# design.py    Reader of the committed design files
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RESISTORS = ("r5", "r6", "r7", "r8", "r9")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class NpnArray:
    q2_units: int
    ratio:    int
    nx:       int

    @property
    def q1_units(self):
        return self.ratio * self.q2_units


@dataclass(frozen=True)
class ResistorString:
    unit_w_um:        float
    unit_l_um:        float
    dummies_each_end: int
    units:            dict
    trim_taps:        int
    trim_step_units:  tuple
    trim_segment_units: int

    @property
    def trim_units(self):
        return sum(self.trim_step_units)


@dataclass(frozen=True)
class Design:
    name:      str
    status:    str
    path:      Path
    npn_array: NpnArray
    rstring:   ResistorString
    tables:    dict


# ============================================================================
# Field access
# ============================================================================

def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{path}: table [{key}] is missing")
    return value


def _number(table, key, where, kind=float, least=None):
    if key not in table:
        raise DesignError(f"{where}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: key '{key}' is not a number ({value!r})")
    if kind is int and not isinstance(value, int):
        raise DesignError(f"{where}: key '{key}' must be a whole number ({value!r})")
    if least is not None and value < least:
        raise DesignError(f"{where}: key '{key}' is {value}, below {least}")
    return kind(value)


# ============================================================================
# Reader
# ============================================================================

def load(name_or_path="bandgap"):
    path = Path(name_or_path)
    if path.suffix != ".toml":
        path = ROOT / "designs" / f"{name_or_path}.toml"
    if not path.is_file():
        raise DesignError(f"{path}: design file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not a readable TOML file ({error})") from None

    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{path}: key 'name' is missing")

    npn = _table(data, "npn_array", path)
    where = f"{path} [npn_array]"
    npn_array = NpnArray(
        q2_units=_number(npn, "q2_units", where, int, least=1),
        ratio=_number(npn, "ratio", where, int, least=2),
        nx=_number(npn, "nx", where, int, least=1),
    )
    if npn_array.nx != 1:
        raise DesignError(f"{where}: nx must be 1, each emitter is its own instance")

    rs = _table(data, "rstring", path)
    where = f"{path} [rstring]"
    units = _table(rs, "units", where)
    trim = _table(rs, "trim", where)
    counts = {r: _number(units, r, f"{where}.units", int, least=1) for r in RESISTORS}
    extra = sorted(set(units) - set(RESISTORS))
    if extra:
        raise DesignError(f"{where}.units: unknown resistor {', '.join(extra)}")
    taps = _number(trim, "taps", f"{where}.trim", int, least=2)
    steps = trim.get("step_units")
    if not isinstance(steps, list) or len(steps) != taps - 1:
        raise DesignError(f"{where}.trim: step_units must list {taps - 1} whole numbers")
    for step in steps:
        if isinstance(step, bool) or not isinstance(step, int) or step < 1:
            raise DesignError(f"{where}.trim: step {step!r} is not a whole number of units")
    rstring = ResistorString(
        unit_w_um=_number(rs, "unit_w_um", where, least=0.5),
        unit_l_um=_number(rs, "unit_l_um", where, least=1.0),
        dummies_each_end=_number(rs, "dummies_each_end", where, int, least=1),
        units=counts,
        trim_taps=taps,
        trim_step_units=tuple(steps),
        trim_segment_units=_number(trim, "segment_units", f"{where}.trim", int, least=1),
    )

    return Design(
        name=name,
        status=str(data.get("status", "")),
        path=path,
        npn_array=npn_array,
        rstring=rstring,
        tables=data,
    )
