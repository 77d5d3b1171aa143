import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pasizer import PasizerError, cli
from pasizer.layout import top
from pasizer.layout.cell import run_magic
from pasizer.spice import parse_subckt

ROOT = Path(__file__).parent.parent
SIDE_UM = 200.0  # ook_pa within 200 by 200 um
PORTS = parse_subckt((ROOT / "cells/ook_pa.spice").read_text(), "ook_pa")["ports"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    assert cli.main(["layout", "--out", str(out)]) == 0
    for cell in cli.LAYOUT_CELLS:
        run_magic(out, f"{cell}.tcl")
    return out


def test_block_fits_its_area(built):
    layout = db.Layout()
    layout.read(str(built / "ook_pa.gds"))
    box = layout.cell("ook_pa").dbbox()
    assert box.width() <= SIDE_UM and box.height() <= SIDE_UM


def test_ports_are_labelled_in_netlist_order(built):
    script = (built / "ook_pa.tcl").read_text()
    ports = re.findall(r"^label (\S+) FreeSans .*\nport make (\d+)$", script, re.MULTILINE)
    assert [name for name, _ in ports] == PORTS
    assert [int(index) for _, index in ports] == list(range(1, len(PORTS) + 1))


def test_probed_inner_nets_are_labelled_without_ports(built):
    script = (built / "ook_pa.tcl").read_text()
    plain = re.findall(r"^label (\S+) FreeSans .*\n(?!port make)", script, re.MULTILINE)
    assert sorted(plain) == sorted(["G1", "VDDL", "xpa_x", "xloop_f", "xloop_t"])


def test_subcells_are_placed_once_each(built):
    script = (built / "ook_pa.tcl").read_text()
    assert sorted(re.findall(r"^getcell (\S+) ", script, re.MULTILINE)) == ["duty_loop", "pa_switch"]


def test_probe_label_is_the_flat_name():
    assert top.probe_label("XLOOP", "F") == "xloop_f"


def test_missing_abstract_fails(tmp_path):
    with pytest.raises(PasizerError, match="cannot read .*pa_switch.json"):
        top.write_layout_script(ROOT / "cells/ook_pa.spice", tmp_path)


def test_port_that_reaches_no_pin_fails(built, tmp_path):
    for cell in ("pa_switch", "duty_loop"):
        shutil.copy(built / f"{cell}.json", tmp_path)
    abstract = json.loads((tmp_path / "pa_switch.json").read_text())
    del abstract["pins"]["RF_IN"]
    (tmp_path / "pa_switch.json").write_text(json.dumps(abstract))
    with pytest.raises(PasizerError, match="port RF_IN reaches no pin"):
        top.write_layout_script(ROOT / "cells/ook_pa.spice", tmp_path)


def test_one_netlist_for_every_cell_is_refused(capsys):
    assert cli.main(["layout", "--netlist", "cells/ook_pa.spice"]) == 2
    assert "give --cell too" in capsys.readouterr().err
