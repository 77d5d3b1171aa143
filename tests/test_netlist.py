from collections import Counter
from pathlib import Path

import pytest

from pasizer import design
from pasizer.netlist import render_cell
from pasizer.spice import parse_subckt, value_um

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["VDD", "VSS", "VDDL", "RF_IN", "DATA", "VCTRL", "G1", "PA_OUT"]


@pytest.fixture(scope="module")
def cell():
    data = design.load()
    return data, parse_subckt(render_cell("pa_switch", data, design.DEFAULT_PATH), "pa_switch")


def test_ports(cell):
    _, subckt = cell
    assert subckt["ports"] == PORTS


def test_device_count_follows_the_design(cell):
    data, subckt = cell
    stages = len(data["driver"]["wn_um"])
    expected = Counter({
        "sg13_lv_nmos": 2 + stages + 2,        # NAND pair, one per stage, M1 and M2
        "sg13_lv_pmos": 2 + stages + 1,        # NAND pair, one per stage, rise-time PMOS
        "rppd": 1,
        "cap_cmim": 1,
    })
    assert Counter(device["model"] for device in subckt["devices"]) == expected


def test_sizes_follow_the_design(cell):
    data, subckt = cell
    devices = {device["name"]: device for device in subckt["devices"]}
    assert value_um(devices["XM1"]["params"]["w"]) == data["switch"]["w1_um"]
    assert value_um(devices["XM2"]["params"]["w"]) == data["switch"]["w2_um"]
    assert value_um(devices["XMPR"]["params"]["w"]) == data["driver"]["rise_wp_um"]
    for stage in range(3):
        assert value_um(devices[f"XMN{stage + 1}"]["params"]["w"]) == data["driver"]["wn_um"][stage]
        assert value_um(devices[f"XMP{stage + 1}"]["params"]["w"]) == data["driver"]["wp_um"][stage]


def test_switch_and_cascode_wiring(cell):
    _, subckt = cell
    devices = {device["name"]: device["nodes"] for device in subckt["devices"]}
    assert devices["XM1"] == ["X", "G1", "VSS", "VSS"]
    assert devices["XM2"] == ["PA_OUT", "CG", "X", "VSS"]
    assert devices["XMP3"][2] == "VDD"           # last stage on the unfiltered supply
    assert devices["XMPR"][1] == "VCTRL"


def test_committed_netlist_is_current(cell):
    data, _ = cell
    committed = (ROOT / "cells/pa_switch.spice").read_text()
    assert committed == render_cell("pa_switch", data, design.DEFAULT_PATH)
