import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pasizer import PasizerError

CELL = "duty_loop"
VSS = "VSS"

# SG13G2 GDS layers, from sg13g2.lyp and the kit's LVS deck
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
MIM = (36, 0)
POLYRES = (128, 0)  # rppd body; Magic draws no GatPoly under it
METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to TopMetal2
VIAS = (19, 29, 49, 66, 125, 133)  # VIAS[k] joins METALS[k] and METALS[k + 1]
TOPVIA1 = VIAS.index(125)
LABEL_PURPOSES = (25, 2)  # text and pin

# Every point of the ring's p+ must lie within CONTACT_REACH_UM of a Cont under the ring's Metal1
CONTACT_REACH_UM = 1.0
GAP_PROBE_UM = 1.0  # closing radius that tells a gap from a device left outside


class GuardFailure(PasizerError):
    """The GDS was read and the loop's guard ring fails the check."""


@dataclass(eq=False)
class Device:
    name: str
    body: object  # db.Region in top-cell database units
    dbu: float

    @property
    def box(self):
        return self.body.bbox()

    def position(self):
        center = self.box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f}) um"


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise PasizerError("cannot read the GDS: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise PasizerError(f"cannot read the GDS: {' '.join(str(error).split())}") from None
    return layout


def placements(layout, top_index, cell_index):
    """Every placement of a cell under the top cell, as top-cell transformations."""
    if cell_index == top_index:
        return [db.ICplxTrans()]
    found = []
    for parent in layout.cell(cell_index).each_parent_inst():
        array = parent.child_inst().cell_inst
        for above in placements(layout, top_index, parent.parent_cell_index()):
            found += [above * trans for trans in array.each_cplx_trans()]
    return found


def find_loop(layout, name):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GuardFailure(f"{len(tops)} top cells, the check needs one")
    top = tops[0]
    loop = layout.cell(name)
    if loop is None:
        raise GuardFailure(f"no cell {name}")
    placed = placements(layout, top.cell_index(), loop.cell_index())
    if len(placed) != 1:
        raise GuardFailure(f"{len(placed)} placements of {name} under {top.name}, the check needs one")
    return top, loop, placed[0]


def region(layout, cell, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans)


def keyed_shapes(layout, cell, layer, trans):
    """(leaf cell, placement) key and top-cell polygon of each shape under a cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            key = (iterator.cell_index(), str(iterator.trans()))
            yield key, shape.polygon.transformed(trans * iterator.trans())
        iterator.next()


def merged(shapes):
    result = shapes.dup()
    result.min_coherence = True  # corners that only touch do not close a ring
    return result.merged()


# DEVICES
def loop_devices(layout, loop, placement):
    """MOS gates, MIM plates and rppd bodies under the loop, one device per leaf-cell placement."""
    activ = region(layout, loop, ACTIV, placement)
    resistors = region(layout, loop, POLYRES, placement)
    bodies = {}
    for layer in (GATPOLY, MIM, POLYRES):
        for key, polygon in keyed_shapes(layout, loop, layer, placement):
            shapes = db.Region(polygon)
            if layer == GATPOLY:
                shapes = (shapes & activ) - resistors
            bodies.setdefault(key, db.Region()).insert(shapes)

    devices = []
    owners = set()
    for key, body in bodies.items():
        if body.is_empty():
            continue
        cell = layout.cell(key[0])
        if cell.is_leaf() and cell.cell_index() != loop.cell_index():
            owners.add(key)
            devices.append(Device(cell.name, body.merged(), layout.dbu))
        else:
            # bodies painted in the loop cell or beside instances count one per polygon
            devices += [Device(cell.name, db.Region(polygon), layout.dbu) for polygon in body.merged().each()]
    devices.sort(key=lambda device: (device.box.center().x, device.box.center().y, device.name))
    return devices, owners


# RING
def holes(shapes):
    """(polygon, hole) pairs of the merged shapes."""
    for polygon in merged(shapes).each():
        for number in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(number)))


def held(hole, devices):
    inside = db.Region(hole)
    frame = hole.bbox()
    return [device for device in devices if device.box.inside(frame) and (device.body - inside).is_empty()]


def best_hole(shapes, devices):
    """The hole that holds the most devices, the smaller on a tie."""
    best = None
    for polygon, hole in holes(shapes):
        inside = held(hole, devices)
        rank = (len(inside), -hole.area())
        if inside and (best is None or rank > best[0]):
            best = (rank, polygon, inside)
    return (None, []) if best is None else best[1:]


def gap_spot(shapes, devices, dbu):
    """Where a closing of GAP_PROBE_UM fills the ring, when that closes it around all devices."""
    probe = int(round(GAP_PROBE_UM / dbu))
    closed = shapes.sized(probe).sized(-probe)
    polygon, inside = best_hole(closed, devices)
    if len(inside) < len(devices):
        return None
    filled = db.Region(polygon) - shapes
    if filled.is_empty():
        return None
    widest = max(filled.each(), key=lambda piece: piece.area())
    center = widest.bbox().center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def closure_failure(shapes, devices, layer_name, dbu):
    spot = gap_spot(shapes, devices, dbu)
    if spot:
        return f"guard ring {layer_name} has a gap at {spot}"
    return f"guard ring {layer_name} does not close around the {len(devices)} loop devices"


def find_ring(layout, loop, placement, devices, owners):
    """The p+ polygon of the loop whose hole holds the devices."""
    pplus = merged(region(layout, loop, ACTIV, placement) & region(layout, loop, PSD, placement))
    free_activ = db.Region()
    for key, polygon in keyed_shapes(layout, loop, ACTIV, placement):
        if key not in owners:
            free_activ.insert(polygon)
    free = free_activ & region(layout, loop, PSD, placement)
    if free.is_empty():
        raise GuardFailure("no guard ring: no p+ active in the loop beyond the devices' own rings")
    rings = pplus.overlapping(free)

    polygon, inside = best_hole(rings, devices)
    if len(inside) == len(devices):
        return db.Region(polygon)
    cause = closure_failure(rings, devices, "p+", layout.dbu)
    if not inside or "gap" in cause:
        raise GuardFailure(cause)
    outside = [device for device in devices if device not in inside]
    first = outside[0]
    raise GuardFailure(f"device {first.name} at {first.position()} lies outside the guard ring "
                       f"({len(inside)} of {len(devices)} devices inside)")


def check_metal(ring, metal1, devices, dbu):
    metal = ring & metal1
    if metal.is_empty():
        raise GuardFailure("guard ring has no Metal1")
    _, inside = best_hole(metal, devices)
    if len(inside) < len(devices):
        raise GuardFailure(closure_failure(metal, devices, "Metal1", dbu))
    return metal


def check_contacts(ring, contacts, metal1, dbu):
    landed = ring & contacts & metal1
    if landed.is_empty():
        raise GuardFailure("guard ring has no contacts under its Metal1")
    reach = int(round(CONTACT_REACH_UM / dbu))
    bare = ring - landed.sized(reach)
    if not bare.is_empty():
        center = max(bare.each(), key=lambda piece: piece.area()).bbox().center()
        raise GuardFailure(f"guard ring has no contact within {CONTACT_REACH_UM} um "
                           f"of ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")


# VSS
def net_labels(layout, top, start):
    """Text labels of the top cell on the metal net that holds the start shapes."""
    unit = db.ICplxTrans()
    metals = [merged(region(layout, top, (number, 0), unit)) for number in METALS]
    vias = [region(layout, top, (number, 0), unit) for number in VIAS]
    # TopVia1 over MIM lands on the capacitor's top plate, not on Metal5
    vias[TOPVIA1] -= region(layout, top, MIM, unit)

    net = [db.Region() for _ in METALS]
    net[0] = metals[0].overlapping(start)
    size = -1
    while size != sum(part.count() for part in net):
        size = sum(part.count() for part in net)
        for level, via in enumerate(vias):
            landed = via.overlapping(net[level]) + via.overlapping(net[level + 1])
            net[level] = metals[level].overlapping(net[level] + landed)
            net[level + 1] = metals[level + 1].overlapping(net[level + 1] + landed)

    names = set()
    for level, number in enumerate(METALS):
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                if any(polygon.bbox().contains(point) and polygon.inside(point) for polygon in net[level].each()):
                    names.add(shape.text.string.strip())
    return names


def check_vss(layout, top, metal):
    names = net_labels(layout, top, metal)
    if VSS in names:
        return
    others = f", only {', '.join(sorted(names))}" if names else ""
    raise GuardFailure(f"guard ring is not on VSS: its Metal1 reaches no {VSS} label of {top.name} "
                       f"through metal and vias{others}")


# CHECK
def check(path, cell_name=CELL):
    """Number of loop devices inside a closed, contacted p+ ring on VSS; GuardFailure otherwise."""
    layout = read_layout(path)
    top, loop, placement = find_loop(layout, cell_name)
    devices, owners = loop_devices(layout, loop, placement)
    if not devices:
        raise GuardFailure(f"no devices in {cell_name} (no MOS gate, MIM or rppd body)")

    ring = find_ring(layout, loop, placement, devices, owners)
    unit = db.ICplxTrans()
    metal1 = region(layout, top, (METALS[0], 0), unit)
    metal = check_metal(ring, metal1, devices, layout.dbu)
    check_contacts(ring, region(layout, top, CONT, unit), metal1, layout.dbu)
    check_vss(layout, top, metal)
    return len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="check-guard", description="check the guard ring around the duty loop")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        count = check(args.gds, args.cell)
    except GuardFailure as failure:
        print(f"check-guard: {args.gds}: {failure}", file=sys.stderr)
        return 1
    except PasizerError as error:
        print(f"check-guard: {args.gds}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        # a crash is a fail, never a pass
        print(f"check-guard: {args.gds}: check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"check-guard: {args.gds}: ring closed around {count} devices, on VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
