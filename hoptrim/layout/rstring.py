# ----------------------------------------------------------------------------
# rstring.py    Layout of the interdigitated resistor string
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from fractions import Fraction

from hoptrim.layout import kit

GROUPS = ("r5", "r6", "r7", "r8", "trim", "r9")
DUMMY  = "dummy"

# ============================================================================
# Rules, um
# ============================================================================

STRIP_GAP      = 1.00
STUB_WIDTH     = 0.30
TRACK_WIDTH    = 0.30
TRACK_PITCH    = 0.70
TRACK_OFFSET   = 0.60
RING_GAP       = 1.00
RING_WIDTH     = 0.60
LEAD_BEYOND    = 0.80
PIN_LENGTH     = 0.40
GRID           = 0.005
CENTROID_LIMIT = 1.0


class OrderingError(Exception):
    pass


@dataclass(frozen=True)
class Net:
    name:  str
    side:  str
    slots: tuple
    port:  bool


def _snap(value):
    return round(value / GRID) * GRID


# ============================================================================
# Ordering
# ============================================================================

def interleave(counts):
    """Units of every group, sorted by their ideal place (i + 0.5) / n along the row."""
    groups = list(counts)
    half = Fraction(1, 2)

    # Ties break in group order left of the centre and in reverse order right of it,
    # so the row reads the same from both ends and every centroid sits on the centre.
    def key(unit):
        group, index = unit
        place = Fraction(2 * index + 1, 2 * counts[group])
        rank = groups.index(group)
        return place, rank if place < half else -rank

    units = [(group, index) for group in groups for index in range(counts[group])]
    return sorted(units, key=key)


def row(rstring):
    counts = {group: rstring.units[group] for group in GROUPS if group not in ("r6", "trim")}
    counts["r6"] = rstring.units["r6"] + rstring.trim_segment_units
    counts["trim"] = rstring.trim_units
    counts = {group: counts[group] for group in GROUPS}
    ends = rstring.dummies_each_end
    left = [(DUMMY, i) for i in range(ends)]
    right = [(DUMMY, ends + i) for i in range(ends)]
    return left + interleave(counts) + right


def centroid_offsets(units):
    """Centroid of each group less the row centre, in strips."""
    centre = (len(units) - 1) / 2
    places = {}
    for slot, (group, _) in enumerate(units):
        places.setdefault(group, []).append(slot)
    return {group: sum(slots) / len(slots) - centre for group, slots in places.items()}


def check_centroids(units, limit=CENTROID_LIMIT):
    far = {group: offset for group, offset in centroid_offsets(units).items()
           if group != DUMMY and abs(offset) > limit}
    if far:
        text = ", ".join(f"{group} {offset:+.2f}" for group, offset in sorted(far.items()))
        raise OrderingError(f"centroids farther than {limit} strips from the centre: {text}")


# ============================================================================
# Connection
# ============================================================================

def chains(units, rstring):
    """Series strings as (slots in series order, {node: port name})."""
    slots = {}
    for slot, (group, index) in enumerate(units):
        if group != DUMMY:
            slots.setdefault(group, {})[index] = slot

    def series(group):
        return [slots[group][i] for i in sorted(slots[group])]

    result = []
    for name in ("r5", "r7", "r8", "r9"):
        strips = series(name)
        result.append((strips, {0: f"{name}a", len(strips): f"{name}b"}))

    # R6 is its upper part and the trim segment, whose ends the divider spans
    r6 = series("r6")
    result.append((r6, {0: "r6a", rstring.units["r6"]: "r6m", len(r6): "r6b"}))

    # Trim divider across the segment, a tap between each step
    divider = series("trim")
    ports = {0: "tap0"}
    node = 0
    for tap, step in enumerate(rstring.trim_step_units, start=1):
        node += step
        ports[node] = f"tap{tap}"
    result.append((divider, ports))
    return result


def nets(strings):
    """Every node of every string, on the side where its heads meet."""
    result = []
    for number, (strips, ports) in enumerate(strings):
        for node in range(len(strips) + 1):
            heads = tuple(strips[k] for k in (node - 1, node) if 0 <= k < len(strips))
            side = "bottom" if node % 2 == 0 else "top"
            name = ports.get(node, f"s{number}_{node}")
            result.append(Net(name, side, heads, node in ports))
    return result


def port_names(rstring):
    taps = [f"tap{i}" for i in range(rstring.trim_taps)]
    return ["r5a", "r5b", "r6a", "r6m", "r6b", "r7a", "r7b", "r8a", "r8b", "r9a", "r9b", *taps, "vss"]


def assign_tracks(spans):
    """Lowest free track for each span, taken in order of left end."""
    ends = []
    tracks = [0] * len(spans)
    for i in sorted(range(len(spans)), key=lambda i: spans[i]):
        left, right = spans[i]
        free = [track for track, end in enumerate(ends) if end < left]
        if free:
            tracks[i] = free[0]
            ends[free[0]] = right
        else:
            tracks[i] = len(ends)
            ends.append(right)
    return tracks


# ============================================================================
# Drawing
# ============================================================================

