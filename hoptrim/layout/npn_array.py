# ----------------------------------------------------------------------------
# npn_array.py    Layout of the Q1 and Q2 common-centroid array
# ----------------------------------------------------------------------------

from hoptrim.layout import kit
from hoptrim.layout.placement import common_centroid

PORTS = ("c1", "b1", "e1", "c2", "b2", "e2", "vss")

# ============================================================================
# Geometry, um, in the frame of one npn13G2 PCell
# ============================================================================

DEVICE_X     = (-3.35, 3.35)
DEVICE_Y     = (-3.33, 3.78)
PITCH_X      = 6.70
PITCH_Y      = 7.11
C_BAR_Y      = 1.13
B_BAR_Y      = -1.14
E_PAD_Y      = (-0.785, 0.77)
STUB_HALF    = 0.15
LINE_WIDTH   = 0.28
RING_GAP     = 1.00
RING_WIDTH   = 0.60
SPINE_WIDTH  = 0.40
SPINE_PITCH  = 0.90

# Metal3 line slots of each device row, by terminal
SLOTS = {
    "c1": 1.75,  "c2": 2.30,  "vss_c": 2.85,
    "e1": -0.35, "e2": 0.35,
    "b1": -1.75, "b2": -2.30,
}
SPINE_ORDER = ("e1", "e2", "b1", "b2", "c1", "c2")


def _net(role, terminal):
    return f"{terminal}{1 if role == 'q1' else 2}"


def build(design, layout=None):
    layout = layout or kit.new_layout()
    cell = layout.create_cell("npn_array")
    canvas = kit.Canvas(layout, cell)
    device = kit.pcell(layout, "npn13G2", Nx=design.npn_array.nx)
    units = common_centroid(design.npn_array.q2_units, design.npn_array.ratio)

    rows = max(u.row for u in units) + 1
    cols = max(u.col for u in units) + 1
    array_x1 = DEVICE_X[0] - RING_GAP - RING_WIDTH
    array_x2 = (cols - 1) * PITCH_X + DEVICE_X[1] + RING_GAP + RING_WIDTH
    array_y1 = DEVICE_Y[0] - RING_GAP - RING_WIDTH
    array_y2 = (rows - 1) * PITCH_Y + DEVICE_Y[1] + RING_GAP + RING_WIDTH

    # Substrate-tie ring
    canvas.tie_ring(array_x1, array_y1, array_x2, array_y2, RING_WIDTH)

    spine_x = {net: array_x1 - 1.0 - i * SPINE_PITCH for i, net in enumerate(SPINE_ORDER)}
    spine_x["vss"] = array_x1 + RING_WIDTH / 2
    line_right = array_x2 - RING_WIDTH - 0.3
    reach = {net: [] for net in spine_x}

    # Devices and their stubs
    rows_nets = {}
    for unit in units:
        x0, y0 = unit.col * PITCH_X, unit.row * PITCH_Y
        canvas.place(device, x0, y0)
        nets = rows_nets.setdefault(unit.row, set())

        if unit.role == "dummy":
            # Collector, base and emitter are shorted to vss so that LVS drops the unit.
            top = y0 + SLOTS["vss_c"] + STUB_HALF
            canvas.box("Metal2", x0 - STUB_HALF, y0 + B_BAR_Y - 0.105, x0 + STUB_HALF, top)
            canvas.via("Via1", x0, y0 + C_BAR_Y)
            canvas.via("Via1", x0, y0 + B_BAR_Y)
            canvas.via("Via2", x0, y0 + SLOTS["vss_c"])
            nets.add("vss_c")
            continue

        c_net, b_net, e_net = (_net(unit.role, t) for t in "cbe")
        c_y, b_y, e_y = SLOTS[c_net], SLOTS[b_net], SLOTS[e_net]
        canvas.box("Metal2", x0 - STUB_HALF, y0 + C_BAR_Y - 0.105, x0 + STUB_HALF, y0 + c_y + STUB_HALF)
        canvas.via("Via1", x0, y0 + C_BAR_Y)
        canvas.via("Via2", x0, y0 + c_y)
        canvas.box("Metal2", x0 - STUB_HALF, y0 + b_y - STUB_HALF, x0 + STUB_HALF, y0 + B_BAR_Y + 0.105)
        canvas.via("Via1", x0, y0 + B_BAR_Y)
        canvas.via("Via2", x0, y0 + b_y)
        canvas.via("Via2", x0, y0 + e_y)
        nets.update((c_net, b_net, e_net))

    # Metal3 lines of each row, each ending on its net's spine
    for row, nets in rows_nets.items():
        for slot in nets:
            net = "vss" if slot == "vss_c" else slot
            y = row * PITCH_Y + SLOTS[slot]
            x1 = spine_x[net] - SPINE_WIDTH / 2
            canvas.box("Metal3", x1, y - LINE_WIDTH / 2, line_right, y + LINE_WIDTH / 2)
            canvas.via("Via2", spine_x[net], y)
            reach[net].append(y)

    # Metal2 spines with the port labels
    for net, ys in reach.items():
        if not ys:
            raise ValueError(f"npn_array: net {net} reaches no device")
        x = spine_x[net]
        y1, y2 = min(ys) - 0.3, max(ys) + 0.3
        if net == "vss":
            y1, y2 = array_y1 + 0.1, array_y2 - 0.1
        canvas.box("Metal2", x - SPINE_WIDTH / 2, y1, x + SPINE_WIDTH / 2, y2)
        canvas.pin("Metal2", net, x - SPINE_WIDTH / 2, y2 - 0.4, x + SPINE_WIDTH / 2, y2)

    # vss spine is tied down to the ring's Metal1 along its length
    x = spine_x["vss"]
    y = array_y1 + RING_WIDTH + 0.5
    while y < array_y2 - RING_WIDTH - 0.5:
        canvas.via("Via1", x, y)
        y += 2.0
    canvas.pin("Metal1", "vss", array_x1, array_y1, array_x1 + RING_WIDTH, array_y1 + RING_WIDTH)

    return layout, cell
