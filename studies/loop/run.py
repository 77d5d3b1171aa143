#!/usr/bin/env python3

import argparse
import cmath
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import bench, extracted, extracted_runs, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.switch_check import read_columns  # noqa: E402

BUILD = ROOT / "build" / "studies" / "loop"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
START_TABLE = ROOT / "design" / "loop_start.csv"
COMMAND = "python3 studies/loop/run.py"
WORKERS = 2
INSTANCES = {"xblock": "ook_pa"}  # cell of each instance that the decks name

# CONDITIONS
NAMED = (("tt", 27), ("ss", 0), ("ff", 85))  # loop gain, phase margin and the second start
FREQ = 2.44e9
PERIOD = 1 / FREQ
LEVEL = 0.6  # V, half of VDD at G1

# POWER-UP RUNS
STEP = 4e-12
STOP = 1.5e-6
WINDOW_PERIODS = 20
BLOCK = 80e-9  # settled figures are the means of the last block
SETTLED_SPREAD = 0.2  # points between the last two blocks
SETTLE_BAND = 1.0  # points around the settled duty
SETTLE_LIMIT = 1e-6
CLAMP_LIMIT = 35.0
LOCK_TARGET = 25.0
LOCK_BAND = 1.0
SUPPLY_START = 20e-9  # VDDL rises through its filter from the supply step at time zero
RAIL_HIGH = 1.15  # V, filter or VCTRL start for the other power-up cases
STARTS = {"rails": (0.0, 0.0), "filter_high": (RAIL_HIGH, 0.0), "vctrl_high": (0.0, RAIL_HIGH)}  # filter, VCTRL

# LOOP GAIN
CONTROL_STEP = 5e-3  # V either side of the settled VCTRL
CONTROL_STOP = 60e-9
CONTROL_PERIODS = 40
SWEEP_HALF = 0.03  # V of sense output either side of the tap
SWEEP_STEP = 1e-4
SLOPE_HALF = 5e-4
AC = {"points_per_decade": 40, "start_hz": 1e3, "stop_hz": 1e9}
MARGIN_LIMIT = 45.0  # degrees
GAIN_AGREEMENT = 0.1  # AC gain at the lowest frequency against the DC slope

# LOOP OPENED AT THE VCTRL PORT
PORT_CELLS = {"xpa": "pa_switch", "xloop": "duty_loop"}
PORT_LEAD = 100e-9
PORT_WINDOW = 1e-6
# Odd multiples of the window's 1 MHz, so that no sum or difference of two tones lands on a third
PORT_TONES = (1e6, 3e6, 5e6, 7e6, 9e6, 11e6)
PORT_AMPLITUDE = 2e-3  # V a tone
PORT_SAMPLE = 20e-12
PORT_DRIFT = 0.05  # V, the loop side's excursion over the window besides the tones
TONE_AGREEMENT = 0.01  # the switch side's fitted tone against the source


@dataclass(frozen=True)
class Powerup:
    duty: float  # percent, last block
    previous: float  # percent, block before
    settle_s: float  # end of the last window outside the band; 0 if none
    vddl: float
    tap: float
    filter: float
    vctrl: float
    windows: tuple  # (start in s, duty in percent)
    largest: float = 0.0  # percent, widest single pulse after the supply start
    start_high: float = 0.0  # s, longest G1 pulse while the supplies come up

    @property
    def settled(self):
        return abs(self.duty - self.previous) < SETTLED_SPREAD


