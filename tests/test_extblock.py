import klayout.db as db
import pytest

from pasizer import PasizerError
from pasizer.layout.extblock import add_extblock


def _gds(path, cell_name, poly_box):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell(cell_name)
    child.shapes(layout.layer(5, 0)).insert(db.DBox(*poly_box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 20))))
    layout.write(str(path))


def test_marker_covers_the_poly_with_margin(tmp_path):
    _gds(tmp_path / "in.gds", "rppd_ABC", (-0.25, -2.93, 0.25, 2.93))
    assert add_extblock(tmp_path / "in.gds", tmp_path / "out.gds") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    marker = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(111, 0)))
    # by hand: the poly box grown by 0.2 um on each side, moved with the instance
    assert marker.bbox().to_dtype(layout.dbu) == db.DBox(9.55, 16.87, 10.45, 23.13)


def test_gds_without_rppd_fails(tmp_path):
    _gds(tmp_path / "in.gds", "sg13_lv_nmos_ABC", (0, 0, 1, 1))
    with pytest.raises(PasizerError, match="no rppd cell"):
        add_extblock(tmp_path / "in.gds", tmp_path / "out.gds")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PasizerError, match="cannot read"):
        add_extblock(tmp_path / "none.gds", tmp_path / "out.gds")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "in.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(PasizerError, match="cannot read"):
        add_extblock(tmp_path / "in.gds", tmp_path / "out.gds")
