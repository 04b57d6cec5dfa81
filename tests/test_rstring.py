# ----------------------------------------------------------------------------
# test_rstring.py    Ordering, layout and netlist of the resistor string
# ----------------------------------------------------------------------------

import re
from collections import Counter, deque
from pathlib import Path

import pytest

from hoptrim import design as design_file
from hoptrim import netlist
from hoptrim.layout import rstring

CASE = Path(__file__).resolve().parent / "cases" / "cell_design.toml"

DESIGN = design_file.load(CASE)

UNEVEN_STEPS = [1, 2, 1, 1, 3, 1, 1, 1, 1, 1, 1, 1, 1, 2, 1]


def _counts(rs):
    counts = {group: rs.units[group] for group in rstring.GROUPS if group != "trim"}
    counts["r6"] += rs.trim_segment_units
    counts["trim"] = rs.trim_units
    return counts


@pytest.fixture(scope="module")
def uneven(tmp_path_factory):
    original = CASE.read_text()
    steps = ", ".join(str(step) for step in UNEVEN_STEPS)
    text = re.sub(r"step_units\s*=\s*\[[^\]]*\]", f"step_units = [{steps}]", original)
    text = text.replace("segment_units = 2", "segment_units = 3")
    assert text != original
    path = tmp_path_factory.mktemp("uneven") / "uneven.toml"
    path.write_text(text)
    return design_file.load(path)


@pytest.fixture(scope="module", params=["case", "uneven", "committed"])
def any_design(request, uneven):
    if request.param == "committed":
        return design_file.load()
    return {"case": DESIGN, "uneven": uneven}[request.param]


# ============================================================================
# Ordering
# ============================================================================

def test_every_unit_placed_once():
    rs = DESIGN.rstring
    units = rstring.row(rs)
    expected = [(g, i) for g, n in _counts(rs).items() for i in range(n)]
    expected += [(rstring.DUMMY, i) for i in range(2 * rs.dummies_each_end)]
    assert sorted(units) == sorted(expected)
    assert units[:rs.dummies_each_end] == [(rstring.DUMMY, i) for i in range(rs.dummies_each_end)]


def test_centroids_near_centre():
    units = rstring.row(DESIGN.rstring)
    rstring.check_centroids(units, limit=rstring.CENTROID_LIMIT)
    for group, offset in rstring.centroid_offsets(units).items():
        assert abs(offset) <= rstring.CENTROID_LIMIT, group


def test_lopsided_row_refused():
    grouped = [(g, i) for g, n in _counts(DESIGN.rstring).items() for i in range(n)]
    with pytest.raises(rstring.OrderingError):
        rstring.check_centroids(grouped)


def test_centroid_at_the_limit_passes():
    units = [("r5", 0), ("r6", 0), ("r6", 1)]
    assert rstring.centroid_offsets(units)["r5"] == pytest.approx(-1.0)
    rstring.check_centroids(units, limit=1.0)


@pytest.mark.parametrize("units", [
    [("r5", 0), ("r6", 0), ("r6", 1), ("r6", 2)],
    [("r6", 0), ("r6", 1), ("r6", 2), ("r5", 0)],
])
def test_centroid_just_past_the_limit_fails(units):
    with pytest.raises(rstring.OrderingError, match="r5"):
        rstring.check_centroids(units, limit=1.0)


def test_overlapping_spans_get_different_tracks():
    spans = [(2, 10), (5, 20), (11, 30), (21, 25)]
    tracks = rstring.assign_tracks(spans)
    for a in range(len(spans)):
        for b in range(a + 1, len(spans)):
            overlap = spans[a][0] <= spans[b][1] and spans[b][0] <= spans[a][1]
            if overlap:
                assert tracks[a] != tracks[b]
    assert max(tracks) == 1


# ============================================================================
# Layout
# ============================================================================

def test_gds_labels(tmp_path):
    import klayout.db as db
    from hoptrim.layout import kit

    layout, cell = rstring.build(DESIGN)
    path = kit.write(layout, cell, tmp_path / "rstring.gds")

    read = db.Layout()
    read.read(str(path))
    top = read.top_cell()
    assert top.name == "rstring"

    labels = {}
    for index in read.layer_indexes():
        info = read.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
    for port in rstring.port_names(DESIGN.rstring):
        assert port in labels, port
        assert all(datatype == 25 for _, datatype in labels[port]), port


