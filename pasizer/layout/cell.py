import os
import shutil
import subprocess
from pathlib import Path

from pasizer import PasizerError
from pasizer import design as design_file
from pasizer.layout import magfile
from pasizer.spice import parse_subckt, render, value_um

CELL = "pa_switch"

# PLACEMENT AND ROUTING RULES, um
DEVICE_GAP = 1.2         # between drawn extents of neighbouring devices
JUMPER_PITCH = 1.2       # extra room for each channel-to-channel jumper in a gap
CHANNEL_GAP = 1.0        # from the device row to the first track
TRACK_SPACE = 0.4        # metal3 track to track, above the wide-metal rule
TRACK_WIDTH = 0.3
POWER_WIDTH = 1.0
STRAP = 0.2              # metal2 vertical width
VIA = 0.2                # drawn via2 square; Magic derives the cut and the border
VIA_EXTEND = 0.15        # metal beyond the via centre, for the directional enclosure
CAP_GAP = 4.0
GUARD_Y = 0.9            # gate end to guard ring centre
GATE_DROP = 0.35         # gate contact pad to the centre of its via1
PAD_EXTEND = 0.3         # drain and source metal1 pads lengthened by this

WIDE_NETS = ("VSS", "VDD", "VDDL", "PA_OUT", "X")

# Row order from the NAND to the output pair, so each stage sits next to the one it drives
ROW = ["XMPA", "XMPB", "XMNA", "XMNB", "XMPR", "XMP1", "XMN1", "XMP2", "XMN2",
       "XMP3", "XMN3", "XM1", "XM2", "XRCG"]

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _um(value):
    return f"{round(value / 0.005) * 0.005:.3f}um"


def generator_params(device):
    p = device["params"]
    if device["model"] in MOS:
        if p.get("ng", "1") != "1":
            raise PasizerError(f"{device['name']}: the layout draws single-finger devices only")
        # The guard ring is pushed out to leave room for the gate's own via below the device
        return (f"w {value_um(p['w'])} l {value_um(p['l'])} nf 1 guard 1 topc 0 botc 1 "
                f"viasrc 100 viadrn 100 viagate 0 viagl 100 set_y_to_guard {GUARD_Y}")
    if device["model"] == "rppd":
        return f"w {value_um(p['w'])} l {value_um(p['l'])} bar 0 guard 1 viagl 100"
    if device["model"] == "cap_cmim":
        return f"w {value_um(p['w'])} l {value_um(p['l'])}"
    raise PasizerError(f"{device['name']}: no generator for {device['model']}")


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
        shapes[device["name"]] = magfile.read(work / f"{magfile.child_name(output, device['name'])}.mag")
    return shapes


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
                box = min(clusters, key=lambda item: item[0])
                direction = "up"
            else:
                _, x, y = labels[label]
                box = _containing(clusters, x, y, f"{device['name']}.{label}")
                direction = "up" if y > 0 else "down"
            found.append((net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, direction, []))
        return found
    raise PasizerError(f"{device['name']}: no terminal rule for {device['model']}")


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


def _tracks(nets, start, upward):
    """Track centre for each net, stacked away from the row."""
    centres = {}
    edge = start
    for net in nets:
        width = POWER_WIDTH if net in WIDE_NETS else TRACK_WIDTH
        centre = edge + width / 2 if upward else edge - width / 2
        centres[net] = (centre, width)
        edge = edge + width + TRACK_SPACE if upward else edge - width - TRACK_SPACE
    return centres


