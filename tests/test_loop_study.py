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


# LOOP OPENED AT THE VCTRL PORT
def _loop(frequency):
    return 80 / (1 + 1j * frequency / 70e3) / (1 + 1j * frequency / 30e6)


def _port_file(path, loop=_loop, drive_scale=1.0, drift=0.02):
    """Both VCTRLs of a port run around a known loop, with a quadratic drift and an RF ripple on the return."""
    time = np.linspace(0, loop_study.PORT_LEAD + loop_study.PORT_WINDOW, 220001)
    drive = 0.76 + 0 * time
    back = 0.76 + drift * (time / 1e-6) ** 2 + 1e-3 * np.sin(2 * math.pi * 2.44e9 * time)
    for tone in loop_study.port_tones():
        frequency, phase = float(tone["frequency"]), math.radians(float(tone["phase"]))
        drive += drive_scale * loop_study.PORT_AMPLITUDE * np.sin(2 * math.pi * frequency * time + phase)
        gain = -loop(frequency)
        back += abs(gain) * loop_study.PORT_AMPLITUDE * np.sin(2 * math.pi * frequency * time + phase + np.angle(gain))
    np.savetxt(path, np.column_stack([time, drive, back]))
    return path


def test_port_tones_of_a_known_loop(tmp_path):
    frequency, loop, drift = loop_study.read_port(_port_file(tmp_path / "port.txt"))
    assert np.abs(loop) == pytest.approx(np.abs(_loop(frequency)), rel=1e-3)
    assert np.angle(loop) == pytest.approx(np.angle(_loop(frequency)), abs=1e-3)
    # The drift is 0.02 (t / 1 us)^2 V; over the window from 100 ns to 1.1 us it spans 0.0242 - 0.0002 V
    assert drift == pytest.approx(0.024, abs=1e-3)


def test_port_crossover_against_the_one_of_a_fine_sweep(tmp_path):
    figures = loop_study.port_figures(*loop_study.read_port(_port_file(tmp_path / "port.txt")))
    fine = np.logspace(5, 8, 3000)
    frequency_c, margin = loop_study.crossover(fine, _loop(fine))
    assert figures["crossover_hz"] == pytest.approx(frequency_c, rel=0.01)
    assert figures["margin_deg"] == pytest.approx(margin, abs=0.3)


def test_port_drive_without_its_tones_fails(tmp_path):
    with pytest.raises(PasizerError, match="does not carry the tone"):
        loop_study.read_port(_port_file(tmp_path / "port.txt", drive_scale=1.02))


def test_port_drift_just_past_the_limit_fails():
    frequency = np.array(loop_study.PORT_TONES)
    loop_study.port_figures(frequency, _loop(frequency), 0.049)
    with pytest.raises(PasizerError, match="drifted 51 mV"):
        loop_study.port_figures(frequency, _loop(frequency), 0.051)


def test_missing_or_garbled_port_waveform_fails(tmp_path):
    with pytest.raises(PasizerError, match="missing"):
        loop_study.read_port(tmp_path / "port.txt")
    path = tmp_path / "port.txt"
    path.write_text("0 0.76 0.76\n1e-9 0.76 nan?\n2e-9 0.76 0.76\n")
    with pytest.raises(PasizerError, match="line 2"):
        loop_study.read_port(path)


# EXTRACTED CELLS
EXTRACTED = ROOT / "tests" / "cases" / "extracted" / "extracted_84ff154"


class Captured(Exception):
    pass


def _capture(monkeypatch):
    runs = []

    def run_deck(folder, name, deck, files=None):
        runs.append((Path(folder), deck, files))
        raise Captured

    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    return runs


def test_extracted_powerup_takes_the_extracted_cells(tmp_path, monkeypatch):
    from pasizer import extracted_runs
    from pasizer.spice import environment

    runs = _capture(monkeypatch)
    layout = extracted_runs.load(EXTRACTED)
    with pytest.raises(Captured):
        loop_study.run_powerup(environment(loop_study.STUDY), design.load(), ("tt", 27), "rails", False, layout,
                               tmp_path)
    folder, deck, files = runs[0]
    assert folder == tmp_path / "powerup" / "tt_27C_rails"
    assert set(files) == {"pa_switch.spice", "duty_loop.spice", "ook_pa.spice", "board.sp"}
    assert all(files[name] == (EXTRACTED / name).read_text() for name in layout.files)
    assert deck.splitlines()[1] == ".options klu"
    assert "v(xblock.xloop_f)=0" in deck and "v(xblock.x1.1)=0" in deck and "xblock.xloop." not in deck


