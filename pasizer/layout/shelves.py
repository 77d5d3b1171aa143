import fnmatch
import json
from pathlib import Path

import numpy as np

from pasizer import PasizerError
from pasizer.layout import magfile
from pasizer.layout.cell import (CHANNEL_GAP, DEVICE_GAP, POWER_WIDTH, STRAP, VIA, VIA_EXTEND, WIDE_NETS,
                                 Drawing, _net_order, _place_cap, _um, generator_params, probe_devices, terminals)

# SHELVES, um
SHELF_GAP = 1.0          # top track of one shelf to the lowest track of the next
TRACK = 0.2              # metal3 signal track, the minimum width
TRACK_SPACE = 0.26       # metal3 and metal4, above the 0.24 um that a power track next to it asks
STACK_GAP = 1.5          # between items stacked in one column
TRACK_END = 0.4          # metal3 beyond the last via on a track
CAP_TERMINALS = 2.8      # room right of a MIM plate for its two via stacks

# TRUNKS, um
TRUNK_STEP = 0.05        # search grid of trunk positions
KEEPOUT = 0.6            # trunk to a capacitor plate or a via stack

# GUARD RING, um
RING_GAP = 1.2           # cell contents to the inner edge of the ring
RING_WIDTH = 0.6
RING_CONTACT = 0.16      # one cut wide, as the kit generator draws its own rings
RING_PAD = 0.6           # metal pads of the via stack that ties the ring


# GEOMETRY
def _width(net):
    return POWER_WIDTH if net in WIDE_NETS else TRACK


def _tracks(nets, start, upward):
    """Track centre and width for each net, stacked away from the devices."""
    centres = {}
    edge = start
    for net in nets:
        width = _width(net)
        centres[net] = (edge + width / 2 if upward else edge - width / 2, width)
        edge += (width + TRACK_SPACE) * (1 if upward else -1)
    return centres


def turned_box(box):
    """A box turned 90 degrees clockwise about the origin, as `getcell CELL 90` turns a cell."""
    return (box[1], -box[2], box[3], -box[0])


def rotated(shape):
    return {"rects": {layer: [turned_box(box) for box in boxes] for layer, boxes in shape["rects"].items()},
            "labels": {name: (layer, y, -x) for name, (layer, x, y) in shape["labels"].items()},
            "fixed": turned_box(shape["fixed"]), "bbox": turned_box(shape["bbox"])}