# MEASUREMENT
def share_above(time, values, level, start, stop):
    """Share of the interval that a piecewise-linear waveform spends above the level, in percent."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"window {start:g} s to {stop:g} s lies outside the waveform")
    first, last = np.searchsorted(time, start, side="right") - 1, np.searchsorted(time, stop, side="left")
    segment_time, segment = time[first:last + 1], values[first:last + 1] - level
    left, right = np.maximum(segment_time[:-1], start), np.minimum(segment_time[1:], stop)
    slope = np.diff(segment) / np.diff(segment_time)
    at_left = segment[:-1] + slope * (left - segment_time[:-1])
    at_right = segment[:-1] + slope * (right - segment_time[:-1])
    span = np.maximum(right - left, 0.0)
    both = (at_left > 0) & (at_right > 0)
    one = (at_left > 0) != (at_right > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = left + span * at_left / (at_left - at_right)
    partial = np.where(at_left > 0, cross - left, right - cross)
    above = np.sum(np.where(both, span, 0.0)) + np.sum(np.where(one, partial, 0.0))
    return float(above / (stop - start) * 100)


def window_duties(time, values, width=WINDOW_PERIODS * PERIOD, level=LEVEL):
    """Duty of each whole window of `width` from the start of the run."""
    count = int((time[-1] - time[0]) / width + 1e-6)
    edges = [min(time[0] + k * width, time[-1]) for k in range(count + 1)]
    return tuple((edges[k], share_above(time, values, level, edges[k], edges[k + 1])) for k in range(count))


def settle_time(windows, settled, width=WINDOW_PERIODS * PERIOD, band=SETTLE_BAND):
    """End of the last window whose duty lies outside the band around the settled duty."""
    outside = [start + width for start, duty in windows if abs(duty - settled) > band]
    return max(outside, default=0.0)


def pulse_widths(time, values, level=LEVEL):
    """Start and width of every whole pulse above the level, with the one under way at time zero."""
    edges = pulses.crossings(list(time), list(values), level)
    if values[0] > level:
        edges = [(time[0], True)] + edges
    return [(rise, fall - rise) for (rise, rising), (fall, falling) in zip(edges, edges[1:]) if rising and not falling]


def largest_pulse(time, values, skip=SUPPLY_START, level=LEVEL, period=PERIOD):
    """Widest single pulse that starts after the supply start, in percent of a period; 0 when there is none."""
    return max((width / period * 100 for rise, width in pulse_widths(time, values, level) if rise >= skip), default=0.0)


def start_pulse(time, values, skip=SUPPLY_START, level=LEVEL):
    """Longest time G1 is high in a pulse that starts while the supplies come up, in seconds."""
    return max((width for rise, width in pulse_widths(time, values, level) if rise < skip), default=0.0)


def read_powerup(path, block=BLOCK):
    columns = read_columns(path, 7)
    time = columns[:, 0]
    if time[-1] - time[0] < 2 * block:
        raise SimulationError(f"{path}: run shorter than two blocks")
    gate, vctrl, filt, tap, vddl = (columns[:, k] for k in (1, 2, 3, 4, 5))
    end = time[-1]
    duty = share_above(time, gate, LEVEL, end - block, end)
    previous = share_above(time, gate, LEVEL, end - 2 * block, end - block)
    windows = window_duties(time, gate)
    return Powerup(
        duty=duty, previous=previous, settle_s=settle_time(windows, duty),
        vddl=bench.time_average(time, vddl, end - block, end), tap=bench.time_average(time, tap, end - block, end),
        filter=bench.time_average(time, filt, end - block, end),
        vctrl=bench.time_average(time, vctrl, end - block, end), windows=windows,
        largest=largest_pulse(time, gate), start_high=start_pulse(time, gate))


def read_gain(path):
    """Frequency and complex VCTRL over the sense output from an AC wrdata file."""
    columns = read_columns(path, 4)
    if not np.array_equal(columns[:, 0], columns[:, 2]):
        raise SimulationError(f"{path}: the two frequency columns differ")
    return columns[:, 0], columns[:, 1] + 1j * columns[:, 3]


def sweep_bias_slope(path, vctrl, half=SLOPE_HALF):
    """Sense output that puts VCTRL at the settled value, and dVCTRL/dVSO around it, from a DC sweep."""
    columns = read_columns(path, 2)
    sense, output = columns[:, 0], columns[:, 1]
    inside = np.nonzero(np.diff(np.sign(output - vctrl)))[0]
    if len(inside) != 1:
        raise SimulationError(f"{path}: VCTRL crosses {vctrl:.4f} V {len(inside)} times in the sweep")
    k = inside[0]
    bias = sense[k] + (vctrl - output[k]) * (sense[k + 1] - sense[k]) / (output[k + 1] - output[k])
    low, high = np.interp([bias - half, bias + half], sense, output)
    return bias, (high - low) / (2 * half)


def crossover(frequency, loop):
    """Unity-gain frequency of the loop transmission and its phase margin in degrees, or None if never below 1."""
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    frequency_c = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(loop))
    phase_c = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return frequency_c, 180.0 + math.degrees(phase_c)


def loop_transmission(gain, control_gain, vddl):
    """Return ratio around the loop: the amplifier path from the sense output to VCTRL, the control
    stage's duty per volt, and the sense output's volts per unit duty (VDDL), with the sign that makes
    negative feedback positive."""
    return -gain * control_gain * vddl


# RUNS
def variables(case, corner, temp, design):
    return {"case": case, "vdd": f"{design['vdd_v']:g}", "vctrl_caps": bench.vctrl_caps(design),
            **bench.corner_variables(corner, temp)}


def cell_files(design):
    files = bench.cell_files(design)
    files["board.sp"] = bench.board(design)
    return files


def on_board(deck, design, cells):
    """Deck and side files on the board: the rendered cells, or those of one side of an extracted comparison."""
    if cells is None:
        return deck, cell_files(design)
    deck, files = extracted_runs.prepare(deck, cells, INSTANCES)
    return deck, dict(files, **{"board.sp": bench.board(design)})


def opened_loop(netlist):
    """duty_loop with its two sense inverters taken out and the sense output brought to the port G1 took."""
    lines = netlist.splitlines()
    sense = [line for line in lines if line.split()[:1] and line.split()[0] in ("XMSP", "XMSN", "XMSQ", "XMSM")]
    if len(sense) != 4:
        raise SimulationError(f"duty_loop holds {len(sense)} of the four sense inverter devices")
    header = ".subckt duty_loop VDDL VSS G1 DATA VCTRL"
    if header not in lines:
        raise SimulationError("duty_loop's port line is not the expected one")
    kept = [line for line in lines if line not in sense]
    kept[kept.index(header)] = ".subckt duty_loop_open VDDL VSS SO DATA VCTRL"
    if any(" G1 " in f" {line} " for line in kept if not line.startswith("*")):
        raise SimulationError("G1 is still used inside the opened loop")
    return "\n".join(kept) + "\n"


def run_powerup(environment, design, condition, start, reuse=False, cells=None, build=BUILD):
    corner, temp = condition
    case = f"{corner}_{temp}C_{start}"
    deck = environment.get_template("powerup.sp.j2").render(
        **variables(case, corner, temp, design), step=bench.seconds(STEP), stop=bench.seconds(STOP),
        filter_start=f"{STARTS[start][0]:g}", vctrl_start=f"{STARTS[start][1]:g}")
    deck, files = on_board(deck, design, cells)
    folder = build / "powerup" / case
    log = ngspice.earlier_log(folder, "powerup.sp", deck, files, finished="RESULT points") if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "powerup.sp", deck, files)
    ngspice.require(ngspice.parse_results(log), ["points"])
    return read_powerup(folder / "powerup.txt")


def run_control(environment, design, condition, vctrl, vddl, cells=None, build=BUILD, reuse=False):
    corner, temp = condition
    case = f"{corner}_{temp}C_{vctrl:.4f}V"
    deck = environment.get_template("control.sp.j2").render(
        **variables(case, corner, temp, design), vctrl=f"{vctrl:.5f}", vddl=f"{vddl:.5f}",
        step=bench.seconds(STEP / 2), stop=bench.seconds(CONTROL_STOP))
    deck, files = on_board(deck, design, cells)
    folder = build / "control" / case
    log = ngspice.earlier_log(folder, "control.sp", deck, files, finished="RESULT points") if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "control.sp", deck, files)
    ngspice.require(ngspice.parse_results(log), ["points"])
    time, values = pulses.read_waveform(folder / "control.txt")
    start = CONTROL_STOP - (CONTROL_PERIODS + 1.5) * PERIOD
    first = next(k for k, t in enumerate(time) if t >= start)
    return pulses.pulse_train(time[first:], values[first:], LEVEL, PERIOD, CONTROL_PERIODS).duty


def run_gain(environment, design, condition, settled, cells=None, build=BUILD, reuse=False):
    corner, temp = condition
    case = f"{corner}_{temp}C"
    deck = environment.get_template("gain.sp.j2").render(
        **variables(case, corner, temp, design), vddl=f"{settled.vddl:.5f}", vctrl=f"{settled.vctrl:.5f}",
        sense_start=f"{settled.tap:.5f}", sweep_start=f"{settled.tap - SWEEP_HALF:.5f}",
        sweep_stop=f"{settled.tap + SWEEP_HALF:.5f}", sweep_step=f"{SWEEP_STEP:g}", **AC)
    if cells is None:
        files = bench.cell_files(design)
    else:
        deck, files = extracted_runs.prepare(deck, cells, INSTANCES)
    files["duty_loop_open.spice"] = opened_loop(files.pop("duty_loop.spice"))
    folder = build / "gain" / case
    log = ngspice.earlier_log(folder, "gain.sp", deck, files, finished="RESULT settled") if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "gain.sp", deck, files)
    figures = ngspice.require(ngspice.parse_results(log), ["bias", "settled"])
    bias, slope = sweep_bias_slope(folder / "sweep.txt", settled.vctrl)
    frequency, gain = read_gain(folder / "gain.txt")
    return {"bias": figures["bias"], "sweep_bias": bias, "slope": slope, "frequency": frequency, "gain": gain}


def port_tones(frequencies=PORT_TONES, amplitude=PORT_AMPLITUDE):
    """Tones of the VCTRL source with Schroeder's phases, which keep the peak of their sum low."""
    count = len(frequencies)
    return [{"frequency": f"{frequency:g}", "amplitude": f"{amplitude:g}",
             "phase": f"{math.degrees(-math.pi * k * (k - 1) / count) % 360:.4f}"}
            for k, frequency in enumerate(frequencies, 1)]


