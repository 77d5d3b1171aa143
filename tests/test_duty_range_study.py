import importlib.util
import math
from pathlib import Path

import pytest

from pasizer import PasizerError
from pasizer import design as design_file
from pasizer.ngspice import SimulationError

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("duty_range", HERE.parent / "studies/duty_range/run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)
CASES = HERE / "cases/duty_range"

T = 400e-12
TT = study.Condition("tt", 27, 1.1183, True)
SS_HOT = study.Condition("ss", 85, 1.1153, True)
SS_COLD = study.Condition("ss", 0, 1.2, False)


def point(vctrl, duty, peak=1.2, regular=True, settled=True, vddl_current=300e-6, vdd_current=200e-6):
    return study.Point(vctrl, duty, peak, peak, regular, settled, vddl_current, vdd_current)


def sweep(rows):
    """Points from (VCTRL, duty) pairs, with the 0 V and 1.2 V ends the judge reads."""
    return [point(vctrl, duty) for vctrl, duty in rows]


# Duty rises 10 points per 50 mV (2 points per 10 mV) from a pulse that appears at 0.50 V
RAMP = sweep([(0.0, 0.0), (0.45, 0.0), (0.50, 10.0), (0.55, 20.0), (0.60, 30.0), (0.65, 40.0), (0.70, 46.0),
              (1.2, 48.0)])


def pulse_file(path, high_ps, period_ps=400, peak=1.2, count=4000):
    rows = []
    for k in range(count):
        phase = k % period_ps
        rows.append(f"{k * 1e-12} {peak if 10 <= phase < 10 + high_ps else 0.0}")
    path.write_text("\n".join(rows) + "\n")
    return path


# READING A POINT
def test_point_from_an_ideal_pulse(tmp_path):
    # by hand: 100 ps high in each 400 ps period is 25%
    read = study.read_point(pulse_file(tmp_path / "g1.txt", 100), 0.7, 3e-4, 2e-4, T)
    assert read.duty == pytest.approx(25.0, abs=0.3)
    assert read.lowest_peak == pytest.approx(1.2)
    assert read.regular and read.settled


def test_a_wide_pulse_is_not_read_as_its_complement(tmp_path):
    read = study.read_point(pulse_file(tmp_path / "g1.txt", 300), 0.7, 3e-4, 2e-4, T)
    assert read.duty == pytest.approx(75.0, abs=0.3)


def test_point_from_a_vanished_pulse(tmp_path):
    read = study.read_point(pulse_file(tmp_path / "g1.txt", 100, peak=0.4), 0.5, 3e-4, 2e-4, T)
    assert read.duty == 0.0
    assert read.lowest_peak == pytest.approx(0.4)


def test_point_from_a_garbled_file_fails(tmp_path):
    path = tmp_path / "g1.txt"
    path.write_text("0 0.1\n1e-12 oops\n")
    with pytest.raises(SimulationError, match="not numeric"):
        study.read_point(path, 0.5, 3e-4, 2e-4, T)


def test_point_from_a_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        study.read_point(tmp_path / "g1.txt", 0.5, 3e-4, 2e-4, T)


def test_point_from_a_short_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="short of"):
        study.read_point(pulse_file(tmp_path / "g1.txt", 100, count=2000), 0.5, 3e-4, 2e-4, T)


# RUN LOGS
def log_lines(values, duty=0.25, peak=1.2, count=None):
    lines = []
    for k, _ in enumerate(values):
        lines += [f"RESULT vddl_current{k} -3e-4", f"RESULT vdd_current{k} -2e-4",
                  f"RESULT duty_check{k} {duty}", f"RESULT peak_check{k} {peak}"]
    lines.append(f"RESULT points {len(values) if count is None else count}")
    return "\n".join(lines)


def test_run_is_read_with_currents_drawn_as_positive(tmp_path):
    pulse_file(tmp_path / "g1_0.txt", 100)
    (found,) = study.read_run(log_lines([0.7]), tmp_path, [0.7], T)
    assert found.duty == pytest.approx(25.0, abs=0.3)
    assert found.vddl_current == pytest.approx(3e-4)
    assert found.vdd_current == pytest.approx(2e-4)


@pytest.mark.parametrize("duty", [0.2395, 0.2605, 0.75, 0.125])
def test_run_whose_duty_disagrees_with_ngspice_fails(tmp_path, duty):
    pulse_file(tmp_path / "g1_0.txt", 100)
    with pytest.raises(SimulationError, match="from ngspice"):
        study.read_run(log_lines([0.7], duty=duty), tmp_path, [0.7], T)