class Paint:
    """Wiring in um before it is written, so that a plan can read back what it drew."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, layer, x, y, index):
        self.labels.append((name, layer, x, y, index))

    def on(self, *layers):
        return [box[1:] for box in self.boxes if box[0] in layers]

    def written(self):
        drawing = Drawing()
        for layer, *box in self.boxes:
            drawing.rect(layer, *box)
        for name, layer, x, y, index in self.labels:
            drawing.label(name, layer, x, y, index)
        return drawing


# ITEMS
class Item:
    """A device in a shelf: its shape and attach points in its own frame, turned if asked."""

    def __init__(self, device, shape, turned=False):
        self.device = device
        self.name = device["name"]
        self.turned = turned
        self.shape = rotated(shape) if turned else shape
        self.cap = device["model"] == "cap_cmim"
        self.island_up = False   # a capacitor's top plate leaves downwards unless it sits on another
        self.forced = None       # the one direction of every strap, for an item stacked with another
        self.terminals = [] if self.cap else self._terminals(shape)
        if self.cap:
            plate = magfile.merge(self.shape["rects"]["metal5"])[0]
            self.width = plate[2] - plate[0] + CAP_TERMINALS
            self.height = plate[3] - plate[1]
        else:
            box = self.shape["bbox"]
            self.width, self.height = box[2] - box[0], box[3] - box[1]

    def _terminals(self, shape):
        found = terminals(self.device, shape)
        if not self.turned:
            return found
        return [(net, y, -x, direction, [(layer, turned_box(box)) for layer, box in extra])
                for net, x, y, direction, extra in found]

    def direction(self, given):
        return self.forced or given

    def nets(self, direction):
        """Nets whose straps leave towards the channel on that side."""
        if self.cap:
            top, bottom = self.device["nodes"]
            leaving = {"up": {bottom, top}, "down": set()} if self.island_up else {"up": {bottom}, "down": {top}}
            return leaving[direction]
        return {net for net, _, _, given, _ in self.terminals if self.direction(given) == direction}


def expand(patterns, devices, taken):
    """Devices whose names match the patterns, in pattern order and then netlist order."""
    chosen = []
    for pattern in patterns:
        found = [device for device in devices
                 if fnmatch.fnmatchcase(device["name"], pattern) and device["name"] not in taken]
        if not found:
            raise PasizerError(f"no device matches {pattern} in the floorplan")
        for device in found:
            taken.add(device["name"])
        chosen += found
    return chosen


def dummy(device, net, name):
    """A copy of a device with every terminal on one net, which lvs drops as a shorted dummy."""
    return {"name": name, "model": device["model"], "nodes": [net] * 4, "params": dict(device["params"])}


# SHELF PLACEMENT
class Plan:
    """Shelves of device columns with metal3 channels, joined across channels by metal4 trunks."""

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.paint = Paint()
        self.placed = []          # devices drawn by gencell at a box
        self.turned = []          # devices placed turned, by getcell
        self.instances = []       # subcells of the project
        self.attach = []          # (net, x, y, channel)
        self.tracks = []          # dicts: net, channel, y, width, xs
        self.keepouts = []        # metal4 and capacitor boxes that trunks must clear
        self.blocks = []          # (left, bottom, right, top) of each shelf or subcell
        self.trunks = {}
        self.top = 0.0
        self.channels = 0

    # SHELVES
    def shelf(self, columns, left=0.0):
        """Place columns of items left to right above what is placed; a column's items stack upwards."""
        for column in columns:
            names = ", ".join(item.name for item in column)
            if len(column) > 2:
                raise PasizerError(f"{names}: at most two items stack in a column")
            if len(column) == 2 and any(item.cap for item in column):
                # Bottom-plate straps run beside the plates and cross the other unit's stack, so the
                # bottom plates must share a net; the upper top plate leaves upwards if its net differs.
                lower, upper = column
                if not (lower.cap and upper.cap) or lower.device["nodes"][1] != upper.device["nodes"][1]:
                    raise PasizerError(f"{names}: only capacitors with one bottom-plate net stack")
                upper.island_up = lower.device["nodes"][0] != upper.device["nodes"][0]
            elif len(column) == 2:
                column[0].forced, column[1].forced = "down", "up"
        items = [item for column in columns for item in column]
        nets_down = sorted(set().union(*(item.nets("down") for item in items)), key=_net_order)
        nets_up = sorted(set().union(*(item.nets("up") for item in items)), key=_net_order)
        down_height = sum(_width(net) + TRACK_SPACE for net in nets_down)
        base = self.top + (SHELF_GAP if self.blocks else 0.0) + down_height + CHANNEL_GAP
        band = max(sum(item.height for item in column) + STACK_GAP * (len(column) - 1) for column in columns)
        channel_down, channel_up = self.channels, self.channels + 1
        self.channels += 2

        cursor = left
        for column in columns:
            width = max(item.width for item in column)
            y = base
            for item in column:
                self._place(item, cursor, y, base + band / 2, channel_down, channel_up)
                y += item.height + STACK_GAP
            cursor += width + DEVICE_GAP

        down = _tracks(nets_down, base - CHANNEL_GAP, upward=False)
        up = _tracks(nets_up, base + band + CHANNEL_GAP, upward=True)
        for channel, centres in ((channel_down, down), (channel_up, up)):
            for net, (y, width) in centres.items():
                self.tracks.append({"net": net, "channel": channel, "y": y, "width": width, "xs": []})
        top = max([base + band] + [y + width / 2 for y, width in up.values()])
        bottom = min([base] + [y - width / 2 for y, width in down.values()])
        self.blocks.append((left, bottom, cursor - DEVICE_GAP, top))
        self.top = top

    def _place(self, item, x, y, middle, channel_down, channel_up):
        channels = {"down": channel_down, "up": channel_up}
        if item.cap:
            entry, attach, _ = _place_cap(self.paint, item.device, item.shape, x + item.width, y + item.height / 2)
            self.placed.append(entry)
            self.keepouts.append((x, y, x + item.width, y + item.height))
            for net, ax, ay, direction in attach:
                if item.island_up and net == item.device["nodes"][0]:
                    direction = "up"
                self.attach.append((net, ax, ay, channels[direction]))
            return
        box = item.shape["bbox"]
        origin_x, origin_y = x - box[0], y - box[1]
        if item.turned:
            self.turned.append({"name": item.name, "x": origin_x, "y": origin_y})
        else:
            self.placed.append({"name": item.name, "generator": item.device["model"],
                                "params": generator_params(item.device),
                                "box": f"{_um(origin_x + item.shape['fixed'][0])} {_um(origin_y + item.shape['fixed'][1])}"})
        for net, ax, ay, direction, extra in item.terminals:
            self.attach.append((net, origin_x + ax, origin_y + ay, channels[item.direction(direction)]))
            for layer, (x1, y1, x2, y2) in extra:
                self.paint.rect(layer, origin_x + x1, origin_y + y1, origin_x + x2, origin_y + y2)

    def block(self, abstract, name, connections, left=0.0):
        """A subcell of the project above what is placed, its port tracks joined to the nets named."""
        x1, y1, x2, y2 = abstract["bbox"]
        dx = left - x1
        dy = self.top + (SHELF_GAP if self.blocks else 0.0) - y1
        self.instances.append({"cell": abstract["cell"], "name": name, "x": dx, "y": dy})
        self.blocks.append((x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        self.top = y2 + dy
        for box in abstract["keepouts"]:
            self.keepouts.append((box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))
        channel = self.channels
        self.channels += 1
        for track in abstract["tracks"]:
            if track["net"] not in connections:
                continue
            self.tracks.append({"net": connections[track["net"]], "channel": channel, "y": track["y"] + dy,
                                "width": track["width"], "xs": [track["left"] + dx + TRACK_END,
                                                                track["right"] + dx - TRACK_END],
                                "given": True})
        return dx, dy

    # WIRING
    def wire(self, ring_net=None, label=True):
        """Straps to the tracks, trunks between channels, an optional guard ring on ring_net, port labels."""
        tracks = {(track["net"], track["channel"]): track for track in self.tracks}
        for net, x, y, channel in self.attach:
            track = tracks[(net, channel)]
            sign = 1 if track["y"] > y else -1
            self.paint.rect("metal2", x - STRAP / 2, y - sign * VIA_EXTEND, x + STRAP / 2, track["y"] + sign * VIA_EXTEND)
            self.paint.square("via2", x, track["y"], VIA)
            track["xs"].append(x)

        left = min(block[0] for block in self.blocks)
        right = max(block[2] for block in self.blocks)
        ring = None
        if ring_net:
            bottom = min(block[1] for block in self.blocks) - RING_GAP - RING_WIDTH / 2
            top = max(block[3] for block in self.blocks) + RING_GAP + RING_WIDTH / 2
            ring = (left - RING_GAP - RING_WIDTH / 2, bottom, right + RING_GAP + RING_WIDTH / 2, top)

        by_net = {}
        for track in self.tracks:
            by_net.setdefault(track["net"], []).append(track)
        needs = [net for net, found in by_net.items() if len(found) > 1 or net == ring_net]
        needs.sort(key=lambda net: (net not in WIDE_NETS, -len(by_net[net]), net))
        for net in needs:
            ends = (ring[1], ring[3]) if net == ring_net else None
            self._trunk(net, by_net[net], left, right, ends)

        for track in self.tracks:
            if track.get("given") and track["net"] not in self.trunks:
                continue
            xs = track["xs"] + ([self.trunks[track["net"]][0]] if track["net"] in self.trunks else [])
            if not xs:
                raise PasizerError(f"track of {track['net']} has nothing on it")
            half = track["width"] / 2
            self.paint.rect("metal3", min(xs) - TRACK_END, track["y"] - half, max(xs) + TRACK_END, track["y"] + half)
            track["left"], track["right"] = min(xs) - TRACK_END, max(xs) + TRACK_END
        if ring:
            self._ring(ring, ring_net)
        if label:
            self._labels()

    def _trunk(self, net, tracks, left, right, ends):
        width = _width(net)
        low = min(track["y"] for track in tracks) if ends is None else ends[0]
        high = max(track["y"] for track in tracks) if ends is None else ends[1]
        grid = np.arange(left, right + TRUNK_STEP / 2, TRUNK_STEP)
        free = np.ones(grid.shape, dtype=bool)
        obstacles = [(x, width_other, y1, y2) for x, width_other, y1, y2 in self.trunks.values()]
        for x1, y1, x2, y2 in self.keepouts + self._metal4():
            if y2 + KEEPOUT > low - VIA_EXTEND and y1 - KEEPOUT < high + VIA_EXTEND:
                free &= ~((grid > x1 - KEEPOUT - width / 2) & (grid < x2 + KEEPOUT + width / 2))
        for x, width_other, y1, y2 in obstacles:
            if y2 + TRACK_SPACE > low - VIA_EXTEND and y1 - TRACK_SPACE < high + VIA_EXTEND:
                reach = (width + width_other) / 2 + TRACK_SPACE
                free &= ~((grid > x - reach) & (grid < x + reach))
        if not free.any():
            raise PasizerError(f"no room for the metal4 trunk of {net}")
        cost = np.zeros(grid.shape)
        for track in tracks:
            xs = track["xs"]
            cost += np.maximum(0, min(xs) - grid) + np.maximum(0, grid - max(xs))
        cost = np.where(free, cost, np.inf)
        x = float(grid[int(np.argmin(cost))])
        self.trunks[net] = (x, width, low - VIA_EXTEND, high + VIA_EXTEND)
        self.paint.rect("metal4", x - width / 2, low - VIA_EXTEND, x + width / 2, high + VIA_EXTEND)
        for track in tracks:
            self.paint.square("via3", x, track["y"], VIA)

    def _metal4(self):
        return [box for box in self.paint.on("metal4", "via3", "via4")]

    def _ring(self, ring, net):
        x1, y1, x2, y2 = ring
        half = RING_WIDTH / 2
        sides = [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
                 (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]
        for layer in ("metal1", "psubdiff"):
            for side in sides:
                self.paint.rect(layer, *side)
        cut = RING_CONTACT / 2
        for side in sides:
            across_x = side[2] - side[0] < side[3] - side[1]
            centre = (side[0] + side[2]) / 2 if across_x else (side[1] + side[3]) / 2
            if across_x:
                self.paint.rect("psubdiffcont", centre - cut, side[1] + half - cut, centre + cut, side[3] - half + cut)
            else:
                self.paint.rect("psubdiffcont", side[0] + half - cut, centre - cut, side[2] - half + cut, centre + cut)
        x = self.trunks[net][0]
        for y in (y1, y2):
            for via, metal in (("via3", "metal3"), ("via2", "metal2"), ("via1", None)):
                if metal:
                    self.paint.square(metal, x, y, RING_PAD)
                self.paint.square(via, x, y, VIA)

    def _labels(self):
        labelled = set()
        for track in sorted(self.tracks, key=lambda item: (item["channel"], item["y"])):
            net = track["net"]
            if net in self.ports and net not in labelled and not track.get("given"):
                self.paint.label(net, "metal3", track["left"] + 0.15, track["y"], self.ports.index(net) + 1)
                labelled.add(net)
        self.missing_labels = set(self.ports) - labelled

    # OUTPUT
    def bbox(self):
        boxes = [box for box in self.blocks] + [box[1:] for box in self.paint.boxes]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def abstract(self):
        keepouts = self.keepouts + [box for box in self.paint.on("metal4", "via3", "via4", "metal5", "metal6")]
        tracks = [{"net": track["net"], "y": track["y"], "width": track["width"], "left": track["left"],
                   "right": track["right"]} for track in self.tracks if not track.get("given")]
        pins = {}
        for track in sorted(tracks, key=lambda item: item["y"]):
            pins.setdefault(track["net"], ("metal3", track["left"] + 0.15, track["y"]))
        return {"cell": self.cell, "bbox": self.bbox(), "tracks": tracks, "pins": pins, "keepouts": keepouts}


# ENTRY
def probe(devices, work):
    """Geometry of every device, each drawn alone once."""
    probes = [{"name": device["name"], "generator": device["model"], "params": generator_params(device)}
              for device in devices]
    return probe_devices(probes, work)


def write(plan, out_dir, netlist_path, shapes):
    """The Magic Tcl of a plan and its abstract, for the level above."""
    from pasizer.spice import render

    out_dir = Path(out_dir)
    turned = [{"name": entry["name"], "cell": shapes[entry["name"]]["cell"], "x": _um(entry["x"]),
               "y": _um(entry["y"])} for entry in plan.turned]
    instances = [{"name": entry["name"], "cell": entry["cell"], "x": _um(entry["x"]), "y": _um(entry["y"])}
                 for entry in plan.instances]
    drawing = plan.paint.written()
    script = out_dir / f"{plan.cell}.tcl"
    script.write_text(render("layout/shelves.tcl.j2", cell=plan.cell, netlist=str(netlist_path),
                             devices=plan.placed, turned=turned, instances=instances,
                             paints=drawing.paints, labels=drawing.labels))
    (out_dir / f"{plan.cell}.json").write_text(json.dumps(plan.abstract(), indent=1) + "\n")
    return script
