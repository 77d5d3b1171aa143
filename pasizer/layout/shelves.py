import fnmatch
import json
from pathlib import Path

import numpy as np

from pasizer import PasizerError
from pasizer.layout import channels, magfile
from pasizer.layout.cell import (CHANNEL_GAP, DEVICE_GAP, POWER_WIDTH, STRAP, VIA, VIA_EXTEND, WIDE_NETS,
                                 Drawing, _place_cap, _um, generator_params, probe_devices, terminals)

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
def _extent(track):
    return min(track["xs"]) - TRACK_END, max(track["xs"]) + TRACK_END


def _width(net):
    return POWER_WIDTH if net in WIDE_NETS else TRACK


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
    """Shelves of devices and subcells stacked upwards, with metal3 channels joined by metal4 trunks.

    Shelves are placed in x at once and in y only when the cell is wired, because a channel's depth depends on
    where the trunks reach it: a track is drawn out to its trunk before the channel is packed.
    """

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = ports
        self.paint = Paint()
        self.placed = []          # devices drawn by gencell at a box
        self.turned = []          # devices placed turned, by getcell
        self.instances = []       # subcells of the project
        self.elements = []        # shelves and subcells, bottom to top
        self.tracks = []          # dicts: net, channel, y, width, xs (given: a subcell's, drawn only when grown)
        self.trunks = []          # net, x, width, lowest and highest channel
        self.offsets = {}         # subcell instance: dx, dy
        self.channels = 0
        self.missing_labels = set()

    # SHELVES
    def shelf(self, columns, left=0.0):
        """Columns of items left to right above what is placed; a column's items stack upwards."""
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

        element = {"kind": "shelf", "down": self.channels, "up": self.channels + 1, "attach": [], "extents": [],
                   "keepouts": [], "left": left,
                   "from": (len(self.paint.boxes), len(self.placed), len(self.turned))}
        self.channels += 2
        cursor = left
        for column in columns:
            y = 0.0
            for item in column:
                self._place(item, cursor, y, element)
                element["extents"].append((cursor, y, cursor + item.width, y + item.height))
                y += item.height + STACK_GAP
            cursor += max(item.width for item in column) + DEVICE_GAP
        element["right"] = cursor - DEVICE_GAP
        element["to"] = (len(self.paint.boxes), len(self.placed), len(self.turned))
        self.elements.append(element)

    def _place(self, item, x, y, element):
        channels = {"down": element["down"], "up": element["up"]}
        if item.cap:
            entry, attach, _ = _place_cap(self.paint, item.device, item.shape, x + item.width, y + item.height / 2)
            self.placed.append(entry)
            element["keepouts"].append((x, y, x + item.width, y + item.height))
            for net, ax, ay, direction in attach:
                if item.island_up and net == item.device["nodes"][0]:
                    direction = "up"
                element["attach"].append((net, ax, ay, channels[direction]))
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
            element["attach"].append((net, origin_x + ax, origin_y + ay, channels[item.direction(direction)]))
            for layer, (x1, y1, x2, y2) in extra:
                self.paint.rect(layer, origin_x + x1, origin_y + y1, origin_x + x2, origin_y + y2)

    def block(self, abstract, name, connections, left=0.0):
        """A subcell of the project above what is placed, its port tracks joined to the nets named."""
        self.elements.append({"kind": "block", "channel": self.channels, "abstract": abstract, "name": name,
                              "connections": connections, "dx": left - abstract["bbox"][0]})
        self.channels += 1

    # WIRING
    def wire(self, ring_net=None, label=True):
        """Trunks, packed channels, the stack of shelves, straps, an optional guard ring on ring_net, labels."""
        spans, given = self._reach()
        left = min(self._extent_x(element)[0] for element in self.elements)
        right = max(self._extent_x(element)[1] for element in self.elements)
        nets = {}
        for (channel, net) in spans:
            nets.setdefault(net, set()).add(channel)
        for (channel, net) in given:
            nets.setdefault(net, set()).add(channel)
        needs = [net for net, found in nets.items() if len(found) > 1 or net == ring_net]
        needs.sort(key=lambda net: (net not in WIDE_NETS, -len(nets[net]), net))
        for net in needs:
            self._connect(net, nets[net], spans, given, left, right, net == ring_net)

        self._stack(spans)
        self._straps()
        ring = None
        if ring_net:
            boxes = [element["box"] for element in self.elements]
            ring = (left - RING_GAP - RING_WIDTH / 2, min(box[1] for box in boxes) - RING_GAP - RING_WIDTH / 2,
                    right + RING_GAP + RING_WIDTH / 2, max(box[3] for box in boxes) + RING_GAP + RING_WIDTH / 2)
        self._draw_trunks(ring)
        if ring:
            self._ring(ring, ring_net)
        if label:
            self._labels()

    def _reach(self):
        """Strap positions of each net in each shelf channel, and the subcell track that each port net joins."""
        spans = {}
        given = {}
        for element in self.elements:
            if element["kind"] == "shelf":
                for net, x, _, channel in element["attach"]:
                    spans.setdefault((channel, net), []).append(x)
                continue
            abstract, dx = element["abstract"], element["dx"]
            for track in abstract["tracks"]:
                outer = element["connections"].get(track["net"])
                if outer is None:
                    continue
                found = given.setdefault((element["channel"], outer), [])
                found.append({"net": outer, "channel": element["channel"], "y": track["y"], "width": track["width"],
                              "xs": [track["left"] + dx + TRACK_END, track["right"] + dx - TRACK_END],
                              "element": element})
        return spans, given

    def _extent_x(self, element):
        if element["kind"] == "shelf":
            return element["left"], element["right"]
        box = element["abstract"]["bbox"]
        return box[0] + element["dx"], box[2] + element["dx"]

    def _connect(self, net, channels_of_net, spans, given, left, right, whole):
        """One trunk for the net, or two that meet on a track in the gap between two elements."""
        found = self._trunk(net, channels_of_net, spans, given, left, right, whole)
        if found:
            self._commit(found, spans)
            return
        if not whole:
            for gap in self._gaps(channels_of_net):
                lower = self._trunk(net, {c for c in channels_of_net if c < gap} | {gap}, spans, given, left, right, False)
                if lower is None:
                    continue
                self._commit(lower, spans)
                upper = self._trunk(net, {c for c in channels_of_net if c > gap} | {gap}, spans, given, left, right, False)
                if upper:
                    self._commit(upper, spans)
                    return
                self._undo(lower, spans)
        raise PasizerError(f"no room for the metal4 trunk of {net}")

    def _gaps(self, channels_of_net):
        """Gap channels between neighbouring elements inside the net's span, from the middle out."""
        low, high = min(channels_of_net), max(channels_of_net)
        found = []
        for below, above in zip(self.elements, self.elements[1:]):
            last = below["up"] if below["kind"] == "shelf" else below["channel"]
            if low <= last < high:
                found.append(last + 0.5)
        middle = (low + high) / 2
        return sorted(found, key=lambda gap: abs(gap - middle))

    def _commit(self, found, spans):
        net, x, width, channels_of_net, chosen, low, high = found
        self.trunks.append((net, x, width, low, high))
        for channel in channels_of_net:
            if (channel, net) in spans or channel != int(channel):
                spans.setdefault((channel, net), []).append(x)
        for track in chosen:
            track["xs"].append(x)
            self.tracks.append(dict(track, given=True))

    def _undo(self, found, spans):
        net, x, _, channels_of_net, chosen, _, _ = found
        self.trunks.pop()
        for channel in channels_of_net:
            xs = spans.get((channel, net))
            if xs:
                xs.remove(x)
                if not xs:
                    del spans[(channel, net)]
        for track in chosen:
            track["xs"].remove(x)
            self.tracks.pop()

    def _trunk(self, net, channels_of_net, spans, given, left, right, whole):
        """Trunk position for the net over the channels, or None where no position is free."""
        width = _width(net)
        low, high = (-1, self.channels) if whole else (min(channels_of_net), max(channels_of_net))
        grid = np.arange(left, right + TRUNK_STEP / 2, TRUNK_STEP)
        free = np.ones(grid.shape, dtype=bool)

        def forbid(x1, x2, margin):
            nonlocal free
            free &= ~((grid > x1 - margin - width / 2) & (grid < x2 + margin + width / 2))

        # Subcell tracks: one for each subcell, the one nearest the rest of the net
        chosen = []
        for channel in sorted(channels_of_net):
            found = given.get((channel, net))
            if found:
                pick = min if channel == high else max
                chosen.append(pick(found, key=lambda track: track["y"]))

        # KEEPOUTS
        for element in self.elements:
            if element["kind"] == "shelf":
                if low <= element["down"] and high >= element["up"]:
                    for x1, _, x2, _ in element["keepouts"]:
                        forbid(x1, x2, KEEPOUT)
                continue
            channel, dx = element["channel"], element["dx"]
            if not low <= channel <= high:
                continue
            # The trunk leaves a subcell at either end of it from the track it joins there
            start = [track["y"] for track in chosen if track["element"] is element]
            for x1, y1, x2, y2 in element["abstract"]["keepouts"]:
                if channel == low and start and y2 < start[0] - KEEPOUT:
                    continue
                if channel == high and start and y1 > start[0] + KEEPOUT:
                    continue
                forbid(x1 + dx, x2 + dx, KEEPOUT)
        for _, x, width_other, first, last in self.trunks:
            if first <= high and last >= low:
                forbid(x - width_other / 2, x + width_other / 2, TRACK_SPACE)

        # A subcell track grows along its own level to reach the trunk, so no other metal3 may lie in the way
        for track in chosen:
            near, far = _extent(track)
            half = track["width"] / 2 + TRACK_SPACE
            dx = track["element"]["dx"]
            for x1, y1, x2, y2 in track["element"]["abstract"]["metal3"]:
                if y2 <= track["y"] - half or y1 >= track["y"] + half:
                    continue
                if x1 + dx >= far:
                    free &= grid <= x1 + dx - TRACK_SPACE - TRACK_END
                elif x2 + dx <= near:
                    free &= grid >= x2 + dx + TRACK_SPACE + TRACK_END
        if not free.any():
            return None

        cost = np.zeros(grid.shape)
        reaches = [xs for (channel, name), xs in spans.items() if name == net and channel in channels_of_net and xs]
        for xs in reaches + [track["xs"] for track in chosen]:
            cost += np.maximum(0, min(xs) - grid) + np.maximum(0, grid - max(xs))
        x = float(grid[int(np.argmin(np.where(free, cost, np.inf)))])
        return net, x, width, set(channels_of_net), chosen, low, high

    def _stack(self, spans):
        """Pack each shelf's channels and stack shelves and subcells from the bottom."""
        top = 0.0
        for element in self.elements:
            gap = SHELF_GAP if element is not self.elements[0] else 0.0
            first = element["down"] if element["kind"] == "shelf" else element["channel"]
            jogs = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END)
                    for (channel, net), xs in spans.items() if channel == first - 0.5}
            if jogs:
                # Two trunks of a net meet on a track of their own between two elements
                found = channels.pack(jogs, [], top + gap, True, _width, TRACK_SPACE, 0.0)
                for net, (y, width) in found.items():
                    self.tracks.append({"net": net, "channel": first - 0.5, "y": y, "width": width,
                                        "xs": spans[(first - 0.5, net)]})
                top = max(y + width / 2 for y, width in found.values())
            if element["kind"] == "block":
                abstract = element["abstract"]
                dy = top + gap - abstract["bbox"][1]
                dx = element["dx"]
                self.offsets[element["name"]] = (dx, dy)
                self.instances.append({"cell": abstract["cell"], "name": element["name"], "x": dx, "y": dy})
                for track in self.tracks:
                    if track.get("element") is element:
                        track["y"] += dy
                element["box"] = tuple(v + (dx, dy)[k % 2] for k, v in enumerate(abstract["bbox"]))
                top = element["box"][3]
                continue
            extents = element["extents"]
            found = {}
            for side in ("down", "up"):
                channel = element[side]
                reach = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END)
                         for (number, net), xs in spans.items() if number == channel}
                if side == "down":
                    found[side] = channels.pack(reach, [(x1, x2, y1) for x1, y1, x2, _ in extents], -CHANNEL_GAP,
                                                False, _width, TRACK_SPACE, CHANNEL_GAP)
                else:
                    found[side] = channels.pack(reach, [(x1, x2, y2) for x1, _, x2, y2 in extents], CHANNEL_GAP,
                                                True, _width, TRACK_SPACE, CHANNEL_GAP)
            lowest = min([0.0] + [y - width / 2 for y, width in found["down"].values()])
            highest = max([box[3] for box in extents] + [y + width / 2 for y, width in found["up"].values()])
            dy = top + gap - lowest
            self._shift(element, dy)
            for side in ("down", "up"):
                for net, (y, width) in found[side].items():
                    self.tracks.append({"net": net, "channel": element[side], "y": y + dy, "width": width,
                                        "xs": spans[(element[side], net)]})
            element["box"] = (element["left"], lowest + dy, element["right"], highest + dy)
            top = highest + dy

    def _shift(self, element, dy):
        (boxes, placed, turned), (boxes_end, placed_end, turned_end) = element["from"], element["to"]
        self.paint.boxes[boxes:boxes_end] = [(layer, x1, y1 + dy, x2, y2 + dy)
                                             for layer, x1, y1, x2, y2 in self.paint.boxes[boxes:boxes_end]]
        for entry in self.placed[placed:placed_end]:
            x, y = (float(word[:-2]) for word in entry["box"].split())
            entry["box"] = f"{_um(x)} {_um(y + dy)}"
        for entry in self.turned[turned:turned_end]:
            entry["y"] += dy
        element["attach"] = [(net, x, y + dy, channel) for net, x, y, channel in element["attach"]]
        element["keepouts"] = [(x1, y1 + dy, x2, y2 + dy) for x1, y1, x2, y2 in element["keepouts"]]

    def _straps(self):
        tracks = {(track["net"], track["channel"]): track for track in self.tracks if not track.get("given")}
        for element in self.elements:
            for net, x, y, channel in element.get("attach", []):
                track = tracks[(net, channel)]
                sign = 1 if track["y"] > y else -1
                self.paint.rect("metal2", x - STRAP / 2, y - sign * VIA_EXTEND, x + STRAP / 2,
                                track["y"] + sign * VIA_EXTEND)
                self.paint.square("via2", x, track["y"], VIA)
        for track in self.tracks:
            left, right = _extent(track)
            half = track["width"] / 2
            self.paint.rect("metal3", left, track["y"] - half, right, track["y"] + half)
            track["left"], track["right"] = left, right

    def _draw_trunks(self, ring):
        for net, x, width, low, high in self.trunks:
            ys = [track["y"] for track in self.tracks if track["net"] == net and low <= track["channel"] <= high]
            bottom, top = (ring[1], ring[3]) if low < 0 else (min(ys), max(ys))
            self.paint.rect("metal4", x - width / 2, bottom - VIA_EXTEND, x + width / 2, top + VIA_EXTEND)
            for y in ys:
                self.paint.square("via3", x, y, VIA)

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
        x = next(trunk[1] for trunk in self.trunks if trunk[0] == net)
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
        boxes = [element["box"] for element in self.elements] + [box[1:] for box in self.paint.boxes]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def abstract(self):
        keepouts = [box for element in self.elements for box in element.get("keepouts", [])]
        metal3 = self.paint.on("metal3")
        for element in self.elements:
            if element["kind"] == "block":
                dx, dy = self.offsets[element["name"]]
                keepouts += [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in element["abstract"]["keepouts"]]
                metal3 += [(x1 + dx, y1 + dy, x2 + dx, y2 + dy) for x1, y1, x2, y2 in element["abstract"]["metal3"]]
        keepouts += self.paint.on("metal4", "via3", "via4", "metal5", "metal6")
        tracks = [{"net": track["net"], "y": track["y"], "width": track["width"], "left": track["left"],
                   "right": track["right"]} for track in self.tracks if not track.get("given")]
        pins = {}
        for track in sorted(tracks, key=lambda item: item["y"]):
            pins.setdefault(track["net"], ("metal3", track["left"] + 0.15, track["y"]))
        return {"cell": self.cell, "bbox": self.bbox(), "tracks": tracks, "pins": pins, "keepouts": keepouts,
                "metal3": metal3}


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
