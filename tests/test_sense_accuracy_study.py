import argparse
import importlib.util
import json
from pathlib import Path

import pytest

from pasizer import design as design_file
from pasizer import spice

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "sense_accuracy" / "run.py"
spec = importlib.util.spec_from_file_location("sense_accuracy_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = 400e-12
START = 2e-9


def write_wave(path, function, stop=START + 41 * T, step=1e-12):
    count = round(stop / step)
    path.write_text("\n".join(f"{k * step:.6e} {function(k * step):.9f}" for k in range(count + 1)))


def square(duty, high=1.2):
    # Whole picoseconds, so the floating-point remainder does not move an edge by a sample
    def value(t):
        return high if round(t * 1e12) % round(T * 1e12) < round(duty / 100 * T * 1e12) else 0.0
    return value


def settled_run(folder, duty=25.0, filter_level=0.275, drift=0.0, vddl=1.1):
    """Waveforms of a settled run: G1 at a duty, F flat or drifting linearly, VDDL flat."""
    write_wave(folder / "g1_0.txt", square(duty))
    write_wave(folder / "f_0.txt", lambda t: filter_level + drift * (t - START))
    write_wave(folder / "vddl_0.txt", lambda t: vddl)


def reading(true=25.0, reported=25.0, earlier=None, peak=1.2):
    return run.Reading(0.75, true, reported, reported if earlier is None else earlier, peak, 1.1, 300e-6)


def sweep_point(vctrl, duty, sense=None, peak=1.2):
    return run.SweepPoint(vctrl, duty, duty / 100 * 1.1 if sense is None else sense, peak)


# Duty rises 5 points per 20 mV, with no pulse at 0.66 V
SWEEP = [sweep_point(0.66, 0.0, peak=0.5), sweep_point(0.68, 15.0), sweep_point(0.70, 20.0),
         sweep_point(0.72, 25.0), sweep_point(0.74, 30.0), sweep_point(0.76, 35.0)]


# READING A SETTLED RUN
def test_reading_of_a_known_duty(tmp_path):
    settled_run(tmp_path)
    read = run.read_reading(tmp_path, 0, 0.75, 300e-6, START, period=T)
    assert read.true == pytest.approx(25.0, abs=0.01)
    assert read.reported == pytest.approx(25.0, abs=1e-6)
    assert read.error == pytest.approx(0.0, abs=0.01)
    assert read.settled and read.vddl == pytest.approx(1.1)


def test_reading_divides_by_vddl_not_vdd(tmp_path):
    settled_run(tmp_path, filter_level=0.3, vddl=1.2)
    assert run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T).reported == pytest.approx(25.0, abs=1e-6)


def test_reading_of_a_narrow_duty_is_not_its_complement(tmp_path):
    settled_run(tmp_path, duty=20.0, filter_level=0.22)
    read = run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)
    assert read.true == pytest.approx(20.0, abs=0.01)
    assert read.error == pytest.approx(0.0, abs=0.01)


# F drifts so that the reported duty moves by the given points from one window to the next
@pytest.mark.parametrize("change, settled", [(0.099, True), (0.101, False)])
def test_drift_just_past_the_settling_limit(tmp_path, change, settled):
    settled_run(tmp_path, drift=change / 100 * 1.1 / (20 * T))
    read = run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)
    assert read.reported - read.earlier == pytest.approx(change, abs=1e-4)
    assert read.settled is settled
    assert run.judge(read) is settled


