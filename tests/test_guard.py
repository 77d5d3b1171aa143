import klayout.db as db
import pytest

from pasizer import cli, guard

ACTIV, GATPOLY, CONT, PSD, MIM, POLYRES = (1, 0), (5, 0), (6, 0), (14, 0), (36, 0), (128, 0)
METAL1, VIA1, METAL2, METAL2_TEXT = (8, 0), (19, 0), (10, 0), (10, 25)
LOOP_AT = (10.0, 20.0)
RING = (0.0, 0.0, 40.0, 20.0)
WIDTH = 0.6
SIDES = ("bottom", "top", "left", "right")


def _boxes(layout, boxes):
    return db.Region([db.DBox(*box).to_itype(layout.dbu) for box in boxes])


def _ring(layout, outer, width, gaps=()):
    """Four abutting sides, as Magic writes them."""
    left, bottom, right, top = outer
    sides = _boxes(layout, [(left, bottom, right, bottom + width), (left, top - width, right, top),
                            (left, bottom + width, left + width, top - width),
                            (right - width, bottom + width, right, top - width)])
    return sides - _boxes(layout, gaps) if gaps else sides


def _paint(layout, cell, layer, shapes):
    cell.shapes(layout.layer(*layer)).insert(shapes)


def _contacts(layout, outer, width, sides, bare=()):
    left, bottom, right, top = outer
    middle = width / 2
    centers = []
    for step in range(int((right - left) / 0.5)):
        x = left + 0.5 + 0.5 * step
        centers += [(x, bottom + middle)] * ("bottom" in sides) + [(x, top - middle)] * ("top" in sides)
    for step in range(int((top - bottom) / 0.5)):
        y = bottom + 0.5 + 0.5 * step
        centers += [(left + middle, y)] * ("left" in sides) + [(right - middle, y)] * ("right" in sides)
    contacts = _boxes(layout, [(x - 0.08, y - 0.08, x + 0.08, y + 0.08) for x, y in centers
                               if left < x < right and bottom < y < top])
    return contacts.outside(_boxes(layout, bare))


def _devices(layout):
    mos = layout.create_cell("sg13_lv_nmos_TEST")
    _paint(layout, mos, ACTIV, _boxes(layout, [(-0.4, -0.5, 0.4, 0.7)]) + _ring(layout, (-0.9, -1.9, 0.9, 1.9), 0.3))
    _paint(layout, mos, PSD, _ring(layout, (-0.93, -1.93, 0.93, 1.93), 0.36))
    _paint(layout, mos, GATPOLY, _boxes(layout, [(-0.065, -0.9, 0.065, 0.9)]))
    resistor = layout.create_cell("rppd_TEST")
    _paint(layout, resistor, POLYRES, _boxes(layout, [(-0.25, -2.5, 0.25, 2.5)]))
    _paint(layout, resistor, GATPOLY, _boxes(layout, [(-0.25, -2.93, 0.25, -2.5), (-0.25, 2.5, 0.25, 2.93)]))
    _paint(layout, resistor, ACTIV, _ring(layout, (-0.96, -3.64, 0.96, 3.64), 0.3))
    _paint(layout, resistor, PSD, _boxes(layout, [(-0.99, -3.67, 0.99, 3.67)]))
    capacitor = layout.create_cell("cap_cmim_TEST")
    _paint(layout, capacitor, MIM, _boxes(layout, [(-2.5, -2.5, 2.5, 2.5)]))
    return mos, resistor, capacitor


def _place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def _gds(path, ring=True, p_gaps=(), metal_gaps=(), contact_sides=SIDES, bare=(), label="VSS", joined=True,
         outside=False, loop_name="duty_loop", loops=1, alone=False, devices=True, decoys=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = None if alone else layout.create_cell("ook_pa")
    loop = layout.create_cell(loop_name)
    if devices:
        mos, resistor, capacitor = _devices(layout)
        for x in (5.0, 10.0, 15.0):
            _place(loop, mos, x, 5.0)
        _place(loop, resistor, 22.0, 8.0)
        _place(loop, capacitor, 32.0, 10.0)
    if outside:
        _place(loop, mos, 50.0, 10.0)

    # ring and decoy rings, in the order given
    rings = [(RING, WIDTH, p_gaps)] * ring + list(decoys)
    for outer, width, gaps in rings:
        own = outer == RING
        _paint(layout, loop, ACTIV, _ring(layout, outer, width, gaps))
        _paint(layout, loop, PSD, _ring(layout, outer, width))
        contacts = _contacts(layout, outer, width, contact_sides if own else SIDES, bare if own else ())
        _paint(layout, loop, CONT, contacts)
        _paint(layout, loop, METAL1, _ring(layout, outer, width, metal_gaps if own else ()))

    # VSS strap from the bottom side, in the top cell's coordinates
    holder, dx, dy = (loop, 0.0, 0.0) if alone else (top, *LOOP_AT)
    if joined:
        _paint(layout, holder, VIA1, _boxes(layout, [(dx + 19.9, dy + 0.2, dx + 20.1, dy + 0.4)]))
    _paint(layout, holder, METAL2, _boxes(layout, [(dx + 19.5, dy - 5.0, dx + 20.5, dy + 0.6)]))
    holder.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText(label, db.DTrans(db.DVector(dx + 20.0, dy - 4.5))))

    for copy in range(loops if top is not None else 0):
        _place(top, loop, LOOP_AT[0] + 60.0 * copy, LOOP_AT[1])
    layout.write(str(path))
    return path