def test_extracted_port_takes_the_two_extracted_blocks(tmp_path, monkeypatch):
    from pasizer import extracted_runs
    from pasizer.spice import environment

    runs = _capture(monkeypatch)
    with pytest.raises(Captured):
        loop_study.run_port(environment(loop_study.STUDY), design.load(), ("tt", 27), _powerup(),
                            extracted_runs.load(EXTRACTED), tmp_path)
    folder, deck, files = runs[0]
    assert folder == tmp_path / "port" / "tt_27C"
    assert files == {name: (EXTRACTED / name).read_text() for name in ("pa_switch.spice", "duty_loop.spice")}
    assert "XLOOP vddl 0 g1 data vloop duty_loop" in deck and "v(xloop.f)=0.288" in deck


def test_port_run_whose_log_lacks_its_figure_fails(tmp_path, monkeypatch):
    from pasizer import extracted_runs
    from pasizer.spice import environment

    monkeypatch.setattr(ngspice, "run_deck", lambda folder, name, deck, files=None: "run stopped\n")
    with pytest.raises(PasizerError, match="points"):
        loop_study.run_port(environment(loop_study.STUDY), design.load(), ("tt", 27), _powerup(),
                            extracted_runs.load(EXTRACTED), tmp_path)


@pytest.mark.parametrize("drop, message", [("ook_pa.spice", "ook_pa.spice is missing"),
                                           (None, "line 3 is not understood")])
def test_missing_or_garbled_extracted_netlist_fails(tmp_path, drop, message):
    folder = tmp_path / "extracted_84ff154"
    shutil.copytree(EXTRACTED, folder)
    if drop:
        (folder / drop).unlink()
    else:
        (folder / "duty_loop.spice").write_text(
            "* duty_loop\n.subckt duty_loop VDDL VSS G1 DATA VCTRL\nX0 f\n.ends duty_loop\n")
    with pytest.raises(PasizerError, match=message):
        loop_study.main(["--extracted", str(folder)])


def _side(powerup=None, margin=56.0, control=1.6):
    powerup = powerup or _powerup(24.3, 24.3, 410e-9)
    frequency = np.array(loop_study.PORT_TONES)
    port = {"crossover_hz": 5.75e6, "margin_deg": margin, "drift": 0.004, "frequency": frequency,
            "loop": _loop(frequency)}
    return {"powerups": {start: powerup for start in loop_study.STARTS}, "control": control, "port": port,
            "missing": [], "ac": {"crossover_hz": 5.7e6, "margin_deg": 57.0}}


def _verdicts(extracted):
    figures = loop_study.extracted_figures(_side(), extracted)
    return {figure.name: figure.extracted_ok for figure in figures}


@pytest.mark.parametrize("powerup, name, ok", [
    (_powerup(24.0, 24.0), "lock error (points)", True),
    (_powerup(23.99, 23.99), "lock error (points)", False),
    (_powerup(25.0, 24.81), "last block less the one before (points)", True),
    (_powerup(25.0, 24.79), "last block less the one before (points)", False),
    (_powerup(settle_s=1e-6), "settling (ns)", True),
    (_powerup(settle_s=1.001e-6), "settling (ns)", False),
])
def test_extracted_rules_just_past_each_limit(powerup, name, ok):
    verdicts = _verdicts(_side(powerup))
    assert all(verdicts[f"{start}: {name}"] is ok for start in ("from the rails", "filter high", "vctrl high"))


@pytest.mark.parametrize("duty, ok", [(24.0, True), (23.99, False), (26.0, True), (26.01, False)])
def test_extracted_block_and_settling_rules_need_the_lock(duty, ok):
    verdicts = _verdicts(_side(_powerup(duty, duty, 8e-9)))
    for start in ("from the rails", "filter high", "vctrl high"):
        assert verdicts[f"{start}: last block less the one before (points)"] is ok
        assert verdicts[f"{start}: settling (ns)"] is ok


@pytest.mark.parametrize("largest, ok", [(35.0, True), (35.01, False)])
def test_extracted_clamp_rule_just_past_the_limit(largest, ok):
    powerup = loop_study.Powerup(25.0, 25.0, 5e-7, 1.15, 0.2875, 0.288, 0.75, (), largest=largest)
    assert _verdicts(_side(powerup))["from the rails: largest duty (%)"] is ok