def tone_phasors(time, values, frequencies, start, stop, sample=PORT_SAMPLE):
    """Complex amplitude of each tone over a window, fitted beside an offset and a quadratic drift, and the
    drift's excursion."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"window {start:g} s to {stop:g} s lies outside the waveform")
    grid = start + sample * np.arange(round((stop - start) / sample))
    span = (grid - (start + stop) / 2) / (stop - start)
    columns = [np.ones_like(grid), span, span ** 2]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
    basis = np.column_stack(columns)
    solution = np.linalg.lstsq(basis, np.interp(grid, time, values), rcond=None)[0]
    drift = basis[:, 1:3] @ solution[1:3]
    return solution[3::2] - 1j * solution[4::2], float(drift.max() - drift.min())


def read_port(path, frequencies=PORT_TONES, amplitude=PORT_AMPLITUDE, lead=PORT_LEAD, window=PORT_WINDOW):
    """Loop transmission at each tone, the return on the loop's VCTRL over the drive on the switch's, with
    the sign that makes negative feedback positive; and the loop side's drift."""
    columns = read_columns(path, 3)
    time = columns[:, 0]
    drive, _ = tone_phasors(time, columns[:, 1], frequencies, lead, lead + window)
    back, drift = tone_phasors(time, columns[:, 2], frequencies, lead, lead + window)
    wrong = [f"{frequency / 1e6:g} MHz" for frequency, tone in zip(frequencies, drive)
             if abs(abs(tone) - amplitude) > TONE_AGREEMENT * amplitude]
    if wrong:
        raise SimulationError(f"{path}: the switch's VCTRL does not carry the tone at {', '.join(wrong)}")
    return np.asarray(frequencies, dtype=float), -back / drive, drift


