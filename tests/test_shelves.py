from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer.layout import magfile, shelves

HERE = Path(__file__).parent
NMOS = magfile.read(HERE / "fixtures/sg13_lv_nmos_w0p6.mag")


def _nmos(name, drain, gate, source, bulk="VSS"):
    return {"name": name, "model": "sg13_lv_nmos", "nodes": [drain, gate, source, bulk],
            "params": {"w": "0.6u", "l": "0.13u", "ng": "1"}}


def _cap(name, top, bottom, half=5.0):
    device = {"name": name, "model": "cap_cmim", "nodes": [top, bottom], "params": {"w": "10u", "l": "10u"}}
    shape = {"rects": {"metal5": [(-half - 0.6, -half - 0.6, half + 0.6, half + 0.6)],
                       "mimcapcontact": [(-half + 0.2, -half + 0.2, half - 0.2, half - 0.2)]},
             "labels": {}, "fixed": (-half - 0.6, -half - 0.6, half + 0.6, half + 0.6),
             "bbox": (-half - 0.6, -half - 0.6, half + 0.6, half + 0.6)}
    return shelves.Item(device, shape)


def _item(*nodes, name="XM"):
    return shelves.Item(_nmos(name, *nodes), NMOS)


def _two_shelves(ports=("A", "VSS")):
    plan = shelves.Plan("test", list(ports))
    plan.shelf([[_item("A", "B", "VSS", name="XM1")], [_item("B", "A", "VSS", name="XM2")]])
    plan.shelf([[_item("A", "C", "VSS", name="XM3")]])
    return plan


def _trunk_x(plan, net):
    return plan.trunks[net][0]


# GEOMETRY
def test_box_turns_clockwise():
    # by hand: (x, y) goes to (y, -x), so a box right of the origin ends below it
    assert shelves.turned_box((1, 0, 3, 1)) == (0, -3, 1, -1)
    box = (0.5, -1.0, 2.0, 3.0)
    for _ in range(4):
        box = shelves.turned_box(box)
    assert box == (0.5, -1.0, 2.0, 3.0)


def test_turned_item_moves_its_terminals_with_it():
    plain = _item("D", "G", "S")
    turned = shelves.Item(_nmos("XM", "D", "G", "S"), NMOS, turned=True)
    for (net, x, y, _, _), (net_turned, x_turned, y_turned, _, _) in zip(plain.terminals, turned.terminals):
        assert net == net_turned and (x_turned, y_turned) == pytest.approx((y, -x))
    assert (turned.width, turned.height) == pytest.approx((plain.height, plain.width))


# STACKING
def test_stacked_devices_leave_away_from_each_other():
    lower, upper = _item("D", "G", "S", name="XA"), _item("D", "G", "S", name="XB")
    shelves.Plan("test", []).shelf([[lower, upper]])
    assert (lower.forced, upper.forced) == ("down", "up")
    assert lower.nets("up") == set() and upper.nets("down") == set()


def test_three_items_do_not_stack():
    with pytest.raises(PasizerError, match="at most two items"):
        shelves.Plan("test", []).shelf([[_item("A", "B", "C", name=f"X{k}") for k in range(3)]])


@pytest.mark.parametrize("lower, upper", [(("F", "VSS"), ("T", "VDD")), (("T", "VDD"), ("F", "VSS"))])
def test_capacitors_stack_only_on_one_bottom_net(lower, upper):
    with pytest.raises(PasizerError, match="one bottom-plate net"):
        shelves.Plan("test", []).shelf([[_cap("XC1", *lower), _cap("XC2", *upper)]])


def test_upper_capacitor_on_another_top_net_leaves_upwards():
    lower, upper = _cap("XCF", "F", "VSS"), _cap("XCT", "T", "VSS")
    plan = shelves.Plan("test", [])
    plan.shelf([[lower, upper]])
    assert not lower.island_up and upper.island_up
    channels = {net: channel for net, _, _, channel in plan.attach}
    assert channels["T"] == 1 and channels["F"] == 0


def test_capacitor_units_on_one_net_both_leave_downwards():
    lower, upper = _cap("XCV1", "VCTRL", "VSS"), _cap("XCV2", "VCTRL", "VSS")
    shelves.Plan("test", []).shelf([[lower, upper]])
    assert not lower.island_up and not upper.island_up


