#!/usr/bin/env python3

import argparse
import copy
import hashlib
import importlib.util
import math
import sys
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError, bench, extracted_runs, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

BUILD = ROOT / "build" / "studies" / "supply"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
COMMAND = "python3 studies/supply/run.py"
WORKERS = 2

# CONDITIONS
VDD = 1.2
VDDL_SET = 1.15
VDDL_STEPS = (1.10, 1.20)
VDD_STEPS = (1.15, 1.25)
FREQ = 2.44e9
PERIOD = 1 / FREQ
EDGE = 50e-12
RLOAD = 485.0
TARGET = 25.0
LEVEL = VDD / 2

# OPEN-LOOP BENCH
TSTEP = 2e-12
SETTLE_CYCLES = 30
CYCLES = 8
TSTOP = (SETTLE_CYCLES + CYCLES + 1.9) * PERIOD
VCTRL_START = 0.45
VCTRL_STEP = 0.03
VCTRL_POINTS = 21  # 0.45 V to 1.05 V
VCTRL_TOP = VDD  # V; a duty still short of the target here has no VCTRL
FINE_STEP = 0.005
SET_TOLERANCE = 0.3  # points of duty at the interpolated VCTRL

# RULES
MOVE_LIMIT = 3.0  # points either way from the window's own mean duty
DUTY_ROWS = (20.0, 30.0)  # aggressor_duty_min and aggressor_duty_max
AGGRESSOR_MINIMUM = 0.09  # V peak to peak at the block's vdd, else the run is void
SETTLED_VDDL = 1e-3  # V between the means of the first and last aggressor periods
RIPPLE_TOLERANCE = 0.3  # VDDL ripple against the RC hand figure

# AGGRESSOR BENCH
AGGRESSOR_PERIOD = 1 / bench.AGGRESSOR_FREQ_HZ
AGGRESSOR_PP = bench.AGGRESSOR_HIGH_V - bench.AGGRESSOR_LOW_V
BOARD_STEP = 2e-12
SETTLE_AGGRESSOR = 3  # aggressor periods after the .ic start
WINDOW_AGGRESSOR = 4
BOARD_START = SETTLE_AGGRESSOR * AGGRESSOR_PERIOD
BOARD_STOP = (SETTLE_AGGRESSOR + WINDOW_AGGRESSOR) * AGGRESSOR_PERIOD
BOARD_CYCLES = math.floor(WINDOW_AGGRESSOR * AGGRESSOR_PERIOD / PERIOD) - 1

# FILTER CANDIDATES
# Changes to top.vddl of the design. Only the resistor length and the gate count move.
CANDIDATES = {
    "r200_g10": {},
    "r200_g40": {"gate_count": 40},
    "r200_g80": {"gate_count": 80},
}
FIRST_CONDITIONS = (("tt", 27), ("ss", 0), ("ff", 85))

# CLOSED-LOOP COMPARISON
CLOSED_CONDITION = ("tt", 27)
CLOSED_NODES = ("xblock.xloop.f", "xblock.xloop.t", "xblock.vddl", "vctrl")


class NotReached(SimulationError):
    """A sweep that ran but whose duty never rises through the target."""

    def __init__(self, message, points):
        super().__init__(message)
        self.points = points

    def describe(self):
        ordered = sorted(self.points, key=lambda point: point.setting.vctrl)
        highest = max(ordered, key=lambda point: (point.duty, -point.setting.vctrl))
        found = (f"at most {highest.duty:.1f}% duty at G1 (at {highest.setting.vctrl:g} V)" if highest.duty > 0
                 else "no pulse at G1")
        return (f"ran VCTRL from {ordered[0].setting.vctrl:g} V to {ordered[-1].setting.vctrl:g} V and found "
                f"{found}, so no VCTRL gives {TARGET:g}%")


@dataclass(frozen=True)
class Setting:
    vctrl: float
    vdd: float = VDD
    vddl: float = VDDL_SET


@dataclass(frozen=True)
class Point:
    setting: Setting
    duty: float
    regular: bool
    supply: float  # A drawn from VDDL, mean over the window


# DUTY READING
def read_point(path, setting, supply, period=PERIOD, cycles=CYCLES):
    time, values = pulses.read_waveform(path)
    train = pulses.pulse_train(time, values, LEVEL, period, cycles)
    return Point(setting, train.duty, train.regular and train.settled, supply)


def bracket(points, target=TARGET):
    """The neighbouring pair of VCTRL values between which the duty first rises through the target."""
    ordered = sorted(points, key=lambda point: point.setting.vctrl)
    if len(ordered) < 2:
        raise SimulationError("fewer than two points in the sweep")
    for low, high in zip(ordered, ordered[1:]):
        if 0 < low.duty < target <= high.duty:
            return low, high
    return None


def crossing(points, target=TARGET):
    """VCTRL at the target duty by linear interpolation, or None if the duty never rises through it."""
    pair = bracket(points, target)
    if pair is None:
        return None
    low, high = pair
    share = (target - low.duty) / (high.duty - low.duty)
    return low.setting.vctrl + share * (high.setting.vctrl - low.setting.vctrl)


def upper_values(points, target=TARGET, top=VCTRL_TOP, step=VCTRL_STEP):
    """VCTRL values past the end of the sweep in its own steps, up to the top, while the duty there is short of
    the target."""
    ordered = sorted(points, key=lambda point: point.setting.vctrl)
    if bracket(points, target) is not None or ordered[-1].duty >= target:
        return []
    last = ordered[-1].setting.vctrl
    count = math.floor((top - last) / step + 1e-6)
    return [round(last + k * step, 4) for k in range(1, count + 1)]


def fine_values(points, target=TARGET, step=FINE_STEP):
    pair = bracket(points, target)
    if pair is None:
        return []
    low, high = (point.setting.vctrl for point in pair)
    count = round((high - low) / step)
    return [round(low + k * step, 4) for k in range(1, count)]


# SENSITIVITY
def slope(low, high, low_volts, high_volts):
    """Duty points per 10 mV between two supply values."""
    if high_volts == low_volts:
        raise PasizerError("the two supply values are equal")
    return (high - low) / (high_volts - low_volts) * 0.01


