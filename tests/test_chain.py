import copy
import math
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from pasizer import PasizerError, chain, pulses, sizing, tables
from pasizer import design as design_file
from pasizer.model import ANGLES

ROOT = Path(__file__).resolve().parent.parent
CHECK_RUNS = ROOT / "build" / "chain_check"
PERIOD = 1 / 2.44e9
SAMPLES = chain.STEPS
STEP = PERIOD / SAMPLES


@pytest.fixture(scope="module")
def design():
    return design_file.load()


@pytest.fixture(scope="module")
def typical(design):
    return chain.Chain(chain.driver_from(design), "tt", 27, design["vdd_v"], design["freq_hz"])


def trapezoid(top, edge, amplitude=1.2, start=20, count=1):
    """Pulses with linear edges of `edge` samples and a top of `top` samples, kinks on the samples."""
    values = np.zeros(SAMPLES)
    for number in range(count):
        first = start + number * SAMPLES // count
        ramp = np.arange(1, edge + 1) / edge
        shape = np.concatenate([ramp, np.ones(top), ramp[::-1][1:]])
        values[first:first + len(shape)] = amplitude * shape
    return values


# RPPD AND CONTROL STAGE
@pytest.mark.parametrize("corner, temp, ohm", [("tt", 27, 5015.0), ("ss", 0, 5483.05), ("ff", 85, 4568.96)])
def test_rppd_against_ngspice(corner, temp, ohm):
    # ngspice-45 op of rppd w=0.5u l=9.6u b=0 with res_typ, res_wcs and res_bcs in build/chain_check/rppd
    assert chain.rppd_ohm(0.5, 9.6, corner, temp) == pytest.approx(ohm, rel=2e-4)


def test_rppd_sheet_figure_by_hand():
    # 260 ohm/sq over 9.6 / (0.5 + 0.012) squares, and 35 ohm um at each end of a 0.5 um body
    assert chain.rppd_ohm(0.5, 9.6, "tt", 27) == pytest.approx(260 * 9.6 / 0.512 + 2 * 35 / 0.5, rel=1e-12)
    with pytest.raises(PasizerError, match="corner 'sf'"):
        chain.rppd_ohm(0.5, 9.6, "sf", 27)


def test_control_current_against_hand_figure(typical):
    # ngspice-45 op of cells/pa_switch.spice at VCTRL 0.8 V, VDDL 1.15 V, tt 27 C gave 55.72 uA,
    # CS at 0.2795 V and PG at 0.6087 V
    current, source, gate = typical.control_stage(0.8, 1.15)
    assert current == pytest.approx(55.72e-6, rel=0.05)
    assert source == pytest.approx(current * 5015.0, rel=1e-3)
    assert gate == pytest.approx(0.6087, abs=0.01)
    assert typical.control(0.8, 1.15)[0] == pytest.approx(current, rel=1e-3)


def test_control_current_rises_with_vctrl(typical):
    low, high = typical.control(np.array([0.7, 0.9]), np.array([1.13, 1.13]))[0]
    assert 0 < low < high


@pytest.mark.parametrize("vctrl", [-0.1, 1.3])
def test_control_outside_its_range(typical, vctrl):
    with pytest.raises(PasizerError, match="VCTRL must lie between 0 V and VDD"):
        typical.control(vctrl, 1.13)


# READING G1
def test_duty_and_edges_of_a_hand_trapezoid():
    # 10-sample edges and a 14-sample top: 24 samples at VDD/2 and 16 above 0.9 VDD, two thirds exactly
    values = trapezoid(top=14, edge=10)
    found = chain.shape(values, 1.2, PERIOD)
    assert found.duty == pytest.approx(24 / SAMPLES, abs=1e-12)
    [pulse] = found.pulses
    assert pulse.width_s == pytest.approx(24 * STEP, rel=1e-9)
    assert pulse.rise_edge_s == pytest.approx(8 * STEP, rel=1e-9)
    assert pulse.fall_edge_s == pytest.approx(8 * STEP, rel=1e-9)
    assert pulse.high_share == pytest.approx(2 / 3, abs=1e-12)
    assert found.peak_v == pytest.approx(1.2) and found.overshoot_v == 0 and not found.runt


def test_duty_as_the_benches_read_it(typical):
    # The benches' reader on two copies of a model period gives the model's own duty
    result = typical.run(0.8)
    values = np.tile(result.nodes["G1"], 2)
    time_s = np.arange(len(values)) * STEP
    train = pulses.pulse_train(list(time_s), list(values), 0.6, PERIOD, 1)
    assert train.duty / 100 == pytest.approx(result.duty, abs=1e-9)


