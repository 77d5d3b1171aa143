import re
from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer.layout import cell as layout_cell
from pasizer.layout import magfile
from pasizer.spice import parse_subckt

HERE = Path(__file__).parent
ROOT = HERE.parent
NMOS = HERE / "fixtures/sg13_lv_nmos_w0p6.mag"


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


def test_fingered_device_is_refused():
    device = {"name": "XM1", "model": "sg13_lv_nmos", "params": {"w": "6u", "l": "0.13u", "ng": "2"}}
    with pytest.raises(PasizerError, match="single-finger"):
        layout_cell.generator_params(device)


# WHOLE CELL
@pytest.fixture(scope="module")
def script(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    [path] = layout_cell.write_layout_script("design/ook_pa.json", ROOT / "cells/pa_switch.spice", out)
    return path.read_text()


def test_every_device_is_drawn(script):
    netlist = parse_subckt((ROOT / "cells/pa_switch.spice").read_text(), "pa_switch")
    drawn = re.findall(r"^magic::gencell sg13g2::(\S+) (\S+) ", script, re.MULTILINE)
    assert sorted(name for _, name in drawn) == sorted(device["name"] for device in netlist["devices"])


def test_every_port_is_labelled_on_metal(script):
    netlist = parse_subckt((ROOT / "cells/pa_switch.spice").read_text(), "pa_switch")
    labels = re.findall(r"^label (\S+) FreeSans \S+ 0 0 0 c (metal\d)\nport make (\d+)$", script, re.MULTILINE)
    assert sorted(name for name, _, _ in labels) == sorted(netlist["ports"])
    for name, _, index in labels:
        assert netlist["ports"][int(index) - 1] == name


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PasizerError, match="run pasizer netlist first"):
        layout_cell.write_layout_script("design/ook_pa.json", tmp_path / "none.spice", tmp_path)
