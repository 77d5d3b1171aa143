import importlib.util
from pathlib import Path

import pytest

from pasizer.ngspice import SimulationError

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("driver_wiring", HERE.parent / "studies/driver_wiring/run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)
CASES = HERE / "cases/driver_wiring"


def test_wire_capacitance_adds_every_piece_of_a_net():
    totals = study.wire_capacitance((CASES / "extracted_small.spice").read_text(), ["D1", "NANDO", "G1"])
    # by hand: d1 has 1.5 fF and 0.5 fF on its pieces and 0.25 fF to nando
    assert totals["d1"] == pytest.approx(2.25e-15)
    assert totals["nando"] == pytest.approx(0.25e-15)
    assert totals["g1"] == pytest.approx(2e-15)


def test_a_capacitor_between_two_pieces_of_one_net_counts_once():
    netlist = "C0 d1__a_1t0 d1 1f\n"
    assert study.wire_capacitance(netlist, ["D1"])["d1"] == pytest.approx(1e-15)


def test_netlist_without_wiring_fails():
    with pytest.raises(SimulationError, match="no wiring capacitance"):
        study.wire_capacitance("X0 a b c d sg13_lv_nmos w=1u\n", ["D1"])


def test_garbled_capacitor_fails():
    with pytest.raises(SimulationError, match="not understood"):
        study.wire_capacitance((CASES / "garbled.spice").read_text(), ["D1"])


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("250a", 250e-18), ("2e-15", 2e-15), ("0.3p", 0.3e-12)])
def test_capacitance_units(text, value):
    assert study.farads(text) == pytest.approx(value)


def test_scaling_touches_only_the_nets_named():
    text = (CASES / "extracted_small.spice").read_text()
    out = study.scaled(text, ["D1"], 0.25)
    before = study.wire_capacitance(text, ["D1", "G1"])
    after = study.wire_capacitance(out, ["D1", "G1"])
    assert after["d1"] == pytest.approx(before["d1"] / 4)
    assert after["g1"] == pytest.approx(before["g1"])
    assert "R0 d1__a_1_2t0 d1 12.5" in out


def test_crossing_interpolates_between_sweep_points():
    # by hand: 20% at 0.80 V and 30% at 0.85 V put 25% at 0.825 V
    assert study.crossing([(0.75, 0.0), (0.80, 20.0), (0.85, 30.0)], 25.0) == pytest.approx(0.825)


@pytest.mark.parametrize("points", [[(0.7, 0.0), (0.8, 24.99)], [(0.7, 10.0), (0.8, 5.0)]])
def test_crossing_that_is_never_reached_is_none(points):
    assert study.crossing(points, 25.0) is None
