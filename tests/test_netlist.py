# ----------------------------------------------------------------------------
# test_netlist.py    Netlist of the whole bandgap from a case design
# ----------------------------------------------------------------------------

import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from hoptrim import design as design_file
from hoptrim import netlist
from hoptrim.design import DesignError

CASE = Path(__file__).resolve().parent / "cases" / "cell_design.toml"

DESIGN = design_file.load(CASE)

# Pins of each subcircuit that the bandgap may instantiate
KIT_PINS = {
    "npn13G2":      4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "rppd":         3,
    "cap_cmim":     2,
}
OWN_CELLS = ("npn_array", "rstring")

TABLES = ("amplifier", "follower", "mirror", "compensation", "startup", "logic", "capacitor")

MAG_BITS = 4


# ============================================================================
# Reading the rendered text
# ============================================================================

def _ports(text, cell):
    line = next(line for line in text.splitlines() if line.lower().startswith(f".subckt {cell} "))
    return line.split()[2:]


def _instances(text):
    """(name, nets, subcircuit, parameters) of every instance line."""
    found = []
    for line in text.splitlines():
        if line[:1].upper() != "X":
            continue
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        found.append((words[0], nodes[:-1], nodes[-1], params))
    return found


def _render(cell="bandgap", design=DESIGN):
    return netlist.render(cell, design)


def _copy(tmp_path, text):
    path = tmp_path / "bandgap.toml"
    path.write_text(text)
    return design_file.load(path)


# ============================================================================
# Magnitude trim
# ============================================================================

def _tap_nets(text):
    """Net on each tap port of the string, tap 0 first."""
    ports = _ports(_render("rstring"), "rstring")
    strings = [nets for _, nets, cell, _ in _instances(text) if cell == "rstring"]
    assert len(strings) == 1
    place = dict(zip(ports, strings[0]))
    return [place[f"tap{i}"] for i in range(DESIGN.rstring.trim_taps)], place


