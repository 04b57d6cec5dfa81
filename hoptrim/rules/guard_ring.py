# ----------------------------------------------------------------------------
# guard_ring.py    Closed substrate-tie ring around matched arrays
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hoptrim.layout.kit import LAYERS as KIT_LAYERS

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

VIAS = {
    "Via1":    ("Metal1", "Metal2"),
    "Via2":    ("Metal2", "Metal3"),
    "Via3":    ("Metal3", "Metal4"),
    "Via4":    ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

LAYERS = {name: KIT_LAYERS[name]
          for name in ("Activ", "Cont", "pSD", "TRANS", "NWell", "PolyRes", *METALS, *VIAS)}

# A port is a text on the metal's label datatype, as signoff reads it.
LABELS = {metal: (KIT_LAYERS[metal][0], 25) for metal in METALS}

# An HBT is counted by its TRANS region, one per npn13G2 instance whatever
# its emitter count, so the whole transistor must sit inside the ring and
# not only its emitter windows. TRANS also marks npn13G2L and npn13G2V, and
# PolyRes also marks rsil and rhigh, so those are held to the same rule.
DEVICES = {
    "npn13G2": "TRANS",
    "rppd":    "PolyRes",
}

# Limits, um, from the kit's rules
ACTIV_WIDTH    = 0.15     # Act.a
ACTIV_SPACE    = 0.21     # Act.b
METAL1_WIDTH   = 0.16     # M1.a
LOOSE_DISTANCE = 10.0

PORT = "vss"

# Exit status
PASS  = 0
FAIL  = 1
ERROR = 2


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind:   str
    marker: db.Polygon
    own:    db.Region


@dataclass
class Array:
    devices: list
    ringed:  bool
    faults:  list = field(default_factory=list)

    @property
    def counts(self):
        counts = {}
        for device in self.devices:
            counts[device.kind] = counts.get(device.kind, 0) + 1
        return counts

    @property
    def box(self):
        box = db.Box()
        for device in self.devices:
            box += device.marker.bbox()
        return box


# ============================================================================
# Reading
# ============================================================================

def read_top(path):
    path = Path(path)
    if not path.exists():
        raise CheckError("file not found")
    if not path.is_file():
        raise CheckError("not a file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"not a readable layout ({str(error).strip()})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"the layout has {len(tops)} top cells ({names})")
    return layout, tops[0]


def layer_index(layout, name):
    return layout.find_layer(*LAYERS[name])


def flat(layout, top, name, skip=()):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells(list(skip))
    return db.Region(shapes)


def coherent(region):
    """Merged so that polygons meeting at one point stay apart."""
    region = region.dup()
    region.min_coherence = True
    return region.merged()


def find_devices(layout, top):
    """Matched devices, each an instance of a device cell, with its own Activ."""
    found = []
    for kind, name in DEVICES.items():
        index = layer_index(layout, name)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            marker = shapes.shape().polygon.transformed(shapes.trans())
            found.append((kind, marker, shapes.cell_index(), shapes.trans()))
            shapes.next()

    flat_drawn = [(kind, marker) for kind, marker, cell, _ in found if cell == top.cell_index()]
    if flat_drawn:
        kind, marker = flat_drawn[0]
        centre = marker.bbox().center().to_dtype(layout.dbu)
        raise CheckError(f"{kind} at ({centre.x:.3f}, {centre.y:.3f}) um is drawn in the top"
                         f" cell, so its own diffusion cannot be told from the ring")

    # Markers drawn in each device cell, once per cell and not per instance
    cells = {cell for _, _, cell, _ in found}
    for cell in cells:
        markers = sum(layout.cell(cell).shapes(index).size()
                      for index in (layer_index(layout, name) for name in DEVICES.values())
                      if index is not None)
        if markers > 1:
            raise CheckError(f"cell {layout.cell(cell).name} holds {markers} device markers,"
                             f" so one device's diffusion cannot be told from another's")

    activ = layer_index(layout, "Activ")
    devices = []
    for kind, marker, cell, trans in found:
        own = db.Region() if activ is None else \
            db.Region(layout.cell(cell).begin_shapes_rec(activ)).transformed(trans)
        devices.append(Device(kind=kind, marker=marker, own=own))
    return devices, cells


# ============================================================================
# Geometry
# ============================================================================

def without_narrow_parts(region, width, dbu):
    """Coherent region less every part narrower than width, measured in any direction.

    An edge pair of a width violation can be two points across a diagonal
    neck, whose polygon has no area, so the pair's whole box is cut out.
    """
    region = coherent(region)
    pairs = region.width_check(int(round(width / dbu)), False, db.Metrics.Euclidian)
    cut = db.Region([pair.bbox() for pair in pairs.each()])
    return coherent(region - cut)


def ring_holes(rings):
    holes = []
    for number, polygon in enumerate(rings.each()):
        for hole in range(polygon.holes()):
            shape = db.Polygon(list(polygon.each_point_hole(hole)))
            holes.append((shape.area(), number, db.Region(shape)))

    # Innermost hole first
    holes.sort(key=lambda item: item[0])
    return holes


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def port_net(layout, top, metals):
    """Metal polygons joined to the port's labels through vias, by metal."""
    texts = {}
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        found = db.Texts() if index is None else db.Texts(top.shapes(index))
        texts[metal] = found.with_text(PORT, False)
    if all(found.is_empty() for found in texts.values()):
        raise CheckError(f"no {PORT} port label on a metal label layer (datatype 25)")

    vias = {name: flat(layout, top, name) for name in VIAS}
    net = {metal: metals[metal].interacting(texts[metal]) for metal in METALS}
    size = None
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        for via, (lower, upper) in VIAS.items():
            cuts = vias[via].overlapping(net[lower]) + vias[via].overlapping(net[upper])
            net[lower] = metals[lower].overlapping(net[lower] + cuts)
            net[upper] = metals[upper].overlapping(net[upper] + cuts)
    return net


# ============================================================================
# Rules
# ============================================================================

def clearance(device, ring, limit):
    """Distance in dbu from a device's own diffusion to the ring, None at or past limit."""
    if device.own.is_empty():
        return None
    if not device.own.interacting(ring).is_empty():
        return 0
    pairs = device.own.separation_check(ring, limit, False, db.Metrics.Euclidian)
    return min((pair.distance() for pair in pairs.each()), default=None)


def judge(layout, top, devices, cells):
    dbu = layout.dbu
    activ = flat(layout, top, "Activ", skip=cells)
    tie = (activ & flat(layout, top, "pSD")) - flat(layout, top, "NWell")
    rings = without_narrow_parts(tie, ACTIV_WIDTH, dbu)
    rings = db.Region([polygon for polygon in rings.each() if polygon.holes()])

    metal1 = without_narrow_parts(flat(layout, top, "Metal1"), METAL1_WIDTH, dbu)
    metals = {metal: coherent(flat(layout, top, metal)) for metal in METALS}
    net = port_net(layout, top, metals)
    contacts = flat(layout, top, "Cont").inside(metals["Metal1"])

    # Devices by innermost ring hole
    holes = ring_holes(rings)
    members = {}
    loose = []
    for device in devices:
        single = db.Region(device.marker)
        for rank, (_, _, hole) in enumerate(holes):
            if not single.inside(hole).is_empty():
                members.setdefault(rank, []).append(device)
                break
        else:
            loose.append(device)

    polygons = list(rings.each())
    arrays = []
    for rank, found in sorted(members.items()):
        ring = db.Region(polygons[holes[rank][1]])
        array = Array(devices=found, ringed=True)
        array.faults = ring_faults(ring, found, contacts, metal1, net, dbu)
        arrays.append(array)

    # Unringed devices by distance
    reach = int(round(LOOSE_DISTANCE / 2 / dbu))
    clusters = db.Region([device.marker for device in loose]).sized(reach).merged()
    for cluster in clusters.each():
        area = db.Region(cluster)
        found = [device for device in loose
                 if not db.Region(device.marker).interacting(area).is_empty()]
        arrays.append(Array(devices=found, ringed=False))
    return arrays


def ring_faults(ring, devices, contacts, metal1, net, dbu):
    faults = []
    markers = db.Region([device.marker for device in devices])

    cuts = contacts.inside(ring)
    if cuts.is_empty():
        faults.append("no contact joins the ring's diffusion to Metal1")

    covers = [polygon for polygon in metal1.interacting(cuts).each()]
    closed = [polygon for polygon in covers if markers.not_inside(hull(polygon)).is_empty()]
    if not cuts.is_empty() and not closed:
        faults.append(f"the ring's Metal1 is not closed, or narrower than {METAL1_WIDTH} um"
                      f" (M1.a) somewhere")

    joined = [polygon for polygon in (closed or covers)
              if not db.Region(polygon).overlapping(net["Metal1"]).is_empty()]
    if not cuts.is_empty() and not joined:
        faults.append(f"the ring's Metal1 is not joined to the {PORT} port")

    limit = int(round(ACTIV_SPACE / dbu))
    for device in devices:
        distance = clearance(device, ring, limit)
        if distance is not None:
            centre = device.marker.bbox().center().to_dtype(dbu)
            faults.append(f"{device.kind} at ({centre.x:.3f}, {centre.y:.3f}) um has its own"
                          f" diffusion {distance * dbu:.3f} um from the ring, least"
                          f" {ACTIV_SPACE} um (Act.b)")
    return faults


# ============================================================================
# Verdicts
# ============================================================================

def describe(counts):
    parts = [f"{number} {kind}" for kind, number in counts.items()]
    noun = "device" if sum(counts.values()) == 1 else "devices"
    return f"{' and '.join(parts)} {noun}"


def where(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def check_file(path):
    """Status and report lines of one file."""
    try:
        layout, top = read_top(path)
        devices, cells = find_devices(layout, top)
        if not devices:
            layers = " or ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}"
                                 for name in DEVICES.values())
            raise CheckError(f"no matched device ({layers}) in top cell {top.name}")
        arrays = judge(layout, top, devices, cells)
    except CheckError as error:
        return ERROR, [f"{path}: FAIL cannot check, {error}"]

    lines = []
    for array in arrays:
        found = f"{describe(array.counts)}, {where(array.box, layout.dbu)}"
        if not array.ringed:
            lines.append(f"{path}: FAIL no closed tie ring around {found}")
        elif not array.faults:
            lines.append(f"{path}: PASS {describe(array.counts)} inside one closed tie ring,"
                         f" {where(array.box, layout.dbu)}")
        for fault in array.faults:
            lines.append(f"{path}: FAIL {fault}, tie ring around {found}")
    status = PASS if all(array.ringed and not array.faults for array in arrays) else FAIL
    return status, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoptrim.rules.guard_ring")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    statuses = []
    for path in args.gds:
        status, lines = check_file(path)
        statuses.append(status)
        print("\n".join(lines))

    failed = sum(status == FAIL for status in statuses)
    broken = sum(status == ERROR for status in statuses)
    if broken:
        print(f"guard_ring: FAIL, {broken} of {len(statuses)} files could not be checked"
              f" and {failed} failed")
        return ERROR
    if failed:
        print(f"guard_ring: FAIL, {failed} of {len(statuses)} files failed")
        return FAIL
    print(f"guard_ring: PASS, all {len(statuses)} files")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