def test_run_within_the_sampling_error_of_ngspice_is_read(tmp_path):
    pulse_file(tmp_path / "g1_0.txt", 100)
    (found,) = study.read_run(log_lines([0.7], duty=0.2405), tmp_path, [0.7], T)
    assert found.duty == pytest.approx(25.0, abs=0.01)


def test_run_whose_peak_disagrees_with_ngspice_fails(tmp_path):
    pulse_file(tmp_path / "g1_0.txt", 100)
    with pytest.raises(SimulationError, match="G1 top"):
        study.read_run(log_lines([0.7], peak=1.197), tmp_path, [0.7], T)


def test_run_with_a_missing_measure_fails(tmp_path):
    pulse_file(tmp_path / "g1_0.txt", 100)
    log = log_lines([0.7]).replace("RESULT vdd_current0 -2e-4", "RESULT vdd_current0")
    with pytest.raises(SimulationError, match="vdd_current0"):
        study.read_run(log, tmp_path, [0.7], T)


def test_run_that_stopped_early_fails(tmp_path):
    pulse_file(tmp_path / "g1_0.txt", 100)
    with pytest.raises(SimulationError, match="ran 2 points"):
        study.read_run(log_lines([0.7], count=2), tmp_path, [0.7], T)


# MEASUREMENT CHECK
def test_reference_reads_clean():
    good = study.Point(0.0, 25.0, 1.2, 1.2, True, True, 1.1183e-3, 1.2e-3)
    assert study.reference_problems(good, 1.1183, T) == []


@pytest.mark.parametrize("duty, peak, vddl_current, vdd_current, problem", [
    (75.0, 1.2, 1.1183e-3, 1.2e-3, "reads 75"),
    (25.06, 1.2, 1.1183e-3, 1.2e-3, "reads 25.06"),
    (25.0, 0.6, 1.1183e-3, 1.2e-3, "peak"),
    (25.0, 1.2, 2.2366e-3, 1.2e-3, "VDDL current"),
    (25.0, 1.2, 1.1183e-3, -1.2e-3, "VDD current"),
])
def test_reference_catches_a_wrong_figure(duty, peak, vddl_current, vdd_current, problem):
    bad = study.Point(0.0, duty, peak, peak, True, True, vddl_current, vdd_current)
    assert any(problem in text for text in study.reference_problems(bad, 1.1183, T))


# CROSSINGS, GAIN AND PEAK
def test_crossing_hand_values_in_both_orders():
    assert study.crossing(RAMP, 25.0) == pytest.approx(0.575)
    assert study.crossing(list(reversed(RAMP)), 25.0) == pytest.approx(0.575)
    assert study.crossing(RAMP, 45.0) == pytest.approx(0.65 + 0.05 * 5 / 6)


def test_gain_hand_value_in_both_orders():
    assert study.gain_at(RAMP) == pytest.approx(2.0)
    assert study.gain_at(list(reversed(RAMP))) == pytest.approx(2.0)


def test_peak_is_the_lower_of_the_two_points_in_both_orders():
    for first, second in ((1.10, 1.15), (1.15, 1.10)):
        points = [point(0.50, 10.0), point(0.55, 20.0, peak=first), point(0.60, 30.0, peak=second)]
        assert study.peak_at(points) == pytest.approx(1.10)


def test_currents_interpolate_to_25_percent():
    points = [point(0.55, 20.0, vddl_current=300e-6), point(0.60, 30.0, vddl_current=340e-6)]
    assert study.value_at(points, 25.0, "vddl_current") == pytest.approx(320e-6)


def test_target_reached_only_from_a_vanished_pulse_is_not_reached():
    points = sweep([(0.50, 0.0), (0.55, 20.0), (0.60, 30.0)])
    assert study.crossing(points, 15.0) is None
    assert study.crossing(points, 25.0) == pytest.approx(0.575)


def test_target_above_the_top_is_not_reached():
    assert study.crossing(RAMP, 48.01) is None
    assert study.gain_at(RAMP, 48.01) is None


def test_one_point_fails():
    with pytest.raises(SimulationError, match="two points"):
        study.crossing([point(0.5, 20.0)], 25.0)


def test_duty_at_a_point_not_run_fails():
    with pytest.raises(SimulationError, match="no point"):
        study.duty_at(RAMP, 0.3)


def test_refinement_fills_each_bracket_once():
    points = sweep([(0.48, 0.0), (0.52, 12.0), (0.56, 22.0), (0.60, 31.0)])
    # 15% and 20% share the bracket 0.52 to 0.56 V, 25% lies in 0.56 to 0.60 V
    assert study.refinement(points, (15.0, 20.0, 25.0), 0.01) == [0.53, 0.54, 0.55, 0.57, 0.58, 0.59]