def _heads(layout, device):
    metal = layout.layer(*kit.LAYERS["Metal1"])
    boxes = sorted((shape.dbbox() for shape in device.shapes(metal).each()),
                   key=lambda box: box.bottom)
    if len(boxes) != 2:
        raise ValueError(f"rstring: rppd PCell has {len(boxes)} Metal1 heads, expected 2")
    return {"bottom": boxes[0], "top": boxes[-1]}


def build(design, layout=None):
    rstring = design.rstring
    layout = layout or kit.new_layout()
    cell = layout.create_cell("rstring")
    canvas = kit.Canvas(layout, cell)
    device = kit.pcell(layout, "rppd", w=f"{rstring.unit_w_um:g}u",
                       l=f"{rstring.unit_l_um:g}u", b=0)

    units = row(rstring)
    check_centroids(units)
    all_nets = nets(chains(units, rstring))

    pitch = _snap(rstring.unit_w_um + STRIP_GAP)
    heads = _heads(layout, device)
    extent = device.dbbox()
    centre = [_snap(slot * pitch + rstring.unit_w_um / 2) for slot in range(len(units))]

    # Strips
    for slot in range(len(units)):
        canvas.place(device, slot * pitch, 0)

    # Tracks of each side
    sides = {}
    for side in ("bottom", "top"):
        linked = [net for net in all_nets if net.side == side and len(net.slots) == 2
                  and abs(net.slots[0] - net.slots[1]) > 1]
        spans = [tuple(sorted(net.slots)) for net in linked]
        tracks = assign_tracks(spans)
        count = max(tracks, default=-1) + 1
        sign = -1 if side == "bottom" else 1
        edge = heads[side].bottom if side == "bottom" else heads[side].top
        port_y = edge + sign * (TRACK_OFFSET + count * TRACK_PITCH)
        reach = port_y + sign * STUB_WIDTH
        inner = min(reach, extent.bottom) if side == "bottom" else max(reach, extent.top)
        sides[side] = {
            "sign":   sign,
            "edge":   edge,
            "tracks": {net.name: edge + sign * (TRACK_OFFSET + track * TRACK_PITCH)
                       for net, track in zip(linked, tracks)},
            "port_y": port_y,
            "inner":  inner + sign * RING_GAP,
        }

    ring_x1 = _snap(extent.left - RING_GAP - RING_WIDTH)
    ring_x2 = _snap((len(units) - 1) * pitch + extent.right + RING_GAP + RING_WIDTH)
    ring_y1 = _snap(sides["bottom"]["inner"] - RING_WIDTH)
    ring_y2 = _snap(sides["top"]["inner"] + RING_WIDTH)

    # Substrate-tie ring
    canvas.tie_ring(ring_x1, ring_y1, ring_x2, ring_y2, RING_WIDTH)

    # Nets
    for net in all_nets:
        side = sides[net.side]
        sign, head = side["sign"], heads[net.side]
        inside = head.top if net.side == "bottom" else head.bottom
        track_y = side["tracks"].get(net.name)

        if len(net.slots) == 2 and track_y is None:
            left, right = sorted(net.slots)
            canvas.box("Metal1", left * pitch + head.left, head.bottom,
                       right * pitch + head.right, head.top)

        if track_y is not None:
            left, right = (centre[slot] for slot in sorted(net.slots))
            canvas.box("Metal2", left - TRACK_WIDTH / 2, track_y - TRACK_WIDTH / 2,
                       right + TRACK_WIDTH / 2, track_y + TRACK_WIDTH / 2)
            for slot in net.slots:
                x = centre[slot]
                canvas.box("Metal1", x - STUB_WIDTH / 2, inside,
                           x + STUB_WIDTH / 2, track_y + sign * STUB_WIDTH / 2)
                canvas.via("Via1", x, track_y)

        if net.port:
            x, y = centre[net.slots[0]], side["port_y"]
            canvas.box("Metal1", x - STUB_WIDTH / 2, inside, x + STUB_WIDTH / 2, y + sign * STUB_WIDTH / 2)
            canvas.via("Via1", x, y)
            outer = (ring_y1 if net.side == "bottom" else ring_y2) + sign * LEAD_BEYOND
            canvas.box("Metal2", x - STUB_WIDTH / 2, y - sign * STUB_WIDTH / 2, x + STUB_WIDTH / 2, outer)
            canvas.pin("Metal2", net.name, x - STUB_WIDTH / 2, outer - sign * PIN_LENGTH,
                       x + STUB_WIDTH / 2, outer)

    # Dummy heads strapped to the ring
    for slot, (group, _) in enumerate(units):
        if group != DUMMY:
            continue
        x = centre[slot]
        canvas.box("Metal1", x - STUB_WIDTH / 2, heads["bottom"].top,
                   x + STUB_WIDTH / 2, ring_y1 + RING_WIDTH / 2)
        canvas.box("Metal1", x - STUB_WIDTH / 2, heads["top"].bottom,
                   x + STUB_WIDTH / 2, ring_y2 - RING_WIDTH / 2)

    canvas.pin("Metal1", "vss", ring_x1, ring_y1, ring_x1 + RING_WIDTH, ring_y1 + RING_WIDTH)

    return layout, cell
