# ----------------------------------------------------------------------------
# stab.py    Loop margins of the bandgap at the follower's gate
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from hoptrim import crossings, design, loop, spice
from hoptrim import deck as deck_parts
from hoptrim.design import ROOT

DECK        = ROOT / "benches" / "stab.sp"
DESIGN      = ROOT / "designs" / "bandgap.toml"
RATIOS      = "stab_ratios.txt"
OPERATING   = "stab_op.txt"
WINDOW_PCT  = 10.0

VALUE_LINE = re.compile(r"^\s*(v\([\w.]+\))\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ============================================================================
# Run folder
# ============================================================================

def target_v(path=DESIGN):
    try:
        value = design.load(path).tables["target"]["vref_v"]
    except (design.DesignError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no [target] vref_v ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise BenchError(f"{path}: [target] vref_v is {value!r}, not a positive number")
    return float(value)


def prepare(folder, header, netlist_text):
    """The header and the opened netlist that stab.sp includes from its run folder."""
    try:
        opened = crossings.open_loop(netlist_text)
    except crossings.CrossingsError as error:
        raise BenchError(f"the netlist cannot be opened: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f'.include "{header}"\n')
    (folder / "opened.spice").write_text(opened)


# ============================================================================
# Output
# ============================================================================

def read_operating_point(path):
    if not path.is_file():
        raise BenchError(f"{path.name}: ngspice wrote no operating point")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise BenchError(f"{path.name}: unparsed line '{line.strip()}'")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path.name}: '{match.group(2)}' is not a number") from None
    if "v(vref)" not in found:
        raise BenchError(f"{path.name}: no v(vref)")
    return found


def read_ratios(path):
    """Frequencies and the return ratio from the two injections."""
    try:
        rows = spice.read_table(path, 5)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    freqs = [row[0] for row in rows]
    gains = [loop.return_ratio(complex(row[1], row[2]), complex(row[3], row[4])) for row in rows]
    return freqs, gains


def in_window(vref, target, limit_pct=WINDOW_PCT):
    """A DC point more than limit_pct from the target is not the loop the rows mean."""
    gap = abs(vref - target) / target * 100
    if gap > limit_pct:
        raise BenchError(f"Vref is {vref:.4f} V at the operating point, {gap:.1f} % from the "
                         f"target {target:.4f} V; the loop is not at its working point")
    return gap


def figures(freqs, gains):
    try:
        found = loop.margins(freqs, gains)
    except loop.LoopError as error:
        raise BenchError(str(error)) from None
    return [
        f"pm_deg = {found.pm_deg:.4g}",
        f"gm_db = {found.gm_db:.4g}",
        f"ugf_khz = {found.ugf_hz / 1e3:.4g}",
        f"dc_gain_db = {found.dc_db:.4g}",
        f"phase margin at {found.pm_at_hz / 1e3:.4g} kHz, gain margin at {found.gm_at_hz / 1e3:.4g} kHz",
    ]


# ============================================================================
# Command
# ============================================================================

def measure(folder, header, netlist_text, target, deck=DECK):
    prepare(folder / "worker0", header, netlist_text)
    job = spice.Job("stab", Path(deck).read_text(), (RATIOS, OPERATING))
    try:
        files = spice.run([job], lambda item, found: found, folder=folder)[0]
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    point = read_operating_point(Path(files[OPERATING]))
    in_window(point["v(vref)"], target)
    return figures(*read_ratios(Path(files[RATIOS])))


def main():
    try:
        header = deck_parts.environment("SIGNOFF_HEADER")
        netlist = Path(deck_parts.environment("SIGNOFF_NETLIST"))
        folder = Path(deck_parts.environment("SIGNOFF_DIR"))
        lines = measure(folder, header, netlist.read_text(), target_v())
    except (BenchError, deck_parts.DeckError, OSError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
