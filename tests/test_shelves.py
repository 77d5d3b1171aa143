from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer.layout import channels, magfile, shelves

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
    [x] = [trunk[1] for trunk in plan.trunks if trunk[0] == net]
    return x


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
    channels = {net: channel for net, _, _, channel in plan.elements[0]["attach"]}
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
    assert sorted(trunk[0] for trunk in plan.trunks) == sorted(net for net, found in channels.items() if len(found) > 1)
    vias = plan.paint.on("via3")
    metal4 = plan.paint.on("metal4")
    for net, x, _, _, _ in plan.trunks:
        for track in plan.tracks:
            if track["net"] == net:
                assert track["left"] < x < track["right"]
                assert any(box[0] < x < box[2] and box[1] < track["y"] < box[3] for box in vias)
                assert any(box[0] < x < box[2] and box[1] < track["y"] < box[3] for box in metal4)


def test_trunks_of_two_nets_keep_their_spacing():
    plan = _two_shelves()
    plan.wire()
    trunks = plan.trunks
    for first in range(len(trunks)):
        for second in range(first + 1, len(trunks)):
            (_, x1, w1, _, _), (_, x2, w2, _, _) = trunks[first], trunks[second]
            assert abs(x1 - x2) >= (w1 + w2) / 2 + shelves.TRACK_SPACE - 1e-9


def test_trunk_moves_off_a_keepout():
    free = _two_shelves()
    free.wire()
    x = _trunk_x(free, "A")
    blocked = _two_shelves()
    blocked.elements[0]["keepouts"].append((x - 0.2, -100.0, x + 0.2, 100.0))
    blocked.wire()
    moved = _trunk_x(blocked, "A")
    assert abs(moved - x) >= 0.2 + shelves.KEEPOUT + shelves.TRACK / 2 - 1e-9


def test_no_room_for_a_trunk_fails():
    plan = _two_shelves()
    plan.elements[0]["keepouts"].append((-100.0, -100.0, 100.0, 100.0))
    with pytest.raises(PasizerError, match="no room for the metal4 trunk"):
        plan.wire()


# GUARD RING
def test_ring_closes_around_the_shelves_on_its_net():
    plan = _two_shelves()
    plan.wire(ring_net="VSS")
    left = min(element["box"][0] for element in plan.elements)
    bottom = min(element["box"][1] for element in plan.elements)
    diffusion = plan.paint.on("psubdiff")
    assert len(diffusion) == 4
    ring = (min(b[0] for b in diffusion), min(b[1] for b in diffusion),
            max(b[2] for b in diffusion), max(b[3] for b in diffusion))
    # inner edge RING_GAP from the contents
    assert ring[0] + shelves.RING_WIDTH == pytest.approx(left - shelves.RING_GAP)
    assert ring[1] + shelves.RING_WIDTH == pytest.approx(bottom - shelves.RING_GAP)
    x = _trunk_x(plan, "VSS")
    trunk = [box for box in plan.paint.on("metal4") if box[0] < x < box[2]]
    assert min(box[1] for box in trunk) < ring[1] + shelves.RING_WIDTH / 2
    assert max(box[3] for box in trunk) > ring[3] - shelves.RING_WIDTH / 2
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


# CHANNEL PACKING
def _width(net):
    return 1.0 if net == "VSS" else 0.2


def test_nets_apart_share_a_level_and_overlapping_ones_stack():
    spans = {"A": (0.0, 2.0), "B": (2.5, 4.0), "C": (1.0, 3.0)}
    found = channels.pack(spans, [], 1.0, True, _width, 0.26, 1.0)
    # by hand: A and B lie 0.5 apart, past 0.26, so both sit on the first level; C overlaps them
    assert found["A"] == found["B"] == pytest.approx((1.1, 0.2))
    assert found["C"][0] == pytest.approx(1.0 + 0.2 + 0.26 + 0.1)