# TRUNKS
def test_every_net_in_two_channels_gets_one_trunk():
    plan = _two_shelves()
    plan.wire()
    channels = {}
    for track in plan.tracks:
        channels.setdefault(track["net"], set()).add(track["channel"])
    assert set(plan.trunks) == {net for net, found in channels.items() if len(found) > 1}
    vias = plan.paint.on("via3")
    for net, (x, _, low, high) in plan.trunks.items():
        for track in plan.tracks:
            if track["net"] == net:
                assert low < track["y"] < high
                assert any(box[0] < x < box[2] and box[1] < track["y"] < box[3] for box in vias)


def test_trunks_of_two_nets_keep_their_spacing():
    plan = _two_shelves()
    plan.wire()
    trunks = list(plan.trunks.values())
    for first in range(len(trunks)):
        for second in range(first + 1, len(trunks)):
            (x1, w1, _, _), (x2, w2, _, _) = trunks[first], trunks[second]
            assert abs(x1 - x2) >= (w1 + w2) / 2 + shelves.TRACK_SPACE - 1e-9


def test_trunk_moves_off_a_keepout():
    free = _two_shelves()
    free.wire()
    x = _trunk_x(free, "A")
    blocked = _two_shelves()
    blocked.keepouts.append((x - 0.2, -100.0, x + 0.2, 100.0))
    blocked.wire()
    moved = _trunk_x(blocked, "A")
    assert abs(moved - x) >= 0.2 + shelves.KEEPOUT + shelves.TRACK / 2 - 1e-9


def test_no_room_for_a_trunk_fails():
    plan = _two_shelves()
    plan.keepouts.append((-100.0, -100.0, 100.0, 100.0))
    with pytest.raises(PasizerError, match="no room for the metal4 trunk"):
        plan.wire()


# GUARD RING
def test_ring_closes_around_the_shelves_on_its_net():
    plan = _two_shelves()
    plan.wire(ring_net="VSS")
    left = min(block[0] for block in plan.blocks)
    bottom = min(block[1] for block in plan.blocks)
    diffusion = plan.paint.on("psubdiff")
    assert len(diffusion) == 4
    ring = (min(b[0] for b in diffusion), min(b[1] for b in diffusion),
            max(b[2] for b in diffusion), max(b[3] for b in diffusion))
    # inner edge RING_GAP from the contents
    assert ring[0] + shelves.RING_WIDTH == pytest.approx(left - shelves.RING_GAP)
    assert ring[1] + shelves.RING_WIDTH == pytest.approx(bottom - shelves.RING_GAP)
    x, _, low, high = plan.trunks["VSS"]
    assert low < ring[1] + shelves.RING_WIDTH / 2 and high > ring[3] - shelves.RING_WIDTH / 2
    ties = [box for box in plan.paint.on("via1") if box[0] < x < box[2]]
    assert len(ties) == 2


# LABELS
def test_each_port_is_labelled_once():
    plan = _two_shelves(ports=("A", "B", "VSS"))
    plan.wire()
    names = [label[0] for label in plan.paint.labels]
    assert sorted(names) == ["A", "B", "VSS"] and not plan.missing_labels


def test_port_without_a_track_is_reported():
    plan = _two_shelves(ports=("A", "NOWHERE"))
    plan.wire()
    assert plan.missing_labels == {"NOWHERE"}


# FLOORPLAN HELPERS
def test_expand_keeps_pattern_order_then_netlist_order():
    devices = [_nmos(name, "A", "B", "C") for name in ("XMB2", "XMA1", "XMB1")]
    taken = set()
    assert [d["name"] for d in shelves.expand(["XMA*", "XMB*"], devices, taken)] == ["XMA1", "XMB2", "XMB1"]
    assert taken == {"XMA1", "XMB1", "XMB2"}
    with pytest.raises(PasizerError, match="no device matches XMB\\*"):
        shelves.expand(["XMB*"], devices, taken)


def test_dummy_ties_every_terminal_to_one_net():
    device = _nmos("XMAA", "AA", "T", "AT", "AT")
    copy = shelves.dummy(device, "VDDL", "XDUMMYL")
    assert copy["nodes"] == ["VDDL"] * 4 and copy["params"] == device["params"]
    copy["params"]["w"] = "1u"
    assert device["params"]["w"] == "0.6u"