def port_figures(frequency, loop, drift, drift_limit=PORT_DRIFT):
    if drift > drift_limit:
        raise SimulationError(f"the loop's VCTRL drifted {drift * 1e3:.0f} mV over the window, more than "
                              f"{drift_limit * 1e3:g} mV from the settled point")
    found = crossover(frequency, loop)
    return {"crossover_hz": found[0] if found else None, "margin_deg": found[1] if found else None,
            "drift": drift, "frequency": frequency, "loop": loop}


def run_port(environment, design, condition, settled, cells, build, reuse=False):
    corner, temp = condition
    case = f"{corner}_{temp}C"
    deck = environment.get_template("port.sp.j2").render(
        **variables(case, corner, temp, design), vddl=f"{settled.vddl:.5f}", vctrl=f"{settled.vctrl:.5f}",
        filter=f"{settled.filter:.5f}", rf=bench.board_variables(design)["rf"], tones=port_tones(),
        step=bench.seconds(STEP), stop=bench.seconds(PORT_LEAD + PORT_WINDOW))
    deck, files = extracted_runs.prepare(deck, cells, PORT_CELLS)
    files = {f"{cell}.spice": files[f"{cell}.spice"] for cell in PORT_CELLS.values()}
    folder = build / "port" / case
    log = ngspice.earlier_log(folder, "port.sp", deck, files, finished="RESULT points") if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "port.sp", deck, files)
    ngspice.require(ngspice.parse_results(log), ["points"])
    return read_port(folder / "port.txt")


def control_slope(low_duty, high_duty):
    """Duty per volt of VCTRL from the two open-loop runs either side of the settled VCTRL."""
    slope = (high_duty - low_duty) / 100 / (2 * CONTROL_STEP)
    if slope <= 0:
        raise SimulationError(f"duty does not rise with VCTRL: {low_duty:.2f}% to {high_duty:.2f}%")
    return slope


def loop_figures(settled, low_duty, high_duty, gain):
    control_gain = control_slope(low_duty, high_duty)
    lowest = abs(gain["gain"][0])
    if abs(lowest - abs(gain["slope"])) > GAIN_AGREEMENT * abs(gain["slope"]):
        raise SimulationError(f"AC gain {lowest:.1f} at {gain['frequency'][0]:g} Hz against {abs(gain['slope']):.1f} "
                              "from the DC sweep")
    if gain["gain"][0].real >= 0:
        raise SimulationError("VCTRL rises with the sense output: the loop's sign is wrong")
    loop = loop_transmission(gain["gain"], control_gain, settled.vddl)
    found = crossover(gain["frequency"], loop)
    return {
        "control_gain": control_gain * 100 * 0.01,  # points per 10 mV
        "amplifier_gain": lowest, "loop_gain": abs(loop[0]),
        "crossover_hz": found[0] if found else None, "margin_deg": found[1] if found else None,
    }


# REPORT
def lock_error(powerup):
    return powerup.duty - LOCK_TARGET


def verdicts(powerup, figures=None):
    """Rules missed by one condition: lock, settling, settled within the run and, where run, phase margin."""
    missed = []
    if not powerup.settled:
        missed.append("not settled")
    if abs(lock_error(powerup)) > LOCK_BAND:
        missed.append("lock")
    if powerup.settle_s > SETTLE_LIMIT:
        missed.append("settling")
    if figures is not None and (figures["margin_deg"] is None or figures["margin_deg"] < MARGIN_LIMIT):
        missed.append("phase margin")
    return missed


