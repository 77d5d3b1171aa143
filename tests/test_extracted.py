from pathlib import Path

import pytest

from pasizer import PasizerError, extracted
from pasizer.spice import parse_subckt

CASES = Path(__file__).resolve().parent / "cases" / "extracted"
SCHEMATIC = (CASES / "schematic.spice").read_text()
FLAT = (CASES / "top.spice").read_text()
INSTANCES = {"xtop": "top"}


@pytest.fixture
def cells():
    return {name: parse_subckt(SCHEMATIC, name) for name in ("top", "mid", "leaf")}


def flat(text=FLAT):
    return {"top.spice": text}


# NET NAMES
@pytest.mark.parametrize("path, name", [
    ("a", "a"),
    ("xu.p", "a"),  # port of mid
    ("xu.q", "b"),
    ("xu.out", "xu_out"),  # inner net of mid
    ("XU.OUT", "xu_out"),
    ("xu.xl1.x", "a"),  # port of leaf on a port of mid
    ("xu.xl1.y", "xu_inner"),  # port of leaf on an inner net of mid
    ("xu.xl1.z", "xu_xl1_z"),  # inner net two levels down
])
def test_flat_net(cells, path, name):
    assert extracted.flat_net(cells, "top", path) == name


def test_flat_net_through_a_device_fails(cells):
    with pytest.raises(PasizerError, match="xr in mid is a rppd"):
        extracted.flat_net(cells, "top", "xu.xr.1")


def test_flat_net_through_a_missing_instance_fails(cells):
    with pytest.raises(PasizerError, match="no instance xnone in mid"):
        extracted.flat_net(cells, "top", "xu.xnone.n")


# MIM UNITS
@pytest.mark.parametrize("path, unit", [("xu.xc1", "x7"), ("xu.xc2", "x3"), ("xu.xc3", "x5"), ("xu.xl1.xcl", "x2")])
def test_capacitor_units_in_netlist_order(cells, path, unit):
    assert extracted.capacitor_node(cells, flat(), "top", path) == unit


def test_capacitor_count_that_differs_fails(cells):
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith("X3 "))
    with pytest.raises(PasizerError, match="2 MIM units on xu_out in the schematic of top, 1 extracted"):
        extracted.capacitor_node(cells, flat(text), "top", "xu.xc1")


def test_capacitor_size_that_differs_fails(cells):
    text = FLAT.replace("X3 xu_out__label2xt1 VSS cap_cmim l=20u", "X3 xu_out__label2xt1 VSS cap_cmim l=10u")
    assert extracted.capacitor_node(cells, flat(text), "top", "xu.xc1") == "x7"
    with pytest.raises(PasizerError, match="x3 is 20 by 10 um"):
        extracted.capacitor_node(cells, flat(text), "top", "xu.xc2")


def test_capacitor_node_of_a_resistor_fails(cells):
    with pytest.raises(PasizerError, match="not a cap_cmim"):
        extracted.capacitor_node(cells, flat(), "top", "xu.xr")


# DECKS
def test_rewrite_moves_probes_and_starts(cells):
    deck = (".ic v(xtop.xu.out)=0.5 v(xtop.xu.xc2.1)=0.5 v(xtop.xu.xl1.xcl.1)=0\n"
            "wrdata a.txt v(xtop.xu.xl1.y) v(xtop.a) v(xtop.xu.q)\n")
    assert extracted.rewrite(deck, INSTANCES, cells, flat()) == (
        ".ic v(xtop.xu_out)=0.5 v(xtop.x3.1)=0.5 v(xtop.x2.1)=0\n"
        "wrdata a.txt v(xtop.xu_inner) v(xtop.a) v(xtop.b)\n")


def test_rewrite_leaves_other_instances_alone(cells):
    deck = "wrdata a.txt v(xother.xu.out) v(out)\n"
    assert extracted.rewrite(deck, INSTANCES, cells, flat()) == deck


def test_rewrite_refuses_a_device_probe(cells):
    with pytest.raises(PasizerError, match="renumbered"):
        extracted.rewrite("let id = @m.xtop.xu.xl1.xm1[id]\n", INSTANCES, cells, flat())


def test_rewrite_refuses_a_start_the_layout_lacks(cells):
    text = "\n".join(line for line in FLAT.splitlines() if "xu_xl1_z" not in line)
    assert extracted.rewrite("wrdata z.txt v(xtop.xu.xl1.z)\n", INSTANCES, cells, flat(text))
    with pytest.raises(PasizerError, match="xtop.xu_xl1_z"):
        extracted.rewrite(".ic v(xtop.xu.xl1.z)=0.3\n", INSTANCES, cells, flat(text))


# CELL FILES
def test_cell_files_of_a_folder(tmp_path):
    for cell in ("pa_switch", "duty_loop", "ook_pa"):
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}\n")
    assert extracted.cell_files(tmp_path) == {f"{cell}.spice": f"* {cell}\n"
                                              for cell in ("pa_switch", "duty_loop", "ook_pa")}


def test_cell_files_with_a_missing_file_fails(tmp_path):
    for cell in ("pa_switch", "duty_loop"):
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}\n")
    with pytest.raises(PasizerError, match="ook_pa.spice is missing"):
        extracted.cell_files(tmp_path)


# CELLS OF THE LAYOUT'S COMMIT
def test_committed_cells_of_a_commit():
    files = extracted.committed_cells("84ff154")
    assert set(files) == {"pa_switch.spice", "duty_loop.spice", "ook_pa.spice"}
    assert "XMP5 G1 D4 VDD VDD sg13_lv_pmos w=9.74u l=0.13u ng=1" in files["pa_switch.spice"]


def test_committed_cells_of_an_unknown_commit_fail():
    with pytest.raises(PasizerError, match="no cells/pa_switch.spice at commit 0000000"):
        extracted.committed_cells("0000000")