def _reached(text, code):
    """Nets joined to xt through NMOS whose gate the code drives high."""
    high = {f"trim_mag[{bit}]" if code >> bit & 1 else f"trim_mag_b{bit}" for bit in range(MAG_BITS)}
    closed = [(nets[0], nets[2]) for _, nets, cell, _ in _instances(text)
              if cell == "sg13_hv_nmos" and nets[1] in high]
    reached = {"xt"}
    grown = True
    while grown:
        grown = False
        for a, b in closed:
            if (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    return reached


def _mux_faults(text):
    taps, _ = _tap_nets(text)
    faults = []
    for code in range(2 ** MAG_BITS):
        hit = [tap for tap, net in enumerate(taps) if net in _reached(text, code)]
        if hit != [code]:
            faults.append(f"code {code} reaches taps {hit}")
    return faults


def _swap(text, pairs, lines):
    """The text with pairs of net names traded on the lines that begin with lines."""
    trade = {}
    for first, second in pairs:
        trade |= {first: second, second: first}
    out = []
    for line in text.splitlines():
        if line.startswith(lines):
            line = " ".join(trade.get(word, word) for word in line.split())
        out.append(line)
    return "\n".join(out) + "\n"


def test_taps_are_the_ends_of_the_segment():
    taps, place = _tap_nets(_render())
    assert len(taps) == 2 ** MAG_BITS
    assert taps[0] == place["r6m"] == "r6m"
    assert taps[-1] == place["r6b"] == "x"
    assert len(set(taps)) == len(taps)


def test_every_code_reaches_its_own_tap():
    assert _mux_faults(_render()) == []


# Bits 1 and 2 traded on the tree alone, then on the whole text; a true line
# and its inverse traded; two taps traded at the string
PLANTED = {
    "bits_on_the_tree": ([("trim_mag[1]", "trim_mag[2]"), ("trim_mag_b1", "trim_mag_b2")], "XNMS_"),
    "bits_everywhere":  ([("trim_mag[0]", "trim_mag[3]"), ("trim_mag_b0", "trim_mag_b3")], "X"),
    "true_and_inverse": ([("trim_mag[2]", "trim_mag_b2")], "XNMS_"),
    "taps":             ([("tap5", "tap6")], "XSTRING"),
}


@pytest.mark.parametrize("case", PLANTED)
def test_planted_swap_is_caught(case):
    text = _render()
    planted = _swap(text, *PLANTED[case])

    assert planted != text
    assert _mux_faults(planted)


def test_every_trim_bit_has_an_inverter():
    instances = _instances(_render())
    ports = [p for p in _ports(_render(), "bandgap") if p.startswith("trim_")]
    for port in ports:
        inverse = re.sub(r"\[(\d+)\]", r"_b\1", port)
        kinds = sorted(cell for _, nets, cell, _ in instances
                       if nets[0] == inverse and nets[1] == port)
        assert kinds == ["sg13_hv_nmos", "sg13_hv_pmos"], port


# ============================================================================
# Unit counts
# ============================================================================

@pytest.mark.parametrize("q2_units, ratio", [(4, 8), (2, 7)])
def test_npn_array_keeps_the_ratio(q2_units, ratio, tmp_path):
    text = CASE.read_text().replace("q2_units = 4", f"q2_units = {q2_units}")
    design = _copy(tmp_path, text.replace("ratio    = 8", f"ratio    = {ratio}"))
    instances = _instances(_render("npn_array", design))
    pins = Counter(tuple(nets) for _, nets, cell, _ in instances if cell == "npn13G2")

    assert pins[("c1", "b1", "e1", "vss")] == ratio * q2_units
    assert pins[("c2", "b2", "e2", "vss")] == q2_units


def test_pm15_has_its_fixed_and_switched_units_and_pm16_its_fixed_ones():
    instances = _instances(_render())
    mirrors = [(nets[0], nets[1]) for _, nets, cell, _ in instances
               if cell == "sg13_hv_pmos" and nets[2] == "vdd" and nets[0] in ("k", "g7")]
    assert Counter(gate for drain, gate in mirrors if drain == "g7") == {"p14": 5}
    pm15 = Counter(gate for drain, gate in mirrors if drain == "k")
    assert pm15.pop("p14") == 6

    switched = []
    for bit in range(3):
        passes = [nets[0] for _, nets, cell, _ in instances
                  if cell == "sg13_hv_pmos" and nets[1] == f"trim_curv_b{bit}" and nets[2] == "p14"]
        assert len(passes) == 1, bit
        ups = [nets for _, nets, cell, _ in instances
               if cell == "sg13_hv_pmos" and nets[0] == passes[0] and nets[2] == "vdd"]
        assert [nets[1] for nets in ups] == [f"trim_curv[{bit}]"], bit
        switched.append(pm15.pop(passes[0]))
    assert switched == [1, 2, 4]
    assert not pm15


def test_the_gates_of_nm17_and_nm18_hang_on_the_follower_mirror():
    instances = _instances(_render())
    fed = Counter(nets[0] for _, nets, cell, _ in instances
                  if cell == "sg13_hv_pmos" and nets[1] == "dn" and nets[2] == "vdd")
    assert fed["q8"] == 1 and fed["p17"] == 3
    diodes = Counter(nets[0] for _, nets, cell, _ in instances
                     if cell == "npn13G2" and nets[0] == nets[1] and nets[2] == "vss")
    assert diodes["q8"] == 2 and diodes["p17"] == 1
    gates = {name: nets[1:3] for name, nets, cell, _ in instances
             if name in ("XNM17", "XNM18")}
    assert gates == {"XNM17": ["p17", "vss"], "XNM18": ["q8", "vss"]}


def _release_gates(text):
    """Gates of the PMOS devices that pull the start-up node a up from vdd."""
    return {nets[1] for _, nets, cell, _ in _instances(text)
            if cell == "sg13_hv_pmos" and nets[0] == "a" and nets[2] == "vdd"}


def test_the_release_copies_the_amplifiers_tail_and_never_nm10():
    text = _render()
    assert _release_gates(text) == {"d3", "r10"}
    instances = _instances(text)
    q4 = {tuple(nets[1:3]) for name, nets, _, _ in instances if name.startswith("XQ4_")}
    q10 = {tuple(nets[1:3]) for name, nets, _, _ in instances if name.startswith("XQ10_")}
    assert q4 == q10 == {("xt", "et")}
    diode = {name: nets for name, nets, _, _ in instances if name in ("XNM12", "XPM22")}
    assert diode == {"XNM12": ["r10", "vc", "c10", "vss"], "XPM22": ["r10", "r10", "vdd", "vdd"]}


def test_a_release_on_nm10s_mirror_is_seen():
    text = _render().replace("XPM23_0 a r10 vdd vdd", "XPM23_0 a dn vdd vdd")
    assert "dn" in _release_gates(text)


def _rc_strips(text):
    joined = {"vref"}
    strips = 0
    rppd = [nets for _, nets, cell, _ in _instances(text) if cell == "rppd"]
    grown = True
    while grown:
        grown = False
        for nets in rppd:
            if (nets[0] in joined) != (nets[1] in joined):
                joined |= {nets[0], nets[1]}
                strips += 1
                grown = True
    return strips, joined


def test_rc_string_absent_at_zero_units():
    strips, joined = _rc_strips(_render())
    assert strips == 0
    assert joined == {"vref"}


@pytest.mark.parametrize("units", [1, 3])
def test_rc_string_has_its_units(units, tmp_path):
    design = _copy(tmp_path, CASE.read_text().replace("rc_units  = 0", f"rc_units  = {units}"))
    strips, joined = _rc_strips(_render(design=design))
    assert strips == units
    assert "e" in joined


# ============================================================================
# Instances
# ============================================================================

def test_only_kit_devices_and_own_cells():
    text = _render()
    pins = dict(KIT_PINS)
    for cell in OWN_CELLS:
        pins[cell] = len(_ports(_render(cell), cell))

    for name, nets, cell, _ in _instances(text):
        assert cell in pins, f"{name} is a {cell}"
        assert len(nets) == pins[cell], name
    assert Counter(cell for _, _, cell, _ in _instances(text) if cell in OWN_CELLS) == \
        {"npn_array": 1, "rstring": 1}


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_own_cells_hold_kit_devices_only(cell):
    for name, nets, sub, _ in _instances(_render(cell)):
        assert KIT_PINS.get(sub) == len(nets), name


def test_no_multiplier_on_own_cells():
    own = [(name, params) for name, _, cell, params in _instances(_render()) if cell in OWN_CELLS]
    assert len(own) == len(OWN_CELLS)
    for name, params in own:
        assert not any(re.match(r"m\s*=", p, re.IGNORECASE) for p in params), name


def test_multiplier_planted_is_seen():
    planted = _render().replace(" npn_array\n", " npn_array m=8\n")
    own = [params for _, _, cell, params in _instances(planted) if cell == "npn_array"]
    assert own == [["m=8"]]


def test_instance_names_unique():
    names = Counter(name.lower() for name, _, _, _ in _instances(_render()))
    assert [name for name, count in names.items() if count > 1] == []


# ============================================================================
# Refused designs
# ============================================================================

def _table_keys():
    data = tomllib.loads(CASE.read_text())
    return [(table, key) for table in TABLES for key in data[table]]


def _without(text, table, key=None):
    """The text less a whole table, or less one key of it."""
    out = []
    inside = False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            inside = line.strip() == f"[{table}]"
            if inside and key is None:
                continue
        if inside and (key is None or re.match(rf"{re.escape(key)}\s*=", line)):
            continue
        out.append(line)
    return "".join(out)


@pytest.mark.parametrize("table", TABLES)
def test_missing_table_refused(table, tmp_path):
    text = _without(CASE.read_text(), table)
    assert f"[{table}]" not in text
    with pytest.raises(DesignError, match=rf"\[{table}\] is missing"):
        _render(design=_copy(tmp_path, text))


@pytest.mark.parametrize("table, key", _table_keys())
def test_missing_key_refused(table, key, tmp_path):
    original = CASE.read_text()
    text = _without(original, table, key)
    assert len(text.splitlines()) == len(original.splitlines()) - 1
    with pytest.raises(DesignError, match=rf"\[{table}\].*{key}"):
        _render(design=_copy(tmp_path, text))


@pytest.mark.parametrize("old, new", [
    ("curv_units    = [1, 2, 4]", "curv_units    = [1, true, 4]"),
    ("curv_units    = [1, 2, 4]", "curv_units    = [1, 2.5, 4]"),
    ("curv_units    = [1, 2, 4]", "curv_units    = 7"),
    ("rc_units  = 0",            "rc_units  = -1"),
    ("tail_units   = 7",         "tail_units   = 0"),
])
def test_bad_value_refused(old, new, tmp_path):
    text = CASE.read_text()
    assert old in text
    key = old.split()[0]
    with pytest.raises(DesignError, match=key):
        _render(design=_copy(tmp_path, text.replace(old, new)))


def test_taps_other_than_a_power_of_two_refused(tmp_path):
    text = CASE.read_text().replace("taps          = 16", "taps          = 12")
    text = re.sub(r"step_units\s*=\s*\[[^\]]*\]", "step_units = [" + ", ".join(["1"] * 11) + "]", text)
    with pytest.raises(DesignError, match="power of 2"):
        _render(design=_copy(tmp_path, text))