def test_missing_waveform_fails(tmp_path):
    settled_run(tmp_path)
    (tmp_path / "f_0.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_garbled_waveform_fails(tmp_path):
    settled_run(tmp_path)
    (tmp_path / "vddl_0.txt").write_text("0 1.1\n1e-12 oops\n")
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_short_waveform_fails(tmp_path):
    settled_run(tmp_path)
    write_wave(tmp_path / "f_0.txt", lambda t: 0.275, stop=START + 30 * T)
    with pytest.raises(run.SimulationError, match="outside the waveform"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_vddl_at_zero_fails(tmp_path):
    settled_run(tmp_path, vddl=0.0)
    with pytest.raises(run.SimulationError, match="VDDL averages"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_sweep_point_reads_duty_and_sense_mean(tmp_path):
    write_wave(tmp_path / "g1_0.txt", square(25.0), stop=10 * T)
    write_wave(tmp_path / "so_0.txt", square(25.0, high=1.1), stop=10 * T)
    point = run.read_sweep_point(tmp_path, 0, 0.72, periods=8, period=T)
    assert point.duty == pytest.approx(25.0, abs=0.01)
    assert point.sense == pytest.approx(0.275, abs=0.002)


def test_log_without_the_current_fails(tmp_path):
    # An earlier run in the folder whose log lacks the supply figure
    environment = spice.environment(RUNNER.parent)
    design = design_file.load()
    files = {"ook_pa.spice": "* cell\n"}
    variables = run.deck_variables(tmp_path.name, ("tt", 27), design, [0.75], 0.27, full=True)
    deck = environment.get_template("accuracy.sp.j2").render(**variables)
    for name, text in dict(files, **{"accuracy.sp": deck}).items():
        (tmp_path / name).write_text(text)
    (tmp_path / "accuracy.log").write_text("RESULT points 1\n")
    with pytest.raises(run.SimulationError, match="supply0"):
        run.run_settled(environment, tmp_path, ("tt", 27), design, files, 0.75, 0.27, reuse=True)


# SEARCH
def test_interpolation_hand_values_in_both_orders():
    assert run.interpolate(SWEEP, 22.0) == pytest.approx((0.708, 0.242))
    assert run.interpolate(list(reversed(SWEEP)), 22.0) == pytest.approx((0.708, 0.242))


def test_target_reached_only_from_a_vanished_pulse():
    assert run.interpolate(SWEEP, 10.0) is None
    assert run.extension(SWEEP, targets=(10.0,), step=0.02, count=3) == pytest.approx([0.665, 0.67, 0.675])


def test_extension_beyond_each_end():
    assert run.extension(SWEEP, targets=(40.0,), step=0.02, count=2) == pytest.approx([0.78, 0.80])
    assert run.extension(SWEEP[1:], targets=(15.0,), step=0.02, count=2) == pytest.approx([0.64, 0.66])
    assert run.extension(SWEEP, targets=(20.0, 25.0, 30.0)) == []


def test_extension_of_one_point_fails():
    with pytest.raises(run.SimulationError, match="two points"):
        run.extension(SWEEP[:1])


def test_sweep_values_cover_the_guesses():
    values = run.sweep_values(("tt", 27))
    assert values[0] == pytest.approx(0.68) and values[-1] == pytest.approx(0.84)
    assert all(b - a == pytest.approx(0.02) for a, b in zip(values, values[1:]))


def test_extension_stops_at_the_top():
    assert run.extension(SWEEP, targets=(40.0,), step=0.02, count=3, top=0.79) == pytest.approx([0.78])
    assert run.extension(SWEEP, targets=(40.0,), step=0.02, count=3, top=0.76) == []


def test_extension_rounds_reach_the_supply():
    assert run.extension_rounds(run.sweep_values(("tt", 27))) == 6
    assert run.extension_rounds([0.5, 1.19]) == run.EXTENSIONS


def onset_duty(onset):
    """G1 duty of a stand-in block: no pulse below the onset, then 15% rising 5 points per 20 mV."""
    def duty(vctrl):
        return 0.0 if vctrl < onset else 15.0 + (vctrl - onset) * 250
    return duty


def search(monkeypatch, tmp_path, onset):
    """VCTRL values swept and readings of run_condition at tt 27 C on the stand-in block."""
    duty = onset_duty(onset)
    swept = []

    def sweep(environment, folder, condition, design, files, values, reuse=False):
        swept.extend(values)
        return [sweep_point(value, duty(value)) for value in values]

    def settled(environment, folder, condition, design, files, vctrl, filter_start, reuse=False):
        return run.Reading(round(vctrl, 4), duty(vctrl), duty(vctrl), duty(vctrl), 1.2, 1.1, 300e-6)
    monkeypatch.setattr(run, "run_sweep", sweep)
    monkeypatch.setattr(run, "run_settled", settled)
    _, readings = run.run_condition(None, None, None, "present", ("tt", 27), build=tmp_path)
    return swept, readings


def test_search_goes_on_up_to_the_supply(monkeypatch, tmp_path):
    # 30% at 1.195 V, between the last two steps below the supply
    swept, readings = search(monkeypatch, tmp_path, 1.135)
    assert max(swept) == pytest.approx(run.VDD)
    for target in run.TARGETS:
        assert readings[target].true == pytest.approx(target, abs=0.01)
    figures = run.extracted_figures(readings, readings)
    assert verdicts(figures, "30%: error, reported less true (points)") == (True, True)


def test_target_just_past_the_supply_is_not_reached(monkeypatch, tmp_path):
    # 30% at 1.215 V, one step past the supply
    swept, readings = search(monkeypatch, tmp_path, 1.155)
    assert max(swept) == pytest.approx(run.VDD)
    assert readings[30.0] is None and readings[25.0].true == pytest.approx(25.0, abs=0.01)
    figures = run.extracted_figures(readings, readings)
    assert verdicts(figures, "30%: error, reported less true (points)") == (False, False)
    assert verdicts(figures, "25%: error, reported less true (points)") == (True, True)


def test_correction_along_the_slope():
    # Four points short at 0.25 points per mV gives 16 mV more, with F raised along the sense slope
    vctrl, start = run.correction(reading(true=21.0, reported=21.5), 25.0, SWEEP)
    assert vctrl == pytest.approx(0.75 + 0.016)
    assert start == pytest.approx(0.215 * 1.1 + 0.0025 * 1.1 * 16)


# RULES
@pytest.mark.parametrize("error, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_error_just_past_the_limit(error, ok):
    assert run.judge(reading(true=25.0, reported=25.0 + error)) is ok


def test_missing_point_fails():
    assert run.judge(None) is False


def test_score_counts_misses_and_the_worst_error_in_both_orders():
    readings = {(("tt", 27), 20.0): reading(reported=25.5), (("ss", 0), 20.0): reading(reported=23.0),
                (("ff", 85), 20.0): None}
    assert run.score(readings) == (2, 0, pytest.approx(2.0))
    assert run.score(dict(reversed(list(readings.items())))) == (2, 0, pytest.approx(2.0))


@pytest.mark.parametrize("peak, ok", [(1.081, True), (1.079, False)])
def test_swing_just_past_the_limit(peak, ok):
    readings = {(("ss", 0), 25.0): reading(peak=peak), (("ss", 0), 20.0): reading(peak=0.5)}
    assert run.score(readings)[1] == (0 if ok else 1)


def test_swing_of_a_missing_point_fails():
    assert run.score({(("ss", 0), 25.0): None}) == (1, 1, None)


def test_choice_fewest_misses_then_least_worst_error_in_both_orders():
    scores = {"a": (0, 0, 0.9), "b": (1, 0, 0.5)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"
    scores = {"a": (1, 0, 1.4), "b": (1, 0, 1.2)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"


def test_choice_accuracy_misses_before_swing_misses_in_both_orders():
    scores = {"a": (0, 2, 0.5), "b": (1, 0, 0.2)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"
    scores = {"a": (0, 2, 0.5), "b": (0, 1, 0.9)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"


def test_choice_ranks_no_error_last_and_fails_empty():
    assert run.choose({"a": (3, 0, None), "b": (3, 0, 2.0)}) == "b"
    assert run.choose({"b": (3, 0, 2.0), "a": (3, 0, None)}) == "b"
    with pytest.raises(run.PasizerError, match="no candidate"):
        run.choose({})


# RENDERING
def test_candidate_changes_only_its_keys():
    path = Path(design_file.DEFAULT_PATH)
    before = (RUNNER.parents[2] / path).read_text()
    design = design_file.load()
    changes = {"driver_wn": [1.8, 3.6], "driver_wp": [3.6, 7.2], "sense_wp": [3.6, 1.8], "sense_wn": [2.4, 1.2]}
    changed = run.candidate_design(design, changes)
    assert changed["driver"]["wn_um"] == design["driver"]["wn_um"][:2] + [1.8, 3.6, design["driver"]["wn_um"][4]]
    assert changed["driver"]["wp_um"][4] == design["driver"]["wp_um"][4]
    assert changed["loop"]["sense"]["wp_um"] == [3.6, 1.8]
    assert json.loads(before) == design
    assert (RUNNER.parents[2] / path).read_text() == before
    netlist = run.cell_files(changed)["pa_switch.spice"]
    assert "XMN4 D4 D3 VSS VSS sg13_lv_nmos w=3.6u" in netlist


def test_candidate_that_drops_a_stage_fails():
    with pytest.raises(run.PasizerError):
        run.candidate_design(design_file.load(), {"driver_wn": [1.8], "driver_wp": [3.6]})


def test_meter_is_placed_once():
    text = "XRL VDD VDDL VSS rppd w=8u l=6u b=0\nXCL1 VSS VDDL VSS VSS sg13_lv_nmos\n"
    assert run.metered(text).splitlines()[:2] == ["XRL VDD VDDLM VSS rppd w=8u l=6u b=0", "VMETER VDDLM VDDL 0"]
    with pytest.raises(run.PasizerError, match="found 0"):
        run.metered("XCL1 VSS VDDL VSS VSS sg13_lv_nmos\n")
    with pytest.raises(run.PasizerError, match="found 2"):
        run.metered(text + text)


# SECOND SIMULATION: AN IDEAL 25% G1 AND SENSE PATH THROUGH THE SAME DECK AND CODE
def test_ideal_stand_in_reads_its_duty_and_current(tmp_path):
    read = run.reference_check(spice.environment(RUNNER.parent), design_file.load(), folder=tmp_path / "reference")
    assert read.true == pytest.approx(25.0, abs=0.02)
    assert read.reported == pytest.approx(25.0, abs=0.05)
    assert read.settled
    assert read.current == pytest.approx(500e-6, rel=0.01)
    assert read.vddl == pytest.approx(1.2 - 500e-6 * 200, abs=0.01)


# EXTRACTED CELLS
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted_runs" / "extracted_84ff154"
CASES = Path(__file__).resolve().parent / "cases" / "sense_accuracy"


def readings(changes=None):
    """Readings at the three targets that meet every rule, with the given targets' changed."""
    table = {target: run.Reading(0.75, target, target + 0.5, target + 0.45, 1.2, 1.12, 380e-6)
             for target in run.TARGETS}
    table.update(changes or {})
    return table


def verdicts(figures, name):
    [found] = [figure for figure in figures if figure.name == name]
    return found.schematic_ok, found.extracted_ok


def test_extracted_option_runs_the_committed_candidate_on_the_folder():
    design = design_file.load()
    layout = run.extracted_runs.load(EXTRACTED)
    name, candidate, netlists = run.comparison(design, layout)
    assert name == "present" and candidate == run.candidate_design(design, {})
    schematic, extracted = netlists["schematic"], netlists["extracted"]
    for cell in ("pa_switch", "duty_loop"):
        assert extracted[f"{cell}.spice"] == (EXTRACTED / f"{cell}.spice").read_text()
        assert schematic[f"{cell}.spice"] == (run.ROOT / "cells" / f"{cell}.spice").read_text()
    assert "VMETER VDDLM vddl__label1xt98 0" in extracted["ook_pa.spice"].splitlines()
    assert "VMETER VDDLM VDDL 0" in schematic["ook_pa.spice"].splitlines()
    assert extracted.commit == "84ff154" and extracted.solver == schematic.solver == "klu"


def test_committed_candidate_is_refused_when_none_renders_the_cells():
    with pytest.raises(run.PasizerError, match="renders the committed cells"):
        run.committed_candidate(design_file.load(), ["sense_x2", "stage4_x2"])


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    folder = tmp_path / "extracted_84ff154"
    folder.mkdir()
    (folder / "ook_pa.spice").write_text((EXTRACTED / "ook_pa.spice").read_text())
    arguments = argparse.Namespace(extracted=str(folder), layout_commit=None, workers=1, reuse=False)
    with pytest.raises(run.PasizerError, match="pa_switch.spice is missing"):
        run.run_extracted(arguments, "python3 studies/sense_accuracy/run.py --extracted x")


@pytest.mark.parametrize("reported, ok", [(21.0, True), (21.01, False), (19.0, True), (18.99, False)])
def test_extracted_error_just_past_the_limit(reported, ok):
    figures = run.extracted_figures(readings(), readings({20.0: run.Reading(0.75, 20.0, reported, reported,
                                                                              1.2, 1.12, 380e-6)}))
    assert verdicts(figures, "20%: error, reported less true (points)") == (True, ok)


@pytest.mark.parametrize("earlier, ok", [(30.41, True), (30.39, False), (30.59, True), (30.61, False)])
def test_extracted_window_change_just_past_the_limit(earlier, ok):
    changed = run.Reading(0.8, 30.0, 30.5, earlier, 1.2, 1.11, 380e-6)
    figures = run.extracted_figures(readings(), readings({30.0: changed}))
    assert verdicts(figures, "30%: change between the windows (points)") == (True, ok)


@pytest.mark.parametrize("peak, ok", [(1.081, True), (1.079, False)])
def test_extracted_swing_just_past_the_limit(peak, ok):
    changed = run.Reading(0.77, 25.0, 25.5, 25.45, peak, 1.12, 380e-6)
    figures = run.extracted_figures(readings({25.0: changed}), readings())
    assert verdicts(figures, "25%: lowest G1 peak (V)") == (ok, True)
    assert verdicts(figures, "20%: lowest G1 peak (V)") == (None, None)


def test_extracted_target_not_reached_misses_every_rule():
    figures = run.extracted_figures(readings(), readings({25.0: None}))
    rows = [figure for figure in figures if figure.name.startswith("25%")]
    assert all(figure.extracted == "-" for figure in rows)
    assert [figure.extracted_ok for figure in rows if figure.limit] == [False, False, False]
    assert [figure.schematic_ok for figure in rows if figure.limit] == [True, True, True]


def test_extracted_table_names_the_run_and_its_misses(tmp_path, monkeypatch):
    layout = run.extracted_runs.load(EXTRACTED)
    figures = run.extracted_figures(readings(), readings({20.0: run.Reading(0.75, 20.0, 21.5, 21.5, 1.2, 1.12,
                                                                              380e-6)}))
    path = tmp_path / "extracted.md"
    run.write_extracted(figures, "present", layout, "ngspice-45", "python3 run.py --extracted x", "abc1234",
                        path=path)
    text = path.read_text()
    assert "Generated by `python3 run.py --extracted x` with ngspice-45" in text
    assert "tests/cases/extracted_runs/extracted_84ff154 (layout of commit 84ff154)" in text
    assert "- 20%: error, reported less true (points): +1.50 extracted against +0.50 on the schematic" in text
    assert "| 25%: VDDL current (uA) | none, for information | 380.0 | 380.0 | information | information |" in text


def extracted_run_folder(folder, log):
    """A folder holding the settled deck on the extracted stand-in as the study renders it, and a log."""
    layout = run.extracted_runs.load(EXTRACTED)
    files = layout.with_file("ook_pa.spice", run.metered(layout["ook_pa.spice"]))
    variables = run.deck_variables(folder.name, ("tt", 27), design_file.load(), [0.75], 0.275, full=True)
    deck = spice.environment(RUNNER.parent).get_template("accuracy.sp.j2").render(**variables)
    deck, plain = run.extracted_runs.prepare(deck, files, run.INSTANCES)
    folder.mkdir()
    for name, text in dict(plain, **{"accuracy.sp": deck}).items():
        (folder / name).write_text(text)
    (folder / "accuracy.log").write_text(log)
    assert "v(xblock.xloop_f)" in deck and ".options klu" in deck
    return files


@pytest.mark.parametrize("log, message", [
    ("garbled_log.txt", "not a number"),
    ("missing_log.txt", "supply0"),
])
def test_garbled_or_short_log_of_an_extracted_run_fails(tmp_path, log, message):
    folder = tmp_path / "duty25_0"
    files = extracted_run_folder(folder, (CASES / log).read_text())
    settled_run(folder)
    with pytest.raises(run.SimulationError, match=message):
        run.run_settled(spice.environment(RUNNER.parent), folder, ("tt", 27), design_file.load(), files, 0.75,
                        0.275, reuse=True)


def test_unreached_targets_are_named_with_the_search():
    assert run.not_reached("extracted", SWEEP, {20.0: reading(), 25.0: reading(), 30.0: reading()}) == ""
    text = run.not_reached("extracted", SWEEP[:1], {20.0: None, 25.0: None, 30.0: reading()})
    assert text == ("Settled runs at 20%, 25% on the extracted cells: the search ran VCTRL from 0.66 to 0.66 V, "
                    "found no G1 pulse and no VCTRL for the target")
    assert "found at most 35.0% duty at 0.76 V and" in run.not_reached("schematic", SWEEP, {20.0: None})


def test_sweep_summary_picks_the_widest_duty_in_both_orders():
    assert run.sweep_summary(SWEEP) == ("0.66 to 0.76", SWEEP[-1])
    assert run.sweep_summary(list(reversed(SWEEP))) == ("0.66 to 0.76", SWEEP[-1])
    flat = [sweep_point(0.70, 0.0, peak=0.0), sweep_point(0.72, 0.0, peak=0.0)]
    assert run.sweep_summary(flat) == ("0.70 to 0.72", None)


def test_sweep_rows_of_both_sides():
    flat = [sweep_point(0.70, 0.0, peak=0.0), sweep_point(0.72, 0.0, peak=0.0)]
    figures = run.extracted_figures(readings(), {target: None for target in run.TARGETS}, (SWEEP, flat))
    assert [(item.name, item.schematic, item.extracted) for item in figures[:2]] == [
        ("sweep: VCTRL from and to (V)", "0.66 to 0.76", "0.70 to 0.72"),
        ("sweep: widest G1 duty", "35.0% at 0.76 V", "no pulse")]


def test_twins_render_the_same_cells():
    design = design_file.load()
    assert "sense_x6" in run.twins(design, "present") and "sense_x2" not in run.twins(design, "present")