# RULES
def ss_cold_points(top):
    return sweep([(0.0, 0.0), (0.90, 0.0), (0.92, 18.0), (0.96, 22.0), (0.965, 24.4), (0.97, 25.3), (1.1, 33.0),
                  (1.2, top)])


def tt_points(top, low=14.9):
    # the gain across 0.795 V to 0.80 V is 2.5 points per 5 mV, 5 points per 10 mV; the bracket of 25% is
    # narrowed in the gain tests
    return sweep([(0.0, 0.0), (0.70, 0.0), (0.72, low), (0.76, 20.0), (0.78, 24.0), (0.785, 26.0), (1.1, 40.0),
                  (1.2, top)])


def test_top_just_reached_and_just_missed():
    _, met = study.judge(SS_COLD, ss_cold_points(35.0), confirm=25.0)
    _, missed = study.judge(SS_COLD, ss_cold_points(34.99), confirm=25.0)
    assert met["high"] is True and missed["high"] is False


def test_bottom_needs_a_pulse_under_the_limit():
    _, met = study.judge(TT, tt_points(46.0, low=14.99), confirm=25.0)
    _, missed = study.judge(TT, tt_points(46.0, low=15.0), confirm=25.0)
    assert met["low"] is True and missed["low"] is False


def test_gain_just_under_and_just_over_the_limit():
    for duty_above, expected in ((25.0 + 1.99 / 2, True), (25.0 + 2.01 / 2, False)):
        points = sweep([(0.0, 0.0), (0.70, 0.0), (0.72, 10.0), (0.775, 24.0), (0.78, 25.0 - 0.0001),
                        (0.785, duty_above), (1.2, 46.0)])
        # by hand: the bracket 0.78 V to 0.785 V is 5 mV, so the gain is twice the duty step
        figures, verdicts = study.judge(TT, points, confirm=25.0)
        assert figures["gain"] == pytest.approx((duty_above - 25.0 + 0.0001) * 2)
        assert verdicts["gain"] is expected


def test_gain_is_judged_only_at_its_conditions():
    _, verdicts = study.judge(SS_HOT, ss_cold_points(40.0), confirm=25.0)
    assert "gain" not in verdicts
    _, verdicts = study.judge(SS_COLD, ss_cold_points(40.0), confirm=25.0)
    assert "gain" in verdicts


@pytest.mark.parametrize("confirm", [None, 24.4, 25.6])
def test_gain_without_a_matching_rerun_is_undecided(confirm):
    _, verdicts = study.judge(SS_COLD, ss_cold_points(40.0), confirm=confirm)
    assert verdicts["gain"] is None


def test_unsettled_bracket_is_undecided_and_counts_as_a_miss():
    points = ss_cold_points(40.0)
    points[2] = point(0.92, 18.0, settled=False)
    judged = [(SS_COLD, study.judge(SS_COLD, points, confirm=25.0))]
    assert judged[0][1][1]["low"] is None
    assert study.misses(judged, False) == 1


def test_irregular_top_is_undecided():
    points = ss_cold_points(40.0)
    points[-2] = point(1.1, 33.0, regular=False)
    _, verdicts = study.judge(SS_COLD, points, confirm=25.0)
    assert verdicts["high"] is None


def test_figures_at_the_ends():
    figures, _ = study.judge(TT, tt_points(46.0), confirm=25.0)
    assert figures["duty_off"] == 0.0 and figures["duty_full"] == 46.0


# CHOICE
def test_choice_prefers_fewer_loaded_misses_in_both_orders():
    assert study.choose({"a": (0, 2, 9.0, 50e-6), "b": (1, 0, 0.0, 0.0)}) == "a"
    assert study.choose({"b": (1, 0, 0.0, 0.0), "a": (0, 2, 9.0, 50e-6)}) == "a"


def test_choice_then_prefers_fewer_full_misses_in_both_orders():
    assert study.choose({"a": (0, 1, 0.0, 0.0), "b": (0, 0, 9.0, 50e-6)}) == "b"
    assert study.choose({"b": (0, 0, 9.0, 50e-6), "a": (0, 1, 0.0, 0.0)}) == "b"