def start_table(powerups):
    lines = [f"# Generated by `{COMMAND}` from design/ook_pa.json; edits are overwritten.",
             "# Settled values of the loop after power-up on the board (mean of the last 80 ns).",
             "corner,temp_c,vddl_v,tap_v,filter_v,vctrl_v,duty_pct"]
    for (corner, temp), powerup in powerups.items():
        lines.append(f"{corner},{temp},{powerup.vddl:.4f},{powerup.tap:.4f},{powerup.filter:.4f},"
                     f"{powerup.vctrl:.4f},{powerup.duty:.2f}")
    return "\n".join(lines) + "\n"


def report(powerups, high_starts, loops, version, minutes, workers, source, reused=False):
    lines = [
        "# Loop on the schematic: lock, settling, gain and phase margin",
        "",
        f"Generated by `{COMMAND} --workers {workers}{' --reuse' if reused else ''}` with {version} ({minutes:.0f} minutes). Edits are overwritten.",
        "",
        f"Cells rendered from design/ook_pa.json ({source}).",
        "",
        "The whole `ook_pa` schematic of design/ook_pa.json runs on the board of `pasizer.bench` (1.2 V through the "
        "shared 5 ohm, a 2.44 GHz RF_IN with 50 ps edges, the sized drain network with Q 40 and 200 into 50 ohm) with "
        "DATA high. Each power-up starts with VCTRL, the amplifier output, the filter node and the tap filter at 0 V "
        f"and runs {STOP * 1e6:g} us at a {STEP * 1e12:g} ps maximum step. Duty is the share of time G1 spends above "
        f"0.6 V. The settled figures are the means of the last {BLOCK * 1e9:g} ns, and the run counts as settled when "
        f"that block and the one before differ by under {SETTLED_SPREAD:g} points. The settling time is the end of the "
        f"last window of {WINDOW_PERIODS} RF periods whose duty lies more than {SETTLE_BAND:g} point from the settled "
        "duty. The tap column compares the buffered tap with a quarter of the mean VDDL; at ss 0 C the "
        "ladder's diodes run on a few nA and the tap is still settling when the run ends. The largest duty is that of "
        "the widest single G1 pulse that starts after the first "
        f"{SUPPLY_START * 1e9:g} ns, against the 35% that the clamp must hold. The supply steps to 1.2 V at time zero "
        "while VDDL still rises through its filter, and the last driver stage, on VDD, then holds G1 high until the "
        "stages on VDDL come up; that first pulse is given apart as G1 high at start.",
        "",
        "## Power-up from the rails",
        "",
        "| condition | duty (%) | lock error (points) | settling (ns) | largest duty (%) | G1 high at start (ns) | VDDL (V) | tap T (V) | T - VDDL/4 (mV) | filter F (V) | VCTRL (V) | rules missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, temp), powerup in powerups.items():
        missed = verdicts(powerup, loops.get((corner, temp)))
        missed += ["clamp"] if powerup.largest > CLAMP_LIMIT else []
        lines.append(f"| {corner} {temp} C | {powerup.duty:.2f} | {lock_error(powerup):+.2f} | "
                     f"{powerup.settle_s * 1e9:.0f} | {powerup.largest:.1f} | {powerup.start_high * 1e9:.2f} | "
                     f"{powerup.vddl:.4f} | {powerup.tap:.4f} | {(powerup.tap - powerup.vddl / 4) * 1e3:+.1f} | "
                     f"{powerup.filter:.4f} | "
                     f"{powerup.vctrl:.4f} | {', '.join(missed) or 'none'} |")
    lines += ["", f"Rules: lock within {LOCK_BAND:g} point of {LOCK_TARGET:g}%, settled within {SETTLE_BAND:g} point "
              f"inside {SETTLE_LIMIT * 1e6:g} us of power-up, and the last two blocks within {SETTLED_SPREAD:g} points.",
              "", "## Power-up from the other rails", "",
              f"The same runs with the filter node started at {RAIL_HIGH:g} V (the sensed duty reads far above the "
              f"clamp), or with VCTRL and the amplifier output started at {RAIL_HIGH:g} V (the driver runs at its "
              "largest duty until the loop pulls VCTRL down).", "",
              "| condition | start | duty (%) | settling (ns) | largest duty (%) | VCTRL (V) | rules missed |",
              "|---|---|---|---|---|---|---|"]
    for ((corner, temp), start), powerup in high_starts.items():
        missed = verdicts(powerup) + (["clamp"] if powerup.largest > CLAMP_LIMIT else [])
        lines.append(f"| {corner} {temp} C | {start.replace('_', ' ')} | {powerup.duty:.2f} | "
                     f"{powerup.settle_s * 1e9:.0f} | {powerup.largest:.1f} | {powerup.vctrl:.4f} | "
                     f"{', '.join(missed) or 'none'} |")
    lines += [
        "", "## Loop gain and phase margin", "",
        "The loop is opened at the sense output: the two sense inverters are taken out of `duty_loop` and an ideal "
        "source drives the sense filter, with VDDL at the settled value, VCTRL loaded by `pa_switch` and its DC level "
        "set to the settled VCTRL by a DC sweep of that source. An AC run from 1 kHz to 1 GHz gives the path from the "
        "sense output to VCTRL (filter, hold switch on the filter, amplifier, hold switch on VCTRL and its MIM). The "
        f"control gain is the open-loop duty at the settled VCTRL plus and minus {CONTROL_STEP * 1e3:g} mV on the board "
        f"({CONTROL_PERIODS} periods after {CONTROL_STOP * 1e9 - CONTROL_PERIODS * PERIOD * 1e9:.0f} ns), and the sense "
        "output's volts per unit duty are VDDL. The driver's delay from VCTRL to G1 (about one RF period, under 2 "
        "degrees at the crossover) is left out. As a second simulation, the AC gain at 1 kHz must agree with the slope "
        f"of the DC sweep within {GAIN_AGREEMENT * 100:g}%, or the study stops.", "",
        "| condition | control gain (points per 10 mV) | amplifier DC gain | DC slope | loop DC gain | crossover (MHz) | phase margin (deg) |",
        "|---|---|---|---|---|---|---|",
    ]
    for (corner, temp), figures in loops.items():
        crossing = "-" if figures["crossover_hz"] is None else f"{figures['crossover_hz'] / 1e6:.2f}"
        margin = "-" if figures["margin_deg"] is None else f"{figures['margin_deg']:.1f}"
        lines.append(f"| {corner} {temp} C | {figures['control_gain']:.2f} | {figures['amplifier_gain']:.1f} | "
                     f"{abs(figures['slope']):.1f} | {figures['loop_gain']:.1f} | {crossing} | {margin} |")
    lines += ["", f"Rule: phase margin at least {MARGIN_LIMIT:g} degrees.", "",
              "Not run here: mismatch, the aggressor, OFF bits, the conditions other than power-up at the six "
              "conditions not named above for the loop gain, and extracted netlists.", ""]
    return "\n".join(lines)


# EXTRACTED CELLS
EXTRACTED_CONDITION = ("tt", 27)


def run_extracted(pool, environment, design, sides, reuse):
    """The tt 27 C power-ups, control runs and port run of each side: name -> (cells, build folder)."""
    condition = EXTRACTED_CONDITION
    powerups = {(name, start): pool.submit(run_powerup, environment, design, condition, start, reuse, cells, build)
                for name, (cells, build) in sides.items() for start in STARTS}
    later = {}
    for name, (cells, build) in sides.items():
        settled = powerups[(name, "rails")].result()
        controls = [pool.submit(run_control, environment, design, condition, settled.vctrl + sign * CONTROL_STEP,
                                settled.vddl, cells, build, reuse) for sign in (-1, 1)]
        port = pool.submit(run_port, environment, design, condition, settled, cells, build, reuse)
        gain = None
        # The AC run opens the loop in the netlist text, so only the schematic side has it
        if name == "schematic":
            gain = pool.submit(run_gain, environment, design, condition, settled, cells, build, reuse)
        later[name] = controls, port, gain
    found = {}
    for name in sides:
        controls, port, gain = later[name]
        low, high = (future.result() for future in controls)
        frequency, loop, drift = port.result()
        found[name] = {"powerups": {start: powerups[(name, start)].result() for start in STARTS}, "missing": []}
        if gain is not None:
            found[name]["ac"] = loop_figures(found[name]["powerups"]["rails"], low, high, gain.result())
        # A loop that does not lock gives runs that read well but no figure; the table shows it without one
        try:
            found[name]["control"] = control_slope(low, high)
        except SimulationError as error:
            found[name]["control"] = None
            found[name]["missing"].append(f"control gain: {error}")
        try:
            found[name]["port"] = port_figures(frequency, loop, drift)
        except SimulationError as error:
            found[name]["port"] = {"crossover_hz": None, "margin_deg": None, "drift": drift, "frequency": frequency,
                                   "loop": loop}
            found[name]["missing"].append(f"loop opened at the VCTRL port: {error}")
    return found


def compared(name, limit, rule, form, values, judged=(True, True)):
    """One figure of both sides; a side that gave no value, or that judged marks False, misses the rule."""
    texts = ["-" if value is None else format(value, form) for value in values]
    verdicts = [None if rule is None else value is not None and bool(rule(value)) and bool(ok)
                for value, ok in zip(values, judged)]
    return extracted_runs.Figure(name, limit, *texts, *verdicts)


def locked(powerup):
    return abs(lock_error(powerup)) <= LOCK_BAND


def extracted_figures(schematic, extracted):
    """Every tt 27 C figure of the study on both sides, with the study's own rules."""
    figures = []
    for start in STARTS:
        sides = schematic["powerups"][start], extracted["powerups"][start]
        title = "from the rails" if start == "rails" else start.replace("_", " ")

        def add(name, read, form, limit="", rule=None, judged=(True, True)):
            figures.append(compared(f"{title}: {name}", limit, rule, form, [read(side) for side in sides], judged))

        # A loop that never locks sits still at a rail, so its block change and settling read well; they
        # count only once the loop has locked
        held = [locked(side) for side in sides]
        add("duty (%)", lambda p: p.duty, ".2f")
        add("lock error (points)", lock_error, "+.2f", f"within {LOCK_BAND:g}", lambda value: abs(value) <= LOCK_BAND)
        add("last block less the one before (points)", lambda p: p.duty - p.previous, "+.2f",
            f"under {SETTLED_SPREAD:g} either way, locked", lambda value: abs(value) < SETTLED_SPREAD, held)
        add("settling (ns)", lambda p: p.settle_s * 1e9, ".0f", f"at most {SETTLE_LIMIT * 1e9:g}, locked",
            lambda value: value <= SETTLE_LIMIT * 1e9, held)
        add("largest duty (%)", lambda p: p.largest, ".1f", f"at most {CLAMP_LIMIT:g}",
            lambda value: value <= CLAMP_LIMIT)
        if start == "rails":
            add("G1 high at start (ns)", lambda p: p.start_high * 1e9, ".2f")
            add("VDDL (V)", lambda p: p.vddl, ".4f")
            add("tap T (V)", lambda p: p.tap, ".4f")
            add("T - VDDL/4 (mV)", lambda p: (p.tap - p.vddl / 4) * 1e3, "+.1f")
            add("filter F (V)", lambda p: p.filter, ".4f")
        add("VCTRL (V)", lambda p: p.vctrl, ".4f")

    sides = schematic, extracted
    figures.append(compared("control gain (points per 10 mV)", "", None, ".2f",
                            [None if side["control"] is None else side["control"] * 100 * 0.01 for side in sides]))
    crossings = [side["port"]["crossover_hz"] for side in sides]
    figures.append(compared("crossover, loop opened at the VCTRL port (MHz)", "", None, ".2f",
                            [None if value is None else value / 1e6 for value in crossings]))
    figures.append(compared("phase margin, loop opened at the VCTRL port (deg)", f"at least {MARGIN_LIMIT:g}",
                            lambda value: value >= MARGIN_LIMIT, ".1f", [side["port"]["margin_deg"] for side in sides]))
    return figures


def drawn_from(moved):
    """A sentence naming the cells that the current design renders otherwise than the layout's commit."""
    if not moved:
        return ""
    return (f"The design has moved on since: it now renders {', '.join(moved)} otherwise, and neither column "
            "runs that netlist. ")


def crossing(figures):
    if figures["crossover_hz"] is None:
        return "no crossover"
    return f"{figures['crossover_hz'] / 1e6:.2f} MHz and {figures['margin_deg']:.1f} degrees"


def write_extracted(found, figures, layout, version, command, source, moved=(), path=EXTRACTED):
    ours, theirs = found["schematic"]["port"], found["extracted"]["port"]
    ac = found["schematic"]["ac"]
    tones = ", ".join(f"{tone / 1e6:g}" for tone in PORT_TONES)
    method = [
        "We run the study's tt 27 C cases through the same decks, readers and rules on the committed cells and on "
        "the extracted ones with wire R and C: the power-ups from the rails, with the filter high and with VCTRL "
        f"high on the board, the two open-loop runs at the settled VCTRL plus and minus {CONTROL_STEP * 1e3:g} mV "
        "for the control gain, and the loop opened at the VCTRL port for the crossover and phase margin. Nets are "
        "read and started at their labelled pieces of the flat extracted `ook_pa`. The block change and the "
        "settling time meet their limits only in a run whose lock error is within its band, because a loop that "
        "never locks sits still at a rail and reads as settled. The schematic column is a run "
        f"of the committed cells of {layout.commit}, from which the layout was drawn, on KLU. results.md comes "
        "from SPARSE 1.3 and from the cells its header names, so its figures can differ slightly from this column. "
        f"{drawn_from(moved)}"
        f"Runs are under build/studies/loop/extracted/{layout.commit}/.",
        "### Loop opened at the VCTRL port",
        "The loop gain of results.md is an AC run with the sense inverters taken out of the netlist text of "
        "`duty_loop`, which cannot be done to an extracted netlist. Here the loop is opened where `pa_switch` and "
        "`duty_loop` meet, at their VCTRL pins. Both cells, extracted on their own or rendered, sit in one deck with "
        "VDD and VDDL ideal at the settled values of the power-up from the rails, RF_IN at 2.44 GHz, DATA high and "
        f"the switch loaded by 1 kohm. The switch's VCTRL takes the settled VCTRL and {len(PORT_TONES)} tones of "
        f"{PORT_AMPLITUDE * 1e3:g} mV at {tones} MHz; the loop's VCTRL, on its own MIM, returns them. After "
        f"{PORT_LEAD * 1e9:g} ns, a {PORT_WINDOW * 1e6:g} us window of each VCTRL is fitted with the tones, an offset "
        "and a quadratic drift. The loop transmission at a tone is the returned tone over the driven one, negated, "
        "and the crossover and margin are interpolated between tones with the study's own code. A run whose loop "
        f"VCTRL drifts by more than {PORT_DRIFT * 1e3:g} mV over the window fails. Unlike the AC run, this one "
        "includes the sense inverters and the driver's delay. It leaves out the wiring of `ook_pa` between the two "
        "blocks, the VDDL filter, and the switch's control gate on the loop's VCTRL, about a hundredth of the "
        "VCTRL MIM.",
        f"On the schematic, the AC run of results.md, opened at the sense output, gives {crossing(ac)} on these "
        f"cells and KLU, and the port run {crossing(ours)}.",
        "| tone (MHz) | schematic \\|L\\| | schematic phase (deg) | extracted \\|L\\| | extracted phase (deg) |\n"
        "|---|---|---|---|---|\n" + "\n".join(
            f"| {frequency / 1e6:g} | {abs(a):.3f} | {math.degrees(cmath.phase(a)):.1f} | {abs(b):.3f} "
            f"| {math.degrees(cmath.phase(b)):.1f} |"
            for frequency, a, b in zip(PORT_TONES, ours["loop"], theirs["loop"])),
        f"The loop's VCTRL drifted {ours['drift'] * 1e3:.1f} mV over the window on the schematic and "
        f"{theirs['drift'] * 1e3:.1f} mV on the extracted cells.",
    ]
    missing = [f"{name}, {text}" for name in found for text in found[name]["missing"]]
    if missing:
        method += ["### Figures the runs did not give", "\n".join(f"- {text}." for text in missing)]
    not_run = [
        "The amplifier's DC gain, the DC slope, the loop's DC gain and the AC crossover and margin: they need the "
        "loop opened at the sense output in the netlist text of `duty_loop`. The port run above stands in for the "
        "crossover and margin.",
        "The other eight conditions of the power-up from the rails, and ss 0 C and ff 85 C of the other starts and "
        "the loop gain, which stay on the schematic in results.md.",
    ]
    extracted_runs.write(path, "Loop on the extracted cells", command, version, layout, source, method, figures,
                         not_run)


def extracted_main(arguments, command):
    started = clock.monotonic()
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    environment = jinja_environment(STUDY)
    design = design_file.load()
    # The schematic side is the cells the layout was drawn from, which the design may have moved on from
    rendered = extracted.committed_cells(layout.commit)
    source = layout.commit
    current = bench.cell_files(design)
    moved = [name for name in rendered if current[name] != rendered[name]]
    sides = {"schematic": extracted_runs.Rendered(rendered), "extracted": layout}
    sides = {name: (cells, BUILD / "extracted" / layout.commit / name) for name, cells in sides.items()}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        found = run_extracted(pool, environment, design, sides, arguments.reuse)
    figures = extracted_figures(found["schematic"], found["extracted"])
    write_extracted(found, figures, layout, version, command, source, moved)
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)} in {(clock.monotonic() - started) / 60:.0f} minutes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop power-up, lock, settling and phase margin on the schematic")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--reuse", action="store_true",
                        help="take a power-up run whose deck and netlists are unchanged from its earlier folder")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the tt 27 C cases on the extracted netlists in FOLDER and write extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if FOLDER is not named for it")
    args = parser.parse_args(argv)
    if args.extracted:
        return extracted_main(args, " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv))))
    started = clock.monotonic()
    environment = jinja_environment(STUDY)
    design = design_file.load()
    version = ngspice.version()
    source = bench.design_version()

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        rails = {condition: pool.submit(run_powerup, environment, design, condition, "rails", args.reuse)
                 for condition in bench.conditions()}
        highs = {(condition, start): pool.submit(run_powerup, environment, design, condition, start, args.reuse)
                 for condition in NAMED for start in ("filter_high", "vctrl_high")}
        powerups = {condition: future.result() for condition, future in rails.items()}
        high_starts = {key: future.result() for key, future in highs.items()}

        controls = {}
        for condition in NAMED:
            settled = powerups[condition]
            controls[condition] = [pool.submit(run_control, environment, design, condition,
                                               settled.vctrl + sign * CONTROL_STEP, settled.vddl) for sign in (-1, 1)]
        gains = {condition: pool.submit(run_gain, environment, design, condition, powerups[condition])
                 for condition in NAMED}
        loops = {}
        for condition in NAMED:
            low, high = (future.result() for future in controls[condition])
            figures = loop_figures(powerups[condition], low, high, gains[condition].result())
            figures["slope"] = gains[condition].result()["slope"]
            loops[condition] = figures

    START_TABLE.write_text(start_table(powerups))
    minutes = (clock.monotonic() - started) / 60
    RESULTS.write_text(report(powerups, high_starts, loops, version, minutes, args.workers, source,
                                     args.reuse))
    print(f"wrote {START_TABLE} and {RESULTS}")


if __name__ == "__main__":
    main()
