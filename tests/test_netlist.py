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
        "sg13_lv_nmos": 2 + 1 + stages + 2,    # NAND pair, control NMOS, one per stage, M1 and M2
        "sg13_lv_pmos": 2 + 2 + stages,        # NAND pair, mirror diode and rise-time PMOS, one per stage
        "rppd": 2,                             # degeneration and cascode gate
        "cap_cmim": 2,                         # mirror gate and cascode gate
    })
    assert Counter(device["model"] for device in subckt["devices"]) == expected


def test_sizes_follow_the_design(cell):
    data, subckt = cell
    devices = {device["name"]: device for device in subckt["devices"]}
    assert value_um(devices["XM1"]["params"]["w"]) == data["switch"]["w1_um"]
    assert value_um(devices["XM2"]["params"]["w"]) == data["switch"]["w2_um"]
    assert devices["XM1"]["params"]["ng"] == str(data["switch"]["fingers1"])
    assert devices["XM2"]["params"]["ng"] == str(data["switch"]["fingers2"])
    control = data["control"]
    assert value_um(devices["XMPR"]["params"]["w"]) == control["rise_wp_um"]
    assert value_um(devices["XMPM"]["params"]["w"]) == control["mirror_wp_um"]
    assert value_um(devices["XMPR"]["params"]["l"]) == value_um(devices["XMPM"]["params"]["l"]) == control["mirror_l_um"]
    assert value_um(devices["XMC"]["params"]["w"]) == control["wn_um"]
    assert value_um(devices["XRC"]["params"]["l"]) == control["r_l_um"]
    for stage in range(len(data["driver"]["wn_um"])):
        assert value_um(devices[f"XMN{stage + 1}"]["params"]["w"]) == data["driver"]["wn_um"][stage]
        assert value_um(devices[f"XMP{stage + 1}"]["params"]["w"]) == data["driver"]["wp_um"][stage]


def test_switch_and_cascode_wiring(cell):
    _, subckt = cell
    devices = {device["name"]: device["nodes"] for device in subckt["devices"]}
    assert devices["XM1"] == ["X", "G1", "VSS", "VSS"]
    assert devices["XM2"] == ["PA_OUT", "CG", "X", "VSS"]
    last = max(int(name[3:]) for name in devices if name.startswith("XMP") and name[3:].isdigit())
    assert devices[f"XMP{last}"][:3] == ["G1", f"D{last - 1}", "VDD"]   # last stage on the unfiltered supply
    assert all(devices[f"XMP{stage}"][2] == "VDDL" for stage in range(2, last))


def test_control_stage_wiring(cell):
    _, subckt = cell
    devices = {device["name"]: device["nodes"] for device in subckt["devices"]}
    assert devices["XMC"] == ["PG", "VCTRL", "CS", "VSS"]
    assert devices["XRC"][:2] == ["CS", "VSS"]
    assert devices["XMPM"] == ["PG", "PG", "VDDL", "VDDL"]
    assert devices["XCPG"] == ["PG", "VDDL"]            # top plate on the mirror gate
    assert devices["XMPR"] == ["RS", "PG", "VDDL", "VDDL"]
    assert devices["XMP1"] == ["D1", "NANDO", "RS", "VDDL"]


def test_committed_netlist_is_current(cell):
    data, _ = cell
    committed = (ROOT / "cells/pa_switch.spice").read_text()
    assert committed == render_cell("pa_switch", data, design.DEFAULT_PATH)
