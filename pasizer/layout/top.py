import json
from pathlib import Path

from pasizer import PasizerError
from pasizer.layout import shelves
from pasizer.layout.cell import read_netlist

CELL = "ook_pa"
SUBCELLS = ("pa_switch", "duty_loop")  # from the driver side upwards
PIN_SIZE = 0.2

# Inner nets that benches start from or probe, labelled in the top cell as instance_net
PROBED = (("XPA", "G1"), ("XPA", "VDDL"), ("XPA", "X"), ("XLOOP", "F"), ("XLOOP", "T"))


def probe_label(instance, net):
    """Label of an inner net of a subcell in the top cell: the flat name that extraction gives it."""
    return f"{instance}_{net}".lower()


def _rows(items, width):
    """Items in shelves no wider than the blocks above them, filled in order."""
    rows = [[]]
    used = 0.0
    for item in items:
        if rows[-1] and used + item.width > width:
            rows.append([])
            used = 0.0
        rows[-1].append(item)
        used += item.width + shelves.DEVICE_GAP
    return rows


def plan(cell, subcells, abstracts, shapes):
    instances = {device["name"]: device for device in cell["devices"] if device["model"] in SUBCELLS}
    order = sorted(instances.values(), key=lambda device: SUBCELLS.index(device["model"]))
    if sorted(device["model"] for device in order) != sorted(SUBCELLS):
        raise PasizerError(f"{CELL} must hold one instance each of {', '.join(SUBCELLS)}")
    layout = shelves.Plan(CELL, cell["ports"])

    # SUBCELLS
    connected = {}
    for device in order:
        connections = dict(zip(subcells[device["model"]]["ports"], device["nodes"]))
        layout.block(abstracts[device["model"]], device["name"], connections)
        connected[device["name"]] = (abstracts[device["model"]], connections)

    # FILTER AND DECOUPLING
    own = [device for device in cell["devices"] if device["name"] not in instances]
    width = max(abstract["bbox"][2] - abstract["bbox"][0] for abstract in abstracts.values())
    items = [shelves.Item(device, shapes[device["name"]]) for device in own]
    for row in _rows(items, width):
        layout.shelf([[item] for item in row])
    layout.wire(label=False)
    placed = {name: (abstract, connections, *layout.offsets[name]) for name, (abstract, connections) in connected.items()}

    # LABELS
    # Ports and probed nets sit on the subcells' own pins, so a port's resistance is the subcell's own
    for index, port in enumerate(cell["ports"], 1):
        point = _pin(placed, port)
        if point is None:
            raise PasizerError(f"port {port} reaches no pin of a subcell")
        _label(layout, port, point, index)
    for instance, net in PROBED:
        if instance not in placed:
            raise PasizerError(f"no instance {instance} in {CELL}")
        abstract, connections, dx, dy = placed[instance]
        outer = connections.get(net)
        if outer in cell["ports"]:
            continue
        if net not in abstract["pins"]:
            raise PasizerError(f"{instance} has no pin on {net}")
        layer, x, y = abstract["pins"][net]
        _label(layout, outer or probe_label(instance, net), (layer, x + dx, y + dy), None)
    return layout


def _pin(placed, port):
    for abstract, connections, dx, dy in placed.values():
        for inner, outer in connections.items():
            if outer == port and inner in abstract["pins"]:
                layer, x, y = abstract["pins"][inner]
                return layer, x + dx, y + dy
    return None


def _label(layout, name, point, index):
    layer, x, y = point
    layout.paint.square(layer, x, y, PIN_SIZE)
    layout.paint.label(name, layer, x, y, index)


def write_layout_script(netlist_path, out_dir):
    netlist_path = Path(netlist_path)
    out_dir = Path(out_dir)
    cell = read_netlist(netlist_path, CELL)
    subcells, abstracts = {}, {}
    for name in SUBCELLS:
        subcells[name] = read_netlist(netlist_path.parent / f"{name}.spice", name)
        abstract = out_dir / f"{name}.json"
        try:
            abstracts[name] = json.loads(abstract.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PasizerError(f"cannot read {abstract}, which `pasizer layout --cell {name}` writes: {error}") from None
    own = [device for device in cell["devices"] if device["model"] not in SUBCELLS]
    shapes = shelves.probe(own, out_dir / f"{CELL}_devices")
    layout = plan(cell, subcells, abstracts, shapes)
    return [shelves.write(layout, out_dir, netlist_path, shapes)]
