import importlib.util
from pathlib import Path

import pytest

from pasizer import design as design_file
from pasizer import sizing, spice

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "rise_pmos" / "run.py"
spec = importlib.util.spec_from_file_location("rise_pmos_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = 400e-12


def point(vctrl, duty, peak=1.25, regular=True, settled=True, static=40e-6, supply=200e-6):
    return run.Point(vctrl, duty, peak, regular, settled, static, supply)


# Duty rises 10 points per 50 mV: 2 points per 10 mV, with the pulse gone below 0.50 V
SWEEP = [point(0.45, 0.0, peak=0.4), point(0.50, 10.0), point(0.55, 20.0), point(0.60, 30.0), point(0.65, 40.0)]


# READING A POINT
def test_point_from_an_ideal_pulse(tmp_path):
    rows = []
    for k in range(4000):
        t = k * 1e-12
        phase = t % T
        rows.append(f"{t} {1.2 if 10e-12 <= phase < 110e-12 else 0.0}")
    path = tmp_path / "g1.txt"
    path.write_text("\n".join(rows))
    read = run.read_point(path, 0.7, 40e-6, 200e-6, period=T)
    assert read.duty == pytest.approx(25.0, abs=0.1)
    assert read.vctrl == 0.7 and read.regular


def test_point_from_a_vanished_pulse(tmp_path):
    path = tmp_path / "g1.txt"
    path.write_text("\n".join(f"{k * 1e-12} {0.3 if (k // 100) % 4 == 0 else 0.0}" for k in range(4000)))
    read = run.read_point(path, 0.5, 40e-6, 200e-6, period=T)
    assert read.duty == 0.0
    assert read.lowest_peak == pytest.approx(0.3)


def test_point_from_a_garbled_file_fails(tmp_path):
    path = tmp_path / "g1.txt"
    path.write_text("0 0.1\n1e-12 oops\n")
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_point(path, 0.5, 40e-6, 200e-6, period=T)


# CROSSINGS AND GAIN
def test_crossing_hand_values_in_both_orders():
    assert run.crossing(SWEEP, 25.0) == pytest.approx(0.575)
    assert run.crossing(list(reversed(SWEEP)), 25.0) == pytest.approx(0.575)
    assert run.crossing(SWEEP, 15.0) == pytest.approx(0.525)


def test_gain_hand_value():
    assert run.gain_at(SWEEP) == pytest.approx(2.0)
    assert run.gain_at(list(reversed(SWEEP))) == pytest.approx(2.0)


def test_target_reached_only_from_a_vanished_pulse():
    sweep = [point(0.50, 0.0, peak=0.4), point(0.55, 20.0), point(0.60, 30.0)]
    assert run.crossing(sweep, 15.0) is None
    assert run.crossing(sweep, 25.0) == pytest.approx(0.575)


def test_target_not_reached():
    assert run.crossing(SWEEP, 45.0) is None
    assert run.gain_at(SWEEP, 45.0) is None


def test_one_point_fails():
    with pytest.raises(run.SimulationError, match="two points"):
        run.crossing([point(0.5, 20.0)], 25.0)


def test_currents_interpolated_at_25():
    sweep = [point(0.55, 20.0, static=40e-6), point(0.60, 30.0, static=50e-6)]
    assert run.value_at(sweep, 25.0, "static") == pytest.approx(45e-6)


# MONOTONIC
def test_monotonic_sweep_passes():
    assert run.monotonic(SWEEP, 15.0, 35.0) == (True, pytest.approx(-10.0))


@pytest.mark.parametrize("fall, ok", [(0.19, True), (0.21, False)])
def test_fall_just_past_the_tolerance(fall, ok):
    sweep = SWEEP[:3] + [point(0.57, 20.0 - fall)] + SWEEP[3:]
    assert run.monotonic(sweep, 15.0, 35.0)[0] is ok
    assert run.monotonic(list(reversed(sweep)), 15.0, 35.0)[0] is ok


def test_irregular_pulses_inside_the_range_fail():
    sweep = SWEEP[:2] + [point(0.55, 20.0, regular=False)] + SWEEP[3:]
    assert run.monotonic(sweep, 15.0, 35.0)[0] is False


def test_range_not_reached_from_a_pulse_fails():
    sweep = [point(0.50, 0.0, peak=0.4), point(0.55, 20.0), point(0.60, 30.0), point(0.65, 40.0)]
    assert run.monotonic(sweep, 15.0, 35.0)[0] is False


def test_range_top_not_reached_fails():
    assert run.monotonic(SWEEP[:4], 15.0, 35.0)[0] is False


# REFINEMENT
def test_refinement_inside_each_bracket():
    added = run.refinement(SWEEP, targets=(25.0,), step=0.01)
    assert added == pytest.approx([0.56, 0.57, 0.58, 0.59])
    assert run.refinement(list(reversed(SWEEP)), targets=(25.0,), step=0.01) == added
    assert run.refinement(SWEEP, targets=(45.0,), step=0.01) == []


def test_refinement_skips_points_already_run():
    sweep = SWEEP + [point(0.57, 24.0)]
    assert 0.57 not in run.refinement(sweep, targets=(25.0,), step=0.01)


# RULES
LIMITS = (0.40, 0.80)  # amplifier range


def test_all_rules_met():
    # 1.9 points per 10 mV around 25%
    gentle = SWEEP[:2] + [point(0.55, 20.0), point(0.60, 29.5), point(0.65, 40.0)]
    assert all(run.judge(gentle, LIMITS, threshold=0.30)[1].values())
    figures, _ = run.judge(SWEEP, LIMITS, threshold=0.30)
    assert figures["span_low"] == pytest.approx(0.55 - 0.45)
    assert figures["span_high"] == pytest.approx(0.75 - 0.60)
    assert figures["overdrive"] == pytest.approx(0.55 - 0.30 - 0.15)


@pytest.mark.parametrize("limits, ok", [((0.499, 0.80), True), ((0.501, 0.80), False),
                                        ((0.40, 0.651), True), ((0.40, 0.649), False)])
def test_span_just_past_each_end(limits, ok):
    assert run.judge(SWEEP, limits, threshold=0.30)[1]["span"] is ok


@pytest.mark.parametrize("threshold, ok", [(0.399, True), (0.401, False)])
def test_overdrive_just_past_the_limit(threshold, ok):
    assert run.judge(SWEEP, LIMITS, threshold)[1]["threshold"] is ok


@pytest.mark.parametrize("step, ok", [(9.99, True), (10.01, False)])
def test_gain_just_past_the_limit(step, ok):
    sweep = [point(0.50, 10.0), point(0.55, 20.0), point(0.60, 20.0 + step), point(0.65, 40.0)]
    assert run.judge(sweep, LIMITS, 0.30)[1]["gain"] is ok


@pytest.mark.parametrize("peak, ok", [(1.081, True), (1.079, False)])
def test_swing_just_past_the_limit(peak, ok):
    sweep = [point(0.50, 10.0), point(0.55, 20.0, peak=peak), point(0.60, 30.0), point(0.65, 40.0)]
    assert run.judge(sweep, LIMITS, 0.30)[1]["swing"] is ok


# CHOICE
def test_choice_fewest_rules_before_fewest_misses_in_both_orders():
    # "a" misses only the span rule, at more conditions; "b" misses the gain rule as well
    scores = {"a": (1, 13, -0.20), "b": (2, 12, -0.28)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"


def test_choice_fewest_misses_then_margin_in_both_orders():
    scores = {"a": (1, 5, 0.05), "b": (1, 4, -0.10)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"
    scores = {"a": (1, 4, -0.05), "b": (1, 4, -0.10)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"


def test_choice_ranks_a_missing_margin_last():
    assert run.choose({"a": (1, 3, None), "b": (1, 3, -0.2)}) == "b"
    assert run.choose({"b": (1, 3, -0.2), "a": (1, 3, None)}) == "b"


def test_choice_with_no_candidate_fails():
    with pytest.raises(run.PasizerError, match="no candidate"):
        run.choose({})


def test_score_counts_rules_and_misses():
    rows = [(("tt", 27, 1.1), ({"span_low": 0.01, "span_high": -0.02}, {"gain": True, "span": False})),
            (("ss", 0, 1.1), ({"span_low": -0.03, "span_high": 0.02}, {"gain": False, "span": False}))]
    assert run.score(rows) == (2, 3, pytest.approx(-0.03))


def test_least_margin_picks_the_smallest_end():
    rows = [({"span_low": 0.02, "span_high": -0.01}, {}), ({"span_low": 0.05, "span_high": 0.04}, {})]
    assert run.least_margin(rows) == pytest.approx(-0.01)
    assert run.least_margin(list(reversed(rows))) == pytest.approx(-0.01)
    assert run.least_margin(rows + [({"span_low": None, "span_high": None}, {})]) is None


# CURRENT SELF-CHECK
CONTROL = {"r_l_um": 9.6, "r_w_um": 0.5}  # 4992 ohm at 260 ohm per square
WINDOW = run.TSTOP - run.CHECK_START


def check_figures(supply=200e-6, integrated=200e-6, static=48e-6, across=48e-6 * 4992):
    return {"supply0": -supply, "charge_start0": 1000.0, "charge_stop0": 1000.0 + integrated * WINDOW * 1e15,
            "static0": static, "degeneration0": across}


def test_current_check_passes_on_agreeing_figures():
    assert run.judge_current_check(check_figures(), CONTROL, "res_typ") == []


@pytest.mark.parametrize("integrated, ok", [(200e-6 * 1.0099, True), (200e-6 * 1.0101, False),
                                            (200e-6 * 0.9901, True), (200e-6 * 0.9899, False)])
def test_supply_current_just_past_the_tolerance(integrated, ok):
    assert (run.judge_current_check(check_figures(integrated=integrated), CONTROL, "res_typ") == []) is ok


@pytest.mark.parametrize("scale, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_control_current_just_past_the_tolerance(scale, ok):
    figures = check_figures(across=48e-6 * 4992 * scale)
    assert (run.judge_current_check(figures, CONTROL, "res_typ") == []) is ok


def test_current_check_catches_a_factor_of_two_and_a_swapped_sign():
    assert run.judge_current_check(check_figures(supply=400e-6), CONTROL, "res_typ")
    assert run.judge_current_check(check_figures(supply=-200e-6, integrated=-200e-6), CONTROL, "res_typ")
    assert run.judge_current_check(check_figures(across=48e-6 * 4992 * 2), CONTROL, "res_typ")


def test_hand_resistance_follows_the_passives():
    assert run.hand_degeneration(CONTROL, "res_typ") == pytest.approx(4992.0)
    assert run.hand_degeneration(CONTROL, "res_wcs") > run.hand_degeneration(CONTROL, "res_typ")
    with pytest.raises(KeyError):
        run.hand_degeneration(CONTROL, "res_nokit")


# THE SIZING MODEL'S FRONT-END CURRENT AGAINST THE COMMITTED CELL
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as miss:sizing:front_end_budget in signoff/pending")
def test_model_front_end_current_matches_the_cell(tmp_path, monkeypatch):
    # The model's VDDL current of the NAND, the control stage and the first four stages is a figure
    # measured with another last stage, moved to the sized one; the study's current check runs the
    # committed cell at the same condition.
    monkeypatch.setattr(run, "BUILD", tmp_path)
    design = design_file.load()
    figures = run.current_check(spice.environment(RUNNER.parent), design)
    measured = -figures["supply0"]

    model, sizes, _ = sizing.committed(design)
    corner, temp, vddl = run.CHECK_CONDITION
    front_end = model.front_end_current(sizes, corner, temp)
    assert design["power"]["front_end_vddl_v"] == vddl
    print(f"front-end VDDL current {front_end * 1e6:.2f} uA in the model, {measured * 1e6:.2f} uA in ngspice")
    assert abs(front_end / measured - 1) <= 0.15


# THE SIZING'S G1 PEAK AT 20% AGAINST THE WHOLE DRIVER CHAIN
GATE_CONDITION = ("ss", 0, 1.1)
GATE_VCTRL = (1.06, 1.08, 1.10, 1.12, 1.14)  # around 20% at this condition in the chain model


@pytest.fixture(scope="module")
def chain_at_twenty(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain") / run.condition_name(GATE_CONDITION)
    points = run.run_points(spice.environment(RUNNER.parent), folder, GATE_CONDITION, list(GATE_VCTRL),
                            run.COMMITTED_NETLIST.read_text())
    design = design_file.load()
    model, sizes, _ = sizing.committed(design)
    corner, temp, _ = GATE_CONDITION
    model_peak = model.gate(sizes, corner, temp, design["vdd_v"], sizing.GATE_DUTY)[1]
    return points, model_peak


def test_chain_points_bracket_twenty_percent(chain_at_twenty):
    points, _ = chain_at_twenty
    assert run.pulse_bracket(points, 100 * sizing.GATE_DUTY) is not None


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as miss:sizing:gate_peak in signoff/pending")
def test_chain_reaches_the_sizings_gate_bound(chain_at_twenty):
    # The sizing holds G1's peak at 20% duty at ss to 0.9 VDD with an ideal input to the last stage;
    # the committed chain, fed from a loaded VDDL of 1.1 V, is checked against the same bound
    points, model_peak = chain_at_twenty
    peak = run.value_at(points, 100 * sizing.GATE_DUTY, "lowest_peak")
    print(f"G1 peak at 20%: {peak:.3f} V in ngspice, {model_peak:.3f} V in the model")
    assert peak >= sizing.GATE_SHARE * run.VDD
