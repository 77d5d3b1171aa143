import argparse
import importlib.util
from types import SimpleNamespace
import math
from pathlib import Path

import pytest

from pasizer import ngspice, spice

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "studies" / "supply" / "run.py"
spec = importlib.util.spec_from_file_location("supply_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases" / "supply"
EXTRACTED = ROOT / "tests" / "cases" / "extracted_runs" / "extracted_84ff154"
T = run.PERIOD


def point(vctrl, duty, regular=True):
    return run.Point(run.Setting(vctrl), duty, regular, 250e-6)


# Duty rises 10 points per 50 mV of VCTRL, and the pulse is gone below 0.50 V
SWEEP = [point(0.45, 0.0), point(0.50, 10.0), point(0.55, 20.0), point(0.60, 30.0), point(0.65, 40.0)]


def pulse_file(path, widths, period=T, step=1e-12, high=1.2, low=0.0):  # widths land on a 1 ps grid
    """A G1-like square wave, one pulse a period, each width in percent of a period."""
    rows = []
    count = round(len(widths) * period / step) + round(period / step)
    for k in range(count):
        t = k * step
        index = min(int(t // period), len(widths) - 1)
        phase = t - index * period
        rise = 0.1 * period
        rows.append(f"{t:.6e} {high if rise <= phase < rise + widths[index] / 100 * period else low}")
    path.write_text("\n".join(rows) + "\n")
    return path


# READING DUTY
def test_point_from_an_ideal_pulse(tmp_path):
    path = pulse_file(tmp_path / "g1.txt", [25.0] * 10)
    read = run.read_point(path, run.Setting(0.7), 250e-6, cycles=8)
    assert read.duty == pytest.approx(25.0, abs=0.05)
    assert read.regular


def test_point_from_a_garbled_file_fails():
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_point(CASES / "g1_garbled.txt", run.Setting(0.7), 250e-6)


def test_point_from_a_missing_file_fails(tmp_path):
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_point(tmp_path / "g1.txt", run.Setting(0.7), 250e-6)


# CROSSING
def test_crossing_hand_values_in_both_orders():
    assert run.crossing(SWEEP) == pytest.approx(0.575)
    assert run.crossing(list(reversed(SWEEP))) == pytest.approx(0.575)
    assert run.crossing(SWEEP, 15.0) == pytest.approx(0.525)


def test_crossing_from_a_vanished_pulse_is_not_reached():
    sweep = [point(0.50, 0.0), point(0.55, 30.0)]
    assert run.crossing(sweep) is None
    assert run.fine_values(sweep) == []


def test_crossing_not_reached_and_too_few_points():
    assert run.crossing(SWEEP, 45.0) is None
    with pytest.raises(run.SimulationError, match="two points"):
        run.crossing([point(0.5, 20.0)])


def test_fine_values_inside_the_bracket():
    assert run.fine_values(SWEEP, step=0.01) == pytest.approx([0.56, 0.57, 0.58, 0.59])
    assert run.fine_values(list(reversed(SWEEP)), step=0.01) == pytest.approx([0.56, 0.57, 0.58, 0.59])


def test_upper_values_up_to_the_supply():
    assert run.upper_values(SWEEP, target=45.0, top=0.80, step=0.05) == pytest.approx([0.70, 0.75, 0.80])
    assert run.upper_values(SWEEP, target=45.0, top=0.79, step=0.05) == pytest.approx([0.70, 0.75])
    assert run.upper_values(SWEEP) == []
    assert run.upper_values([point(0.50, 0.0), point(0.55, 30.0)]) == []


def calibrated(monkeypatch, tmp_path, onset):
    """Open-loop calibration at tt 27 C of a stand-in switch: no pulse below the onset, then 10% rising
    5 points per 10 mV; and the VCTRL values it ran."""
    ran = []

    def settings(environment, folder, condition, chosen, files, reuse=False):
        ran.extend(setting.vctrl for setting in chosen)
        return [point(setting.vctrl, 0.0 if setting.vctrl < onset else 10.0 + (setting.vctrl - onset) * 500)
                for setting in chosen]
    monkeypatch.setattr(run, "run_settings", settings)
    try:
        return run.calibrate_condition(None, ("tt", 27), None, False, tmp_path), ran
    except run.NotReached as missing:
        return missing, ran


def test_sweep_goes_on_up_to_the_supply(monkeypatch, tmp_path):
    # 25% at 1.19 V, inside the last coarse step below the supply
    row, ran = calibrated(monkeypatch, tmp_path, 1.16)
    assert row["vctrl"] == pytest.approx(1.19) and max(ran) == pytest.approx(run.VDD)


def test_target_just_past_the_supply_is_not_reached(monkeypatch, tmp_path):
    # 25% at 1.21 V
    missing, ran = calibrated(monkeypatch, tmp_path, 1.18)
    assert isinstance(missing, run.NotReached) and max(ran) == pytest.approx(run.VDD)
    assert missing.describe() == ("ran VCTRL from 0.45 V to 1.2 V and found at most 20.0% duty at G1 (at 1.2 V), "
                                  "so no VCTRL gives 25%")


# SENSITIVITY
def test_slope_hand_value_and_sign():
    # 2.46 points over 100 mV is 0.246 points per 10 mV, and a falling duty gives a negative slope
    assert run.slope(22.80, 25.26, 1.10, 1.20) == pytest.approx(0.246)
    assert run.slope(25.26, 22.80, 1.10, 1.20) == pytest.approx(-0.246)
    with pytest.raises(run.PasizerError):
        run.slope(25.0, 25.0, 1.15, 1.15)


def test_steeper_half_in_both_orders():
    volts = (1.10, 1.15, 1.20)
    overall, steepest = run.sensitivity(22.80, 25.00, 25.26, volts)
    assert overall == pytest.approx(0.246)
    assert steepest == pytest.approx(0.44)
    overall, steepest = run.sensitivity(25.26, 25.00, 22.80, volts)
    assert overall == pytest.approx(-0.246)
    assert steepest == pytest.approx(0.44)


def test_predicted_move_and_budget_hand_values():
    # 0.2 points per 10 mV on 30 mV of VDDL plus 0.25 on 100 mV of VDD
    assert run.predicted_move(0.2, 0.030, -0.25, 0.100) == pytest.approx(0.6 + 2.5)
    assert run.ripple_budget(0.2, 0.25) == pytest.approx(0.025)
    assert run.ripple_budget(-0.2, -0.25) == pytest.approx(0.025)
    assert run.ripple_budget(0.0, 0.25) == math.inf


@pytest.mark.parametrize("vdd_slope, ok", [(0.299, True), (0.301, False)])
def test_budget_just_past_the_vdd_part(vdd_slope, ok):
    assert (run.ripple_budget(0.2, vdd_slope) is not None) is ok


# SUPPLY WAVEFORMS
def square_supply(path, low, high, rf_ripple=0.0, stop=100e-9, step=20e-12, period=20e-9):
    rows = []
    for k in range(round(stop / step) + 1):
        t = k * step
        level = low if (t % period) < period / 2 else high
        rows.append(f"{t:.6e} {level + rf_ripple * math.sin(2 * math.pi * t / T):.6f}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_period_means_of_a_ramp():
    time = [k * 1e-9 for k in range(11)]
    values = [k * 0.1 for k in range(11)]
    assert run.period_means(time, values, 0.0, 2e-9, 5) == pytest.approx([0.1, 0.3, 0.5, 0.7, 0.9])
    assert run.period_means(time, values, 0.5e-9, 1e-9, 2) == pytest.approx([0.1, 0.2])


def test_period_means_outside_the_waveform_fails():
    with pytest.raises(run.SimulationError, match="does not span"):
        run.period_means([0.0, 1e-9], [0.0, 1.0], 0.0, 1e-9, 2)


def test_supply_figures_remove_the_rf_ripple(tmp_path):
    time, values = run.pulses.read_waveform(square_supply(tmp_path / "vdd.txt", 1.15, 1.25, rf_ripple=0.01))
    figures = run.supply_figures(time, values, 0.0, T, 20e-9, 4)
    assert figures["pp"] == pytest.approx(0.100, abs=0.002)
    assert figures["raw_pp"] == pytest.approx(0.120, abs=0.002)
    assert figures["mean"] == pytest.approx(1.20, abs=1e-4)
    assert figures["drift"] == pytest.approx(0.0, abs=5e-4)


# AGGRESSOR RULES
def aggressor(duty=25.0, lowest=23.5, highest=26.5, regular=True, vdd_pp=0.099, vddl_pp=0.03, drift=0.0):
    return run.AggressorRun(duty, lowest, highest, regular, vdd_pp, vdd_pp + 0.01, vddl_pp, vddl_pp + 0.005,
                            1.12, drift, 1.195)


def test_aggressor_rules_met():
    assert all(run.judge_aggressor(aggressor(), 25.0).values())


@pytest.mark.parametrize("highest, ok", [(27.99, True), (28.01, False)])
def test_move_up_just_past_the_limit(highest, ok):
    assert run.judge_aggressor(aggressor(highest=highest), 25.0)["move"] is ok


@pytest.mark.parametrize("lowest, ok", [(22.01, True), (21.99, False)])
def test_move_down_just_past_the_limit(lowest, ok):
    assert run.judge_aggressor(aggressor(lowest=lowest), 25.0)["move"] is ok


def test_move_is_taken_from_the_reference():
    # A widest period of 27.5% is 3.5 points above a 24% reference
    assert run.moves(aggressor(highest=27.5, lowest=23.0), 24.0) == pytest.approx((3.5, 1.0))
    assert run.judge_aggressor(aggressor(highest=27.5, lowest=23.0), 24.0)["move"] is False


@pytest.mark.parametrize("vdd_pp, ok", [(0.0901, True), (0.0899, False)])
def test_run_void_below_90_mV(vdd_pp, ok):
    verdicts = run.judge_aggressor(aggressor(vdd_pp=vdd_pp), 25.0)
    assert verdicts["valid"] is ok and verdicts["move"] is ok


@pytest.mark.parametrize("drift, ok", [(0.99e-3, True), (-1.01e-3, False), (1.01e-3, False)])
def test_unsettled_vddl_voids_the_run(drift, ok):
    assert run.judge_aggressor(aggressor(drift=drift), 25.0)["valid"] is ok


def test_missing_pulse_voids_the_run():
    assert run.judge_aggressor(aggressor(regular=False), 25.0)["move"] is False


@pytest.mark.parametrize("lowest, highest, ok", [(20.01, 29.99, True), (19.99, 25.0, False), (24.0, 30.01, False)])
def test_duty_rows_just_past_each_limit(lowest, highest, ok):
    assert run.judge_aggressor(aggressor(lowest=lowest, highest=highest), 25.0)["rows"] is ok


# RIPPLE AGAINST THE RC HAND FIGURE
def test_hand_ripple_values():
    assert run.hand_ripple(20e-9, 0.1) == pytest.approx(0.1 * math.tanh(0.25))
    assert run.hand_ripple(1e-12, 0.1) == pytest.approx(0.1)


@pytest.mark.parametrize("scale, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False)])
def test_ripple_check_just_past_the_tolerance(scale, ok):
    hand = run.hand_ripple(20e-9, 0.099)
    assert run.judge_aggressor(aggressor(vddl_pp=hand * scale), 25.0, rc=20e-9)["ripple_check"] is ok


def test_rc_ripple_in_ngspice_against_the_hand_figure(tmp_path):
    # The filter alone on the aggressor, with R and C read from the same deck
    deck = (CASES / "rc_ripple.sp").read_text()
    log = ngspice.run_deck(tmp_path, "rc_ripple.sp", deck)
    figures = ngspice.require(ngspice.parse_results(log), ["resistance", "capacitance"])
    time, values = run.pulses.read_waveform(tmp_path / "vdd.txt")
    vdd = run.supply_figures(time, values, 100e-9, T, 20e-9, 4)
    time, values = run.pulses.read_waveform(tmp_path / "vddl.txt")
    vddl = run.supply_figures(time, values, 100e-9, T, 20e-9, 4)
    rc = figures["resistance"] * figures["capacitance"]
    hand = run.hand_ripple(rc, vdd["pp"])
    print(f"RC {rc * 1e9:.2f} ns, ripple {vddl['pp'] * 1e3:.2f} mV against {hand * 1e3:.2f} mV")
    assert vdd["pp"] >= run.AGGRESSOR_MINIMUM
    assert abs(vddl["pp"] - hand) <= run.RIPPLE_TOLERANCE * hand
    assert abs(vddl["pp"] - run.hand_ripple(2 * rc, vdd["pp"])) > run.RIPPLE_TOLERANCE * run.hand_ripple(2 * rc, vdd["pp"])


def test_start_vddl_sits_low_by_half_the_ripple():
    # The aggressor rises at the start, where the filtered VDDL is at its lowest
    assert run.start_vddl(1.12, 20e-9) == pytest.approx(1.12 - 0.05 * math.tanh(0.25))
    assert run.start_vddl(1.12, 20e-9) < run.start_vddl(1.12, 40e-9) < 1.12


# READING A RUN
def write_run(folder, widths):
    folder.mkdir()
    pulse_file(folder / "g1.txt", widths)
    square_supply(folder / "vdd.txt", 1.15, 1.25)
    square_supply(folder / "vddl.txt", 1.11, 1.13)


def test_aggressor_run_from_files(tmp_path):
    widths = [25.0] * 60 + [23.0] + [25.0] * 60 + [27.5] + [25.0] * 120
    write_run(tmp_path / "run", widths)
    read = run.read_aggressor_run(tmp_path / "run", 0.0, cycles=190, count=4)
    assert read.lowest == pytest.approx(23.0, abs=0.3)
    assert read.highest == pytest.approx(27.5, abs=0.3)
    assert read.regular
    assert read.vdd_pp == pytest.approx(0.1, abs=0.002)
    assert read.vddl_pp == pytest.approx(0.02, abs=0.002)


def test_aggressor_run_with_a_missing_waveform_fails(tmp_path):
    write_run(tmp_path / "run", [25.0] * 250)
    (tmp_path / "run" / "vddl.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_aggressor_run(tmp_path / "run", 0.0, cycles=190, count=4)


def test_aggressor_run_too_short_fails(tmp_path):
    write_run(tmp_path / "run", [25.0] * 250)
    with pytest.raises(run.SimulationError):
        run.read_aggressor_run(tmp_path / "run", 0.0, cycles=300, count=4)


# LOGS
GOOD_LOG = "RESULT supply0 -2.5e-04\nRESULT supply1 -2.4e-04\nRESULT points 2\n"


def test_settings_currents_from_a_good_log():
    assert run.settings_currents(GOOD_LOG, 2) == pytest.approx([2.5e-4, 2.4e-4])


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("RESULT supply1 -2.4e-04\n", ""),
    GOOD_LOG.replace("-2.4e-04", ""),
    GOOD_LOG.replace("-2.4e-04", "-2.4q-04"),
    GOOD_LOG.replace("RESULT points 2", "RESULT points 1"),
    "",
])
def test_settings_currents_from_a_bad_log_fail(log):
    with pytest.raises(run.SimulationError):
        run.settings_currents(log, 2)


# CHOICE
def test_choice_least_area_among_passing_in_both_orders():
    scores = {"small": (False, 1000.0, 3.2), "middle": (True, 4000.0, 2.0), "large": (True, 8000.0, 1.5)}
    assert run.choose(scores) == "middle"
    assert run.choose(dict(reversed(list(scores.items())))) == "middle"


def test_choice_tie_goes_to_the_smaller_move_in_both_orders():
    scores = {"a": (True, 4000.0, 2.0), "b": (True, 4000.0, 1.8)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"


def test_choice_with_none_passing():
    assert run.choose({"a": (False, 1000.0, 4.0)}) is None
    assert run.choose({}) is None


def test_candidate_score_takes_the_worst_move_in_both_orders():
    conditions = [("tt", 27), ("ss", 0)]
    loads = {"a": {("tt", 27): {"full": run_load(25.0)}, ("ss", 0): {"full": run_load(24.0)}}}
    runs = {("a", ("tt", 27)): aggressor(lowest=23.0, highest=26.0), ("a", ("ss", 0)): aggressor(lowest=22.5)}
    assert run.candidate_score("a", runs, loads, conditions, 1000.0, True) == (True, 1000.0, pytest.approx(2.5))
    assert run.candidate_score("a", runs, loads, list(reversed(conditions)), 1000.0, True)[2] == pytest.approx(2.5)
    assert run.candidate_score("a", runs, loads, conditions, 1000.0, False)[0] is False
    runs[("a", ("ss", 0))] = aggressor(lowest=20.9)
    assert run.candidate_score("a", runs, loads, conditions, 1000.0, True)[0] is False


class run_load:
    def __init__(self, duty):
        self.duty = duty


# DECKS
def test_board_deck_needs_a_start_value():
    environment = spice.environment(RUNNER.parent)
    design = run.design_file.load()
    with pytest.raises(run.PasizerError, match="start value"):
        run.board_deck(environment, "case", design, ("tt", 27), 0.75, {})


def test_board_deck_holds_vctrl_and_the_aggressor():
    environment = spice.environment(RUNNER.parent)
    design = run.design_file.load()
    deck = run.board_deck(environment, "case", design, ("ss", 0), 0.9463, {"xblock.vddl": 1.12})
    assert "VVCTRL vctrl 0 0.9463" in deck
    assert "PULSE(1.15 1.25" in deck
    assert ".ic v(xblock.vddl)=1.12000" in deck
    assert ".lib cornerRES.lib res_wcs" in deck
    free = run.board_deck(environment, "case", design, ("tt", 27), None, {"vctrl": 0.75, "xblock.vddl": 1.12})
    assert "VVCTRL" not in free and "wrdata vctrl.txt v(vctrl)" in free


# EXTRACTED CELLS
def calibration(duty=25.0, regular=True):
    final = [run.Point(run.Setting(0.75), duty, regular, 270e-6), point(0.75, 25.09), point(0.75, 24.70),
             point(0.75, 23.81), point(0.75, 26.09)]
    return run.summarize(("tt", 27), 0.75, final)


def comparison_case(run_=None, drop=0.068, duty=25.0, closed=None, calibrated=None):
    load = SimpleNamespace(drop=drop, duty=duty, vddl=1.126, settled=True)
    return run.Case(calibrated or calibration(), load, run_ or aggressor(), 2.56e-9, closed)


def drop_rule(load):
    return load.settled and load.drop <= 0.1


def verdicts(figures, name):
    [found] = [item for item in figures if item.name == name]
    return found.schematic_ok, found.extracted_ok


@pytest.mark.parametrize("run_, ok", [
    (aggressor(lowest=22.01), True), (aggressor(lowest=21.99), False),
    (aggressor(highest=27.99), True), (aggressor(highest=28.01), False),
    (aggressor(lowest=21.99, highest=28.01), False),
])
def test_extracted_move_just_past_the_limit_either_way(run_, ok):
    figures = run.extracted_figures(comparison_case(), comparison_case(run_), drop_rule)
    assert verdicts(figures, "aggressor: move down / up (points)") == (True, ok)
    assert verdicts(figures, "meets every rule at tt 27 C") == (True, ok)


def test_extracted_move_reads_down_then_up():
    figures = run.extracted_figures(comparison_case(aggressor(lowest=21.5, highest=26.0)),
                                    comparison_case(aggressor(lowest=24.0, highest=28.5)), drop_rule)
    [found] = [item for item in figures if item.name == "aggressor: move down / up (points)"]
    assert (found.schematic, found.extracted) == ("3.50 / 1.00", "1.00 / 3.50")
    assert (found.schematic_ok, found.extracted_ok) == (False, False)


@pytest.mark.parametrize("vdd_pp, ok", [(0.0901, True), (0.0899, False)])
def test_extracted_aggressor_just_past_the_minimum(vdd_pp, ok):
    figures = run.extracted_figures(comparison_case(), comparison_case(aggressor(vdd_pp=vdd_pp)), drop_rule)
    assert verdicts(figures, "aggressor at vdd (mV)") == (True, ok)
    assert verdicts(figures, "aggressor: move down / up (points)") == (True, ok)


@pytest.mark.parametrize("drift, ok", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_extracted_vddl_drift_just_past_the_limit(drift, ok):
    figures = run.extracted_figures(comparison_case(aggressor(drift=drift)), comparison_case(), drop_rule)
    assert verdicts(figures, "aggressor: VDDL drift (mV)") == (ok, True)


def test_extracted_missing_pulse_fails():
    figures = run.extracted_figures(comparison_case(), comparison_case(aggressor(regular=False)), drop_rule)
    assert verdicts(figures, "aggressor: one G1 pulse in every RF period") == (True, False)


def test_extracted_unreadable_aggressor_run_fails_its_rows_only():
    broken = run.Case(calibration(), SimpleNamespace(drop=0.068, duty=25.0, vddl=1.126, settled=True), None,
                      2.56e-9, run_error="the extracted aggressor run: the waveform ends 1059.6 ps short")
    figures = run.extracted_figures(comparison_case(), broken, drop_rule)
    for name in ("aggressor: move down / up (points)", "aggressor: one G1 pulse in every RF period",
                 "meets every rule at tt 27 C"):
        assert verdicts(figures, name) == (True, False)
    assert verdicts(figures, "full-load drop without the aggressor (mV)") == (True, True)
    assert verdicts(figures, "open loop: duty at the set point (%)") == (True, True)


def test_extracted_unreadable_aggressor_run_is_named(monkeypatch, tmp_path):
    written = {}
    monkeypatch.setattr(run.extracted_runs, "write", lambda *arguments: written.setdefault("not_run", arguments[-1]))
    run.write_extracted([], "r200_g10", SimpleNamespace(commit="abc1234"), "ngspice-45", "command", "abc1234",
                        False, ["the extracted aggressor run: no G1 pulse"], tmp_path / "extracted.md")
    assert "the extracted aggressor run: no G1 pulse." in written["not_run"]


@pytest.mark.parametrize("scale, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_extracted_ripple_check_just_past_the_tolerance(scale, ok):
    hand = run.hand_ripple(2.56e-9, 0.099)
    figures = run.extracted_figures(comparison_case(), comparison_case(aggressor(vddl_pp=hand * scale)), drop_rule)
    assert verdicts(figures, "aggressor: VDDL ripple (mV)")[1] is ok


@pytest.mark.parametrize("drop, ok", [(0.0999, True), (0.1001, False)])
def test_extracted_drop_just_past_the_limit(drop, ok):
    figures = run.extracted_figures(comparison_case(), comparison_case(drop=drop), drop_rule)
    assert verdicts(figures, "full-load drop without the aggressor (mV)") == (True, ok)
    assert verdicts(figures, "meets every rule at tt 27 C") == (True, ok)


@pytest.mark.parametrize("duty, ok", [(25.29, True), (25.31, False), (24.71, True), (24.69, False)])
def test_extracted_set_point_just_past_the_tolerance(duty, ok):
    figures = run.extracted_figures(comparison_case(), comparison_case(calibrated=calibration(duty)), drop_rule)
    assert verdicts(figures, "open loop: duty at the set point (%)") == (True, ok)


def test_extracted_closed_loop_rows_only_when_both_sides_ran():
    settled = {node: (0.5, 0.0) for node in run.CLOSED_NODES}
    closed = (dict(settled, vctrl=(0.76, 2.1e-3)), 25.0, aggressor())
    figures = run.extracted_figures(comparison_case(), comparison_case(), drop_rule)
    assert not [item for item in figures if item.name.startswith("closed loop")]
    figures = run.extracted_figures(comparison_case(closed=closed), comparison_case(closed=closed), drop_rule)
    assert verdicts(figures, "closed loop: VCTRL change between the halves of the tail (mV)") == (False, False)
    assert verdicts(figures, "closed loop: move down / up (points)") == (True, True)


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    arguments = argparse.Namespace(extracted=str(tmp_path / "extracted_84ff154"), layout_commit=None, workers=1,
                                   reuse=False, closed_loop=False)
    with pytest.raises(run.PasizerError, match="is missing"):
        run.run_extracted(arguments, "python3 studies/supply/run.py --extracted x")


@pytest.mark.parametrize("log, message", [(GOOD_LOG.replace("-2.4e-04", "-2.4q-04"), "not a number"),
                                          (GOOD_LOG.replace("RESULT points 2", ""), "points")])
def test_garbled_or_short_log_of_an_extracted_open_loop_run_fails(tmp_path, log, message):
    environment = spice.environment(RUNNER.parent)
    layout = run.extracted_runs.load(EXTRACTED)
    settings = [run.Setting(0.75), run.Setting(0.78)]
    folder = tmp_path / "coarse"
    deck = environment.get_template("sensitivity.sp.j2").render(
        **run.sensitivity_variables(folder.name, ("tt", 27), settings))
    deck, files = run.extracted_runs.prepare(deck, layout, run.SWITCH_INSTANCES)
    folder.mkdir()
    for name, text in dict(files, **{"sensitivity.sp": deck, "sensitivity.log": log}).items():
        (folder / name).write_text(text)
    with pytest.raises(run.SimulationError, match=message):
        run.run_settings(environment, folder, ("tt", 27), settings, layout, reuse=True)


def test_extracted_table_names_the_run(tmp_path):
    layout = run.extracted_runs.load(EXTRACTED)
    figures = run.extracted_figures(comparison_case(), comparison_case(aggressor(lowest=21.0)), drop_rule)
    path = tmp_path / "extracted.md"
    run.write_extracted(figures, "r200_g10", layout, "ngspice-45", "python3 run.py --extracted x", "abc1234", False,
                        path=path)
    text = path.read_text()
    assert "(layout of commit 84ff154)" in text and "Edits are overwritten." in text
    assert "- aggressor: move down / up (points): 4.00 / 1.50 extracted against 1.50 / 1.50 on the schematic" in text
    assert "- The closed-loop comparison, which runs only with --closed-loop." in text
