import copy
from collections import Counter
from pathlib import Path

import pytest

from pasizer import PasizerError, design
from pasizer.netlist import render_cell
from pasizer.spice import FINGER_MAX_UM, finger_count, mim_units, parse_subckt, value_um

ROOT = Path(__file__).resolve().parents[1]


def _cell(name, data=None):
    data = data or design.load()
    return parse_subckt(render_cell(name, data, design.DEFAULT_PATH), name)


def _devices(subckt):
    return {device["name"]: device for device in subckt["devices"]}


# PORTS AND COUNTS
def test_loop_ports():
    assert _cell("duty_loop")["ports"] == ["VDDL", "VSS", "G1", "DATA", "VCTRL"]


def test_top_ports():
    assert _cell("ook_pa")["ports"] == ["VDD", "VSS", "RF_IN", "DATA", "PA_OUT", "VCTRL"]


def test_loop_device_count_follows_the_design():
    data = design.load()
    loop = data["loop"]
    expected = Counter({
        # bias 2, sense 2, ladder, buffer 3, data inverter 1, VCTRL hold 1, amplifier 5, clamp ladder, clamp 4
        "sg13_lv_pmos": 2 + 2 + loop["reference"]["count"] + 3 + 1 + 1 + 5 + loop["clamp_reference"]["count"] + 4,
        # bias 2, sense 2, buffer 2, data inverter 1, hold 2, amplifier 4, clamp 5
        "sg13_lv_nmos": 2 + 2 + 2 + 1 + 2 + 4 + 5,
        "rppd": 2,
        # two filter MIMs and the VCTRL MIM in units no larger than the generator draws
        "cap_cmim": 2 + len(mim_units(loop["vctrl_cap"]["c_w_um"], loop["vctrl_cap"]["c_l_um"])),
    })
    assert Counter(device["model"] for device in _cell("duty_loop", data)["devices"]) == expected


def test_top_device_count_follows_the_design():
    data = design.load()
    top = data["top"]
    expected = Counter({
        "pa_switch": 1, "duty_loop": 1, "rppd": 1,
        "sg13_lv_nmos": top["vddl"]["gate_count"] + top["vdd"]["gate_count"],
    })
    assert Counter(device["model"] for device in _cell("ook_pa", data)["devices"]) == expected


def test_top_joins_the_cells():
    devices = _devices(_cell("ook_pa"))
    assert devices["XPA"]["nodes"] == ["VDD", "VSS", "VDDL", "RF_IN", "DATA", "VCTRL", "G1", "PA_OUT"]
    assert devices["XLOOP"]["nodes"] == ["VDDL", "VSS", "G1", "DATA", "VCTRL"]
    assert devices["XRL"]["nodes"][:2] == ["VDD", "VDDL"]
    assert all(device["nodes"] == ["VSS", "VDDL", "VSS", "VSS"]
               for name, device in devices.items() if name.startswith("XCL"))
    assert all(device["nodes"] == ["VSS", "VDD", "VSS", "VSS"]
               for name, device in devices.items() if name.startswith("XCD"))


# REFERENCE
@pytest.mark.parametrize("count", [4, 3])
def test_reference_ladder_has_each_bulk_on_its_source(count):
    data = design.load()
    data["loop"]["reference"]["count"] = count
    devices = _devices(_cell("duty_loop", data))
    ladder = [devices[f"XMR{unit}"]["nodes"] for unit in range(1, count + 1)]
    assert ladder[0][2] == "VDDL" and ladder[-1][0] == "VSS"
    for drain, gate, source, bulk in ladder:
        assert drain == gate and source == bulk
    for upper, lower in zip(ladder, ladder[1:]):
        assert upper[0] == lower[2]
    assert f"XMR{count + 1}" not in devices
    assert devices["XMTA"]["nodes"][1] == ladder[-1][2]   # buffer input on the lowest tap


def test_clamp_ladder_feeds_the_comparator():
    data = design.load()
    devices = _devices(_cell("duty_loop", data))
    count = data["loop"]["clamp_reference"]["count"]
    assert devices[f"XMK{count}"]["nodes"][:2] == ["VSS", "VSS"]
    assert devices["XMCA"]["nodes"][1] == devices[f"XMK{count}"]["nodes"][2]
    assert devices["XMCB"]["nodes"][1] == "F"


# SENSE, AMPLIFIER AND HOLD
def test_sense_path_is_two_inverters_in_phase_with_g1():
    devices = _devices(_cell("duty_loop"))
    assert devices["XMSP"]["nodes"][:3] == ["SB", "G1", "VDDL"] and devices["XMSN"]["nodes"][:3] == ["SB", "G1", "VSS"]
    assert devices["XMSQ"]["nodes"][:3] == ["SO", "SB", "VDDL"] and devices["XMSM"]["nodes"][:3] == ["SO", "SB", "VSS"]
    assert devices["XRF"]["nodes"][:2] == ["SO", "FR"]