def _fails(tmp_path, pattern, **options):
    path = _gds(tmp_path / "loop.gds", **options)
    with pytest.raises(guard.GuardFailure, match=pattern):
        guard.check(path)


# PASS
def test_good_ring_passes(tmp_path, capsys):
    path = _gds(tmp_path / "ook_pa.gds")
    assert guard.main([str(path)]) == 0
    assert capsys.readouterr().out == f"check-guard: {path}: ring closed around 5 devices, on VSS\n"


def test_duty_loop_alone_passes(tmp_path):
    assert guard.check(_gds(tmp_path / "duty_loop.gds", alone=True)) == 5


# around one MOS at (5, 5) and around the MOS at (5, 5) with the one at (10, 5)
SMALL = ((3.4, 2.6, 6.6, 7.4), 0.3, ())
MIDDLE = ((2.0, 1.5, 12.5, 8.5), 0.6, ())


@pytest.mark.parametrize("order", [(SMALL, MIDDLE), (MIDDLE, SMALL)])
def test_ring_holding_most_devices_is_taken(tmp_path, order):
    assert guard.check(_gds(tmp_path / "loop.gds", decoys=order)) == 5


@pytest.mark.parametrize("order", [(SMALL, MIDDLE), (MIDDLE, SMALL)])
def test_partial_rings_alone_leave_devices_outside(tmp_path, order):
    # the middle ring holds two of five; the MOS at (15, 5) in the loop is the first one out
    _fails(tmp_path, r"sg13_lv_nmos_TEST at \(25\.000, 25\.100\) um lies outside the guard ring \(2 of 5", ring=False,
           decoys=order)


# RING
def test_missing_ring_fails(tmp_path):
    _fails(tmp_path, "no guard ring", ring=False)


GRID_STEP_GAP = (0.0, 10.0, 0.6, 10.005)  # left side
WIDE_GAP = (39.4, 10.0, 40.0, 10.5)  # right side


def test_grid_step_gap_in_pplus_fails(tmp_path):
    _fails(tmp_path, r"p\+ has a gap at \(10\.300, 30\.002\) um", p_gaps=[GRID_STEP_GAP])


def test_grid_step_gap_in_metal1_fails(tmp_path):
    _fails(tmp_path, r"Metal1 has a gap at \(10\.300, 30\.002\) um", metal_gaps=[GRID_STEP_GAP])


@pytest.mark.parametrize("order", [(GRID_STEP_GAP, WIDE_GAP), (WIDE_GAP, GRID_STEP_GAP)])
def test_widest_of_two_gaps_is_named(tmp_path, order):
    _fails(tmp_path, r"p\+ has a gap at \(49\.700, 30\.250\) um", p_gaps=order)


def test_device_outside_ring_fails(tmp_path):
    _fails(tmp_path, r"sg13_lv_nmos_TEST at \(60\.000, 30\.100\) um lies outside", outside=True)


def test_missing_contacts_on_one_side_fail(tmp_path):
    _fails(tmp_path, r"no contact within 1\.0 um of \(49\.700, 30\.000\) um", contact_sides=SIDES[:3])


@pytest.mark.parametrize("order", [((0.0, 8.0, 0.6, 12.0), (39.4, 2.0, 40.0, 18.0)),
                                   ((39.4, 2.0, 40.0, 18.0), (0.0, 8.0, 0.6, 12.0))])
def test_longest_bare_stretch_is_named(tmp_path, order):
    _fails(tmp_path, r"no contact within 1\.0 um of \(49\.700, 30\.000\) um", bare=order)


# VSS
def test_ring_on_another_net_fails(tmp_path):
    _fails(tmp_path, "not on VSS.*, only VDD$", label="VDD")


def test_ring_not_joined_fails(tmp_path):
    _fails(tmp_path, r"not on VSS: its Metal1 reaches no VSS label of ook_pa through metal and vias$", joined=False)


# INPUT
def test_missing_gds_fails(tmp_path, capsys):
    assert guard.main([str(tmp_path / "none.gds")]) == 2
    assert "cannot read the GDS: no such file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    assert guard.main([str(tmp_path / "garbled.gds")]) == 2
    assert "cannot read the GDS" in capsys.readouterr().err


def test_gds_without_loop_fails(tmp_path):
    _fails(tmp_path, "no cell duty_loop", loop_name="pa_switch")


def test_two_loops_fail(tmp_path):
    _fails(tmp_path, "2 placements of duty_loop", loops=2)


def test_loop_without_devices_fails(tmp_path):
    _fails(tmp_path, "no devices in duty_loop", devices=False)


def test_crash_is_a_fail(tmp_path, monkeypatch, capsys):
    def broken(*args):
        raise ValueError("broken")

    monkeypatch.setattr(guard, "find_ring", broken)
    assert guard.main([str(_gds(tmp_path / "loop.gds"))]) == 1
    assert "check crashed: ValueError" in capsys.readouterr().err


# CLI
def test_cli_exit_codes(tmp_path):
    assert cli.main(["check-guard", str(_gds(tmp_path / "good.gds"))]) == 0
    assert cli.main(["check-guard", str(_gds(tmp_path / "open.gds", ring=False))]) == 1
