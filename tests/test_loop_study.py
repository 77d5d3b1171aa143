import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from pasizer import PasizerError, design, ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "loop"))

import run as loop_study  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"
PERIOD = loop_study.PERIOD


def _pulses(duty, periods, samples=200):
    """An ideal trapezoid-free pulse train sampled finely, rising at the start of each period."""
    time = np.linspace(0, periods * PERIOD, periods * samples + 1)
    phase = (time / PERIOD) % 1
    return time, np.where(phase < duty / 100, 1.2, 0.0)


def _powerup(duty=25.0, previous=25.0, settle_s=500e-9):
    return loop_study.Powerup(duty, previous, settle_s, 1.15, 0.2875, 0.2880, 0.75, ())


# DUTY OF A WINDOW
def test_share_above_against_hand_figures():
    assert loop_study.share_above([0, 1, 2, 3], [0, 1, 1, 0], 0.5, 0, 3) == pytest.approx(200 / 3)
    assert loop_study.share_above([0, 1, 2, 3], [0, 1, 1, 0], 0.5, 0.25, 2.5) == pytest.approx(2 / 2.25 * 100)


def test_share_above_reads_an_ideal_pulse_train():
    time, values = _pulses(25.0, 40, samples=1000)
    assert loop_study.share_above(time, values, 0.6, 0, 40 * PERIOD) == pytest.approx(25.0, abs=0.1)


def test_window_outside_the_waveform_fails():
    with pytest.raises(PasizerError, match="outside"):
        loop_study.share_above([0, 1], [0, 1], 0.5, 0.5, 1.5)


# SETTLING
def test_settle_time_is_the_end_of_the_last_window_outside_the_band():
    width = 10e-9
    windows = ((0, 0.0), (10e-9, 40.0), (20e-9, 25.5), (30e-9, 25.0))
    assert loop_study.settle_time(windows, 25.0, width) == pytest.approx(20e-9)
    late = ((0, 25.0), (10e-9, 25.0), (20e-9, 26.2), (30e-9, 25.0))
    assert loop_study.settle_time(late, 25.0, width) == pytest.approx(30e-9)


def test_settle_time_band_edge():
    windows = ((0, 26.01), (10e-9, 25.0))
    assert loop_study.settle_time(windows, 25.0, 10e-9, band=1.0) == pytest.approx(10e-9)
    assert loop_study.settle_time(((0, 25.99), (10e-9, 25.0)), 25.0, 10e-9, band=1.0) == 0.0


# RULES
@pytest.mark.parametrize("powerup, missed", [
    (_powerup(26.01, 26.01), ["lock"]),
    (_powerup(23.99, 23.99), ["lock"]),
    (_powerup(25.99, 25.99), []),
    (_powerup(settle_s=1.001e-6), ["settling"]),
    (_powerup(25.0, 25.21), ["not settled"]),
])
def test_verdicts_just_past_each_limit(powerup, missed):
    assert loop_study.verdicts(powerup) == missed


def test_phase_margin_just_under_the_limit_is_missed():
    assert loop_study.verdicts(_powerup(), {"margin_deg": 44.9}) == ["phase margin"]
    assert loop_study.verdicts(_powerup(), {"margin_deg": 45.1}) == []
    assert loop_study.verdicts(_powerup(), {"margin_deg": None}) == ["phase margin"]


# WAVEFORM FILES
def test_missing_powerup_file_fails(tmp_path):
    with pytest.raises(PasizerError, match="missing"):
        loop_study.read_powerup(tmp_path / "powerup.txt")


def test_garbled_powerup_file_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    shutil.copy(CASES / "powerup_garbled.txt", path)
    with pytest.raises(PasizerError, match="line 3"):
        loop_study.read_powerup(path)


def test_short_powerup_run_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    shutil.copy(CASES / "powerup_short.txt", path)
    with pytest.raises(PasizerError, match="shorter than two blocks"):
        loop_study.read_powerup(path)