def plan(cell, shapes):
    devices = {device["name"]: device for device in cell["devices"]}
    missing = set(devices) - set(ROW) - {name for name, d in devices.items() if d["model"] == "cap_cmim"}
    if missing:
        raise PasizerError(f"the layout has no place for {', '.join(sorted(missing))}")
    caps = [d for d in cell["devices"] if d["model"] == "cap_cmim"]
    if len(caps) != 1:
        raise PasizerError("the layout expects one cascode decoupling capacitor")

    # Terminal sides decide which nets need a jumper between the channels
    local = {name: terminals(devices[name], shapes[name]) for name in ROW}
    top_nets = {t[0] for name in ROW for t in local[name] if t[3] == "up"}
    bottom_nets = {t[0] for name in ROW for t in local[name] if t[3] == "down"}
    jumper_nets = top_nets & bottom_nets
    jumper_after = {}
    for net in sorted(jumper_nets):
        last = max(index for index, name in enumerate(ROW) for t in local[name] if t[0] == net and t[3] == "up")
        jumper_after.setdefault(last, []).append(net)

    # PLACEMENT
    drawing = Drawing()
    placed = []
    attach = []
    jumper_x = {}
    cursor = 0.0
    for index, name in enumerate(ROW):
        shape = shapes[name]
        origin_x = cursor - shape["bbox"][0]
        origin_y = -shape["bbox"][1]
        placed.append({"name": name, "generator": devices[name]["model"],
                       "params": generator_params(devices[name]),
                       "box": f"{_um(origin_x + shape['fixed'][0])} {_um(origin_y + shape['fixed'][1])}"})
        for net, x, y, direction, extra in local[name]:
            attach.append((net, origin_x + x, origin_y + y, direction))
            for layer, box in extra:
                drawing.rect(layer, origin_x + box[0], origin_y + box[1], origin_x + box[2], origin_y + box[3])
        cursor = origin_x + shape["bbox"][2] + DEVICE_GAP
        for net in jumper_after.get(index, []):
            jumper_x[net] = cursor + JUMPER_PITCH / 2 - DEVICE_GAP / 2
            cursor += JUMPER_PITCH
    row_top = max(shapes[name]["bbox"][3] - shapes[name]["bbox"][1] for name in ROW)
    row_right = cursor - DEVICE_GAP

    # Cascode decoupling capacitor beyond the row, its two terminals brought down to metal2
    cap = caps[0]
    cap_shape = shapes[cap["name"]]
    plate = magfile.merge(cap_shape["rects"]["metal5"])[0]
    cap_x = row_right + CAP_GAP - plate[0]
    cap_y = row_top / 2 - (plate[1] + plate[3]) / 2
    placed.append({"name": cap["name"], "generator": "cap_cmim", "params": generator_params(cap),
                   "box": f"{_um(cap_x + cap_shape['fixed'][0])} {_um(cap_y + cap_shape['fixed'][1])}"})
    plate_left = cap_x + plate[0]
    mim = magfile.merge(cap_shape["rects"]["mimcapcontact"])[0]
    top_net, bottom_net = cap["nodes"]

    # bottom plate: a Metal5 tab and a stack down to Metal2
    tab_y = row_top / 2 + 2.0
    drawing.rect("metal5", plate_left - 1.6, tab_y - 0.5, plate_left + 0.2, tab_y + 0.5)
    _stack(drawing, plate_left - 0.8, tab_y, top=False)
    attach.append((bottom_net, plate_left - 0.8, tab_y, "up"))

    # top plate: TopMetal1 strap to a Metal5 island beside the plate
    island_x = plate_left - 1.8
    island_y = row_top / 2 - 3.0
    if island_y - 1.0 < cap_y + mim[1] + 0.5:
        raise PasizerError("the decoupling capacitor is too short for its top-plate strap")
    drawing.rect("metal5", island_x - 1.0, island_y - 1.0, island_x + 1.0, island_y + 1.0)
    drawing.rect("metal6", island_x - 1.0, island_y - 1.0, cap_x + mim[0] + 2.0, island_y + 1.0)
    drawing.square("via5", island_x, island_y, 1.2)
    _stack(drawing, island_x, island_y, top=False)
    attach.append((top_net, island_x, island_y, "down"))

    # CHANNELS
    nets_up = sorted({a[0] for a in attach if a[3] == "up"} | set(jumper_x), key=_net_order)
    nets_down = sorted({a[0] for a in attach if a[3] == "down"} | set(jumper_x), key=_net_order)
    top = _tracks(nets_up, row_top + CHANNEL_GAP, upward=True)
    bottom = _tracks(nets_down, -CHANNEL_GAP, upward=False)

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

    ports = cell["ports"]
    labelled = set()
    for (net, direction), xs in sorted(spans.items()):
        track_y, width = (top if direction == "up" else bottom)[net]
        left = min(xs) - 0.4
        drawing.rect("metal3", left, track_y - width / 2, max(xs) + 0.4, track_y + width / 2)
        if net in ports and net not in labelled:
            drawing.label(net, "metal3", left + 0.15, track_y, ports.index(net) + 1)
            labelled.add(net)
    unlabelled = set(ports) - labelled
    if unlabelled:
        raise PasizerError(f"ports without a track: {', '.join(sorted(unlabelled))}")
    return {"devices": placed, "paints": drawing.paints, "labels": drawing.labels}


def _net_order(net):
    return (net not in WIDE_NETS, net)


def _stack(drawing, x, y, top):
    """Vias from Metal5 down to Metal2 at one point, each with its own landing pad."""
    for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2")):
        drawing.square(metal, x, y, 0.6)
        drawing.square(via, x, y, 0.4)


# ENTRY
def write_layout_script(design_path, netlist_path, out_dir):
    design_file.load(design_path)
    netlist_path = Path(netlist_path)
    if not netlist_path.exists():
        raise PasizerError(f"netlist {netlist_path} does not exist; run pasizer netlist first")
    cell = parse_subckt(netlist_path.read_text(), CELL)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    probes = [{"name": d["name"], "generator": d["model"], "params": generator_params(d)} for d in cell["devices"]]
    shapes = probe_devices(probes, out_dir / "devices")
    layout = plan(cell, shapes)
    script = out_dir / f"{CELL}.tcl"
    script.write_text(render("layout/cell.tcl.j2", cell=CELL, netlist=str(netlist_path), **layout))
    return [script]
