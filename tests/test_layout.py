import re
from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer import design
from pasizer.layout import cell as layout_cell
from pasizer.layout import magfile
from pasizer.netlist import render_cell
from pasizer.spice import parse_subckt, value_um

HERE = Path(__file__).parent
ROOT = HERE.parent
NMOS = HERE / "fixtures/sg13_lv_nmos_w0p6.mag"
FINGERED = HERE / "fixtures/sg13_lv_nmos_w1p5_nf4.mag"

MINIMAL = """.subckt pa_switch VDD VSS VDDL RF_IN DATA VCTRL G1 PA_OUT
XMP1 G1 RF_IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN1 G1 RF_IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 X G1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XM2 PA_OUT CG X VSS sg13_lv_nmos w=12u l=0.13u ng=8
XCCG CG VSS cap_cmim w=10u l=10u
.ends
"""


def _switch(w="6u", ng="4"):
    params = {"w": w, "l": "0.13u"}
    if ng is not None:
        params["ng"] = ng
    return {"name": "XM1", "model": "sg13_lv_nmos", "nodes": ["X", "G1", "VSS", "VSS"], "params": params}


def _rendered(stages):
    data = design.load()
    data["driver"]["wn_um"] = [1.0] * stages
    data["driver"]["wp_um"] = [2.0] * stages
    return parse_subckt(render_cell("pa_switch", data, design.DEFAULT_PATH), "pa_switch")


# MAGIC CELL READING
def test_generator_cell_scale_and_labels():
    shape = magfile.read(NMOS)
    # magscale 1 2: one unit is 5 nm, so the 0.16 um contact is 32 units
    contacts = magfile.merge(shape["rects"]["ndiffc"])
    assert sorted(round(box[2] - box[0], 4) for box in contacts) == [0.16, 0.16]
    assert set(shape["labels"]) == {"D", "G", "S", "B"}


def test_missing_cell_fails():
    with pytest.raises(PasizerError, match="does not exist"):
        magfile.read(HERE / "cases/no_such_cell.mag")


def test_garbled_cell_fails():
    with pytest.raises(PasizerError, match="is not a Magic cell"):
        magfile.read(HERE / "cases/not_magic.mag")


def test_cell_without_generator_box_fails():
    with pytest.raises(PasizerError, match="no FIXED_BBOX"):
        magfile.read(HERE / "cases/no_fixed_bbox.mag")


@pytest.mark.parametrize("order", [1, -1])
def test_merge_joins_touching_boxes_in_either_order(order):
    boxes = [(0, 0, 1, 1), (1, 0, 2, 1), (5, 5, 6, 6)][::order]
    assert sorted(magfile.merge(boxes)) == [(0, 0, 2, 1), (5, 5, 6, 6)]


# TERMINALS
def test_nmos_terminals_sit_where_the_generator_put_them():
    device = {"name": "XMNA", "model": "sg13_lv_nmos", "nodes": ["NANDO", "RF_IN", "NS", "VSS"], "params": {}}
    found = {net: (x, y, direction) for net, x, y, direction, _ in layout_cell.terminals(device, magfile.read(NMOS))}
    # drain left and source right of the gate, 0.255 um from its centre
    assert found["NANDO"][0] == pytest.approx(-0.255)
    assert found["NS"][0] == pytest.approx(0.255)
    assert found["NANDO"][2] == found["NS"][2] == "up"
    assert found["RF_IN"][0] == pytest.approx(0.0)
    assert found["RF_IN"][2] == "down"
    assert found["RF_IN"][1] < found["NANDO"][1]
    assert found["VSS"][0] < found["NANDO"][0]


def test_unknown_device_has_no_generator():
    with pytest.raises(PasizerError, match="no generator for sg13_hv_nmos"):
        layout_cell.generator_params({"name": "XH", "model": "sg13_hv_nmos", "params": {}})


def test_any_device_with_fingers_is_drawn_with_them():
    params = layout_cell.generator_params({**_switch("6u", "2"), "name": "XMR1"})
    assert re.search(r"^w 3\.000 l 0\.13 nf 2 .*conn_gates 1 .*viasrc 90 viadrn 90 ", params)