def test_powerup_figures_from_a_written_waveform(tmp_path):
    time, gate = _pulses(25.0, 400, samples=40)
    vctrl = 0.75 * np.ones_like(time)
    rows = np.column_stack([time, gate, vctrl, 0.28 + 0 * time, 0.2875 + 0 * time, 1.15 + 0 * time, vctrl])
    path = tmp_path / "powerup.txt"
    np.savetxt(path, rows)
    powerup = loop_study.read_powerup(path, block=60 * PERIOD)
    assert powerup.duty == pytest.approx(25.0, abs=0.1) and powerup.settled
    assert powerup.vddl == pytest.approx(1.15) and powerup.tap == pytest.approx(0.2875)


# OPENED LOOP AND SWEEP
def test_opened_loop_takes_out_the_sense_inverters():
    from pasizer.netlist import render_cell

    text = loop_study.opened_loop(render_cell("duty_loop", design.load(), design.DEFAULT_PATH))
    assert ".subckt duty_loop_open VDDL VSS SO DATA VCTRL" in text
    assert not any(line.startswith(("XMSP", "XMSN", "XMSQ", "XMSM")) for line in text.splitlines())


def test_opened_loop_without_a_sense_inverter_fails():
    from pasizer.netlist import render_cell

    text = render_cell("duty_loop", design.load(), design.DEFAULT_PATH)
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("XMSQ"))
    with pytest.raises(PasizerError, match="3 of the four"):
        loop_study.opened_loop(broken)


def _sweep(tmp_path, sense, output):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([sense, output]))
    return path


def test_sweep_bias_and_slope_against_a_line(tmp_path):
    sense = np.arange(0.25, 0.30, 1e-4)
    path = _sweep(tmp_path, sense, 0.75 - 40 * (sense - 0.275))
    bias, slope = loop_study.sweep_bias_slope(path, 0.70)
    assert bias == pytest.approx(0.27625) and slope == pytest.approx(-40)


def test_sweep_that_never_reaches_the_vctrl_fails(tmp_path):
    sense = np.arange(0.25, 0.30, 1e-4)
    with pytest.raises(PasizerError, match="0 times"):
        loop_study.sweep_bias_slope(_sweep(tmp_path, sense, 0.75 - 4 * (sense - 0.275)), 0.2)


# CROSSOVER
def _single_pole(gain, pole_hz, frequency):
    return gain / (1 + 1j * frequency / pole_hz)


def test_crossover_of_a_single_pole_loop():
    frequency = np.logspace(3, 9, 600)
    found = loop_study.crossover(frequency, _single_pole(100.0, 1e4, frequency))
    assert found[0] == pytest.approx(1e6, rel=0.01)
    assert found[1] == pytest.approx(90.6, abs=0.2)


def test_crossover_of_a_two_pole_loop_against_the_hand_figure():
    frequency = np.logspace(3, 9, 1200)
    loop = _single_pole(1000.0, 1e3, frequency) / (1 + 1j * frequency / 1e6)
    frequency_c, margin = loop_study.crossover(frequency, loop)
    # |L| = 1 where f^2 (1 + f^2 / 1e12) = 1e12, so f = 0.786 MHz and the margin is 90 - atan(0.786) less 0.1
    assert frequency_c == pytest.approx(0.786e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)) - 0.07, abs=0.3)


def test_loop_below_unity_everywhere_has_no_crossover():
    frequency = np.logspace(3, 9, 100)
    assert loop_study.crossover(frequency, _single_pole(0.5, 1e4, frequency)) is None


def test_loop_transmission_sign():
    loop = loop_study.loop_transmission(np.array([-40.0 + 0j]), 1.5, 1.1)
    assert loop[0].real == pytest.approx(66.0)


# LOOP FIGURES
def _gain(slope=-40.0, lowest=-40.0 + 0j):
    frequency = np.logspace(3, 9, 241)
    gain = lowest / (1 + 1j * frequency / 1e5)
    return {"frequency": frequency, "gain": gain, "slope": slope, "bias": 0.28, "sweep_bias": 0.28}


def test_loop_figures_of_a_known_loop():
    figures = loop_study.loop_figures(_powerup(), 24.25, 25.75, _gain())
    assert figures["control_gain"] == pytest.approx(1.5)   # 1.5 points over the 10 mV between the two runs
    assert figures["loop_gain"] == pytest.approx(40 * 1.5 * 1.15, rel=1e-3)