@pytest.mark.parametrize("margin, ok", [(45.0, True), (44.9, False), (None, False)])
def test_extracted_margin_just_past_the_limit(margin, ok):
    assert _verdicts(_side(margin=margin))["phase margin, loop opened at the VCTRL port (deg)"] is ok


def test_extracted_md_lists_a_miss_with_both_values(tmp_path):
    from pasizer import extracted_runs

    schematic, extracted = _side(), _side(margin=44.2)
    figures = loop_study.extracted_figures(schematic, extracted)
    path = tmp_path / "extracted.md"
    command = "python3 studies/loop/run.py --extracted x"
    loop_study.write_extracted({"schematic": schematic, "extracted": extracted}, figures,
                               extracted_runs.load(EXTRACTED), "ngspice-45", command, "c4e1b8c", path=path)
    text = path.read_text()
    assert text.startswith("# Loop on the extracted cells\n\nGenerated by `python3 studies/loop/run.py --extracted x` "
                           "with ngspice-45, on the extracted netlists in tests/cases/extracted/extracted_84ff154 "
                           "(layout of commit 84ff154)")
    assert "Edits are overwritten." in text.splitlines()[2]
    assert ("- phase margin, loop opened at the VCTRL port (deg): 44.2 extracted against 56.0 on the schematic, "
            "limit at least 45.") in text
    assert "| 5 | " in text
    assert "gives 5.70 MHz and 57.0 degrees on these cells and KLU, and the port run 5.75 MHz and 56.0 degrees" in text


def test_loop_that_does_not_lock_gives_no_control_gain_or_margin(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    stuck = _powerup(0.0, 0.0, 8e-9)
    frequency = np.array(loop_study.PORT_TONES)
    monkeypatch.setattr(loop_study, "run_powerup", lambda *arguments: stuck)
    monkeypatch.setattr(loop_study, "run_control", lambda *arguments: 0.0)
    monkeypatch.setattr(loop_study, "run_port", lambda *arguments: (frequency, 1e-3 * _loop(frequency), 0.001))
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = loop_study.run_extracted(pool, None, None, {"extracted": (None, None)}, False)
    side = found["extracted"]
    assert side["control"] is None and side["port"]["margin_deg"] is None
    assert side["missing"] == ["control gain: duty does not rise with VCTRL: 0.00% to 0.00%"]
    verdicts = {figure.name: (figure.extracted, figure.extracted_ok)
                for figure in loop_study.extracted_figures(_side(), side)}
    assert verdicts["control gain (points per 10 mV)"] == ("-", None)
    assert verdicts["phase margin, loop opened at the VCTRL port (deg)"] == ("-", False)
    assert verdicts["from the rails: lock error (points)"] == ("-25.00", False)
    assert verdicts["from the rails: last block less the one before (points)"] == ("+0.00", False)
    assert verdicts["from the rails: settling (ns)"] == ("8", False)


def test_port_run_that_drifts_gives_no_margin(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    frequency = np.array(loop_study.PORT_TONES)
    monkeypatch.setattr(loop_study, "run_powerup", lambda *arguments: _powerup())
    monkeypatch.setattr(loop_study, "run_control", lambda *arguments: 24.0 if arguments[3] < 0.75 else 25.6)
    monkeypatch.setattr(loop_study, "run_port", lambda *arguments: (frequency, _loop(frequency), 0.08))
    monkeypatch.setattr(loop_study, "run_gain", lambda *arguments: _gain())
    with ThreadPoolExecutor(max_workers=2) as pool:
        side = loop_study.run_extracted(pool, None, None, {"schematic": (None, None)}, False)["schematic"]
    assert side["control"] == pytest.approx(1.6 / 100 / 0.01)
    assert side["port"]["margin_deg"] is None and side["missing"][0].startswith("loop opened at the VCTRL port")


def test_numpy_figure_past_its_limit_is_listed_as_a_miss():
    from pasizer import extracted_runs

    figure = loop_study.compared("largest duty (%)", "at most 35", lambda value: value <= 35, ".1f",
                                 [np.float64(28.4), np.float64(35.1)])
    assert (figure.schematic_ok, figure.extracted_ok) == (True, False)
    assert extracted_runs.misses([figure]) == [figure]