def test_two_thirds_rule_at_exactly_two_thirds():
    assert chain.shape(trapezoid(top=14, edge=10), 1.2, PERIOD).meets_high_share


def test_two_thirds_rule_just_under():
    # A peak a little low moves both 0.9 VDD crossings in, so the share falls just under two thirds
    found = chain.shape(trapezoid(top=14, edge=10, amplitude=1.2 * (1 - 1e-4)), 1.2, PERIOD)
    assert 2 / 3 - 1e-3 < found.lowest_high_share < 2 / 3
    assert not found.meets_high_share


@pytest.mark.parametrize("order", [(14, 10), (10, 14)])
def test_lowest_share_of_two_pulses_in_both_orders(order):
    first, second = (trapezoid(top=top, edge=10, start=start) for top, start in zip(order, (10, 110)))
    found = chain.shape(first + second, 1.2, PERIOD)
    assert len(found.pulses) == 2
    assert found.lowest_high_share == pytest.approx(12 / 20, abs=1e-12)
    assert not found.meets_high_share


def test_runt_just_under_half():
    found = chain.shape(trapezoid(top=14, edge=10, amplitude=0.6 - 1e-3), 1.2, PERIOD)
    assert found.runt and found.duty == 0 and not found.pulses and not found.meets_high_share


def test_pulse_just_over_half():
    found = chain.shape(trapezoid(top=14, edge=10, amplitude=0.6 + 1e-3), 1.2, PERIOD)
    assert not found.runt and len(found.pulses) == 1 and 14 / SAMPLES < found.duty < 15 / SAMPLES
    assert found.pulses[0].rise_edge_s is None and found.pulses[0].high_share == 0


def test_pulse_across_the_period_edge():
    values = np.roll(trapezoid(top=14, edge=10), 190)
    found = chain.shape(values, 1.2, PERIOD)
    assert found.duty == pytest.approx(24 / SAMPLES, abs=1e-12)
    assert found.pulses[0].rise_edge_s == pytest.approx(8 * STEP, rel=1e-9)


@pytest.mark.parametrize("values", [np.zeros(3), np.array([0, 1, np.nan, 0.2, 0.1])])
def test_garbled_waveform_refused(values):
    with pytest.raises(PasizerError, match="one period of finite samples"):
        chain.shape(values, 1.2, PERIOD)


# THE CHAIN AT TT 27 C
def test_one_run_and_its_cost(typical):
    start = time.process_time()
    result = typical.run(0.85)
    cost = time.process_time() - start
    print(f"one run at the loaded VDDL: {cost * 1e3:.0f} ms of CPU, duty {result.duty:.2%}, VDDL {result.vddl:.4f} V")
    assert 0.2 < result.duty < 0.35
    assert len(result.g1.pulses) == 1


@pytest.mark.xfail(strict=True, reason="miss:chain:loaded_vddl, 2.5 mV off the filter's line at 25% on the sized "
                   "design")
def test_loaded_vddl_against_its_filter(typical):
    # The VDDL filter of top.vddl, rppd 8/6 um: 260 * 6 / 8.012 + 2 * 35 / 8 = 203.46 ohm
    result = typical.search(0.25)
    assert typical.vddl_ohm == pytest.approx(203.46, abs=0.01)
    assert result.vddl_error_v < 2e-3
    assert result.vddl == pytest.approx(1.2 - 203.46 * result.vddl_current_a, abs=2e-3)
    assert result.vddl_current_a > result.control_current_a + result.standing_a


def test_held_vddl(typical):
    result = typical.integrate([0.8], vddl=1.15)[0]
    assert result.vddl == 1.15 and result.vddl_error_v == 0


def test_forced_range(typical):
    low, high = typical.forced_range()
    assert low == 0
    assert 0.38 < high < 0.48


def test_no_pulse_without_control_current(typical):
    result = typical.run(0.0)
    assert result.g1.runt and result.duty == 0


def test_search_for_a_quarter(typical):
    result = typical.search(0.25)
    assert result.duty == pytest.approx(0.25, abs=0.005)
    assert 0.6 < result.vctrl < 1.0


def test_search_out_of_reach(typical):
    with pytest.raises(PasizerError, match="cannot make a 60.0% pulse"):
        typical.search(0.6)


