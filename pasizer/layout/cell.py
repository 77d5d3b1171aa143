import json
import os
import shutil
import subprocess
from pathlib import Path

from pasizer import PasizerError
from pasizer import design as design_file
from pasizer.layout import channels, magfile
from pasizer.spice import parse_subckt, render, value_um

CELL = "pa_switch"
OUTPUT = "PA_OUT"
GROUND = "VSS"

# PLACEMENT AND ROUTING RULES, um
DEVICE_GAP = 1.2         # between drawn extents of neighbouring devices
JUMPER_PITCH = 1.2       # extra room for each channel-to-channel jumper in a gap
CHANNEL_GAP = 1.0        # from the device row to the first track
TRACK_SPACE = 0.4        # metal3 track to track, above the wide-metal rule
TRACK_WIDTH = 0.3
TRACK_END = 0.4          # metal3 beyond the last via on a track
POWER_WIDTH = 1.0
STRAP = 0.2              # metal2 vertical width
VIA = 0.2                # drawn via2 square; Magic derives the cut and the border
VIA_EXTEND = 0.15        # metal beyond the via centre, for the directional enclosure
CAP_GAP = 4.0
CAP_TERMINALS = 2.5      # bottom-plate tab to top-plate island, centre to centre
GUARD_Y = 0.9            # gate end to guard ring centre
GATE_DROP = 0.35         # gate contact pad to the centre of its via1
PAD_EXTEND = 0.3         # drain and source metal1 pads lengthened by this

# SWITCH PAIR, um
FINGER_GRID = 0.005      # Magic's internal grid
FINGER_MIN = 0.6         # the kit generator stops making room for source and drain vias under 0.58
FINGER_STRAP = 0.26      # metal2 over each source and drain column
BAR_GAP = 0.5            # top of the switch devices to the first bar
BAR_SPACE = 0.6          # between bars, past the wide-metal rule
SHARED_WIDTH = 2.5       # metal3 bar on the node between the switch and the cascode
BAR_WIDTH = 2.5          # metal3 bars on the output and on ground, six via2 cuts a column
BAR_OVERHANG = 0.3       # bar beyond its outer columns
VIA_INSET = 0.1          # via2 column ends inside its bar

WIDE_NETS = ("VSS", "VDD", "VDDL")

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _um(value):
    return f"{round(value / 0.005) * 0.005:.3f}um"


def _size(device, key):
    if key not in device["params"]:
        raise PasizerError(f"{device['name']}: no {key} in the netlist")
    return value_um(device["params"][key])


def fingers(device):
    """Finger count and the width of one finger; the netlist's w is the total over ng fingers."""
    text = device["params"].get("ng", "1")
    try:
        count = int(text)
    except ValueError:
        raise PasizerError(f"{device['name']}: ng={text} is not a whole number of fingers") from None
    if count < 1:
        raise PasizerError(f"{device['name']}: ng={text} must be at least 1")
    # Rounding to the grid moves a finger of at least FINGER_MIN by under 0.5%, inside the lvs bar of 1%
    width = _size(device, "w") / count
    if width < FINGER_MIN - 1e-9:
        raise PasizerError(f"{device['name']}: fingers of {width:.3f} um are under the {FINGER_MIN} um the layout draws")
    return count, round(width / FINGER_GRID) * FINGER_GRID


def fingered(device):
    return device["model"] in MOS and device["params"].get("ng", "1") != "1" and fingers(device)[0] > 1


def generator_params(device, fingered_pair=False):
    if device["model"] in MOS:
        if fingered_pair or fingered(device):
            count, width = fingers(device)
            # The generator joins the gates with its own metal bar below the fingers. Full via columns
            # end 0.105 um above that bar on wide fingers, under the metal2 spacing, so they stop short.
            cover = 100 if fingered_pair else 90
            return (f"w {width:.3f} l {_size(device, 'l')} nf {count} guard 1 conn_gates 1 topc 0 botc 1 "
                    f"viasrc {cover} viadrn {cover} viagate 100 viagl 100 set_y_to_guard {GUARD_Y}")
        # The guard ring is pushed out to leave room for the gate's own via below the device
        return (f"w {_size(device, 'w')} l {_size(device, 'l')} nf 1 guard 1 topc 0 botc 1 "
                f"viasrc 100 viadrn 100 viagate 0 viagl 100 set_y_to_guard {GUARD_Y}")
    if device["model"] == "rppd":
        return f"w {_size(device, 'w')} l {_size(device, 'l')} bar 0 guard 1 viag{_guard_side(device)} 100"
    if device["model"] == "cap_cmim":
        return f"w {_size(device, 'w')} l {_size(device, 'l')}"
    raise PasizerError(f"{device['name']}: no generator for {device['model']}")