def test_choice_then_prefers_less_width_then_less_current_in_both_orders():
    assert study.choose({"a": (0, 0, 16.0, 9e-6), "b": (0, 0, 24.0, 0.0)}) == "a"
    assert study.choose({"b": (0, 0, 24.0, 0.0), "a": (0, 0, 16.0, 9e-6)}) == "a"
    assert study.choose({"a": (0, 0, 16.0, 20e-6), "b": (0, 0, 16.0, 10e-6)}) == "b"
    assert study.choose({"b": (0, 0, 16.0, 10e-6), "a": (0, 0, 16.0, 20e-6)}) == "b"


def test_choice_with_an_unknown_current_ranks_it_last():
    assert study.choose({"a": (0, 0, 1.0, math.inf), "b": (0, 0, 1.0, 90e-6)}) == "b"


def test_choice_from_nothing_fails():
    with pytest.raises(PasizerError, match="no candidate"):
        study.choose({})


def test_misses_are_counted_per_vddl():
    full = study.Condition("tt", 27, 1.2, False)
    judged = [(TT, ({}, {"low": True, "high": False, "gain": None})), (full, ({}, {"low": False, "high": False}))]
    assert study.misses(judged, True) == 2
    assert study.misses(judged, False) == 2
    assert study.misses(judged[:1], False) == 0


@pytest.mark.parametrize("scores, words", [
    ((0, 0, 0.0, 0.0), "both VDDL values"),
    ((0, 3, 0.0, 0.0), "misses 3 at 1.2 V"),
    ((2, 0, 0.0, 0.0), "No candidate meets"),
])
def test_choice_text_follows_the_misses(scores, words):
    assert words in study.choice_text("a", {"a": scores})


# START TABLE
def test_loaded_vddl_from_the_table():
    found = study.loaded_vddl(CASES / "loop_start.csv")
    assert found[("tt", 27)] == pytest.approx(1.1183)
    assert found[("ss", 0)] == pytest.approx(1.1139)
    assert set(found) == set(study.CORNER_TEMPS)


@pytest.mark.parametrize("name, message", [
    ("loop_start_missing_row.csv", "no row for ss 85 C"),
    ("loop_start_garbled.csv", "not understood"),
    ("loop_start_twice.csv", "given twice"),
    ("loop_start_no_vddl.csv", "header"),
    ("absent.csv", "does not exist"),
])
def test_bad_start_table_fails(name, message):
    with pytest.raises(PasizerError, match=message):
        study.loaded_vddl(CASES / name)


def test_conditions_run_each_corner_loaded_and_full():
    found = study.conditions(study.loaded_vddl(CASES / "loop_start.csv"))
    assert len(found) == 2 * len(study.CORNER_TEMPS)
    assert [condition.name for condition in found[:2]] == ["tt_27C_loaded", "tt_27C_1.2V"]


# CANDIDATES
def committed():
    return design_file.load(study.ROOT / design_file.DEFAULT_PATH)


def test_committed_candidate_is_the_committed_netlist():
    assert study.netlist_of(committed(), {}) == (study.ROOT / "cells" / "pa_switch.spice").read_text()


def test_every_candidate_renders():
    for name, (changes, reason) in study.CANDIDATES.items():
        assert "XMPR" in study.netlist_of(committed(), changes), name
        assert reason


def test_changes_reach_the_rendered_devices():
    netlist = study.netlist_of(committed(), {"control.rise_wp_um": 16.0, "driver.wp_um.2": 4.8})
    assert "XMPR RS PG VDDL VDDL sg13_lv_pmos w=16.0u l=0.13u ng=4" in netlist
    assert "XMP3 D3 D2 VDDL VDDL sg13_lv_pmos w=4.8u l=0.13u ng=2" in netlist
    assert f"XMP2 D2 D1 VDDL VDDL sg13_lv_pmos w={committed()['driver']['wp_um'][1]}u" in netlist


def test_variant_leaves_the_design_alone():
    design = committed()
    study.variant(design, {"control.wn_um": 5.0})
    assert design["control"]["wn_um"] == 4.0


@pytest.mark.parametrize("changes, message", [
    ({"control.width_um": 5.0}, "no such entry"),
    ({"driver.wp_um.5": 4.8}, "not an index"),
    ({"driver.wp_um.first": 4.8}, "not an index"),
    ({"control.wn_um": -1.0}, "must be positive"),
])
def test_bad_change_fails(changes, message):
    with pytest.raises(PasizerError, match=message):
        study.variant(committed(), changes)


# COST
def test_front_end_size_by_hand():
    width, gate_area, resistor_area = study.front_end_size((CASES / "front_end_small.spice").read_text())
    # by hand: 4 + 8 um of gate; 4 x 0.5 + 8 x 0.13 um2; the rppd 0.5 x 9.6 um2; M1 and M2 left out
    assert width == pytest.approx(12.0)
    assert gate_area == pytest.approx(3.04)
    assert resistor_area == pytest.approx(4.8)