def sensitivity(duty_low, duty_set, duty_high, volts):
    """Signed slope across the whole step and the steeper of the two half steps (points per 10 mV)."""
    low, middle, high = volts
    overall = slope(duty_low, duty_high, low, high)
    steepest = max(abs(slope(duty_low, duty_set, low, middle)), abs(slope(duty_set, duty_high, middle, high)))
    return overall, steepest


def predicted_move(vddl_slope, vddl_ripple, vdd_slope, vdd_ripple):
    """Duty points peak to peak from both supplies, both slopes taken as magnitudes and in phase."""
    return abs(vddl_slope) * vddl_ripple * 100 + abs(vdd_slope) * vdd_ripple * 100


def ripple_budget(vddl_slope, vdd_slope, vdd_ripple=AGGRESSOR_PP, limit=MOVE_LIMIT):
    """Largest VDDL ripple (V peak to peak) that keeps the predicted move within the limit, or None if none does."""
    left = limit - abs(vdd_slope) * vdd_ripple * 100
    if left <= 0:
        return None
    if vddl_slope == 0:
        return math.inf
    return left / (abs(vddl_slope) * 100)


# WAVEFORM MEASURES
TIME_SLACK = 5e-12


def period_means(time, values, start, period, count):
    """Mean over each of `count` consecutive periods from `start`, by the trapezoid rule."""
    # ngspice stores its first sample up to a few ps after the requested start
    if 0 < time[0] - start <= TIME_SLACK:
        start = time[0]
    stop = start + count * period
    if not time[0] <= start < stop <= time[-1] + TIME_SLACK:
        raise SimulationError(f"the waveform does not span {count} periods from {start * 1e9:.3f} ns")
    integral = [0.0]
    for k in range(1, len(time)):
        integral.append(integral[-1] + (values[k] + values[k - 1]) / 2 * (time[k] - time[k - 1]))

    def at(t):
        k = min(max(bisect_left(time, t), 1), len(time) - 1)
        span = time[k] - time[k - 1]
        share = (t - time[k - 1]) / span
        value = values[k - 1] + share * (values[k] - values[k - 1])
        return integral[k - 1] + (values[k - 1] + value) / 2 * (t - time[k - 1])
    edges = [at(min(start + k * period, time[-1])) for k in range(count + 1)]
    return [(right - left) / period for left, right in zip(edges, edges[1:])]


def supply_figures(time, values, start, rf_period, aggressor_period, aggressor_count):
    """Aggressor peak to peak (RF ripple averaged out), raw peak to peak, mean and drift of a supply node."""
    rf_count = math.floor(aggressor_count * aggressor_period / rf_period)
    means = period_means(time, values, start, rf_period, rf_count)
    inside = [value for t, value in zip(time, values) if start <= t <= start + aggressor_count * aggressor_period]
    slow = period_means(time, values, start, aggressor_period, aggressor_count)
    return {
        "pp": max(means) - min(means),
        "raw_pp": max(inside) - min(inside),
        "mean": sum(slow) / len(slow),
        "drift": slow[-1] - slow[0],
    }


@dataclass(frozen=True)
class AggressorRun:
    duty: float  # mean over the window
    lowest: float  # narrowest single period
    highest: float  # widest single period
    regular: bool  # one pulse in each period
    vdd_pp: float
    vdd_raw_pp: float
    vddl_pp: float
    vddl_raw_pp: float
    vddl_mean: float
    vddl_drift: float
    vdd_mean: float


def read_aggressor_run(folder, start, cycles=BOARD_CYCLES, count=WINDOW_AGGRESSOR,
                       period=PERIOD, aggressor_period=AGGRESSOR_PERIOD):
    folder = Path(folder)
    time, values = pulses.read_waveform(folder / "g1.txt")
    train = pulses.pulse_train(time, values, LEVEL, period, cycles)
    if not train.widths:
        raise SimulationError(f"{folder}: no G1 pulse in the window")
    vdd = supply_figures(*pulses.read_waveform(folder / "vdd.txt"), start, period, aggressor_period, count)
    vddl = supply_figures(*pulses.read_waveform(folder / "vddl.txt"), start, period, aggressor_period, count)
    return AggressorRun(train.duty, min(train.widths), max(train.widths), len(train.widths) == cycles,
                        vdd["pp"], vdd["raw_pp"], vddl["pp"], vddl["raw_pp"], vddl["mean"], vddl["drift"],
                        vdd["mean"])


def hand_ripple(rc, vdd_pp, period=AGGRESSOR_PERIOD):
    """Peak to peak at an RC's output for a square of the given peak to peak."""
    return vdd_pp * math.tanh(period / 4 / rc)


def moves(run, reference):
    """Largest rise and fall of a single period's duty from the duty without the aggressor."""
    return run.highest - reference, reference - run.lowest


def validity(run):
    """The three conditions of a valid aggressor run."""
    return {"aggressor": run.vdd_pp >= AGGRESSOR_MINIMUM, "settled": abs(run.vddl_drift) <= SETTLED_VDDL,
            "regular": run.regular}


def judge_aggressor(run, reference, rc=None):
    """Verdicts of one aggressor run. A void or unsettled run fails every rule."""
    valid = all(validity(run).values())
    up, down = moves(run, reference)
    verdicts = {
        "valid": valid,
        "move": valid and up <= MOVE_LIMIT and down <= MOVE_LIMIT,
        "rows": valid and run.lowest >= DUTY_ROWS[0] and run.highest <= DUTY_ROWS[1],
    }
    if rc is not None:
        hand = hand_ripple(rc, run.vdd_pp)
        verdicts["ripple_check"] = valid and abs(run.vddl_pp - hand) <= RIPPLE_TOLERANCE * hand
    return verdicts


def choose(scores):
    """The candidate with the least gate area among those that meet every rule, then the smallest worst move.

    scores: name -> (meets every rule, gate area in um2, worst move in points or None).
    """
    passing = {name: score for name, score in scores.items() if score[0]}
    if not passing:
        return None

    def rank(name):
        _, area, worst = passing[name]
        return area, math.inf if worst is None else worst, name
    return min(passing, key=rank)


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


def condition_name(condition):
    corner, temp = condition
    return f"{corner}_{temp}C"


def describe(condition):
    corner, temp = condition
    return f"{corner} {bench.PASSIVES[corner][0][4:]} {temp} C"