def test_single_finger_device_has_its_own_gate_via():
    params = layout_cell.generator_params(_switch("6u", "1"))
    assert re.search(r"^w 6\.0 l 0\.13 nf 1 .*viagate 0 ", params)


# FINGERS
@pytest.mark.parametrize("w, ng, count, width", [
    ("6u", "4", 4, 1.5),
    ("12u", "8", 8, 1.5),
    ("2u", None, 1, 2.0),            # no ng is one finger, as in the kit
    ("1.2u", "2", 2, 0.6),           # at the smallest finger
])
def test_netlist_width_is_split_over_the_fingers(w, ng, count, width):
    assert layout_cell.fingers(_switch(w, ng)) == (count, pytest.approx(width))


def test_generator_gets_the_width_of_one_finger():
    params = layout_cell.generator_params(_switch("6u", "4"), fingered_pair=True)
    assert re.search(r"^w 1\.500 l 0\.13 nf 4 ", params)


def test_finger_off_the_grid_stays_inside_the_lvs_bar():
    count, width = layout_cell.fingers(_switch("6.01u", "7"))
    assert width == pytest.approx(round(width / 0.005) * 0.005)
    assert abs(count * width - 6.01) / 6.01 < 0.005


@pytest.mark.parametrize("device, message", [
    (_switch(ng="four"), "not a whole number"),
    (_switch(ng="2.5"), "not a whole number"),
    (_switch(ng="0"), "at least 1"),
    (_switch("1.1u", "2"), "under the 0.6 um"),
])
def test_bad_finger_count_or_width_is_refused(device, message):
    with pytest.raises(PasizerError, match=message):
        layout_cell.fingers(device)


def test_missing_width_is_refused():
    device = _switch()
    del device["params"]["w"]
    with pytest.raises(PasizerError, match="no w in the netlist"):
        layout_cell.generator_params(device, fingered_pair=True)


def test_finger_columns_alternate_drain_and_source():
    columns = layout_cell.finger_columns(_switch(), magfile.read(FINGERED))
    assert [net for net, _, _ in columns] == ["X", "VSS", "X", "VSS", "X"]
    # one contacted pitch of 0.51 um at l = 0.13 um
    assert [x for _, x, _ in columns] == pytest.approx([-1.02, -0.51, 0.0, 0.51, 1.02])


def test_fingered_gate_leaves_downwards_from_a_gate_via():
    shape = magfile.read(FINGERED)
    found = {net: (x, y, direction) for net, x, y, direction, _ in layout_cell.switch_terminals(_switch(), shape)}
    gate_x, gate_y, direction = found["G1"]
    assert direction == "down"
    assert min(abs(gate_x - via) for via in (-0.765, -0.255, 0.255, 0.765)) == pytest.approx(0)
    assert gate_y < min(y for _, _, y in layout_cell.finger_columns(_switch(), shape))
    assert found["VSS"][2] == "up"
    assert found["VSS"][0] < -1.02


def test_columns_that_disagree_with_ng_are_refused():
    with pytest.raises(PasizerError, match="5 via columns for 2 fingers"):
        layout_cell.finger_columns(_switch("3u", "2"), magfile.read(FINGERED))


def test_cell_without_a_drain_label_is_refused():
    shape = magfile.read(FINGERED)
    del shape["labels"]["D0"]
    with pytest.raises(PasizerError, match="first via column is not the drain"):
        layout_cell.finger_columns(_switch(), shape)


def test_cell_without_a_gate_bar_is_refused():
    shape = magfile.read(FINGERED)
    shape["rects"]["metal2"] = []
    shape["rects"]["via1"] = [box for box in shape["rects"]["via1"] if box[1] > -0.5]
    with pytest.raises(PasizerError, match="expected one gate bar"):
        layout_cell.switch_terminals(_switch(), shape)