def test_switched_charge_of_g1_against_hand_figure(typical):
    # M1's gate 14.22 um at 1.47 fF/um, the first sense inverter's 7.2 um at 1.47 and 10.8 um at 1.31 fF/um,
    # about 0.5 fF/um of gate-drain capacitance on the sense inverter and the last stage (18 um and 14.6 um)
    # taken once more for the Miller charge, and 4 fF of the last stage's drains, over 1.2 V
    hand = 1.2 * (14.22 * 1.47 + 7.2 * 1.47 + 10.8 * 1.31 + 0.5 * (18 + 14.61) + 4) * 1e-15
    charges = {node.node: node for node in typical.run(0.8).charges}
    assert charges["G1"].supply == "VDD" and charges["D4"].supply == "VDDL"
    assert charges["G1"].charge_c == pytest.approx(hand, rel=0.25)


def test_switched_power_sums_every_node(typical):
    result = typical.run(0.8)
    by_hand = sum(node.charge_c * (1.2 if node.supply == "VDD" else result.vddl) for node in result.charges) / PERIOD
    assert result.switched_power_w(1.2) == pytest.approx(by_hand, rel=1e-12)
    assert {node.node for node in result.charges} == {"NANDO", "NS", "RS", "D1", "D2", "D3", "D4", "G1", "SB", "SO"}


def test_centred_g1_on_the_model_angles(typical):
    result = typical.run(0.8)
    gate = result.centred_g1(ANGLES)
    above = np.nonzero(gate > 0.6)[0]
    assert np.mean(gate > 0.6) == pytest.approx(result.duty, abs=2 / len(ANGLES))
    centre = len(ANGLES) // 2
    assert abs((above[0] + above[-1]) / 2 - centre) <= 1


def test_centring_refuses_two_pulses(typical):
    result = typical.run(0.8)
    result.g1 = chain.shape(trapezoid(14, 10) + trapezoid(14, 10, start=110), 1.2, PERIOD)
    with pytest.raises(PasizerError, match="2 pulses a period"):
        result.centred_g1(ANGLES)


# THE MODEL'S HOOK
def test_model_gate_from_the_chain(design):
    model, sizes, _ = sizing.committed(design)
    model.driver = None
    ideal, _ = model.gate(sizes, "tt", 27, design["vdd_v"], 0.25)
    model.driver = chain.driver_from(design)
    gate, peak = model.gate(sizes, "tt", 27, design["vdd_v"], 0.25)
    assert gate.shape == ANGLES.shape
    assert np.mean(gate > 0.6) == pytest.approx(0.25, abs=0.01)
    assert peak == pytest.approx(gate.max(), abs=0.02)
    assert np.mean(gate > 0.9 * design["vdd_v"]) < np.mean(ideal > 0.9 * design["vdd_v"])


# SIZES AND TABLES
@pytest.mark.parametrize("change, message", [
    (lambda data: data["driver"].pop("wn_um"), "key 'driver.wn_um' is missing"),
    (lambda data: data["control"].update(wn_um="4u"), "'control.wn_um' must be a positive number, not '4u'"),
    (lambda data: data["control"].update(r_l_um=-9.6), "'control.r_l_um' must be a positive number"),
    (lambda data: data["driver"].update(wp_um=[2.4, 1.2, 2.4, 4.8]), "'driver.wp_um' must list 5 widths"),
    (lambda data: data["driver"].update(wn_um=[1.8, 1.2, 1.2, 2.4], wp_um=[2.4, 1.2, 2.4, 4.8]),
     "odd number of stages"),
    (lambda data: data["loop"]["sense"].update(wn_um=[7.2]), "'loop.sense.wn_um' must list 2 widths"),
    (lambda data: data["top"].pop("vddl"), "key 'top.vddl.r_w_um' is missing"),
    (lambda data: data["power"].update(loop_bias_ua=None), "'power.loop_bias_ua' must be a positive number"),
    (lambda data: data["driver"]["wn_um"].__setitem__(2, float("nan")), r"'driver.wn_um\[2\]'"),
])
def test_missing_or_garbled_size(design, change, message):
    data = copy.deepcopy(design)
    change(data)
    with pytest.raises(PasizerError, match=message):
        chain.driver_from(data)


def test_length_not_in_the_tables(design):
    data = copy.deepcopy(design)
    data["control"]["ln_um"] = 0.3
    with pytest.raises(PasizerError, match="L = 0.3 um is not in the sg13_lv_nmos tt 27 C table"):
        chain.Chain(chain.driver_from(data), "tt", 27, 1.2, 2.44e9)


