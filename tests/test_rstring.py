# ----------------------------------------------------------------------------
# test_rstring.py    Ordering, layout and netlist of the resistor string
# ----------------------------------------------------------------------------

import re
from collections import Counter

import pytest

from hoptrim import design as design_file
from hoptrim import netlist
from hoptrim.layout import rstring

DESIGN = design_file.load("bandgap")


def _counts(rs):
    return {group: rs.trim_units if group == "trim" else rs.units[group] for group in rstring.GROUPS}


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


# ============================================================================
# Netlist and design file
# ============================================================================

def test_netlist_unit_counts():
    rs = DESIGN.rstring
    text = netlist.render("rstring", DESIGN)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    found = Counter(name.rsplit("_", 1)[0] for name in names)
    assert found == {"XR5": rs.units["r5"], "XR6": rs.units["r6"], "XR7": rs.units["r7"],
                     "XR8": rs.units["r8"], "XRT": rs.trim_units, "XR9": rs.units["r9"],
                     "XRD": 2 * rs.dummies_each_end}


def test_wrong_trim_steps_refused(tmp_path):
    original = DESIGN.path.read_text()
    steps = ", ".join(["1"] * (DESIGN.rstring.trim_taps - 2))
    text = re.sub(r"step_units\s*=\s*\[[^\]]*\]", f"step_units = [{steps}]", original)
    assert text != original
    wrong = tmp_path / "wrong.toml"
    wrong.write_text(text)
    with pytest.raises(design_file.DesignError):
        design_file.load(wrong)
