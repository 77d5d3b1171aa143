import shutil
from pathlib import Path

from pasizer import PasizerError
from pasizer.layout import shelves
from pasizer.layout.cell import MOS, read_netlist

CELL = "duty_loop"
GROUND = "VSS"
SUPPLY = "VDDL"

# FLOORPLAN
# Shelves from the driver side upwards. A tuple is a matched group, drawn between two dummies.
SHELVES = (
    (("XMR*",), ("XMK*",), "XMC*", "XMD*", "XMSQ", "XMSM", "XMSN", "XMSP"),  # ladders, clamp, sense
    ("XMB*", "XMT*", "XMAT", ("XMAA", "XMAB"), "XMN*", "XMP*", ("XMHF", "XMHT"), ("XMHV",)),  # amplifier, hold
)
DUMMY_NETS = {"sg13_lv_pmos": SUPPLY, "sg13_lv_nmos": GROUND}


def floorplan(cell):
    """Rows of device names and dummies from the patterns, every MOS device placed once."""
    mos = [device for device in cell["devices"] if device["model"] in MOS]
    taken = set()
    rows = []
    for index, patterns in enumerate(SHELVES):
        row = []
        for entry in patterns:
            if isinstance(entry, tuple):
                group = shelves.expand(entry, mos, taken)
                first = group[0]
                if any(device["model"] != first["model"] or device["params"] != first["params"] for device in group):
                    raise PasizerError(f"{', '.join(d['name'] for d in group)}: a matched group needs equal devices")
                net = DUMMY_NETS[first["model"]]
                name = f"XDUMMY{index}{len(row)}"
                row += [shelves.dummy(first, net, f"{name}L")] + group + [shelves.dummy(first, net, f"{name}R")]
            else:
                row += shelves.expand([entry], mos, taken)
        rows.append(row)
    left_over = [device["name"] for device in mos if device["name"] not in taken]
    if left_over:
        raise PasizerError(f"the floorplan places no shelf for {', '.join(left_over)}")
    caps = [device for device in cell["devices"] if device["model"] == "cap_cmim"]
    # The upper resistor of each turned pair leaves upwards, across the side that is the ring's right side
    resistors = [dict(device, guard_side="r" if index % 2 else "l")
                 for index, device in enumerate(d for d in cell["devices"] if d["model"] == "rppd")]
    others = [device["name"] for device in cell["devices"] if device["model"] not in MOS + ("cap_cmim", "rppd")]
    if others:
        raise PasizerError(f"no layout rule for {', '.join(others)}")
    return rows, caps, resistors


def plan(cell, shapes):
    rows, caps, resistors = floorplan(cell)
    layout = shelves.Plan(CELL, cell["ports"])
    for row in rows:
        layout.shelf([[shelves.Item(device, shapes[device["name"]])] for device in row])

    # The two filter capacitors stack, the VCTRL units stand in a row and the filter resistors lie turned
    filters = [cap for cap in caps if not cap["name"].startswith("XCV")]
    columns = [[shelves.Item(cap, shapes[cap["name"]]) for cap in filters[index:index + 2]]
               for index in range(0, len(filters), 2)]
    columns += [[shelves.Item(cap, shapes[cap["name"]])] for cap in caps if cap["name"].startswith("XCV")]
    turned = [shelves.Item(resistor, shapes[resistor["name"]], turned=True) for resistor in resistors]
    columns += [turned[index:index + 2] for index in range(0, len(turned), 2)]
    layout.shelf(columns)
    layout.wire(ring_net=GROUND)
    if layout.missing_labels:
        raise PasizerError(f"ports without a track: {', '.join(sorted(layout.missing_labels))}")
    return layout


def write_layout_script(netlist_path, out_dir):
    cell = read_netlist(netlist_path, CELL)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rows, caps, resistors = floorplan(cell)
    devices = [device for row in rows for device in row] + caps + resistors
    work = out_dir / f"{CELL}_devices"
    shapes = shelves.probe(devices, work)
    layout = plan(cell, shapes)
    # A turned device is placed by getcell, which reads the probe's own drawing of it
    for entry in layout.turned:
        shutil.copy(work / f"{shapes[entry['name']]['cell']}.mag", out_dir)
    return [shelves.write(layout, out_dir, netlist_path, shapes)]