BOARD_INSTANCES = {"xblock": "ook_pa"}
SWITCH_INSTANCES = {"xpa": "pa_switch"}


def run_cached(folder, deck_name, deck, files, reuse, instances=BOARD_INSTANCES):
    deck, files = extracted_runs.prepare(deck, files, instances)
    log = ngspice.earlier_log(folder, deck_name, deck, files) if reuse else None
    return log if log is not None else ngspice.run_deck(folder, deck_name, deck, files)


def sensitivity_variables(case, condition, settings):
    return dict(
        bench.corner_variables(*condition), case=case, data=f"{VDD:g}",
        points=[{"vctrl": f"{s.vctrl:.4f}", "vdd": f"{s.vdd:g}", "vddl": f"{s.vddl:g}"} for s in settings],
        edge=seconds(EDGE), rf_width=seconds(PERIOD / 2 - EDGE), period=seconds(PERIOD),
        rload=f"{RLOAD:g}", tstep=seconds(TSTEP), tstop=seconds(TSTOP),
        window_start=seconds(SETTLE_CYCLES * PERIOD))


def run_settings(environment, folder, condition, settings, files, reuse=False):
    """One run of the open-loop bench; files holds pa_switch.spice, rendered or extracted."""
    deck = environment.get_template("sensitivity.sp.j2").render(
        **sensitivity_variables(folder.name, condition, settings))
    log = run_cached(folder, "sensitivity.sp", deck, files, reuse, SWITCH_INSTANCES)
    currents = settings_currents(log, len(settings))
    return [read_point(folder / f"g1_{k}.txt", setting, current)
            for k, (setting, current) in enumerate(zip(settings, currents))]


def settings_currents(log, count):
    """VDDL current of each setting of one run. A missing figure or a short run fails."""
    names = [f"supply{k}" for k in range(count)] + ["points"]
    figures = ngspice.require(ngspice.parse_results(log), names)
    if round(figures["points"]) != count:
        raise SimulationError(f"ran {figures['points']:g} points, not {count}")
    return [-figures[f"supply{k}"] for k in range(count)]


def sweep():
    return [round(VCTRL_START + k * VCTRL_STEP, 4) for k in range(VCTRL_POINTS)]


def final_settings(vctrl):
    return [Setting(vctrl), Setting(vctrl, vddl=VDDL_STEPS[0]), Setting(vctrl, vddl=VDDL_STEPS[1]),
            Setting(vctrl, vdd=VDD_STEPS[0]), Setting(vctrl, vdd=VDD_STEPS[1])]


def calibrate_condition(environment, condition, files, reuse, build=BUILD):
    folder = build / "open_loop" / condition_name(condition)
    points = run_settings(environment, folder / "coarse", condition, [Setting(v) for v in sweep()], files, reuse)
    upper = upper_values(points)
    if upper:
        points += run_settings(environment, folder / "upper", condition, [Setting(v) for v in upper], files, reuse)
    extra = fine_values(points)
    if extra:
        points += run_settings(environment, folder / "fine", condition, [Setting(v) for v in extra], files, reuse)
    vctrl = crossing(points)
    if vctrl is None:
        raise NotReached(f"{condition_name(condition)}: the duty never rises through {TARGET:g}%", points)
    vctrl = round(vctrl, 4)
    final = run_settings(environment, folder / "steps", condition, final_settings(vctrl), files, reuse)
    return summarize(condition, vctrl, final)


def summarize(condition, vctrl, final):
    at_set, vddl_low, vddl_high, vdd_low, vdd_high = final
    vddl_slope, vddl_steepest = sensitivity(vddl_low.duty, at_set.duty, vddl_high.duty,
                                            (VDDL_STEPS[0], VDDL_SET, VDDL_STEPS[1]))
    vdd_slope, vdd_steepest = sensitivity(vdd_low.duty, at_set.duty, vdd_high.duty, (VDD_STEPS[0], VDD, VDD_STEPS[1]))
    return {
        "condition": list(condition), "vctrl": vctrl, "duty": at_set.duty,
        "on_target": abs(at_set.duty - TARGET) <= SET_TOLERANCE and all(point.regular for point in final),
        "duties": [point.duty for point in final], "supply": at_set.supply,
        "vddl_slope": vddl_slope, "vddl_steepest": vddl_steepest,
        "vdd_slope": vdd_slope, "vdd_steepest": vdd_steepest,
        "budget": ripple_budget(vddl_steepest, vdd_steepest),
    }


def calibrate(workers=WORKERS, reuse=False, design=None):
    """VCTRL at 25% for VDDL = 1.15 V and the open-loop supply slopes at every condition."""
    environment = jinja_environment(STUDY)
    design = design or design_file.load()
    files = {"pa_switch.spice": cell_files(design)["pa_switch.spice"]}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {condition: pool.submit(calibrate_condition, environment, condition, files, reuse)
                   for condition in bench.conditions()}
        table = {condition: future.result() for condition, future in futures.items()}
    return table


# BOARD
PROBES = {"g1": "xblock.g1", "vdd": "vdd", "vddl": "xblock.vddl"}
LOOP_PROBES = dict(PROBES, vctrl="vctrl", f="xblock.xloop.f", t="xblock.xloop.t")


# Cells read from a folder instead of rendered, so that a study can finish on the netlists it started with
PINNED = {}
PINNED_CELLS = ("pa_switch.spice", "duty_loop.spice")
PINNED_SOURCE = []


def pin(folder):
    folder = Path(folder)
    for name in PINNED_CELLS:
        path = folder / name
        if not path.is_file():
            raise PasizerError(f"no {name} in {folder}")
        PINNED[name] = path.read_text()
    PINNED_SOURCE[:] = [str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)]


def cell_files(design):
    return dict(bench.cell_files(design), **PINNED)


def fingerprint(design):
    """Short hash of pa_switch and duty_loop as the runs use them."""
    files = cell_files(design)
    text = "".join(files[name] for name in PINNED_CELLS)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def ook_pa_files(design, top=None):
    data = copy.deepcopy(design)
    if top:
        data["top"]["vddl"].update(top)
    design_file.validate(data)
    return cell_files(data)