def _guard_side(device):
    """Side of a resistor's guard ring that carries its vias: l, or r where straps must cross the left side."""
    return device.get("guard_side", "l")


# ROW ORDER
def arrange(cell):
    """Row order from the wiring of the netlist, with the MIM capacitors kept apart.

    The driver is the chain of inverters that ends on the switch gate, and the switch pair closes the row.
    Other devices keep their netlist order, ahead of the driver if the netlist has them before it.
    """
    devices = cell["devices"]
    if OUTPUT not in cell["ports"] or GROUND not in cell["ports"]:
        raise PasizerError(f"the cell needs ports {OUTPUT} and {GROUND}")
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    mos = [device for device in devices if device["model"] in MOS]

    # SWITCH PAIR
    cascode = _only([d for d in mos if d["nodes"][0] == OUTPUT], f"transistor with its drain on {OUTPUT}")
    shared = cascode["nodes"][2]
    switch = _only([d for d in mos if d["nodes"][0] == shared and d is not cascode],
                   f"transistor with its drain on {shared}, the cascode source")
    if switch["nodes"][2] != GROUND:
        raise PasizerError(f"{switch['name']}: the switch source must be {GROUND}")
    for net, owners in ((OUTPUT, [cascode]), (shared, [cascode, switch])):
        others = [d["name"] for d in devices if net in d["nodes"] and d not in owners]
        if others:
            raise PasizerError(f"{', '.join(others)} on {net}: the switch pair's own wiring reaches no other device")

    # DRIVER
    stages = []
    net = switch["nodes"][1]
    seen = set()
    while net not in seen:
        seen.add(net)
        drivers = [d for d in mos if d["nodes"][0] == net]
        if sorted(d["model"] for d in drivers) != sorted(MOS) or drivers[0]["nodes"][1] != drivers[1]["nodes"][1]:
            break
        stages[:0] = drivers
        net = drivers[0]["nodes"][1]
    if not stages:
        raise PasizerError(f"no inverter drives {switch['nodes'][1]}, the switch gate")

    first = min(devices.index(d) for d in stages)
    taken = {d["name"] for d in stages + caps + [switch, cascode]}
    before = [d for d in devices[:first] if d["name"] not in taken]
    after = [d for d in devices[first:] if d["name"] not in taken]

    # The first stage's input and its PMOS source are the slowest nodes of the chain, so the gate that drives
    # the input and the device that feeds the source stand next to the stage, the feeding one nearest
    head = stages[:2]
    feeding = [d for d in before if d["model"] in MOS and d["nodes"][0] in {h["nodes"][2] for h in head} - SUPPLIES]
    driving = _connected(before, head[0]["nodes"][1], feeding)
    rest = [d for d in before if d not in driving and d not in feeding]
    row = [d["name"] for d in rest + driving + feeding + stages + after] + [switch["name"], cascode["name"]]
    return {"row": row, "switch": (switch["name"], cascode["name"]), "caps": [d["name"] for d in caps]}


SUPPLIES = {"VDD", "VDDL", "VSS"}


def _connected(devices, net, left_out):
    """Devices joined to a net through other nets, supplies aside, in their own order."""
    found, nets, grown = [], {net}, True
    while grown:
        grown = False
        for device in devices:
            if device in found or device in left_out or not nets & set(device["nodes"]):
                continue
            found.append(device)
            nets |= set(device["nodes"]) - SUPPLIES
            grown = True
    return [device for device in devices if device in found]


def _only(found, what):
    if len(found) != 1:
        raise PasizerError(f"expected one {what}, found {len(found)}")
    return found[0]