def test_r6_chain_has_its_middle_port():
    rs = DESIGN.rstring
    chains = rstring.chains(rstring.row(rs), rs)
    r6 = [ports for _, ports in chains if "r6a" in ports.values()]

    assert r6 == [{0: "r6a", 8: "r6m", 10: "r6b"}]


def test_divider_spans_every_tap():
    rs = DESIGN.rstring
    chains = rstring.chains(rstring.row(rs), rs)
    divider = [(strips, ports) for strips, ports in chains if "tap0" in ports.values()]

    assert len(divider) == 1
    strips, ports = divider[0]
    assert len(strips) == 15
    assert ports == {i: f"tap{i}" for i in range(16)}


# ============================================================================
# Netlist
# ============================================================================

def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def _subckt_ports(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt rstring"))
    return line.split()[2:]


def _strips_between(text, first, last):
    """Strips on the path from net first to net last, through the string's own nets."""
    neighbours = {}
    for words in _instances(text):
        if words[0].startswith("XRD_"):
            continue
        a, b = words[1], words[2]
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)

    ports = set(_subckt_ports(text))
    distance = {first: 0}
    queue = deque([first])
    while queue:
        net = queue.popleft()
        if net == last:
            return distance[net]
        if net in ports and net != first:
            continue
        for other in neighbours.get(net, []):
            if other not in distance:
                distance[other] = distance[net] + 1
                queue.append(other)
    return None


def test_netlist_unit_counts():
    rs = DESIGN.rstring
    text = netlist.render("rstring", DESIGN)
    found = Counter(words[0].rsplit("_", 1)[0] for words in _instances(text))

    assert found == {"XR5": 30, "XR6": 10, "XR7": 10, "XR8": 20, "XRT": 15, "XR9": 12, "XRD": 4}
    assert found["XR6"] == rs.units["r6"] + rs.trim_segment_units


def test_netlist_ports_follow_the_layout(any_design):
    text = netlist.render("rstring", any_design)
    assert _subckt_ports(text) == rstring.port_names(any_design.rstring)


def test_netlist_ports_in_order():
    ports = _subckt_ports(netlist.render("rstring", DESIGN))
    assert ports == ["r5a", "r5b", "r6a", "r6m", "r6b", "r7a", "r7b", "r8a", "r8b", "r9a", "r9b",
                     *(f"tap{i}" for i in range(16)), "vss"]


def test_netlist_strips_between_ports(uneven):
    rs = uneven.rstring
    text = netlist.render("rstring", uneven)

    for name in ("r5", "r7", "r8", "r9"):
        assert _strips_between(text, f"{name}a", f"{name}b") == rs.units[name], name
    assert _strips_between(text, "r6a", "r6m") == rs.units["r6"]
    assert _strips_between(text, "r6m", "r6b") == 3
    for tap, step in enumerate(UNEVEN_STEPS):
        assert _strips_between(text, f"tap{tap}", f"tap{tap + 1}") == step, tap

    # The divider spans the segment only through the cell above
    assert _strips_between(text, "tap0", "r6m") is None
    assert _strips_between(text, "tap15", "r6b") is None


def test_layout_chains_match_the_netlist(any_design):
    rs = any_design.rstring
    text = netlist.render("rstring", any_design)
    chains = rstring.chains(rstring.row(rs), rs)

    named = []
    for strips, ports in chains:
        nodes = sorted(ports)
        assert nodes[0] == 0 and nodes[-1] == len(strips)
        for near, far in zip(nodes, nodes[1:]):
            assert _strips_between(text, ports[near], ports[far]) == far - near, (ports[near], ports[far])
        named += ports.values()

    assert sorted(named) == sorted(p for p in rstring.port_names(rs) if p != "vss")
    assert sum(len(strips) for strips, _ in chains) == sum(_counts(rs).values())


def test_wrong_trim_steps_refused(tmp_path):
    original = DESIGN.path.read_text()
    steps = ", ".join(["1"] * (DESIGN.rstring.trim_taps - 2))
    text = re.sub(r"step_units\s*=\s*\[[^\]]*\]", f"step_units = [{steps}]", original)
    assert text != original
    wrong = tmp_path / "wrong.toml"
    wrong.write_text(text)
    with pytest.raises(design_file.DesignError):
        design_file.load(wrong)