# ROW ORDER
@pytest.mark.parametrize("stages", [3, 5, 7])
def test_row_runs_from_the_nand_through_the_driver_to_the_switch_pair(stages):
    netlist = _rendered(stages)
    arrangement = layout_cell.arrange(netlist)
    row = arrangement["row"]
    driver = [name for stage in range(1, stages + 1) for name in (f"XMP{stage}", f"XMN{stage}")]
    start = row.index("XMP1")
    assert row[start:start + len(driver)] == driver
    assert row[-2:] == ["XM1", "XM2"]
    assert arrangement["switch"] == ("XM1", "XM2")
    names = [device["name"] for device in netlist["devices"]]
    assert sorted(row[:start]) == sorted(name for name in names[:names.index("XMP1")] if not name.startswith("XC"))
    assert row[start - 1] == "XMPR"
    assert arrangement["caps"] == [d["name"] for d in netlist["devices"] if d["model"] == "cap_cmim"]
    assert sorted(row + arrangement["caps"]) == sorted(names)


def test_row_follows_the_wiring_not_the_netlist_order():
    netlist = _rendered(5)
    netlist["devices"].reverse()
    row = layout_cell.arrange(netlist)["row"]
    driver = [name for name in row if re.fullmatch(r"XM[PN]\d", name)]
    assert driver == [name for stage in range(1, 6) for name in (f"XMN{stage}", f"XMP{stage}")]
    assert row[-2:] == ["XM1", "XM2"]


def test_committed_netlist_row():
    netlist = parse_subckt((ROOT / "cells/pa_switch.spice").read_text(), "pa_switch")
    row = layout_cell.arrange(netlist)["row"]
    # the control stage first, then the NAND that drives stage 1, then the rise-time PMOS that feeds it
    assert row[:3] == ["XMC", "XRC", "XMPM"]
    assert row[3:9] == ["XMNA", "XMNB", "XMPA", "XMPB", "XMPR", "XMP1"]
    assert row[-3:] == ["XRCG", "XM1", "XM2"]


@pytest.mark.parametrize("reverse", [False, True])
def test_devices_on_the_first_stage_stand_next_to_it_in_either_netlist_order(reverse):
    netlist = parse_subckt((ROOT / "cells/pa_switch.spice").read_text(), "pa_switch")
    devices = netlist["devices"]
    front = devices[:next(index for index, d in enumerate(devices) if d["name"] == "XMP1")]
    netlist["devices"] = (front[::-1] if reverse else front) + devices[len(front):]
    row = layout_cell.arrange(netlist)["row"]
    start = min(row.index("XMP1"), row.index("XMN1"))
    assert row[start - 1] == "XMPR"
    assert set(row[start - 5:start - 1]) == {"XMNA", "XMNB", "XMPA", "XMPB"}


def test_minimal_netlist_row():
    arrangement = layout_cell.arrange(parse_subckt(MINIMAL, "pa_switch"))
    assert arrangement == {"row": ["XMP1", "XMN1", "XM1", "XM2"], "switch": ("XM1", "XM2"), "caps": ["XCCG"]}


@pytest.mark.parametrize("old, new, message", [
    ("XM2 PA_OUT", "XM2 OUT", "one transistor with its drain on PA_OUT, found 0"),
    ("XM1 X G1 VSS", "XM1 X G1 VDD", "switch source must be VSS"),
    ("XCCG CG VSS", "XCCG X VSS", "XCCG on X"),
    ("XMN1 G1", "XMN1 GN", "no inverter drives G1"),
    ("VCTRL G1 PA_OUT\n", "VCTRL G1\n", "needs ports PA_OUT and VSS"),
])
def test_netlist_that_the_row_cannot_take_is_refused(old, new, message):
    with pytest.raises(PasizerError, match=message):
        layout_cell.arrange(parse_subckt(MINIMAL.replace(old, new), "pa_switch"))


# JUMPERS
def _terminal(net, direction):
    return (net, 0.0, 0.0, direction, [])


def test_jumper_stays_ahead_of_the_switch_pair():
    row = ["XA", "XB", "XC", "XM1", "XM2"]
    local = {"XA": [_terminal("G1", "up")], "XB": [], "XC": [], "XM1": [_terminal("G1", "down")],
             "XM2": [_terminal("VSS", "up")]}
    assert layout_cell._jumper_gaps(row, local, [], 2) == {2: ["G1"]}


