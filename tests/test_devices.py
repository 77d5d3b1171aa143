import re

import pytest

from pasizer import PasizerError, bench, devices
from pasizer import design as design_file

BOARD_NETS = ("vdd", "0", "rf", "data", "pa_out", "vctrl")

TOP = """.subckt top A B VSS
XI A N1 VSS inner
XM0 N1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC N1 VSS cap_cmim w=10u l=10u
.ends
"""

INNER = """.subckt inner P Q VSS
XMA P G Q VSS sg13_lv_pmos w=1u l=0.13u ng=1
XMB Q G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR P G VSS rppd w=0.5u l=5u b=0
.ends
"""


@pytest.fixture(scope="module")
def files():
    return bench.cell_files(design_file.load())


@pytest.fixture(scope="module")
def flat(files):
    return {device.path: device for device in devices.mos_devices(files, "xblock", BOARD_NETS)}


# SMALL HIERARCHY
def test_ports_mapped_through_the_instance():
    found = devices.mos_devices({"top.spice": TOP, "inner.spice": INNER}, "x1", ["a", "b", "0"], top="top")
    by_path = {device.path: device for device in found}
    assert set(by_path) == {"x1.xi.xma", "x1.xi.xmb", "x1.xm0"}
    assert (by_path["x1.xi.xma"].drain, by_path["x1.xi.xma"].source) == ("a", "x1.n1")
    assert (by_path["x1.xi.xmb"].drain, by_path["x1.xi.xmb"].source) == ("x1.n1", "0")
    assert (by_path["x1.xm0"].drain, by_path["x1.xm0"].source) == ("x1.n1", "0")


def test_vds_expressions():
    assert devices.Device("x", "sg13_lv_pmos", "a", "x1.n1").vds == "abs(v(a)-v(x1.n1))"
    assert devices.Device("x", "sg13_lv_nmos", "x1.n1", "0").vds == "abs(v(x1.n1))"
    assert devices.Device("x", "sg13_lv_nmos", "0", "x1.n1").vds == "abs(v(x1.n1))"
    assert devices.Device("x", "sg13_lv_nmos", "0", "0").vds == "0"


def test_missing_subcircuit_fails():
    top = TOP.replace("inner", "nowhere")
    with pytest.raises(PasizerError, match="nowhere"):
        devices.mos_devices({"top.spice": top, "inner.spice": INNER}, "x1", ["a", "b", "0"], top="top")


def test_unknown_model_fails():
    inner = INNER.replace("sg13_lv_nmos", "sg13_hv_nmos")
    with pytest.raises(PasizerError, match="sg13_hv_nmos"):
        devices.mos_devices({"top.spice": TOP, "inner.spice": inner}, "x1", ["a", "b", "0"], top="top")


def test_count_mismatch_fails():
    # A device after .ends is in the text but in no subcircuit
    inner = INNER + "XMZ P G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
    with pytest.raises(PasizerError, match="flattened 3 MOS devices, the netlists hold 4"):
        devices.mos_devices({"top.spice": TOP, "inner.spice": inner}, "x1", ["a", "b", "0"], top="top")


def test_wrong_number_of_nets_fails():
    with pytest.raises(PasizerError, match="2 nets for the 3 ports"):
        devices.mos_devices({"top.spice": TOP, "inner.spice": INNER}, "x1", ["a", "b"], top="top")


# RENDERED CELLS
def test_count_against_the_rendered_netlists(files, flat):
    def count(text):
        return len(re.findall(r"^X\S+ .* sg13_lv_[np]mos ", text, re.MULTILINE))
    direct = count(files["ook_pa.spice"]) + count(files["pa_switch.spice"]) + count(files["duty_loop.spice"])
    assert direct == 82
    assert len(flat) == direct


def test_ports_mapped_through_both_levels(flat):
    assert (flat["xblock.xpa.xm2"].drain, flat["xblock.xpa.xm2"].source) == ("pa_out", "xblock.xpa.x")
    assert (flat["xblock.xpa.xm1"].drain, flat["xblock.xpa.xm1"].source) == ("xblock.xpa.x", "0")
    assert flat["xblock.xloop.xmhv"].source == "vctrl"
    assert flat["xblock.xloop.xmhf"].drain == "xblock.xloop.fr"


def test_device_between_two_ports(flat):
    # The last driver stage runs from VDD of the board to G1, a net inside ook_pa
    last = flat["xblock.xpa.xmp5"]
    assert (last.drain, last.source) == ("xblock.g1", "vdd")
    assert last.vds == "abs(v(xblock.g1)-v(vdd))"
    # VDDL is a port of both cells and a net of ook_pa
    assert flat["xblock.xloop.xmr1"].source == "xblock.vddl"


def test_saved_nets_leave_out_ground(flat):
    nets = devices.saved_nets(flat.values())
    assert "0" not in nets
    assert {"vdd", "pa_out", "vctrl", "xblock.g1", "xblock.vddl", "xblock.xloop.ao"} <= set(nets)