def test_amplifier_sense():
    devices = _devices(_cell("duty_loop"))
    # the filter node's current is mirrored twice to source into AO, the tap's once to sink from it
    assert devices["XMAB"]["nodes"][:2] == ["AB", "F"] and devices["XMAA"]["nodes"][:2] == ["AA", "T"]
    assert devices["XMNM"]["nodes"][:2] == ["AM", "AB"] and devices["XMPO"]["nodes"][:3] == ["AO", "AM", "VDDL"]
    assert devices["XMNO"]["nodes"][:3] == ["AO", "AA", "VSS"]


def test_hold_switches():
    devices = _devices(_cell("duty_loop"))
    assert devices["XMHV"]["model"] == "sg13_lv_pmos" and devices["XMHV"]["nodes"] == ["AO", "DATAB", "VCTRL", "VCTRL"]
    assert devices["XMHF"]["model"] == devices["XMHT"]["model"] == "sg13_lv_nmos"
    assert devices["XMHF"]["nodes"][:3] == ["FR", "DATA", "F"] and devices["XMHT"]["nodes"][:3] == ["TR", "DATA", "T"]
    assert devices["XMHF"]["params"] == devices["XMHT"]["params"]
    assert devices["XRF"]["params"] == devices["XRT"]["params"] and devices["XCF"]["params"] == devices["XCT"]["params"]
    units = [name for name in devices if name.startswith("XCV")]
    assert units and all(devices[name]["nodes"] == ["VCTRL", "VSS"] for name in units)


def test_sizes_follow_the_design():
    data = design.load()
    loop = data["loop"]
    devices = _devices(_cell("duty_loop", data))
    assert value_um(devices["XMSP"]["params"]["w"]) == loop["sense"]["wp_um"][0]
    assert value_um(devices["XMSM"]["params"]["w"]) == loop["sense"]["wn_um"][1]
    assert value_um(devices["XMAB"]["params"]["w"]) == loop["amplifier"]["pair_w_um"]
    assert value_um(devices["XMPO"]["params"]["w"]) == loop["amplifier"]["source_w_um"]
    assert value_um(devices["XRF"]["params"]["l"]) == loop["filter"]["r_l_um"]
    area = sum(value_um(d["params"]["w"]) * value_um(d["params"]["l"]) for name, d in devices.items()
               if name.startswith("XCV"))
    assert area == pytest.approx(loop["vctrl_cap"]["c_w_um"] * loop["vctrl_cap"]["c_l_um"])
    assert value_um(devices["XMR1"]["params"]["l"]) == loop["reference"]["l_um"]
    top = _devices(_cell("ook_pa", data))
    assert value_um(top["XRL"]["params"]["l"]) == data["top"]["vddl"]["r_l_um"]


# DESIGN FILE
@pytest.mark.parametrize("key, value, message", [
    (("loop", "sense", "wp_um"), [1.8], "two sense inverters"),
    (("loop", "sense", "wp_um"), [1.8, 1.8, 1.8], "two sense inverters"),
    (("loop", "reference", "count"), 1, "two or more"),
    (("loop", "reference", "count"), 4.0, "two or more"),
    (("top", "vddl", "gate_count"), 0, "one or more"),
    (("loop", "hold", "vctrl_w_um"), -1.0, "must be positive"),
])
def test_bad_loop_sizes_are_refused(key, value, message):
    data = copy.deepcopy(design.load())
    node = data
    for part in key[:-1]:
        node = node[part]
    node[key[-1]] = value
    with pytest.raises(PasizerError, match=message):
        design.validate(data)


def test_missing_loop_section_is_refused():
    data = copy.deepcopy(design.load())
    del data["loop"]["clamp"]
    with pytest.raises(PasizerError, match="loop.clamp"):
        design.validate(data)


@pytest.mark.parametrize("cell", ["duty_loop", "ook_pa"])
def test_committed_netlist_is_current(cell):
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert committed == render_cell(cell, design.load(), design.DEFAULT_PATH)


# FINGERS AND MIM UNITS
@pytest.mark.parametrize("width, count", [
    (FINGER_MAX_UM, 1),              # at the limit, one finger
    (FINGER_MAX_UM + 0.005, 2),      # one grid step past it
    (24.0, 3),
    (64.0, 7),
    (0.5, 1),
])
def test_wide_devices_are_split_into_fingers(width, count):
    assert finger_count(width) == count


def test_every_mos_finger_is_within_the_limit():
    for cell in ("pa_switch", "duty_loop", "ook_pa"):
        for device in _cell(cell)["devices"]:
            if device["model"].startswith("sg13_lv_"):
                width = value_um(device["params"]["w"]) / int(device["params"]["ng"])
                assert width <= FINGER_MAX_UM + 1e-9, device["name"]


@pytest.mark.parametrize("width, length, units", [
    (30.0, 30.0, [(30.0, 30.0)]),                    # the largest plate the generator draws
    (30.01, 30.0, [(15.005, 30.0)] * 2),             # two grid steps wider: two units on the grid
    (40.0, 40.0, [(20.0, 20.0)] * 4),
    (10.5, 10.5, [(10.5, 10.5)]),
])
def test_large_mim_is_split_into_equal_units(width, length, units):
    assert mim_units(width, length) == units
