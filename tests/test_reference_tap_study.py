import argparse
import importlib.util
from pathlib import Path

import pytest

from pasizer import design as design_file
from pasizer import spice

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "reference_tap" / "run.py"
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted_runs" / "extracted_84ff154"
spec = importlib.util.spec_from_file_location("reference_tap_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def log(n1=0.825, n3=0.275, t=0.276, k2=0.3667, vddl=1.1, resistance=300e3, probe=1e-9, pushed=0.2753,
        pulled=0.2747, extra=""):
    lines = [f"RESULT n1 {n1}", f"RESULT n3 {n3}", f"RESULT t {t}", f"RESULT k2 {k2}", f"RESULT vddl {vddl}",
             f"RESULT ac_resistance {resistance}", f"RESULT probe_current {probe}", f"RESULT tap_pushed {pushed}",
             f"RESULT tap_pulled {pulled}"]
    return "\n".join(lines) + "\n" + extra


def tap(ratio=0.25, resistance=300e3, step=300e3, offset=1e-3, vddl=1.1):
    return run.Tap(vddl, 0.75, ratio, ratio + offset / vddl, 1 / 3, offset, resistance, step)


# READING
def test_reading_hand_values():
    read = run.read_tap(log(), 4, 3)
    assert read.tap == pytest.approx(0.25)
    assert read.top == pytest.approx(0.75)
    assert read.clamp == pytest.approx(0.3667 / 1.1)
    assert read.offset == pytest.approx(1e-3)
    assert read.step_resistance == pytest.approx(0.0006 / 2e-9)


def test_offset_in_duty_points():
    # 11 mV is one point at VDDL 1.1 V, and a negative offset keeps its sign
    assert tap(offset=11e-3).offset_points == pytest.approx(1.0)
    assert tap(offset=-5.5e-3).offset_points == pytest.approx(-0.5)
    assert tap(offset=12e-3, vddl=1.2).offset_points == pytest.approx(1.0)


def test_three_pmos_reads_n2():
    text = log().replace("RESULT n3 0.275", "RESULT n2 0.3667")
    assert run.read_tap(text, 3, 3).tap == pytest.approx(1 / 3, abs=1e-4)


@pytest.mark.parametrize("missing", ["RESULT n3 0.275", "RESULT ac_resistance 300000.0", "RESULT vddl 1.1",
                                     "RESULT probe_current 1e-09"])
def test_missing_figure_fails(missing):
    with pytest.raises(run.SimulationError, match="missing"):
        run.read_tap(log().replace(missing, ""), 4, 3)


def test_empty_figure_fails():
    with pytest.raises(run.SimulationError, match="missing"):
        run.read_tap(log().replace("RESULT t 0.276", "RESULT t"), 4, 3)


def test_garbled_figure_fails():
    with pytest.raises(run.SimulationError, match="not a number"):
        run.read_tap(log().replace("RESULT t 0.276", "RESULT t 0.27x"), 4, 3)


@pytest.mark.parametrize("probe", [0.0, -1e-9])
def test_probe_current_not_positive_fails(probe):
    with pytest.raises(run.SimulationError, match="probe current"):
        run.read_tap(log(probe=probe), 4, 3)


def test_vddl_at_zero_fails():
    with pytest.raises(run.SimulationError, match="VDDL reads"):
        run.read_tap(log(vddl=0.0), 4, 3)


# RULES
@pytest.mark.parametrize("ratio, ok", [(0.2549, True), (0.2551, False), (0.2451, True), (0.2449, False)])
def test_tap_just_past_the_tolerance(ratio, ok):
    assert run.judge_tap(tap(ratio), 4) is ok


def test_three_pmos_judged_against_a_third():
    assert run.judge_tap(tap(0.334), 3)
    assert not run.judge_tap(tap(0.25), 3)


