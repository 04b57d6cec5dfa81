# ----------------------------------------------------------------------------
# store.py    Writer, reader and comparison of the fit files
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from hoptrim import files
from hoptrim.design import ROOT

FIT_DIR = ROOT / "models" / "fit"

# Committed fits are written with 7 digits and held to the remade ones at 5
WRITTEN_DIGITS = 7
COMPARED_DIGITS = 5


class FitFileError(Exception):
    pass


# ============================================================================
# Writer
# ============================================================================

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise FitFileError(f"value {value} is not finite")
        return f"{value:.{WRITTEN_DIGITS}g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise FitFileError(f"cannot write {type(value).__name__} {value!r}")


def _lines(table, prefix):
    scalars = {k: v for k, v in table.items() if not isinstance(v, dict)}
    tables = {k: v for k, v in table.items() if isinstance(v, dict)}
    lines = []
    width = max((len(k) for k in scalars), default=0)
    for key, value in scalars.items():
        lines.append(f"{key:<{width}} = {_value(value)}")
    for key, value in tables.items():
        name = f"{prefix}.{key}" if prefix else key
        lines += ["", f"[{name}]"] + _lines(value, name)
    return lines


def render(data, header):
    """TOML text of nested dicts, with the header lines first."""
    text = "\n".join(header + [""] + _lines(data, "")).strip("\n") + "\n"
    tomllib.loads(text)
    return text


def write(path, data, header):
    """Write atomically, so a failed fit never leaves half a file."""
    return files.write_whole(path, render(data, header))


# ============================================================================
# Reader
# ============================================================================

def load(path):
    path = Path(path)
    if not path.is_file():
        raise FitFileError(f"{path}: fit file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FitFileError(f"{path}: not a readable TOML file ({error})") from None


def require(table, key, where):
    """A finite number from a fit table, or a one-line reason."""
    if not isinstance(table, dict) or key not in table:
        raise FitFileError(f"{where}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitFileError(f"{where}: key '{key}' is not a number ({value!r})")
    if not math.isfinite(value):
        raise FitFileError(f"{where}: key '{key}' is not finite")
    return float(value)


# ============================================================================
# Comparison
# ============================================================================

def _agree(a, b, digits):
    if a == b:
        return True
    scale = max(abs(a), abs(b))
    return abs(a - b) <= 0.5 * 10 ** (1 - digits) * scale


def differences(committed, remade, digits=COMPARED_DIGITS, where=""):
    """Every value that differs beyond the given significant digits."""
    found = []
    for key in sorted(set(committed) | set(remade)):
        name = f"{where}.{key}" if where else key
        if key not in committed:
            found.append(f"{name}: not in the committed file")
            continue
        if key not in remade:
            found.append(f"{name}: not remade")
            continue
        a, b = committed[key], remade[key]
        if isinstance(a, dict) and isinstance(b, dict):
            found += differences(a, b, digits, name)
        elif isinstance(a, list) and isinstance(b, list):
            if len(a) != len(b):
                found.append(f"{name}: {len(a)} committed values, {len(b)} remade")
            for index, (x, y) in enumerate(zip(a, b)):
                if isinstance(x, (int, float)) and isinstance(y, (int, float)):
                    if not _agree(float(x), float(y), digits):
                        found.append(f"{name}[{index}]: committed {x}, remade {y}")
                elif x != y:
                    found.append(f"{name}[{index}]: committed {x!r}, remade {y!r}")
        elif isinstance(a, (int, float)) and isinstance(b, (int, float)) \
                and not isinstance(a, bool) and not isinstance(b, bool):
            if not _agree(float(a), float(b), digits):
                found.append(f"{name}: committed {a}, remade {b}")
        elif a != b:
            found.append(f"{name}: committed {a!r}, remade {b!r}")
    return found
