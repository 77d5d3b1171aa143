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

from pasizer import bench, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.switch_check import read_columns  # noqa: E402

BUILD = ROOT / "build" / "studies" / "loop"
RESULTS = STUDY / "results.md"
START_TABLE = ROOT / "design" / "loop_start.csv"
COMMAND = "python3 studies/loop/run.py"
WORKERS = 2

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


def run_powerup(environment, design, condition, start, reuse=False):
    corner, temp = condition
    case = f"{corner}_{temp}C_{start}"
    deck = environment.get_template("powerup.sp.j2").render(
        **variables(case, corner, temp, design), step=bench.seconds(STEP), stop=bench.seconds(STOP),
        filter_start=f"{STARTS[start][0]:g}", vctrl_start=f"{STARTS[start][1]:g}")
    folder = BUILD / "powerup" / case
    files = cell_files(design)
    log = ngspice.earlier_log(folder, "powerup.sp", deck, files, finished="RESULT points") if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "powerup.sp", deck, files)
    ngspice.require(ngspice.parse_results(log), ["points"])
    return read_powerup(folder / "powerup.txt")


def run_control(environment, design, condition, vctrl, vddl):
    corner, temp = condition
    case = f"{corner}_{temp}C_{vctrl:.4f}V"
    deck = environment.get_template("control.sp.j2").render(
        **variables(case, corner, temp, design), vctrl=f"{vctrl:.5f}", vddl=f"{vddl:.5f}",
        step=bench.seconds(STEP / 2), stop=bench.seconds(CONTROL_STOP))
    folder = BUILD / "control" / case
    log = ngspice.run_deck(folder, "control.sp", deck, cell_files(design))
    ngspice.require(ngspice.parse_results(log), ["points"])
    time, values = pulses.read_waveform(folder / "control.txt")
    start = CONTROL_STOP - (CONTROL_PERIODS + 1.5) * PERIOD
    first = next(k for k, t in enumerate(time) if t >= start)
    return pulses.pulse_train(time[first:], values[first:], LEVEL, PERIOD, CONTROL_PERIODS).duty


def run_gain(environment, design, condition, settled):
    corner, temp = condition
    case = f"{corner}_{temp}C"
    files = bench.cell_files(design)
    files["duty_loop_open.spice"] = opened_loop(files.pop("duty_loop.spice"))
    deck = environment.get_template("gain.sp.j2").render(
        **variables(case, corner, temp, design), vddl=f"{settled.vddl:.5f}", vctrl=f"{settled.vctrl:.5f}",
        sense_start=f"{settled.tap:.5f}", sweep_start=f"{settled.tap - SWEEP_HALF:.5f}",
        sweep_stop=f"{settled.tap + SWEEP_HALF:.5f}", sweep_step=f"{SWEEP_STEP:g}", **AC)
    folder = BUILD / "gain" / case
    log = ngspice.run_deck(folder, "gain.sp", deck, files)
    figures = ngspice.require(ngspice.parse_results(log), ["bias", "settled"])
    bias, slope = sweep_bias_slope(folder / "sweep.txt", settled.vctrl)
    frequency, gain = read_gain(folder / "gain.txt")
    return {"bias": figures["bias"], "sweep_bias": bias, "slope": slope, "frequency": frequency, "gain": gain}


def loop_figures(settled, low_duty, high_duty, gain):
    control_gain = (high_duty - low_duty) / 100 / (2 * CONTROL_STEP)
    if control_gain <= 0:
        raise SimulationError(f"duty does not rise with VCTRL: {low_duty:.2f}% to {high_duty:.2f}%")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop power-up, lock, settling and phase margin on the schematic")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--reuse", action="store_true",
                        help="take a power-up run whose deck and netlists are unchanged from its earlier folder")
    args = parser.parse_args(argv)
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