@pytest.mark.parametrize("gap", [0.26, 0.2599])
def test_tracks_just_inside_the_spacing_stack(gap):
    found = channels.pack({"A": (0.0, 1.0), "B": (1.0 + gap, 2.0)}, [], 0.0, True, _width, 0.26, 1.0)
    shared = found["A"][0] == pytest.approx(found["B"][0])
    assert shared == (gap >= 0.26)


@pytest.mark.parametrize("order", [1, -1])
def test_short_net_goes_nearest_the_devices_in_either_order(order):
    spans = dict(list({"LONG": (0.0, 10.0), "SHORT": (4.0, 5.0)}.items())[::order])
    found = channels.pack(spans, [], 0.0, True, _width, 0.26, 1.0)
    assert found["SHORT"][0] < found["LONG"][0]


def test_track_clears_a_tall_device_only_over_it():
    floor = [(0.0, 2.0, 5.0)]
    found = channels.pack({"OVER": (1.0, 3.0), "BESIDE": (3.5, 5.0)}, floor, 1.0, True, _width, 0.26, 1.0)
    assert found["OVER"][0] == pytest.approx(5.0 + 1.0 + 0.1)
    assert found["BESIDE"][0] == pytest.approx(1.1)


def test_lower_channel_packs_downwards():
    found = channels.pack({"A": (0.0, 1.0)}, [(0.0, 1.0, -0.5)], -1.0, False, _width, 0.26, 1.0)
    assert found["A"][0] == pytest.approx(-1.6)


def test_track_without_extent_is_refused():
    with pytest.raises(PasizerError, match="no extent"):
        channels.pack({"A": (2.0, 1.0)}, [], 0.0, True, _width, 0.26, 1.0)


# SUBCELLS
def _abstract(name, net_left, net_right, wall):
    """A 12 by 4 um subcell with a track of P and, on the same level, a foreign track that walls it in."""
    tracks = [{"net": "P", "y": 1.0, "width": 0.2, "left": net_left, "right": net_right}]
    return {"cell": name, "bbox": (0.0, 0.0, 12.0, 4.0), "tracks": tracks, "pins": {}, "keepouts": [],
            "metal3": [(net_left, 0.9, net_right, 1.1), (wall[0], 0.9, wall[1], 1.1)]}


def test_subcell_tracks_that_no_one_trunk_reaches_meet_on_a_jog():
    plan = shelves.Plan("test", [])
    plan.block(_abstract("low", 0.0, 2.0, (2.5, 12.0)), "XLOW", {"P": "P"})
    plan.block(_abstract("high", 9.0, 12.0, (0.0, 8.0)), "XHIGH", {"P": "P"})
    plan.wire(label=False)
    lower, upper = sorted((trunk for trunk in plan.trunks if trunk[0] == "P"), key=lambda trunk: trunk[3])
    # by hand: the lower track may grow to 2.5 - 0.26 - 0.4, the upper one down to 8.0 + 0.26 + 0.4
    assert lower[1] <= 1.84 + 1e-9 and upper[1] >= 8.66 - 1e-9
    [jog] = [track for track in plan.tracks if track["channel"] != int(track["channel"])]
    assert jog["left"] < lower[1] and upper[1] < jog["right"]
    low_box, high_box = plan.elements[0]["box"], plan.elements[1]["box"]
    assert low_box[3] < jog["y"] < high_box[1]


def test_subcell_track_that_reaches_the_other_needs_no_jog():
    plan = shelves.Plan("test", [])
    plan.block(_abstract("low", 0.0, 6.0, (6.5, 12.0)), "XLOW", {"P": "P"})
    plan.block(_abstract("high", 5.0, 12.0, (0.0, 4.0)), "XHIGH", {"P": "P"})
    plan.wire(label=False)
    [trunk] = plan.trunks
    assert 5.0 <= trunk[1] <= 6.0
    assert all(track["channel"] == int(track["channel"]) for track in plan.tracks)