def test_duty_that_falls_with_vctrl_fails():
    with pytest.raises(PasizerError, match="does not rise"):
        loop_study.loop_figures(_powerup(), 26.5, 23.5, _gain())


def test_ac_gain_just_past_the_dc_slope_tolerance_fails():
    loop_study.loop_figures(_powerup(), 23.5, 26.5, _gain(slope=-40 * 1.099))
    with pytest.raises(PasizerError, match="DC sweep"):
        loop_study.loop_figures(_powerup(), 23.5, 26.5, _gain(slope=-40 * 1.12))


def test_wrong_loop_sign_fails():
    with pytest.raises(PasizerError, match="sign"):
        loop_study.loop_figures(_powerup(), 23.5, 26.5, _gain(slope=40.0, lowest=40.0 + 0j))


# SECOND SIMULATION
def test_ac_gain_agrees_with_the_dc_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(loop_study, "BUILD", tmp_path)
    from pasizer.spice import environment

    settled = loop_study.Powerup(25.0, 25.0, 0.0, 1.15, 0.2875, 0.2875, 0.75, ())
    gain = loop_study.run_gain(environment(loop_study.STUDY), design.load(), ("tt", 27), settled)
    lowest = gain["gain"][0]
    assert lowest.real < 0
    assert abs(lowest) == pytest.approx(abs(gain["slope"]), rel=loop_study.GAIN_AGREEMENT)
    assert gain["bias"] == pytest.approx(gain["sweep_bias"], abs=2e-4)


# REUSE OF A FINISHED RUN
def _folder(tmp_path, log="RESULT points 1000\n"):
    (tmp_path / "powerup.sp").write_text("deck")
    (tmp_path / "cell.spice").write_text("cell")
    (tmp_path / "powerup.log").write_text(log)
    return tmp_path


def test_finished_run_with_the_same_deck_is_taken(tmp_path):
    folder = _folder(tmp_path)
    assert ngspice.earlier_log(folder, "powerup.sp", "deck", {"cell.spice": "cell"},
                               finished="RESULT points") == "RESULT points 1000\n"


@pytest.mark.parametrize("deck, files, log", [
    ("other deck", {"cell.spice": "cell"}, "RESULT points 1000\n"),
    ("deck", {"cell.spice": "other cell"}, "RESULT points 1000\n"),
    ("deck", {"cell.spice": "cell", "board.sp": "board"}, "RESULT points 1000\n"),
    ("deck", {"cell.spice": "cell"}, "run stopped\n"),
])
def test_changed_or_unfinished_run_is_not_taken(tmp_path, deck, files, log):
    folder = _folder(tmp_path, log)
    assert ngspice.earlier_log(folder, "powerup.sp", deck, files, finished="RESULT points") is None


# WIDEST PULSE
def _two_pulses(first, second):
    """G1 high for `first` then `second` periods' worth of percent, in consecutive periods after 25 ns."""
    time = [0.0]
    values = [0.0]
    for index, width in enumerate((first, second)):
        rise = 25e-9 + index * PERIOD
        time += [rise, rise + 1e-13, rise + width / 100 * PERIOD, rise + width / 100 * PERIOD + 1e-13]
        values += [0.0, 1.2, 1.2, 0.0]
    time.append(25e-9 + 3 * PERIOD)
    values.append(0.0)
    return time, values


@pytest.mark.parametrize("first, second", [(30.0, 36.0), (36.0, 30.0)])
def test_largest_pulse_in_both_orders(first, second):
    time, values = _two_pulses(first, second)
    assert loop_study.largest_pulse(time, values) == pytest.approx(36.0, abs=0.05)


def test_pulse_while_the_supplies_come_up_is_given_apart():
    time = [0.0, 2e-9, 2.0001e-9, 30e-9]
    values = [1.2, 1.2, 0.0, 0.0]
    assert loop_study.start_pulse(time, values) == pytest.approx(2e-9, rel=1e-3)
    assert loop_study.largest_pulse(time, values) == 0.0
