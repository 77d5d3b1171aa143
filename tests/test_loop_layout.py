from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer.layout import loop
from pasizer.spice import parse_subckt

ROOT = Path(__file__).parent.parent
NETLIST = (ROOT / "cells/duty_loop.spice").read_text()


def _cell(text=NETLIST):
    return parse_subckt(text, "duty_loop")


def test_every_device_is_placed_once():
    cell = _cell()
    rows, caps, resistors = loop.floorplan(cell)
    placed = [device["name"] for row in rows for device in row if not device["name"].startswith("XDUMMY")]
    placed += [device["name"] for device in caps + resistors]
    assert sorted(placed) == sorted(device["name"] for device in cell["devices"])


def test_matched_groups_sit_between_equal_dummies():
    rows, _, _ = loop.floorplan(_cell())
    for row in rows:
        names = [device["name"] for device in row]
        for index, name in enumerate(names):
            if name.endswith("L") and name.startswith("XDUMMY"):
                end = names.index(name[:-1] + "R")
                group = row[index + 1:end]
                assert group and all(device["params"] == row[index]["params"] for device in group)
                assert row[end]["params"] == row[index]["params"]
                assert set(row[index]["nodes"]) == {loop.DUMMY_NETS[row[index]["model"]]}


def test_pair_reference_and_hold_switches_are_matched():
    rows, _, _ = loop.floorplan(_cell())
    names = [[device["name"] for device in row] for row in rows]
    flat = [name for row in names for name in row]
    for group in (["XMAA", "XMAB"], ["XMR1", "XMR2", "XMR3", "XMR4"], ["XMHF", "XMHT"], ["XMHV"]):
        start = flat.index(group[0])
        assert flat[start:start + len(group)] == group
        assert flat[start - 1].startswith("XDUMMY") and flat[start + len(group)].startswith("XDUMMY")


def test_sense_inverter_ends_the_shelf_next_to_the_driver():
    rows, _, _ = loop.floorplan(_cell())
    assert [device["name"] for device in rows[0][-2:]] == ["XMSN", "XMSP"]


def test_upper_resistor_of_each_pair_has_its_vias_on_the_other_side():
    _, _, resistors = loop.floorplan(_cell())
    assert [device["guard_side"] for device in resistors] == ["l", "r"]


def test_device_that_no_pattern_names_is_refused():
    text = NETLIST.replace(".ends", "XMZZ VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1\n.ends")
    with pytest.raises(PasizerError, match="no shelf for XMZZ"):
        loop.floorplan(_cell(text))


def test_unequal_matched_pair_is_refused():
    text = NETLIST.replace("XMAB AB F AT AT sg13_lv_pmos w=8.0u", "XMAB AB F AT AT sg13_lv_pmos w=8.5u")
    assert text != NETLIST
    with pytest.raises(PasizerError, match="a matched group needs equal devices"):
        loop.floorplan(_cell(text))


def test_device_without_a_layout_rule_is_refused():
    text = NETLIST.replace(".ends", "XQ1 VSS VSS VSS npn13G2\n.ends")
    with pytest.raises(PasizerError, match="no layout rule for XQ1"):
        loop.floorplan(_cell(text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PasizerError, match="run pasizer netlist first"):
        loop.write_layout_script(tmp_path / "none.spice", tmp_path)