def board_deck(environment, case, design, condition, vctrl, initial, aggressor=True,
               start=BOARD_START, stop=BOARD_STOP, probes=None):
    if probes is None:
        probes = PROBES if vctrl is not None else LOOP_PROBES
    if not initial:
        raise PasizerError(f"{case}: the board run needs a start value for VDDL")
    variables = dict(
        bench.corner_variables(*condition), case=case, board=bench.board(design, aggressor=aggressor),
        vdd=f"{VDD:g}", vctrl=None if vctrl is None else f"{vctrl:.4f}",
        initial={node: f"{value:.5f}" for node, value in initial.items()},
        tstep=seconds(BOARD_STEP), tstop=seconds(stop), window_start=seconds(start), probes=probes)
    return environment.get_template("board.sp.j2").render(**variables)


def run_aggressor(environment, folder, design, files, condition, vctrl, initial, reuse=False):
    deck = board_deck(environment, folder.name, design, condition, vctrl, initial)
    log = run_cached(folder, "board.sp", deck, files, reuse)
    ngspice.require(ngspice.parse_results(log), ["done"])
    return read_aggressor_run(folder, BOARD_START)


def ordered_conditions():
    return list(FIRST_CONDITIONS) + [c for c in bench.conditions() if c not in FIRST_CONDITIONS]


def start_vddl(mean, rc):
    """VDDL at the first rising edge of the aggressor in the periodic steady state, low by half the ripple."""
    return mean - hand_ripple(rc, AGGRESSOR_PP) / 2


def run_aggressors(design, names, conditions, loads, calibration, rc, workers, reuse=False):
    environment = jinja_environment(STUDY)

    def job(name, condition):
        folder = BUILD / "aggressor" / name / condition_name(condition)
        files = ook_pa_files(design, CANDIDATES[name])
        initial = {"xblock.vddl": start_vddl(loads[name][condition]["full"].vddl, rc[(name, condition)])}
        return run_aggressor(environment, folder, design, files, condition, calibration[condition]["vctrl"],
                             initial, reuse)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(name, condition): pool.submit(job, name, condition) for condition in conditions for name in names}
        return {key: future.result() for key, future in jobs.items()}


# CLOSED LOOP
CLOSED_SETTLE = 0.6e-6
CLOSED_TAIL = 40e-9  # averaged at the end of the settling run
CLOSED_DRIFT = 2e-3  # V of VCTRL between the two halves of the tail


def closed_loop(design, name, load, calibration, reuse=False, files=None, build=BUILD):
    """Settle the loop without the aggressor, then run the aggressor from the settled nodes."""
    environment = jinja_environment(STUDY)
    condition = CLOSED_CONDITION
    files = ook_pa_files(design, CANDIDATES[name]) if files is None else files
    quarter = load.vddl * TARGET / 100
    start_values = {"vctrl": calibration[condition]["vctrl"], "xblock.xloop.f": quarter,
                    "xblock.xloop.t": quarter, "xblock.vddl": load.vddl}
    folder = build / "closed_loop" / name / "settle"
    deck = board_deck(environment, "closed_loop_settle", design, condition, None, start_values, aggressor=False,
                      start=CLOSED_SETTLE - CLOSED_TAIL, stop=CLOSED_SETTLE, probes=LOOP_PROBES)
    log = run_cached(folder, "board.sp", deck, files, reuse)
    ngspice.require(ngspice.parse_results(log), ["done"])
    settled = {}
    for probe, node in (("vctrl", "vctrl"), ("f", "xblock.xloop.f"), ("t", "xblock.xloop.t"),
                        ("vddl", "xblock.vddl")):
        time, values = pulses.read_waveform(folder / f"{probe}.txt")
        halves = period_means(time, values, CLOSED_SETTLE - CLOSED_TAIL, CLOSED_TAIL / 2, 2)
        settled[node] = (sum(halves) / 2, halves[1] - halves[0])
    time, values = pulses.read_waveform(folder / "g1.txt")
    duty = pulses.pulse_train(time, values, LEVEL, PERIOD, math.floor(CLOSED_TAIL / PERIOD) - 1).duty
    initial = {node: value for node, (value, _) in settled.items()}
    run = run_aggressor(environment, build / "closed_loop" / name / "aggressor", design, files, condition, None,
                        initial, reuse)
    return settled, duty, run


# REPORT
def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def millivolts(value, digits=1):
    return "-" if value is None else f"{value * 1e3:.{digits}f}"


