# ----------------------------------------------------------------------------
# fit_perturb.py    Fit files moved in their sixth significant digit
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

# Numbers that the fit does not compute: the sweep's set points, the geometry,
# the window, counts and the card's own values
SET_POINTS = {
    "t0_k", "temp_min_c", "temp_max_c", "temp_step_c", "fit_temp_step_c", "tnom_c",
    "current_a", "low_a", "high_a", "current_min_a", "current_max_a",
    "raw_temps_c", "gap_temps_c", "residual_limit_uv", "ratio", "nx",
    "w_um", "l_um", "fingers", "w_over_l", "bound_pct", "drain_v", "bulk_v",
    "gate_max_v", "overdrive_max_v", "fitted_points", "checked_points", "points",
    "card_nf", "card_tnf",
}
CARD_TABLES = {"card"}

LINE   = re.compile(r"^(\s*)([A-Za-z0-9_]+)(\s*=\s*)(.+?)\s*$")
TABLE  = re.compile(r"^\s*\[([A-Za-z0-9_.]+)\]\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def sixth_digit(value, sign):
    """value moved by one in its sixth significant digit, up for sign +1 and down for -1."""
    if value == 0 or not math.isfinite(value):
        raise ValueError(f"{value!r} has no sixth significant digit")
    step = 10.0 ** (math.floor(math.log10(abs(value))) - 5)
    return value + sign * step


def _moved(text, sign):
    def one(match):
        token = match.group(0)
        if not any(mark in token for mark in ".eE"):
            return token
        value = float(token)
        return token if value == 0 else f"{sixth_digit(value, sign):.7g}"
    return NUMBER.sub(one, text)


def perturb_text(text, sign):
    """The fit file's text with every fitted decimal number moved, and how many were moved."""
    lines, count, table = [], 0, ""
    for line in text.splitlines():
        header = TABLE.match(line)
        if header:
            table = header.group(1)
        entry = LINE.match(line)
        if (entry and not line.lstrip().startswith("#") and entry.group(2) not in SET_POINTS
                and table.split(".")[0] not in CARD_TABLES and not entry.group(4).startswith('"')):
            value = _moved(entry.group(4), sign)
            if value != entry.group(4):
                count += 1
                line = entry.group(1) + entry.group(2) + entry.group(3) + value
        lines.append(line)
    return "\n".join(lines) + "\n", count


def perturbed_copy(source, target, sign):
    """Copies of every *.toml fit file of source in target, moved; the number of lines moved."""
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    total = 0
    paths = sorted(source.glob("*.toml"))
    if not paths:
        raise FileNotFoundError(f"{source}: no fit files")
    for path in paths:
        text, count = perturb_text(path.read_text(), sign)
        if count == 0:
            raise ValueError(f"{path.name}: no fitted number found")
        (target / path.name).write_text(text)
        total += count
    return total