# DEVICE PROBE
def probe_devices(devices, work):
    """Draw each device alone in Magic and read back its geometry."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = render("layout/devices.tcl.j2", devices=devices)
    (work / "devices.tcl").write_text(script)
    output = run_magic(work, "devices.tcl")
    shapes = {}
    for device in devices:
        child = magfile.child_name(output, device["name"])
        shapes[device["name"]] = {**magfile.read(work / f"{child}.mag"), "cell": child}
    return shapes


def read_netlist(path, name):
    """One subcircuit of a rendered cell netlist."""
    path = Path(path)
    if not path.exists():
        raise PasizerError(f"netlist {path} does not exist; run pasizer netlist first")
    return parse_subckt(path.read_text(), name)


def run_magic(work, script):
    if shutil.which("magic") is None:
        raise PasizerError("Magic is not on PATH; the layout needs it")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PasizerError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.exists():
        raise PasizerError(f"Magic set-up {rcfile} is missing")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script],
        cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    (Path(work) / f"{script}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PasizerError(f"Magic failed on {script}; see {work}/{script}.out")
    return result.stdout


# TERMINALS
def _clusters(shape):
    return magfile.merge(shape["rects"].get("via1", []))


def _containing(clusters, x, y, name):
    best = None
    for box in clusters:
        if box[0] - 1e-6 <= x <= box[2] + 1e-6:
            distance = 0 if box[1] <= y <= box[3] else min(abs(y - box[1]), abs(y - box[3]))
            if best is None or distance < best[0]:
                best = (distance, box)
    if best is None:
        raise PasizerError(f"no via column found under terminal {name}")
    return best[1]


def _metal1_pad(shape, x, y):
    # Contact layers carry their own metal1 in Magic
    layers = ("metal1", "ndiffc", "pdiffc", "polycont")
    pads = magfile.merge([rect for layer in layers for rect in shape["rects"].get(layer, [])])
    for box in pads:
        if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
            return box
    raise PasizerError(f"no metal1 under the terminal at {x:.3f}, {y:.3f}")


def terminals(device, shape):
    """Metal2 attach points of a device in its own coordinates.

    Each is (net, x, y, direction, extra shapes), the extra shapes being (layer, box) pairs.
    """
    labels = shape["labels"]
    clusters = _clusters(shape)
    nodes = device["nodes"]
    found = []
    if fingered(device):
        # Every source and drain column rises on its own strap; the channel track joins them
        columns = [(net, x, y, "up", []) for net, x, y in finger_columns(device, shape)]
        return columns + switch_terminals(device, shape)
    if device["model"] in MOS:
        for label, net in zip("DGSB", nodes):
            if label not in labels:
                raise PasizerError(f"{device['name']}: generator drew no {label} terminal")
            extra = []
            if label == "B":
                box = min(clusters, key=lambda item: item[0])
                x, y, direction = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, "up"
            elif label == "G":
                # Lengthen the gate contact's metal1 downwards and drop a via1 at its far end,
                # clear of the source and drain pads, which are too close for a via beside them.
                contact = magfile.merge(shape["rects"]["polycont"])[0]
                pad = _metal1_pad(shape, (contact[0] + contact[2]) / 2, (contact[1] + contact[3]) / 2)
                x = (pad[0] + pad[2]) / 2
                y = pad[1] - GATE_DROP
                extra.append(("metal1", (pad[0], y - VIA_EXTEND, pad[2], pad[3])))
                extra.append(("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)))
                direction = "down"
            else:
                _, x, y = labels[label]
                box = _containing(clusters, x, y, f"{device['name']}.{label}")
                pad = _metal1_pad(shape, x, y)
                # Small devices' contact pads miss the metal1 area rule; lengthen them upwards
                extra.append(("metal1", (pad[0], pad[1], pad[2], pad[3] + PAD_EXTEND)))
                x, y, direction = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, "up"
            found.append((net, x, y, direction, extra))
        return found
    if device["model"] == "rppd":
        for label, net in zip(("R1", "R2", "B"), nodes):
            if label == "B":
                outer = min if _guard_side(device) == "l" else max
                box = outer(clusters, key=lambda item: item[0])
                direction = "up"
            else:
                _, x, y = labels[label]
                box = _containing(clusters, x, y, f"{device['name']}.{label}")
                direction = "up" if y > 0 else "down"
            found.append((net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, direction, []))
        return found
    raise PasizerError(f"{device['name']}: no terminal rule for {device['model']}")


def _diffusion(device, shape):
    diffusion = [rect for layer in ("ndiff", "pdiff") for rect in shape["rects"].get(layer, [])]
    if not diffusion:
        raise PasizerError(f"{device['name']}: generator drew no diffusion")
    return (min(rect[0] for rect in diffusion), min(rect[1] for rect in diffusion),
            max(rect[2] for rect in diffusion), max(rect[3] for rect in diffusion))


def finger_columns(device, shape):
    """Source and drain via columns of a fingered transistor, left to right, as (net, x, y)."""
    left, low, right, high = _diffusion(device, shape)
    found = sorted(box for box in _clusters(shape)
                   if left <= (box[0] + box[2]) / 2 <= right and low <= (box[1] + box[3]) / 2 <= high)
    count, _ = fingers(device)
    if len(found) != count + 1:
        raise PasizerError(f"{device['name']}: {len(found)} via columns for {count} fingers")

    # The generator puts the first drain on the left and alternates from there
    label = shape["labels"].get("D0", shape["labels"].get("D"))
    if label is None or not found[0][0] <= label[1] <= found[0][2]:
        raise PasizerError(f"{device['name']}: the first via column is not the drain")
    drain, _, source, _ = device["nodes"]
    return [(drain if index % 2 == 0 else source, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            for index, box in enumerate(found)]


def switch_terminals(device, shape):
    """Gate and bulk attach points of a fingered transistor, in the form of terminals()."""
    _, gate, _, bulk = device["nodes"]
    bottom = _diffusion(device, shape)[1]
    # Magic keeps the metal2 over a via1 in the via layer, so the two are merged to find the bar
    metal2 = shape["rects"].get("metal2", []) + shape["rects"].get("via1", [])
    bars = [box for box in magfile.merge(metal2) if box[3] < bottom]
    if len(bars) != 1:
        raise PasizerError(f"{device['name']}: expected one gate bar below the fingers, found {len(bars)}")
    bar = bars[0]
    # The strap leaves from the gate via nearest the middle and ends inside its pad, which leaves no notch
    vias = [box for box in _clusters(shape) if box[3] < bottom]
    middle = (bar[0] + bar[2]) / 2
    x = min(((box[0] + box[2]) / 2 for box in vias), key=lambda centre: abs(centre - middle))
    ring = min(_clusters(shape), key=lambda item: item[0])
    return [(gate, x, bar[3] - VIA_EXTEND, "down", []),
            (bulk, (ring[0] + ring[2]) / 2, (ring[1] + ring[3]) / 2, "up", [])]


# GEOMETRY
class Drawing:
    def __init__(self):
        self.paints = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.paints.append({"layer": layer, "box": " ".join(_um(v) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))})

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, layer, x, y, index):
        self.labels.append({"name": name, "layer": layer, "index": index,
                            "box": " ".join(_um(v) for v in (x - 0.1, y - 0.1, x + 0.1, y + 0.1))})


def _track_width(net):
    return POWER_WIDTH if net in WIDE_NETS else TRACK_WIDTH


def plan(cell, shapes):
    devices = {device["name"]: device for device in cell["devices"]}
    arrangement = arrange(cell)
    row = arrangement["row"]
    pair = arrangement["switch"]
    caps = [devices[name] for name in arrangement["caps"]]

    local = {}
    for name in row:
        if name in pair:
            local[name] = switch_terminals(devices[name], shapes[name])
        else:
            local[name] = terminals(devices[name], shapes[name])
    jumper_after = _jumper_gaps(row, local, caps, row.index(pair[0]) - 1)

    # PLACEMENT
    drawing = Drawing()
    placed = []
    attach = []
    jumper_x = {}
    origins = {}
    extents_of_row = []
    cursor = 0.0
    for index, name in enumerate(row):
        for net in jumper_after.get(index - 1, []):
            jumper_x[net] = cursor + JUMPER_PITCH / 2 - DEVICE_GAP / 2
            cursor += JUMPER_PITCH
        shape = shapes[name]
        origin_x = cursor - shape["bbox"][0]
        origin_y = -shape["bbox"][1]
        origins[name] = (origin_x, origin_y)
        placed.append({"name": name, "generator": devices[name]["model"],
                       "params": generator_params(devices[name], fingered_pair=name in pair),
                       "box": f"{_um(origin_x + shape['fixed'][0])} {_um(origin_y + shape['fixed'][1])}"})
        for net, x, y, direction, extra in local[name]:
            attach.append((net, origin_x + x, origin_y + y, direction))
            for layer, box in extra:
                drawing.rect(layer, origin_x + box[0], origin_y + box[1], origin_x + box[2], origin_y + box[3])
        extents_of_row.append((origin_x + shape["bbox"][0], origin_y + shape["bbox"][1],
                               origin_x + shape["bbox"][2], origin_y + shape["bbox"][3]))
        cursor = origin_x + shape["bbox"][2] + DEVICE_GAP
    row_top = max(shapes[name]["bbox"][3] - shapes[name]["bbox"][1] for name in row)
    row_left = min([0.0] + [x - JUMPER_PITCH / 2 for x in jumper_x.values()])

    # SWITCH PAIR
    bars, bars_top = _switch_bars(drawing, [devices[name] for name in pair], shapes, origins)

    # CAPACITORS
    # They go beyond the NAND end, because the switch pair holds the output edge
    edge = row_left - CAP_GAP
    cap_extents = []
    for cap in caps:
        right = edge
        entry, cap_attach, edge = _place_cap(drawing, cap, shapes[cap["name"]], edge, row_top / 2)
        plate = magfile.merge(shapes[cap["name"]]["rects"]["metal5"])[0]
        cap_extents.append((edge, (row_top - plate[3] + plate[1]) / 2, right, (row_top + plate[3] - plate[1]) / 2))
        placed.append(entry)
        attach.extend(cap_attach)
        edge -= CAP_GAP

    # CHANNELS
    # Tracks are packed over what lies under them, so a short net between small devices keeps its straps short
    reach = {"up": {}, "down": {}}
    for net, x, _, direction in attach:
        reach[direction].setdefault(net, []).append(x)
    for net, x in jumper_x.items():
        for found in reach.values():
            found.setdefault(net, []).append(x)
    extents = {direction: {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in found.items()}
               for direction, found in reach.items()}
    switch_left, switch_right = bars[GROUND][0], bars[OUTPUT][1]
    above = [(x1, x2, y2) for x1, _, x2, y2 in extents_of_row + cap_extents] + [(switch_left, switch_right, bars_top)]
    below = [(x1, x2, y1) for x1, y1, x2, _ in extents_of_row + cap_extents]
    top = channels.pack(extents["up"], above, CHANNEL_GAP, True, _track_width, TRACK_SPACE, CHANNEL_GAP)
    bottom = channels.pack(extents["down"], below, -CHANNEL_GAP, False, _track_width, TRACK_SPACE, CHANNEL_GAP)

    spans = {}
    for net, x, y, direction in attach:
        track_y, _ = (top if direction == "up" else bottom)[net]
        # Both ends run past their vias, so each via has its enclosure along the strap
        sign = 1 if direction == "up" else -1
        drawing.rect("metal2", x - STRAP / 2, y - sign * VIA_EXTEND, x + STRAP / 2, track_y + sign * VIA_EXTEND)
        drawing.square("via2", x, track_y, VIA)
        spans.setdefault((net, direction), []).append(x)
    for net, x in jumper_x.items():
        low, high = bottom[net][0], top[net][0]
        drawing.rect("metal2", x - STRAP / 2, low - VIA_EXTEND, x + STRAP / 2, high + VIA_EXTEND)
        drawing.square("via2", x, low, VIA)
        drawing.square("via2", x, high, VIA)
        spans.setdefault((net, "up"), []).append(x)
        spans.setdefault((net, "down"), []).append(x)

    # The ground bar rises into the ground track, so no other track may lie between them
    left, right, low, _ = bars[GROUND]
    for net, (track_y, width) in top.items():
        first, last = extents["up"][net]
        if net != GROUND and first < right + TRACK_SPACE and last > left - TRACK_SPACE and track_y < top[GROUND][0]:
            raise PasizerError(f"the track of {net} lies between the ground bar and the ground track")
    drawing.rect("metal3", left, low, right, top[GROUND][0] + top[GROUND][1] / 2)

    # PORTS
    ports = cell["ports"]
    labelled = set()
    pins = {}
    for net in (GROUND, OUTPUT, switch_node(cell)):
        left, right, low, high = bars[net]
        x = right - 0.3 if net == OUTPUT else left + 0.3
        pins[net] = ("metal3", x, (low + high) / 2)
        if net in ports:
            drawing.label(net, "metal3", x, (low + high) / 2, ports.index(net) + 1)
            labelled.add(net)
    tracks = []
    for (net, direction), xs in sorted(spans.items()):
        track_y, width = (top if direction == "up" else bottom)[net]
        left = min(xs) - 0.4
        drawing.rect("metal3", left, track_y - width / 2, max(xs) + 0.4, track_y + width / 2)
        tracks.append({"net": net, "y": track_y, "width": width, "left": left, "right": max(xs) + 0.4})
        if net not in pins:
            pins[net] = ("metal3", left + 0.15, track_y)
        if net in ports and net not in labelled:
            drawing.label(net, "metal3", left + 0.15, track_y, ports.index(net) + 1)
            labelled.add(net)
    unlabelled = set(ports) - labelled
    if unlabelled:
        raise PasizerError(f"ports without a track: {', '.join(sorted(unlabelled))}")
    return {"devices": placed, "paints": drawing.paints, "labels": drawing.labels,
            "abstract": {"cell": CELL, "tracks": tracks, "pins": pins, "extents": extents_of_row, "caps": cap_extents}}


def switch_node(cell):
    """The node between the switch and the cascode, X in the schematic."""
    devices = {device["name"]: device for device in cell["devices"]}
    return devices[arrange(cell)["switch"][1]]["nodes"][2]


def _jumper_gaps(row, local, caps, last_gap):
    """Jumper gap for each net that needs both channels, keyed by the row index it follows.

    Gap -1 lies between the capacitors and the row. The gap chosen lengthens the two tracks least,
    and none lies past last_gap, so that the switch pair keeps its output side free.
    """
    sides = {}
    for index, name in enumerate(row):
        for net, _, _, direction, _ in local[name]:
            sides.setdefault(net, {"up": [], "down": []})[direction].append(index)
    for cap in caps:
        top_net, bottom_net = cap["nodes"]
        sides.setdefault(top_net, {"up": [], "down": []})["down"].append(-1)
        sides.setdefault(bottom_net, {"up": [], "down": []})["up"].append(-1)

    gaps = {}
    for net, side in sorted(sides.items()):
        if side["up"] and side["down"]:
            best = min(range(-1, last_gap + 1), key=lambda gap: (_extension(side, gap), -gap))
            gaps.setdefault(best, []).append(net)
    return gaps


def _extension(side, gap):
    """How far, in row places, the two tracks of a net must grow to reach a jumper in this gap."""
    middle = gap + 0.5
    return sum(max(min(found) - middle, 0, middle - max(found)) for found in side.values())


def _switch_bars(drawing, pair, shapes, origins):
    """Metal3 bars over the switch pair: the shared node low, ground and output above it.

    Returns each bar as (left, right, bottom, top) and the top of the highest bar.
    """
    shared = pair[0]["nodes"][0]
    columns = []
    edges = []
    top = 0.0
    for device in pair:
        shape = shapes[device["name"]]
        origin_x, origin_y = origins[device["name"]]
        top = max(top, origin_y + shape["bbox"][3])
        edges.append((origin_x + shape["bbox"][0], origin_x + shape["bbox"][2]))
        columns += [(net, origin_x + x, origin_y + y) for net, x, y in finger_columns(device, shape)]

    levels = {shared: (top + BAR_GAP, top + BAR_GAP + SHARED_WIDTH)}
    upper = levels[shared][1] + BAR_SPACE
    bars = {}
    for net in (shared, GROUND, OUTPUT):
        xs = [x for name, x, _ in columns if name == net]
        low, high = levels.get(net, (upper, upper + BAR_WIDTH))
        bars[net] = (min(xs) - BAR_OVERHANG, max(xs) + BAR_OVERHANG, low, high)
    # The output bar runs on to the cell edge, where the pin is, and the ground bar widens over the switch
    left, _, low, high = bars[OUTPUT]
    bars[OUTPUT] = (left, edges[1][1], low, high)
    _, _, low, high = bars[GROUND]
    bars[GROUND] = (edges[0][0], left - BAR_SPACE, low, high)

    for left, right, low, high in bars.values():
        drawing.rect("metal3", left, low, right, high)
    for net, x, y in columns:
        _, _, low, high = bars[net]
        drawing.rect("metal2", x - FINGER_STRAP / 2, y, x + FINGER_STRAP / 2, high)
        drawing.rect("via2", x - VIA / 2, low + VIA_INSET, x + VIA / 2, high - VIA_INSET)
    return bars, upper + BAR_WIDTH


def _place_cap(drawing, cap, shape, right_edge, middle):
    """A MIM capacitor ending at right_edge, with its terminals on the side facing the row.

    The bottom plate leaves on a Metal5 tab and the top plate on a TopMetal1 strap to a Metal5 island.
    Returns the device entry, the two attach points and the capacitor's left edge.
    """
    plate = magfile.merge(shape["rects"]["metal5"])[0]
    mim = magfile.merge(shape["rects"]["mimcapcontact"])[0]
    plate_right = right_edge - 2.8
    cap_x = plate_right - plate[2]
    cap_y = middle - (plate[1] + plate[3]) / 2
    entry = {"name": cap["name"], "generator": "cap_cmim", "params": generator_params(cap),
             "box": f"{_um(cap_x + shape['fixed'][0])} {_um(cap_y + shape['fixed'][1])}"}
    top_net, bottom_net = cap["nodes"]

    # top plate
    # Both stacks stay between the channels, clear of the tracks
    island_x = plate_right + 1.8
    island_y = middle - CAP_TERMINALS / 2
    tab_y = middle + CAP_TERMINALS / 2
    if island_y - 1.5 < cap_y + mim[1] or tab_y + 0.5 > cap_y + mim[3]:
        raise PasizerError(f"{cap['name']}: the capacitor is too short for its two terminals")
    drawing.rect("metal5", island_x - 1.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
    drawing.rect("metal6", cap_x + mim[2] - 2.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
    drawing.square("via5", island_x, island_y, 1.2)
    _stack(drawing, island_x, island_y)

    # bottom plate
    drawing.rect("metal5", plate_right - 0.2, tab_y - 0.5, plate_right + 1.6, tab_y + 0.5)
    _stack(drawing, plate_right + 0.8, tab_y)

    attach = [(bottom_net, plate_right + 0.8, tab_y, "up"), (top_net, island_x, island_y, "down")]
    return entry, attach, cap_x + plate[0]


def _net_order(net):
    return (net != GROUND, net not in WIDE_NETS, net)


def _stack(drawing, x, y):
    """Vias from Metal5 down to Metal2 at one point, each with its own landing pad."""
    for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2")):
        drawing.square(metal, x, y, 0.6)
        drawing.square(via, x, y, 0.4)


# ENTRY
def write_layout_script(design_path, netlist_path, out_dir):
    design_file.load(design_path)
    cell = read_netlist(netlist_path, CELL)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pair = arrange(cell)["switch"]
    probes = [{"name": d["name"], "generator": d["model"], "params": generator_params(d, fingered_pair=d["name"] in pair)}
              for d in cell["devices"]]
    shapes = probe_devices(probes, out_dir / "devices")
    layout = plan(cell, shapes)
    script = out_dir / f"{CELL}.tcl"
    script.write_text(render("layout/cell.tcl.j2", cell=CELL, netlist=str(netlist_path), **layout))
    (out_dir / f"{CELL}.json").write_text(json.dumps(abstract(layout), indent=1) + "\n")
    return [script]


# ABSTRACT
KEEPOUT_LAYERS = ("metal4", "via3", "via4", "metal5", "via5", "metal6")


def abstract(layout):
    """What the level above needs of the cell: extent, channel tracks, label points and metal4-up keepouts."""
    boxes = [(paint["layer"], *(float(word[:-2]) for word in paint["box"].split())) for paint in layout["paints"]]
    found = layout["abstract"]
    everything = found["extents"] + found["caps"] + [box[1:] for box in boxes]
    bbox = (min(b[0] for b in everything), min(b[1] for b in everything),
            max(b[2] for b in everything), max(b[3] for b in everything))
    keepouts = [box[1:] for box in boxes if box[0] in KEEPOUT_LAYERS] + found["caps"]
    metal3 = [box[1:] for box in boxes if box[0] == "metal3"]
    return {"cell": found["cell"], "bbox": bbox, "tracks": found["tracks"], "pins": found["pins"], "keepouts": keepouts,
            "metal3": metal3}