@pytest.mark.parametrize("step, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_dc_step_just_past_the_tolerance(step, ok):
    assert run.step_agrees(tap(step=300e3 * step)) is ok


def test_step_of_the_wrong_sign_fails():
    assert not run.step_agrees(tap(step=-300e3))


def test_worst_row_in_both_orders():
    rows = [(("tt", 27, 1.1), tap(0.2520)), (("ss", 0, 1.1), tap(0.2470))]
    picked = run.worst(rows, lambda row: abs(run.tap_error(row[1], 4)))
    assert picked[0] == ("ss", 0, 1.1)
    assert run.worst(list(reversed(rows)), lambda row: abs(run.tap_error(row[1], 4)))[0] == ("ss", 0, 1.1)
    with pytest.raises(run.PasizerError, match="no rows"):
        run.worst([], abs)


def test_filter_resistance_follows_the_passives():
    loop = {"filter": {"r_w_um": 0.5, "r_l_um": 115.0}}
    assert run.filter_resistance(loop, "res_typ") == pytest.approx(59800.0)
    assert run.filter_resistance(loop, "res_wcs") > run.filter_resistance(loop, "res_typ")


def test_hand_resistance_of_equal_resistors():
    assert run.hand_resistance(4, 100e3) == pytest.approx(75e3)
    assert run.hand_resistance(3, 100e3) == pytest.approx(200e3 / 3)


# RENDERING
def test_probe_sits_on_the_tap_in_the_deck():
    environment = spice.environment(RUNNER.parent)
    deck = environment.get_template("tap.sp.j2").render(**run.deck_variables("case", "tt", 27, 1.1, 3, 3))
    assert "IPROBE 0 xloop.n2 DC 0 AC 1" in deck.splitlines()
    assert "alter @iprobe[dc]=$probe_value" in deck and "alter @iprobe[dc]=-$probe_value" in deck
    moved, _ = run.extracted_runs.prepare(deck, run.extracted_runs.load(EXTRACTED), run.INSTANCES)
    assert "IPROBE 0 xloop.n2 DC 0 AC 1" in moved.splitlines() and "let n2 = v(xloop.n2)" in moved


# SECOND SIMULATION: EQUAL RESISTORS THROUGH THE SAME DECK AND CODE
def test_ideal_ladders_read_their_hand_values(tmp_path):
    checks = run.ideal_check(spice.environment(RUNNER.parent), build=tmp_path)
    assert checks[4].tap == pytest.approx(0.25, abs=1e-6)
    assert checks[4].top == pytest.approx(0.75, abs=1e-6)
    assert checks[4].resistance == pytest.approx(75e3, rel=1e-4)
    assert checks[4].step_resistance == pytest.approx(75e3, rel=1e-2)
    assert checks[3].resistance == pytest.approx(200e3 / 3, rel=1e-4)
    assert checks[4].offset == pytest.approx(0.0, abs=1e-6)
    assert checks[3].tap == pytest.approx(1 / 3, abs=1e-6)
    assert checks[3].top == pytest.approx(2 / 3, abs=1e-6)
    assert checks[3].clamp == pytest.approx(1 / 3, abs=1e-6)


# EXTRACTED CELLS
def figure(figures, name):
    [found] = [item for item in figures if item.name == name]
    return found


def test_extracted_option_compares_the_committed_duty_loop_with_the_folder():
    count, clamp_count, netlists = run.comparison(design_file.load(), run.extracted_runs.load(EXTRACTED))
    assert (count, clamp_count) == (4, 3)
    assert netlists["schematic"]["duty_loop.spice"] == (run.ROOT / "cells" / "duty_loop.spice").read_text()
    assert netlists["extracted"]["duty_loop.spice"] == (EXTRACTED / "duty_loop.spice").read_text()
    assert netlists["extracted"].commit == "84ff154"


def test_extracted_figures_at_both_supplies():
    figures = run.extracted_figures({1.1: tap(), 1.2: tap(vddl=1.2)}, {1.1: tap(), 1.2: tap(vddl=1.2)},
                                    design_file.load()["loop"])
    names = [item.name for item in figures]
    assert names[0] == "1.1 V: N1/VDDL" and "1.2 V: DC step (kohm)" in names
    assert len(names) == 2 * len(set(name.split(": ")[1] for name in names))
    assert figure(figures, "1.2 V: output resistance (kohm)").extracted == "300.0"


@pytest.mark.parametrize("ratio, ok", [(0.2549, True), (0.2551, False), (0.2451, True), (0.2449, False)])
def test_extracted_tap_just_past_the_tolerance(ratio, ok):
    figures = run.extracted_figures({1.1: tap(), 1.2: tap()}, {1.1: tap(), 1.2: tap(ratio)},
                                    design_file.load()["loop"])
    assert (figure(figures, "1.2 V: lowest tap/VDDL").schematic_ok,
            figure(figures, "1.2 V: lowest tap/VDDL").extracted_ok) == (True, ok)
    assert figure(figures, "1.1 V: lowest tap/VDDL").extracted_ok is True


@pytest.mark.parametrize("step, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_extracted_dc_step_just_past_the_tolerance(step, ok):
    figures = run.extracted_figures({1.1: tap(step=300e3 * step), 1.2: tap()}, {1.1: tap(), 1.2: tap()},
                                    design_file.load()["loop"])
    assert figure(figures, "1.1 V: DC step (kohm)").schematic_ok is ok
    assert figure(figures, "1.1 V: DC step (kohm)").extracted_ok is True


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    arguments = argparse.Namespace(extracted=str(tmp_path / "extracted_84ff154"), layout_commit=None, workers=1)
    with pytest.raises(run.PasizerError, match="is missing"):
        run.run_extracted(arguments, "python3 studies/reference_tap/run.py --extracted x")


def test_extracted_netlist_without_the_ladder_fails_in_ngspice(tmp_path):
    # The stand-in duty_loop has no ladder, so the operating point cannot give the tap's figures
    with pytest.raises(run.SimulationError, match="measures missing from the log: k2, n1, t"):
        run.run_tap(spice.environment(RUNNER.parent), tmp_path / "run", run.extracted_runs.load(EXTRACTED),
                    "tt", 27, 1.1, 4, 3)


def test_extracted_table_names_the_run(tmp_path):
    layout = run.extracted_runs.load(EXTRACTED)
    figures = run.extracted_figures({1.1: tap(), 1.2: tap()}, {1.1: tap(), 1.2: tap(0.2560)},
                                    design_file.load()["loop"])
    path = tmp_path / "extracted.md"
    run.write_extracted(figures, layout, "ngspice-45", "python3 run.py --extracted x", "abc1234", path)
    text = path.read_text()
    assert "(layout of commit 84ff154)" in text and "Edits are overwritten." in text
    assert ("- 1.2 V: lowest tap/VDDL: 0.2560 extracted against 0.2500 on the schematic, limit 0.25 within "
            "0.005.") in text