def calibration_lines(calibration):
    lines = [
        "| condition | VCTRL at 25% (V) | duty at the set point (%) | duty at VDDL 1.10 / 1.20 V (%) "
        "| VDDL slope, whole step / steeper half (points per 10 mV) | duty at VDD 1.15 / 1.25 V (%) "
        "| VDD slope, whole step / steeper half (points per 10 mV) | VDDL current (uA) "
        "| VDD part at 100 mV (points) | VDDL ripple allowed (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in bench.conditions():
        row = calibration[condition]
        duties = row["duties"]
        budget = row["budget"]
        flag = "" if row["on_target"] else " (off target)"
        lines.append(
            f"| {describe(condition)} | {row['vctrl']:.4f} | {row['duty']:.2f}{flag} | {duties[1]:.2f} / {duties[2]:.2f} "
            f"| {row['vddl_slope']:+.3f} / {row['vddl_steepest']:.3f} | {duties[3]:.2f} / {duties[4]:.2f} "
            f"| {row['vdd_slope']:+.3f} / {row['vdd_steepest']:.3f} | {row['supply'] * 1e6:.0f} "
            f"| {row['vdd_steepest'] * AGGRESSOR_PP * 100:.2f} "
            f"| {'none' if budget is None else ('any' if math.isinf(budget) else f'{budget * 1e3:.0f}')} |")
    return lines


def aggressor_lines(name, runs, loads, rc, calibration):
    lines = [
        "| condition | duty without the aggressor (%) | mean duty (%) | narrowest / widest period (%) "
        "| move down / up (points) | swing, measured / from the slopes (points) | aggressor at vdd (mV) "
        "| VDDL ripple (mV) | RC hand figure (mV) | VDDL mean (V) | VDDL drift (mV) | rules missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in bench.conditions():
        if (name, condition) not in runs:
            lines.append(f"| {describe(condition)} | not run |  |  |  |  |  |  |  |  |  |  |")
            continue
        run = runs[(name, condition)]
        reference = loads[name][condition]["full"].duty
        up, down = moves(run, reference)
        verdicts = judge_aggressor(run, reference, rc[condition])
        missed = ", ".join(rule for rule, ok in verdicts.items() if not ok) or "none"
        slopes = calibration[condition]
        predicted = predicted_move(slopes["vddl_steepest"], run.vddl_pp, slopes["vdd_steepest"], run.vdd_pp)
        lines.append(
            f"| {describe(condition)} | {reference:.2f} | {run.duty:.2f} | {run.lowest:.2f} / {run.highest:.2f} "
            f"| {down:.2f} / {up:.2f} | {run.highest - run.lowest:.2f} / {predicted:.2f} | {millivolts(run.vdd_pp)} ({millivolts(run.vdd_raw_pp)}) "
            f"| {millivolts(run.vddl_pp)} ({millivolts(run.vddl_raw_pp)}) "
            f"| {millivolts(hand_ripple(rc[condition], run.vdd_pp))} | {run.vddl_mean:.4f} "
            f"| {millivolts(run.vddl_drift, 2)} | {missed} |")
    return lines


def candidate_score(name, runs, loads, conditions, gate_area, drop_rule):
    """Whether the candidate meets the drop and move rules at every condition run, its gate area and worst move."""
    worst = None
    ok = drop_rule
    for condition in conditions:
        run = runs[(name, condition)]
        reference = loads[name][condition]["full"].duty
        verdicts = judge_aggressor(run, reference)
        ok = ok and verdicts["move"]
        worst = max(moves(run, reference) + ((worst,) if worst is not None else ()))
    return ok, gate_area, worst


def write_results(design, version, calibration, loads, passives, rc, runs, conditions, names, chosen, scores, closed,
                  seconds_taken, workers):
    tt = ("tt", 27)
    lines = [
        "# Supply aggressor and VDDL filter",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten. The last invocation took "
        f"{seconds_taken / 60:.0f} minutes on {workers} ngspice processes and read the logs of earlier invocations "
        f"wherever deck and netlists were unchanged. "
        f"Every run used the same pa_switch and duty_loop netlists (fingerprint {fingerprint(design)}"
        f"{', read from ' + PINNED_SOURCE[0] if PINNED_SOURCE else ''}) and `ook_pa` rendered for each candidate.",
        "",
        "## Open-loop sensitivity",
        "",
        f"`pa_switch` alone with ideal VDD and VDDL, DATA high, RF_IN a {FREQ / 1e9:g} GHz square with "
        f"{EDGE * 1e12:g} ps edges, PA_OUT returned to VDD through {RLOAD:g} ohm. VCTRL is held by an ideal source at "
        f"the value that gives {TARGET:g}% at VDDL = {VDDL_SET:g} V and VDD = {VDD:g} V, found by a sweep from "
        f"{VCTRL_START:g} V in {VCTRL_STEP * 1e3:g} mV steps (on to {VCTRL_TOP:g} V while the duty is short of "
        f"the target), {FINE_STEP * 1e3:g} mV steps inside the bracket and linear interpolation. With VCTRL held, VDDL is stepped to {VDDL_STEPS[0]:g} V and {VDDL_STEPS[1]:g} V, then "
        f"VDD to {VDD_STEPS[0]:g} V and {VDD_STEPS[1]:g} V. Duty is taken at G1 against {LEVEL:g} V over {CYCLES} "
        f"periods after {SETTLE_CYCLES} periods at a {TSTEP * 1e12:g} ps step (runs under "
        f"build/studies/supply/open_loop/). The slope over the whole step is signed, and the steeper half step is "
        f"given as a magnitude because the duty is not linear in VDDL.",
        "",
    ]
    lines += calibration_lines(calibration)
    lines += [
        "",
        f"The VDD part is the steeper VDD slope times {AGGRESSOR_PP * 1e3:g} mV. The VDDL ripple allowed is the peak "
        f"to peak that keeps the steeper VDDL slope times the ripple, plus the VDD part, within {MOVE_LIMIT:g} points, "
        f"with both taken in phase. It reads none where the VDD part alone exceeds {MOVE_LIMIT:g} points. This "
        f"budget counts the whole peak-to-peak swing of the duty against the limit, which is twice as strict as "
        f"the aggressor rule below, where a single period may move {MOVE_LIMIT:g} points either way.",
        "",
        "## Filter candidates",
        "",
        f"Each candidate changes `top.vddl` of design/ook_pa.json. The gate capacitors are sg13_lv_nmos "
        f"{design['top']['vddl']['gate_w_um']:g} x {design['top']['vddl']['gate_l_um']:g} um. R is the DC resistance "
        f"of the rppd alone at {tt[0]} {tt[1]} C and C the gate capacitance at 1.1 V, both from "
        f"build/studies/vddl_load/passives/. The drop is the full-load drop of studies/vddl_load/results.md.",
        "",
        "| candidate | rppd W/L (um) | gates | R (ohm) | C (pF) | RC (ns) | gate area (um2) | drop at tt 27 C (mV) "
        "| worst move (points) | meets every rule |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        top = dict(design["top"]["vddl"], **CANDIDATES[name])
        c = top["gate_count"] * passives[tt].gate_c
        r = passives[tt].resistances[name]
        ok, area, worst = scores[name]
        lines.append(
            f"| {name} | {top['r_w_um']:g}/{top['r_l_um']:g} | {top['gate_count']} | {r:.0f} | {c * 1e12:.1f} "
            f"| {r * c * 1e9:.2f} | {area:,.0f} | {loads[name][tt]['full'].drop * 1e3:.1f} | {number(worst)} "
            f"| {'yes' if ok else 'no'} |")
    lines += [
        "",
        f"Rule: the candidate with the least gate area among those whose drop at tt 27 C is at most "
        f"{0.1 * 1e3:g} mV and whose single-period duty moves at most {MOVE_LIMIT:g} points either way under the "
        f"aggressor at every condition run. A tie goes to the smaller worst move.",
        "",
        f"Chosen: {chosen or 'none, no candidate meets every rule'}.",
        "",
        "## Aggressor with VCTRL held",
        "",
        f"The whole `ook_pa` on the board of `pasizer.bench.board` with the aggressor "
        f"({bench.AGGRESSOR_LOW_V:g} V to {bench.AGGRESSOR_HIGH_V:g} V, {bench.AGGRESSOR_FREQ_HZ / 1e6:g} MHz, "
        f"{bench.AGGRESSOR_EDGE_S * 1e9:g} ns edges, ahead of the shared 5 ohm), DATA high and an ideal source on "
        f"`vctrl` at the open-loop 25% value of the condition. VDDL starts from `.ic` at the settled full-load mean of "
        f"the same candidate and condition without the aggressor, less half the hand ripple because the aggressor "
        f"rises at the start, and the window is {WINDOW_AGGRESSOR} aggressor "
        f"periods ({WINDOW_AGGRESSOR * AGGRESSOR_PERIOD * 1e9:g} ns) after {SETTLE_AGGRESSOR} periods, at a "
        f"{BOARD_STEP * 1e12:g} ps maximum step (runs under build/studies/supply/aggressor/). The narrowest and "
        f"widest period are pulse widths at G1 against {LEVEL:g} V over {BOARD_CYCLES} whole RF periods. The move "
        f"is taken from the duty of the run without the aggressor (build/studies/vddl_load/). The aggressor at vdd "
        f"and the VDDL ripple are peak to peak of the means over single RF periods, with the raw peak to peak in "
        f"parentheses. The hand figure is the aggressor at vdd times tanh(T/4 / RC) for T = "
        f"{AGGRESSOR_PERIOD * 1e9:g} ns, with R and C of the same condition.",
        "",
        f"Rules: valid (aggressor at vdd of at least {AGGRESSOR_MINIMUM * 1e3:g} mV, VDDL drift between the first and "
        f"last aggressor period within {SETTLED_VDDL * 1e3:g} mV, one G1 pulse in every period), move (at most "
        f"{MOVE_LIMIT:g} points either way), rows (narrowest at least {DUTY_ROWS[0]:g}% and widest at most "
        f"{DUTY_ROWS[1]:g}%, for information, because the open-loop set point is not exactly 25% on the board) and "
        f"ripple_check (VDDL ripple within {RIPPLE_TOLERANCE:.0%} of the hand figure).",
        "",
        "The swing from the slopes is the steeper VDDL slope times the VDDL ripple plus the steeper VDD slope times "
        "the aggressor at vdd, both from the open-loop bench and taken in phase. It is a second estimate of the "
        "measured swing (widest less narrowest period) from a separate simulation. Where the two differ, the rule "
        "uses the measured swing.",
    ]
    for name in names:
        lines += ["", f"### {name}", ""]
        lines += aggressor_lines(name, runs, loads, {c: rc[(name, c)] for c in bench.conditions()}, calibration)
    missing = [c for c in bench.conditions() if c not in conditions]
    lines += ["", "## Closed loop", ""]
    if closed is None:
        lines.append("The closed-loop comparison at tt 27 C was not run.")
    else:
        name, settled, duty, run = closed
        lines += [
            f"Candidate {name} at tt 27 C with VCTRL free. A settling run of {CLOSED_SETTLE * 1e9:g} ns without the "
            f"aggressor started from VCTRL at the open-loop value, F and T at a quarter of VDDL and VDDL at its "
            f"full-load mean. The means over its last {CLOSED_TAIL * 1e9:g} ns then start the aggressor run through "
            f"`.ic` (build/studies/supply/closed_loop/{name}/).",
            "",
            "| node | settled value (V) | change between the halves of the tail (mV) |",
            "|---|---|---|",
        ]
        lines += [f"| {node} | {value:.4f} | {drift * 1e3:+.2f} |" for node, (value, drift) in settled.items()]
        up, down = moves(run, duty)
        verdicts = judge_aggressor(run, duty)
        steady = abs(settled["vctrl"][1]) <= CLOSED_DRIFT
        lines += [
            "",
            f"VCTRL {'moved less than' if steady else 'still moved more than'} {CLOSED_DRIFT * 1e3:g} mV between "
            f"the two halves of the tail{'' if steady else ', so the loop had not settled and the comparison is rough'}.",
            "",
            f"Settled duty without the aggressor {duty:.2f}%. Under the aggressor the mean duty is {run.duty:.2f}%, "
            f"the narrowest period {run.lowest:.2f}% and the widest {run.highest:.2f}% (down {down:.2f}, up "
            f"{up:.2f} points), with {millivolts(run.vdd_pp)} mV of aggressor at vdd and {millivolts(run.vddl_pp)} mV "
            f"of VDDL ripple. Rules missed: {', '.join(r for r, ok in verdicts.items() if not ok) or 'none'}.",
        ]
    lines += ["", "## Not run", ""]
    if missing:
        lines.append("Aggressor runs not made: " + ", ".join(describe(c) for c in missing) + ".")
    else:
        lines.append("Every candidate ran at all nine conditions.")
    lines.append("Mismatch, layout parasitics and the aggressor with DATA keyed were not part of this study.")
    RESULTS.write_text("\n".join(lines) + "\n")


def load_study():
    spec = importlib.util.spec_from_file_location("vddl_load_run", ROOT / "studies" / "vddl_load" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# EXTRACTED CELLS
@dataclass(frozen=True)
class Case:
    """The tt 27 C case on one netlist."""
    calibration: dict  # open-loop row, as summarize gives it
    load: object  # full load without the aggressor, from studies/vddl_load
    run: AggressorRun
    rc: float
    closed: tuple = None  # settled nodes, settled duty and aggressor run of the closed loop, if run
    missing: str = ""  # why the runs were not made
    run_error: str = ""  # why the aggressor run gave no figures


def pair(first, second, digits):
    return f"{first:.{digits}f} / {second:.{digits}f}"


def extracted_figures(schematic, layout, drop_rule):
    """Figures of the two tt 27 C cases. schematic, layout: Case; drop_rule: the full-load drop's own judge."""

    def row(name, text, limit="", rule=None):
        # A case without runs reads "-" and misses every rule, and so does an aggressor figure of a case whose
        # aggressor run could not be read
        def absent(case):
            return case.missing or (case.run is None and name.startswith(("aggressor", "meets")))
        texts = ["-" if absent(case) else text(case) for case in (schematic, layout)]
        verdicts = [None if rule is None else bool(not absent(case) and rule(case)) for case in (schematic, layout)]
        return extracted_runs.Figure(name, limit, *texts, *verdicts)

    def verdicts(case):
        return judge_aggressor(case.run, case.load.duty, case.rc)

    def budget(case):
        value = case.calibration["budget"]
        return "none" if value is None else ("any" if math.isinf(value) else f"{value * 1e3:.0f}")

    def predicted(case):
        slopes = case.calibration
        return predicted_move(slopes["vddl_steepest"], case.run.vddl_pp, slopes["vdd_steepest"], case.run.vdd_pp)

    def meets(case):
        return drop_rule(case.load) and verdicts(case)["move"]
    figures = [
        row("open loop: VCTRL at 25% (V)", lambda c: f"{c.calibration['vctrl']:.4f}"),
        row("open loop: duty at the set point (%)", lambda c: f"{c.calibration['duty']:.2f}",
            f"{TARGET:g} within {SET_TOLERANCE:g}, one pulse a period", lambda c: c.calibration["on_target"]),
        row("open loop: duty at VDDL 1.10 / 1.20 V (%)",
            lambda c: pair(c.calibration["duties"][1], c.calibration["duties"][2], 2)),
        row("open loop: VDDL slope, whole step / steeper half (points per 10 mV)",
            lambda c: f"{c.calibration['vddl_slope']:+.3f} / {c.calibration['vddl_steepest']:.3f}"),
        row("open loop: duty at VDD 1.15 / 1.25 V (%)",
            lambda c: pair(c.calibration["duties"][3], c.calibration["duties"][4], 2)),
        row("open loop: VDD slope, whole step / steeper half (points per 10 mV)",
            lambda c: f"{c.calibration['vdd_slope']:+.3f} / {c.calibration['vdd_steepest']:.3f}"),
        row("open loop: VDDL current (uA)", lambda c: f"{c.calibration['supply'] * 1e6:.0f}"),
        row("open loop: VDD part at 100 mV (points)",
            lambda c: f"{c.calibration['vdd_steepest'] * AGGRESSOR_PP * 100:.2f}"),
        row("open loop: VDDL ripple allowed (mV)", budget),
        row("full-load drop without the aggressor (mV)", lambda c: f"{c.load.drop * 1e3:.1f}",
            "at most 100 mV, settled", lambda c: drop_rule(c.load)),
        row("duty without the aggressor (%)", lambda c: f"{c.load.duty:.2f}"),
        row("aggressor: mean duty (%)", lambda c: f"{c.run.duty:.2f}"),
        row("aggressor: narrowest / widest period (%)", lambda c: pair(c.run.lowest, c.run.highest, 2)),
        row("aggressor: move down / up (points)", lambda c: pair(*reversed(moves(c.run, c.load.duty)), 2),
            f"at most {MOVE_LIMIT:g} either way, valid run", lambda c: verdicts(c)["move"]),
        row("aggressor: swing, measured / from the slopes (points)",
            lambda c: pair(c.run.highest - c.run.lowest, predicted(c), 2)),
        row("aggressor at vdd (mV)", lambda c: f"{c.run.vdd_pp * 1e3:.1f}",
            f"at least {AGGRESSOR_MINIMUM * 1e3:g} mV", lambda c: validity(c.run)["aggressor"]),
        row("aggressor: VDDL ripple (mV)", lambda c: f"{c.run.vddl_pp * 1e3:.1f}",
            f"within {RIPPLE_TOLERANCE:.0%} of the RC hand figure, valid run",
            lambda c: verdicts(c)["ripple_check"]),
        row("aggressor: RC hand figure (mV)", lambda c: f"{hand_ripple(c.rc, c.run.vdd_pp) * 1e3:.1f}"),
        row("aggressor: VDDL mean (V)", lambda c: f"{c.run.vddl_mean:.4f}"),
        row("aggressor: VDDL drift (mV)", lambda c: f"{c.run.vddl_drift * 1e3:+.2f}",
            f"at most {SETTLED_VDDL * 1e3:g} mV either way", lambda c: validity(c.run)["settled"]),
        row("aggressor: one G1 pulse in every RF period", lambda c: "yes" if c.run.regular else "no",
            "yes", lambda c: validity(c.run)["regular"]),
        row("meets every rule at tt 27 C", lambda c: "yes" if meets(c) else "no", "drop and move rules", meets),
    ]
    if schematic.closed is not None or layout.closed is not None:
        figures += closed_figures(schematic, layout)
    return figures


def closed_figures(schematic, layout):
    def row(name, text, limit="", rule=None):
        sides = (schematic.closed, layout.closed)
        texts = ["-" if closed is None else text(closed) for closed in sides]
        verdicts = [None if rule is None else bool(closed is not None and rule(closed)) for closed in sides]
        return extracted_runs.Figure(f"closed loop: {name}", limit, *texts, *verdicts)
    figures = [row(f"settled {node} (V)", lambda closed, node=node: f"{closed[0][node][0]:.4f}")
               for node in CLOSED_NODES]
    figures += [
        row("VCTRL change between the halves of the tail (mV)", lambda closed: f"{closed[0]['vctrl'][1] * 1e3:+.2f}",
            f"at most {CLOSED_DRIFT * 1e3:g} mV either way, else the comparison is rough",
            lambda closed: abs(closed[0]["vctrl"][1]) <= CLOSED_DRIFT),
        row("settled duty (%)", lambda closed: f"{closed[1]:.2f}"),
        row("narrowest / widest period under the aggressor (%)",
            lambda closed: pair(closed[2].lowest, closed[2].highest, 2)),
        row("move down / up (points)", lambda closed: pair(*reversed(moves(closed[2], closed[1])), 2),
            f"at most {MOVE_LIMIT:g} either way, valid run",
            lambda closed: judge_aggressor(closed[2], closed[1])["move"]),
    ]
    return figures


def write_extracted(figures, name, layout, version, command, source, closed, missing=(), path=EXTRACTED):
    method = [
        f"We run the study's tt 27 C cases of candidate {name}, whose rendered `ook_pa` is the committed one, "
        "through the same decks and code on the schematic cells and on the extracted `ook_pa`, `pa_switch` and "
        "`duty_loop` with wire R and C: the open-loop bench on `pa_switch` alone, the full-load run without the "
        "aggressor of studies/vddl_load, and the aggressor run with VCTRL held at each side's own open-loop 25% "
        f"value. The open-loop sweep runs from {VCTRL_START:g} V to {sweep()[-1]:g} V, and on in the same steps up "
        f"to the supply ({VCTRL_TOP:g} V) on either side while the duty is short of {TARGET:g}%. G1, VDDL and the nodes of the loop are read at their labelled pieces (`g1`, `vddl`, `xloop_f`, "
        "`xloop_t`), where the `.ic` also starts them; the other pieces of a net take their start from the "
        "operating point. R and C of the hand ripple figure come from the passives bench, which holds no cell, "
        "so both sides use the same RC. "
        f"Runs are under build/studies/supply/extracted/{layout.commit}/ and "
        f"build/studies/vddl_load/extracted/{layout.commit}/.",
        "The schematic column is a run on the current cells. The committed results.md may come from older "
        "netlists, as its header says, so its figures can differ from this column.",
    ]
    not_run = [f"{reason}." for reason in missing] + [
        "The other corners and temperatures, and the candidates with more gates: the extraction is of the "
        "committed filter.",
    ]
    if not closed:
        not_run.append("The closed-loop comparison, which runs only with --closed-loop.")
    extracted_runs.write(path, "Supply aggressor on the extracted cells", command, version, layout, source,
                         method, figures, not_run)


def run_extracted(arguments, command):
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    source = bench.source_commit()
    design = design_file.load()
    vddl_load = load_study()
    name = vddl_load.committed_candidate(design)
    kinds = vddl_load.netlists(design, name, layout)
    cases, passives = vddl_load.extracted_cases(design, name, kinds, layout.commit, arguments.workers,
                                                arguments.reuse, static=False)
    rc = vddl_load.filter_figures(vddl_load.top_of(design, name), passives, name)["rc"]
    environment = jinja_environment(STUDY)
    condition = CLOSED_CONDITION

    def job(kind):
        case = cases[kind]
        if case.missing:
            return Case(None, None, None, rc, missing=case.missing.replace("load runs", "load and aggressor runs"))
        build = BUILD / "extracted" / layout.commit / kind
        vctrl = case.calibration["vctrl"]
        try:
            run = run_aggressor(environment, build / "aggressor" / name / condition_name(condition), design,
                                kinds[kind], condition, vctrl, {"xblock.vddl": start_vddl(case.full.vddl, rc)},
                                arguments.reuse)
        except SimulationError as error:
            return Case(case.calibration, case.full, None, rc, run_error=f"the {kind} aggressor run: {error}")
        closed = None
        if arguments.closed_loop:
            closed = closed_loop(design, name, case.full, {condition: case.calibration}, arguments.reuse,
                                 kinds[kind], build)
        return Case(case.calibration, case.full, run, rc, closed)
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {kind: pool.submit(job, kind) for kind in kinds}
        done = {kind: future.result() for kind, future in futures.items()}
    figures = extracted_figures(done["schematic"], done["extracted"],
                                lambda load: vddl_load.judge_drop(load, vddl_load.DROP_CONDITION))
    missing = [case.missing or case.run_error for case in done.values() if case.missing or case.run_error]
    write_extracted(figures, name, layout, version, command, source, arguments.closed_loop, missing)
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Open-loop supply sensitivity and the supply aggressor on ook_pa.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--candidate", action="append", choices=list(CANDIDATES),
                        help="filter candidate, repeatable (all by default)")
    parser.add_argument("--first", action="store_true",
                        help="aggressor runs at tt 27 C, ss 0 C and ff 85 C only")
    parser.add_argument("--closed-loop", action="store_true", help="add the closed-loop run at tt 27 C")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlists")
    parser.add_argument("--netlists", help="folder whose pa_switch.spice and duty_loop.spice replace the rendered ones")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the committed candidate's tt 27 C cases on these extracted netlists and on the "
                             "schematic, and write extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if the folder name lacks it")
    arguments = parser.parse_args()
    if arguments.extracted:
        if arguments.netlists or arguments.candidate or arguments.first:
            parser.error("--extracted runs the committed candidate at tt 27 C on the extracted netlists alone")
        run_extracted(arguments, " ".join([COMMAND] + sys.argv[1:]))
        return
    names = arguments.candidate or list(CANDIDATES)
    if arguments.netlists:
        pin(arguments.netlists)
    conditions = list(FIRST_CONDITIONS) if arguments.first else ordered_conditions()
    began = monotonic()

    version = ngspice.version()
    # One reading of the design for every phase, so that an edit during the run cannot mix two designs
    design = design_file.load()
    calibration = calibrate(arguments.workers, arguments.reuse, design)
    print("open loop: " + ", ".join(f"{condition_name(c)} {row['vctrl']:.4f} V" for c, row in calibration.items()))
    vddl_load = load_study()
    if arguments.netlists:
        vddl_load.supply.pin(arguments.netlists)
    loads, passives, _, _ = vddl_load.run_loads(names, arguments.workers, arguments.reuse, calibration, design)
    rc = {(name, condition): vddl_load.filter_figures(vddl_load.top_of(design, name), passives[condition], name)["rc"]
          for name in names for condition in bench.conditions()}
    runs = run_aggressors(design, names, conditions, loads, calibration, rc, arguments.workers, arguments.reuse)

    scores = {}
    for name in names:
        area = dict(design["top"]["vddl"], **CANDIDATES[name])
        area = area["gate_count"] * area["gate_w_um"] * area["gate_l_um"]
        drop_rule = vddl_load.judge_drop(loads[name][vddl_load.DROP_CONDITION]["full"], vddl_load.DROP_CONDITION)
        scores[name] = candidate_score(name, runs, loads, conditions, area, drop_rule)
        print(f"{name}: meets every rule {scores[name][0]}, worst move {number(scores[name][2])} points")
    chosen = choose(scores)

    closed = None
    if arguments.closed_loop:
        name = chosen or names[0]
        settled, duty, run = closed_loop(design, name, loads[name][CLOSED_CONDITION]["full"], calibration,
                                         arguments.reuse)
        closed = (name, settled, duty, run)
    write_results(design, version, calibration, loads, passives, rc, runs, conditions, names, chosen, scores, closed,
                  monotonic() - began, arguments.workers)
    print(f"wrote {RESULTS.relative_to(ROOT)}, chosen {chosen}")


if __name__ == "__main__":
    main()
