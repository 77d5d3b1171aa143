import argparse
import importlib.util
import math
from pathlib import Path

import pytest

from pasizer import spice

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "studies" / "vddl_load" / "run.py"
spec = importlib.util.spec_from_file_location("vddl_load_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

CASES = ROOT / "tests" / "cases" / "vddl_load"
EXTRACTED = ROOT / "tests" / "cases" / "extracted_runs" / "extracted_84ff154"
T = run.supply.PERIOD


def write_supplies(folder, vdd, vddl, settle_slope=0.0, stop=100e-9, step=10e-12, ripple=0.005):
    """vdd and vddl waveforms with RF ripple on VDDL, a G1 pulse train of 25% and an optional VDDL drift."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = {"vdd": [], "vddl": [], "g1": []}
    for k in range(round(stop / step) + 1):
        t = k * step
        rows["vdd"].append(f"{t:.6e} {vdd:.6f}")
        rows["vddl"].append(f"{t:.6e} {vddl + settle_slope * t + ripple * math.sin(2 * math.pi * t / T):.7f}")
        phase = t % T
        rows["g1"].append(f"{t:.6e} {1.2 if 0.1 * T <= phase < 0.35 * T else 0.0}")
    for name, lines in rows.items():
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    return folder


# READING A RUN
def test_drop_over_whole_periods(tmp_path):
    folder = write_supplies(tmp_path / "run", 1.195, 1.120)
    load = run.read_load(folder, 0.0, 20e-9, 4)
    assert load.drop == pytest.approx(0.075, abs=2e-4)
    assert load.vddl == pytest.approx(1.120, abs=2e-4)
    assert load.settled
    assert load.duty == pytest.approx(25.0, abs=1.0)


@pytest.mark.parametrize("slope, ok", [(-0.45e-3 / 60e-9, True), (-0.55e-3 / 60e-9, False), (0.55e-3 / 60e-9, False)])
def test_drift_just_past_the_settling_limit(tmp_path, slope, ok):
    # The block means of a ramp are three blocks apart
    folder = write_supplies(tmp_path / "run", 1.195, 1.120, settle_slope=slope, ripple=0.0)
    assert run.read_load(folder, 0.0, 20e-9, 4).settled is ok


def test_missing_waveform_fails(tmp_path):
    folder = write_supplies(tmp_path / "run", 1.195, 1.120)
    (folder / "vddl.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_load(folder, 0.0, 20e-9, 4)


def test_garbled_waveform_fails(tmp_path):
    folder = write_supplies(tmp_path / "run", 1.195, 1.120)
    (folder / "vdd.txt").write_text((CASES / "vdd_garbled.txt").read_text())
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_load(folder, 0.0, 20e-9, 4)


def test_short_waveform_fails(tmp_path):
    folder = write_supplies(tmp_path / "run", 1.195, 1.120, stop=50e-9)
    with pytest.raises(run.SimulationError):
        run.read_load(folder, 0.0, 20e-9, 4)


# DROP RULE
def load(drop, settled=True):
    return run.Load(drop, 1.195, 1.195 - drop, 0.0, 25.0, settled, 1)


@pytest.mark.parametrize("drop, ok", [(0.0999, True), (0.1001, False)])
def test_drop_just_past_the_limit(drop, ok):
    assert run.judge_drop(load(drop), ("tt", 27)) is ok


def test_drop_rule_applies_at_tt_27_only():
    assert run.judge_drop(load(0.12), ("ss", 0)) is None
    assert run.judge_drop(load(0.05, settled=False), ("tt", 27)) is False


# HAND CHECK OF THE DROP
@pytest.mark.parametrize("drop, ok", [(0.07585, True), (0.07595, False), (0.06215, True), (0.06205, False)])
def test_hand_drop_just_past_the_tolerance(drop, ok):
    # 250 uA through 276 ohm is 69 mV
    assert run.judge_hand_drop(drop, 250e-6, 276.0) is ok


def test_hand_drop_catches_a_factor_of_two_and_a_swapped_sign():
    assert run.judge_hand_drop(0.069, 500e-6, 276.0) is False
    assert run.judge_hand_drop(0.069, -250e-6, 276.0) is False
    assert run.judge_hand_drop(-0.069, -250e-6, 276.0) is False


def test_hand_resistance_follows_the_passives():
    resistor = {"r_w_um": 8.0, "r_l_um": 9.0}
    assert run.hand_resistance(resistor, "res_typ") == pytest.approx(292.5)
    assert run.hand_resistance(resistor, "res_wcs") > run.hand_resistance(resistor, "res_bcs")
    with pytest.raises(KeyError):
        run.hand_resistance(resistor, "res_nokit")


# CAPACITORS
def passives(gate_c=1.26e-12, ramp_c=1.26e-12, mim=1.5e-15):
    return run.Passives(gate_c, ramp_c, mim, 1e-10, {"a": 300.0})


def test_filter_figures_hand_values():
    top = {"gate_count": 40, "gate_w_um": 10.0, "gate_l_um": 10.0}
    figures = run.filter_figures(top, passives(), "a")
    assert figures["capacitance"] == pytest.approx(50.4e-12)
    assert figures["rc"] == pytest.approx(300.0 * 50.4e-12)
    assert figures["gate_area"] == pytest.approx(4000.0)


@pytest.mark.parametrize("ramp_c, ok", [(1.26e-12 * 1.09, True), (1.26e-12 * 1.12, False),
                                        (1.26e-12 * 0.92, True), (1.26e-12 * 0.9, False)])
def test_gate_capacitance_against_the_ramp(ramp_c, ok):
    assert run.judge_capacitance(passives(ramp_c=ramp_c))["ramp"] is ok


@pytest.mark.parametrize("mim, ok", [(1.64e-15, True), (1.66e-15, False), (1.36e-15, True), (1.34e-15, False)])
def test_mim_density_against_the_hand_figure(mim, ok):
    assert run.judge_capacitance(passives(mim=mim))["mim"] is ok


def test_passives_in_ngspice_against_hand_figures(tmp_path, monkeypatch):
    # One short run at tt 27 C: the gate AC figure against the ramp, MIM against 1.5 fF/um2,
    # and each candidate's rppd against its body resistance, which the contacts raise by a few percent
    monkeypatch.setattr(run, "BUILD", tmp_path)
    design = run.design_file.load()
    names = list(run.supply.CANDIDATES)
    measured = run.run_passives(spice.environment(RUNNER.parent), ("tt", 27), design, names)
    print(f"gate {measured.gate_c * 1e12:.3f} pF, ramp {measured.ramp_c * 1e12:.3f} pF, "
          f"MIM {measured.mim_density * 1e15:.3f} fF/um2")
    assert all(run.judge_capacitance(measured).values())
    area = design["top"]["vddl"]["gate_w_um"] * design["top"]["vddl"]["gate_l_um"]
    assert 5e-15 < measured.gate_c / area < 20e-15
    for name in names:
        hand = run.hand_resistance(run.top_of(design, name), "res_typ")
        assert hand <= measured.resistances[name] <= 1.1 * hand


# NETLIST WITH THE SENSE SOURCE
def test_sense_source_in_series_with_the_resistor():
    text = "XRL VDD VDDL VSS rppd w=8u l=6u b=0\n"
    assert run.sensed(text) == "XRL VDD VDDLS VSS rppd w=8u l=6u b=0\nVSENSE VDDLS VDDL 0\n"
    with pytest.raises(run.PasizerError, match="VDDL resistor"):
        run.sensed("XRL VDD VDDX VSS rppd w=8u l=6u b=0\n")


def test_sense_source_on_the_extracted_resistor():
    lines = run.sensed((EXTRACTED / "ook_pa.spice").read_text()).splitlines()
    k = lines.index("X0 VDD__label5xt3 VDDLS VSS__label6xt155 rppd l=6u w=8u postsim=1")
    assert lines[k + 1] == "VSENSE VDDLS vddl__label1xt98 0"


def test_candidate_with_another_gate_size_is_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(run.supply.CANDIDATES, "odd", {"gate_w_um": 5.0})
    monkeypatch.setattr(run, "BUILD", tmp_path)
    with pytest.raises(run.PasizerError, match="gate size"):
        run.run_passives(spice.environment(RUNNER.parent), ("tt", 27), run.design_file.load(), ["odd"])


# SETTLING
def test_settle_blocks():
    assert run.settle_blocks(1e-9) == run.SETTLE_MINIMUM
    assert run.settle_blocks(30e-9) == math.ceil(run.SETTLE_RC * 30e-9 / run.BLOCK)


def test_initial_vddl_hand_value():
    design = run.design_file.load()
    start = run.initial_vddl({"supply": 235e-6}, 300.0, design)
    current = 235e-6 + design["power"]["loop_bias_ua"] * 1e-6
    assert start == pytest.approx(run.supply.VDD - run.VDD_ESTIMATE_DROP - current * 300.0)


# EXTRACTED CELLS
def case(drop=0.07, drift=0.0, checked=None, current=250e-6, vctrl=0.75):
    full = run.Load(drop, 1.195, 1.195 - drop, drift, 25.0, abs(drift) <= run.SETTLED_DROP, 1)
    static = run.Load(0.016, 1.195, 1.179, 0.0, 0.0, True, 1)
    return run.Case({"vctrl": vctrl}, full, static, full if checked is None else checked, current)


def figure(figures, name):
    [found] = [item for item in figures if item.name == name]
    return found.schematic_ok, found.extracted_ok


def test_extracted_option_compares_the_committed_filter_with_the_folder(monkeypatch):
    design = run.design_file.load()
    name = run.committed_candidate(design)
    kinds = run.netlists(design, name, run.extracted_runs.load(EXTRACTED))
    assert name == "r200_g10"
    for cell in ("pa_switch", "duty_loop", "ook_pa"):
        assert kinds["schematic"][f"{cell}.spice"] == (ROOT / "cells" / f"{cell}.spice").read_text()
        assert kinds["extracted"][f"{cell}.spice"] == (EXTRACTED / f"{cell}.spice").read_text()
    monkeypatch.setitem(run.supply.PINNED, "pa_switch.spice", "* pinned\n")
    with pytest.raises(run.PasizerError, match="do not go together"):
        run.netlists(design, name, run.extracted_runs.load(EXTRACTED))


@pytest.mark.parametrize("drop, ok", [(0.0999, True), (0.1001, False)])
def test_extracted_drop_just_past_the_limit(drop, ok):
    figures = run.extracted_figures(case(), case(drop=drop, current=drop / 276.0), 276.0)
    assert figure(figures, "full-load drop (mV)") == (True, ok)


@pytest.mark.parametrize("drift, ok", [(0.49e-3, True), (0.51e-3, False), (-0.49e-3, True), (-0.51e-3, False)])
def test_extracted_drift_just_past_the_settling_limit(drift, ok):
    figures = run.extracted_figures(case(drift=drift), case(), 276.0)
    assert figure(figures, "drift of the drop over the window (mV)") == (ok, True)
    assert figure(figures, "full-load drop (mV)") == (ok, True)


@pytest.mark.parametrize("drop, ok", [(0.07585, True), (0.07595, False), (0.06215, True), (0.06205, False)])
def test_extracted_hand_check_just_past_the_tolerance(drop, ok):
    # 250 uA through 276 ohm is 69 mV
    checked = run.Load(drop, 1.195, 1.195 - drop, 0.0, 25.0, True, 1)
    figures = run.extracted_figures(case(), case(checked=checked), 276.0)
    assert figure(figures, "drop of the drop check (mV)") == (True, ok)


def test_extracted_figures_read_each_side():
    figures = run.extracted_figures(case(drop=0.068, vctrl=0.7535), case(drop=0.0712, vctrl=0.7601), 276.0)
    rows = {item.name: (item.schematic, item.extracted) for item in figures}
    assert rows["full-load drop (mV)"] == ("68.0", "71.2")
    assert rows["VCTRL at 25% in the open-loop bench (V)"] == ("0.7535", "0.7601")
    assert rows["ON/OFF step (mV)"] == ("52.0", "55.2")
    assert rows["hand drop, current times R (mV)"] == ("69.0", "69.0")


def test_missing_extracted_netlist_fails_before_any_run(tmp_path):
    arguments = argparse.Namespace(extracted=str(tmp_path / "extracted_84ff154"), layout_commit=None, workers=1,
                                   reuse=False)
    with pytest.raises(run.PasizerError, match="is missing"):
        run.run_extracted(arguments, "python3 studies/vddl_load/run.py --extracted x")


@pytest.mark.parametrize("log, message", [("RESULT done one\n", "not a number"), ("RESULT other 1\n", "done")])
def test_garbled_or_short_log_of_an_extracted_run_fails(tmp_path, log, message):
    environment = spice.environment(RUNNER.parent)
    design = run.design_file.load()
    layout = run.extracted_runs.load(EXTRACTED)
    rc = 2.5e-9
    start = run.settle_blocks(rc) * run.BLOCK
    deck = run.load_deck(environment, "full", design, ("tt", 27), 0.75, run.supply.VDD, 1.12, start,
                         start + run.WINDOW_BLOCKS * run.BLOCK)
    deck, files = run.extracted_runs.prepare(deck, layout, run.supply.BOARD_INSTANCES)
    folder = tmp_path / "full" / "attempt1"
    folder.mkdir(parents=True)
    for name, text in dict(files, **{"load.sp": deck, "load.log": log}).items():
        (folder / name).write_text(text)
    with pytest.raises(run.SimulationError, match=message):
        run.run_full_load(environment, tmp_path / "full", design, layout, ("tt", 27), 0.75, 1.12, rc, reuse=True)


def test_extracted_table_names_the_run(tmp_path):
    layout = run.extracted_runs.load(EXTRACTED)
    figures = run.extracted_figures(case(), case(drop=0.1012, current=0.1012 / 276.0), 276.0)
    path = tmp_path / "extracted.md"
    run.write_extracted(figures, "r200_g10", layout, 276.0, "ngspice-45", "python3 run.py --extracted x", "abc1234",
                        path=path)
    text = path.read_text()
    assert text.startswith("# VDDL drop on the extracted cells\n\nGenerated by `python3 run.py --extracted x` with "
                           "ngspice-45, on the extracted netlists in tests/cases/extracted_runs/extracted_84ff154 "
                           "(layout of commit 84ff154)")
    assert ("- full-load drop (mV): 101.2 extracted against 70.0 on the schematic, limit at most 100 mV, "
            "settled.") in text