def test_front_end_without_devices_fails():
    with pytest.raises(PasizerError, match="no front-end MOS"):
        study.front_end_size((CASES / "front_end_no_mos.spice").read_text())


# DECKS
def runner():
    return study.Runner(committed(), 1, False)


def test_deck_holds_the_sense_inverter_and_the_network():
    deck = runner().deck("case", TT, [0.0, 1.2])
    sense = committed()["loop"]["sense"]
    assert f"XMSP sb g1 vddl vddl sg13_lv_pmos w={sense['wp_um'][0]}u" in deck
    assert f"XMSN sb g1 0 0 sg13_lv_nmos w={sense['wn_um'][0]}u" in deck
    assert "VVDDL vddl 0 1.1183" in deck
    assert "RLOAD load 0 50" in deck
    assert deck.count("alter vvctrl") == 2
    assert ".include pa_switch.spice" in deck


def test_reference_deck_has_no_cell():
    deck = runner().deck("reference", TT, [0.0], reference=True)
    assert ".include" not in deck and "XPA" not in deck
    assert "RVDDL vddl 0 1000" in deck


def test_window_is_whole_periods():
    variables = runner().variables("case", TT, [0.5])
    period = 1 / committed()["freq_hz"]
    start = float(variables["window_start"][:-1]) * 1e-12
    stop = float(variables["window_stop"][:-1]) * 1e-12
    assert (stop - start) / period == pytest.approx(study.WINDOW_PERIODS, abs=1e-6)


def test_chain_whose_pulse_never_vanishes_misses_the_bottom():
    points = sweep([(0.0, 18.0), (0.5, 22.0), (0.55, 25.5), (1.2, 46.0)])
    figures, verdicts = study.judge(TT, points, confirm=25.0)
    assert figures["duty_off"] == 18.0
    assert verdicts["low"] is False


# REPORT
def summary_judged(first_gain, second_gain):
    rows = []
    for condition, gain, full in ((TT, first_gain, 46.0), (study.Condition("tt", 27, 1.2, False), second_gain, 44.0),
                                  (SS_HOT, 3.0, 36.0), (SS_COLD, None, 35.5)):
        figures = {"duty_full": full, "gain": gain, "vctrl_25": 0.7, "high": None}
        verdicts = {"gain": True} if condition is not SS_HOT else {}
        rows.append((condition, (figures, verdicts)))
    return rows


def test_summary_takes_the_highest_judged_gain_in_both_orders():
    for first, second in ((1.2, 1.6), (1.6, 1.2)):
        row = study.summary_row("x", summary_judged(first, second)[:2] + summary_judged(first, second)[2:3])
        # ss 85 C's 3.0 is not a judged gain
        assert "| 1.60 |" in row
    assert "| 46.00 / 44.00 | 36.00 / - |" in study.summary_row("x", summary_judged(1.2, 1.6)[:3])


def test_summary_with_a_missing_gain_shows_none():
    assert "| - |" in study.summary_row("x", summary_judged(1.2, 1.6))


def findings_judged(top_a, top_b, reached_b):
    full = study.Condition("tt", 27, 1.2, False)
    judged = {}
    for name, top, reached, gain in (("a", top_a, False, 1.9), ("b", top_b, reached_b, 3.0)):
        judged[name] = [(TT, ({"duty_full": 46.0, "gain": gain}, {"gain": True, "high": True})),
                        (full, ({"duty_full": top, "gain": 1.0}, {"gain": True, "high": reached}))]
    return judged


def test_findings_name_the_highest_top_in_both_orders():
    scores = {"a": (0, 1, 0.0, 0.0), "b": (0, 1, 0.0, 0.0)}
    assert "b reaches the highest duty" in " ".join(study.findings(findings_judged(43.0, 44.0, False), scores))
    assert "a reaches the highest duty" in " ".join(study.findings(findings_judged(44.0, 43.0, False), scores))


def test_findings_say_who_reaches_the_top_at_full_vddl():
    scores = {"a": (0, 1, 0.0, 0.0), "b": (2, 0, 0.0, 0.0)}
    text = " ".join(study.findings(findings_judged(43.0, 45.5, True), scores))
    assert "reached by b (highest judged gain 3.00" in text
    assert "a reaches the highest duty at tt 27 C with VDDL at 1.2 V, 43.00%" in text
    text = " ".join(study.findings(findings_judged(43.0, 44.0, False), scores))
    assert "No candidate reaches 45%" in text