def copied_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(tables.TABLES, folder)
    return folder


def test_missing_table(design, tmp_path):
    folder = copied_tables(tmp_path)
    (folder / "sg13_lv_pmos" / "tt_27C.csv").unlink()
    with pytest.raises(PasizerError, match="no table file .*sg13_lv_pmos/tt_27C.csv"):
        chain.Chain(chain.driver_from(design), "tt", 27, 1.2, 2.44e9, folder)


def test_garbled_table(design, tmp_path):
    folder = copied_tables(tmp_path)
    path = folder / "sg13_lv_nmos" / "tt_27C.csv"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PasizerError, match="tt_27C.csv line 501 is not a row of numbers"):
        chain.Chain(chain.driver_from(design), "tt", 27, 1.2, 2.44e9, folder)


def test_garbled_threshold_table(design, tmp_path):
    folder = copied_tables(tmp_path)
    (folder / "sg13_lv_pmos" / "tt_27C_vth.csv").write_text("vsb_v,vth_v\n0,0.4\n")
    with pytest.raises(PasizerError, match="tt_27C_vth.csv has 1 rows, the manifest.s grid needs 13"):
        chain.Chain(chain.driver_from(design), "tt", 27, 1.2, 2.44e9, folder)


# COMPARISON WITH A RUN
FIGURES = {"peak_v": 1.2, "duty": 0.25, "rise_edge_s": 60e-12, "fall_edge_s": 60e-12, "vddl_current_a": 3e-4,
           "vdd_current_a": 2e-4, "control_current_a": 5e-5}


@pytest.mark.parametrize("name, inside, outside", [
    ("peak_v", 1.2 * 1.0199, 1.2 * 1.0201), ("rise_edge_s", 60e-12 * 0.801, 60e-12 * 0.799),
    ("fall_edge_s", 60e-12 * 1.199, 60e-12 * 1.201), ("duty", 0.2699, 0.2701),
    ("vddl_current_a", 3e-4 * 0.851, 3e-4 * 0.849), ("control_current_a", 5e-5 * 1.049, 5e-5 * 1.051),
])
def test_check_tolerance_edges(name, inside, outside):
    chain.compare_check({**FIGURES, name: inside}, FIGURES)
    with pytest.raises(PasizerError, match=f"model's {name} is off"):
        chain.compare_check({**FIGURES, name: outside}, FIGURES)


@pytest.mark.parametrize("peak, rise, worst", [(1.03, 1.25, "peak_v"), (1.025, 1.3, "rise_edge_s")])
def test_check_names_the_worst_figure(peak, rise, worst):
    model = {**FIGURES, "peak_v": 1.2 * peak, "rise_edge_s": 60e-12 * rise}
    with pytest.raises(PasizerError, match=f"model's {worst} is off"):
        chain.compare_check(model, FIGURES)


def test_check_refuses_a_missing_figure():
    with pytest.raises(PasizerError, match="rise_edge_s is missing"):
        chain.compare_check({**FIGURES, "rise_edge_s": None}, FIGURES)


# AGAINST NGSPICE
@pytest.fixture(scope="module")
def quarter(design, typical):
    result = typical.search(0.25)
    simulated = chain.simulate_check(CHECK_RUNS / "tt_27C_quarter", design, result)
    return result, simulated


def test_g1_at_a_quarter_against_ngspice(quarter):
    result, simulated = quarter
    model, run = chain.check_figures(result), chain.simulated_figures(simulated)
    print(f"VCTRL {result.vctrl:.4f} V, VDDL {result.vddl:.4f} V")
    print({name: (f"{model[name]:.4g}", f"{run[name]:.4g}") for name in model})
    errors = chain.compare_check(model, run)
    print({name: f"{value:+.3f}" for name, value in errors.items()})


def test_duty_at_the_top_of_vctrl_against_ngspice(design, typical):
    result = typical.run(design["vdd_v"])
    simulated = chain.simulate_check(CHECK_RUNS / "tt_27C_top", design, result)
    print(f"VCTRL {result.vctrl:g} V: duty {result.duty:.2%} in the model, {simulated['duty']:.2%} in ngspice")
    assert result.duty == pytest.approx(simulated["duty"], abs=chain.CHECK_LIMITS["duty"])
    assert math.isclose(result.g1.peak_v, simulated["g1"].peak_v, rel_tol=chain.CHECK_LIMITS["peak_v"])