def test_jumper_for_a_capacitor_net_goes_ahead_of_the_row():
    row = ["XA", "XM1", "XM2"]
    local = {"XA": [_terminal("VDD", "up")], "XM1": [], "XM2": []}
    cap = {"name": "XC", "nodes": ["VDD", "VSS"]}
    assert layout_cell._jumper_gaps(row, local, [cap], 0) == {-1: ["VDD"]}


# CAPACITORS
def _cap_shape(half):
    return {"rects": {"metal5": [(-half - 0.6, -half - 0.6, half + 0.6, half + 0.6)],
                      "mimcapcontact": [(-half + 0.2, -half + 0.2, half - 0.2, half - 0.2)]},
            "fixed": (-half - 0.6, -half - 0.6, half + 0.6, half + 0.6)}


def test_capacitor_lies_left_of_its_edge_with_both_terminals():
    drawing = layout_cell.Drawing()
    cap = {"name": "XCPG", "model": "cap_cmim", "nodes": ["PG", "VDDL"], "params": {"w": "10u", "l": "10u"}}
    entry, attach, left = layout_cell._place_cap(drawing, cap, _cap_shape(5.0), -4.0, 5.0)
    assert left == pytest.approx(-4.0 - 2.8 - 11.2)
    assert {(net, direction) for net, _, _, direction in attach} == {("VDDL", "up"), ("PG", "down")}
    assert all(left < x < -4.0 for _, x, _, _ in attach)
    assert entry["name"] == "XCPG"


def test_capacitor_too_short_for_its_terminals_is_refused():
    cap = {"name": "XCPG", "model": "cap_cmim", "nodes": ["PG", "VDDL"], "params": {"w": "4u", "l": "4u"}}
    with pytest.raises(PasizerError, match="too short"):
        layout_cell._place_cap(layout_cell.Drawing(), cap, _cap_shape(2.0), -4.0, 5.0)


# WHOLE CELL
@pytest.fixture(scope="module")
def script(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    [path] = layout_cell.write_layout_script("design/ook_pa.json", ROOT / "cells/pa_switch.spice", out)
    return path.read_text()


@pytest.fixture(scope="module")
def netlist():
    return parse_subckt((ROOT / "cells/pa_switch.spice").read_text(), "pa_switch")


def test_every_device_is_drawn(script, netlist):
    drawn = re.findall(r"^magic::gencell sg13g2::(\S+) (\S+) ", script, re.MULTILINE)
    assert sorted(name for _, name in drawn) == sorted(device["name"] for device in netlist["devices"])


def test_switch_pair_is_drawn_with_the_netlist_fingers(script, netlist):
    devices = {device["name"]: device for device in netlist["devices"]}
    for name in ("XM1", "XM2"):
        width, count = re.search(rf"^magic::gencell sg13g2::sg13_lv_nmos {name} w (\S+) .* nf (\d+) ",
                                 script, re.MULTILINE).groups()
        params = devices[name]["params"]
        assert int(count) == int(params["ng"])
        assert float(width) * int(count) == pytest.approx(value_um(params["w"]), rel=0.005)


def test_every_port_is_labelled_on_metal(script, netlist):
    labels = re.findall(r"^label (\S+) FreeSans \S+ 0 0 0 c (metal\d)\nport make (\d+)$", script, re.MULTILINE)
    assert sorted(name for name, _, _ in labels) == sorted(netlist["ports"])
    for name, _, index in labels:
        assert netlist["ports"][int(index) - 1] == name


def test_output_pin_is_at_the_cell_edge(script):
    boxes = re.findall(r"^box (\S+)um (\S+)um (\S+)um (\S+)um\n(paint|label (\S+))", script, re.MULTILINE)
    right = max(float(box[2]) for box in boxes if box[4].startswith("paint"))
    pins = {box[5]: float(box[2]) for box in boxes if box[5]}
    assert pins["PA_OUT"] == max(pins.values())
    assert right - pins["PA_OUT"] < 0.5


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PasizerError, match="run pasizer netlist first"):
        layout_cell.write_layout_script("design/ook_pa.json", tmp_path / "none.spice", tmp_path)
