#!/usr/bin/env python3

import argparse
import copy
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError  # noqa: E402
from pasizer import bench, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.netlist import render_cell  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.spice import finger_count, parse_subckt, value_um  # noqa: E402
from pasizer.sweep import LOCK_DUTY, bracket, crossing, gain_at, pulse_bracket, value_at  # noqa: E402,F401

BUILD = ROOT / "build" / "studies" / "duty_range"
RESULTS = STUDY / "results.md"
COMMAND = "python3 studies/duty_range/run.py"
START_TABLE = ROOT / "design" / "loop_start.csv"
DECK = "range.sp"
WORKERS = 2

# CONDITIONS
VDD = 1.2
LEVEL = VDD / 2
FULL_VDDL = 1.2
CORNER_TEMPS = (("tt", 27), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85))

# RULES
# Duty that VCTRL from 0 V to VDD must reach at each corner, low end then high end
RANGE = {"tt": (15.0, 45.0), "ss": (20.0, 35.0), "ff": (20.0, 35.0)}
GAIN_TARGET = LOCK_DUTY
GAIN_LIMIT = 2.0  # duty points per 10 mV
GAIN_CONDITIONS = (("tt", 27), ("ss", 0), ("ff", 85))
CONFIRM_TOLERANCE = 0.5  # points, a rerun at the interpolated VCTRL for 25%

# SWEEP
COARSE = [0.0] + [round(0.32 + 0.04 * k, 4) for k in range(23)]  # V, 0.32 V to 1.20 V
FINE_STEPS = (0.01, 0.005)  # V, two rounds inside the bracket of each target
CHUNK = 8  # points per ngspice run

# RUN LENGTH
# The chain settles within about six periods of the first edge, so twelve are waited out
TSTEP = 2e-12
SETTLE_PERIODS = 12
WINDOW_PERIODS = 8
SPARE_PERIODS = 1.9  # the window opens at the first rise after the settling time

# MEASUREMENT CHECKS
REFERENCE_DUTY = 25.0
REFERENCE_TOLERANCE = 0.05  # points
REFERENCE_OHM = 1000.0  # resistor on VDDL and on VDD in the reference run
CURRENT_TOLERANCE = 0.001
PEAK_TOLERANCE = 0.002  # V
# ngspice's average of the sampled comparison can be off by half a step at each edge, about 0.5 points at
# 2 ps; a halved or complemented duty is still far outside
SECOND_DUTY_TOLERANCE = 1.0  # points

# CANDIDATES
# Each is a set of changes to design/ook_pa.json; a list entry is named by its index, stage 1 first.
CANDIDATES = {
    "committed": ({}, "the committed cell"),
    "rise_12": ({"control.rise_wp_um": 12.0, "control.mirror_wp_um": 12.0},
                "rise-time PMOS and mirror 1.5 times wider, so the rise-time PMOS keeps its headroom at full current"),
    "rise_16": ({"control.rise_wp_um": 16.0, "control.mirror_wp_um": 16.0},
                "rise-time PMOS and mirror twice as wide"),
    "r_4k": ({"control.r_l_um": 7.7}, "degeneration rppd of 4 kohm instead of 5 kohm, so more current at full VCTRL"),
    "n_5": ({"control.wn_um": 5.0}, "control NMOS of 5 um instead of 4 um"),
    "stage1_p": ({"driver.wp_um.0": 4.8},
                 "first-stage PMOS twice as wide, less resistance in series with the rise-time PMOS"),
    "stage2_n": ({"driver.wn_um.1": 2.4}, "stage 2 NMOS twice as wide, which speeds the edge that ends in a G1 rise"),
    "stage3_p": ({"driver.wp_um.2": 4.8}, "stage 3 PMOS twice as wide, same edge"),
    "stage4_n": ({"driver.wn_um.3": 4.8}, "stage 4 NMOS twice as wide, same edge"),
    "rise_12_r5k5": ({"control.rise_wp_um": 12.0, "control.mirror_wp_um": 12.0, "control.r_l_um": 10.6},
                     "rise_12 with 10% more degeneration, to bring the gain at ss 0 C back under its limit"),
    "rise_16_r6k": ({"control.rise_wp_um": 16.0, "control.mirror_wp_um": 16.0, "control.r_l_um": 11.5},
                    "rise_16 with 20% more degeneration, same reason"),
    "rise_16_r6k5": ({"control.rise_wp_um": 16.0, "control.mirror_wp_um": 16.0, "control.r_l_um": 12.5},
                     "rise_16 with 30% more degeneration"),
    "rise_20_r7k": ({"control.rise_wp_um": 20.0, "control.mirror_wp_um": 20.0, "control.r_l_um": 13.5},
                    "rise-time PMOS and mirror 2.5 times wider with 40% more degeneration"),
}


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: int
    vddl: float
    loaded: bool

    @property
    def name(self):
        return f"{self.corner}_{self.temp}C_{'loaded' if self.loaded else f'{self.vddl:g}V'}"

    def describe(self):
        supply = f"loaded VDDL {self.vddl:.4f} V" if self.loaded else f"VDDL {self.vddl:g} V"
        return f"{self.corner} {self.temp} C, {supply}"


@dataclass(frozen=True)
class Point:
    vctrl: float
    duty: float
    lowest_peak: float
    top: float  # highest value of G1 in the window
    regular: bool
    settled: bool
    vddl_current: float  # A drawn from VDDL, mean over the window
    vdd_current: float  # A drawn from VDD by the last stage


# START TABLE
def loaded_vddl(path=START_TABLE, wanted=CORNER_TEMPS):
    """Settled VDDL of the loop start table at each (corner, temp) wanted."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PasizerError(f"loop start table {path} does not exist") from None
    rows = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise PasizerError(f"{path} holds no rows")
    header = [word.strip() for word in rows[0][1].split(",")]
    if not {"corner", "temp_c", "vddl_v"} <= set(header):
        raise PasizerError(f"{path}: the header must name corner, temp_c and vddl_v")
    found = {}
    for number, line in rows[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(header):
            raise PasizerError(f"{path} line {number}: {len(words)} fields, not {len(header)}")
        row = dict(zip(header, words))
        try:
            key = (row["corner"], int(row["temp_c"]))
            vddl = float(row["vddl_v"])
        except ValueError:
            raise PasizerError(f"{path} line {number} is not understood: {line}") from None
        if not 0 < vddl <= VDD * 1.1 or not math.isfinite(vddl):
            raise PasizerError(f"{path} line {number}: VDDL {vddl} V is out of range")
        if key in found:
            raise PasizerError(f"{path} line {number}: {key[0]} {key[1]} C is given twice")
        found[key] = vddl
    missing = [f"{corner} {temp} C" for corner, temp in wanted if (corner, temp) not in found]
    if missing:
        raise PasizerError(f"{path} has no row for {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def conditions(loaded):
    """Every corner and temperature at its loaded VDDL and at the full VDDL."""
    found = []
    for corner, temp in CORNER_TEMPS:
        found.append(Condition(corner, temp, loaded[(corner, temp)], True))
        found.append(Condition(corner, temp, FULL_VDDL, False))
    return found


# CANDIDATE DESIGNS
def variant(design, changes):
    """A copy of the design with the changes made; a key that names nothing in the design fails."""
    data = copy.deepcopy(design)
    for key, value in changes.items():
        parts = key.split(".")
        node = data
        for part in parts[:-1]:
            node = _child(node, part, key)
        last = parts[-1]
        if isinstance(node, list):
            index = _index(node, last, key)
            node[index] = value
        elif isinstance(node, dict) and last in node:
            node[last] = value
        else:
            raise PasizerError(f"candidate change {key}: no such entry in the design")
    return design_file.validate(data)


def _child(node, part, key):
    if isinstance(node, list):
        return node[_index(node, part, key)]
    if isinstance(node, dict) and part in node:
        return node[part]
    raise PasizerError(f"candidate change {key}: no such entry in the design")


def _index(node, part, key):
    if not part.isdigit() or int(part) >= len(node):
        raise PasizerError(f"candidate change {key}: {part} is not an index of a list of {len(node)}")
    return int(part)


def netlist_of(design, changes):
    return render_cell("pa_switch", variant(design, changes), design_file.DEFAULT_PATH)


# COST
FRONT_END_EXCLUDED = ("XM1", "XM2", "XRCG", "XCCG")  # switch pair and cascode bias, the same in every candidate


def front_end_size(netlist):
    """Summed MOS gate width, MOS gate area and rppd body area of pa_switch without the switch pair and the
    cascode bias (um, um2)."""
    cell = parse_subckt(netlist, "pa_switch")
    width = gate_area = resistor_area = 0.0
    for device in cell["devices"]:
        if device["name"].upper() in FRONT_END_EXCLUDED:
            continue
        if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, length = value_um(device["params"]["w"]), value_um(device["params"]["l"])
            width += w
            gate_area += w * length
        elif device["model"] == "rppd":
            resistor_area += value_um(device["params"]["w"]) * value_um(device["params"]["l"])
    if width == 0:
        raise PasizerError("the netlist holds no front-end MOS device")
    return width, gate_area, resistor_area


# MEASUREMENT
def read_point(path, vctrl, vddl_current, vdd_current, period, periods=WINDOW_PERIODS, level=LEVEL):
    time, values = pulses.read_waveform(path)
    train = pulses.pulse_train(time, values, level, period, periods)
    return Point(vctrl, train.duty, train.lowest_peak, train.top, train.regular, train.settled, vddl_current,
                 vdd_current)


def clean(point):
    return point.duty == 0 or (point.regular and point.settled)


def undecided(points, target):
    """True when the target's bracket holds a pulse train that is irregular or still moving."""
    pair = bracket(points, target)
    return pair is not None and not all(clean(point) for point in pair)


def peak_at(points, target=GAIN_TARGET):
    """Lower of the lowest G1 peaks of the two points either side of the target."""
    pair = pulse_bracket(points, target)
    if pair is None:
        return None
    return min(point.lowest_peak for point in pair)


def duty_at(points, vctrl):
    """Duty of the point run at this VCTRL."""
    for point in points:
        if abs(point.vctrl - vctrl) < 1e-9:
            return point.duty
    raise SimulationError(f"no point at VCTRL {vctrl:g} V")


def refinement(points, targets, step):
    """VCTRL values at the step inside each target's bracket, without those already run."""
    done = {round(point.vctrl, 4) for point in points}
    added = set()
    for target in targets:
        pair = bracket(points, target)
        if pair is None:
            continue
        low, high = pair
        count = round((high.vctrl - low.vctrl) / step)
        added.update(round(low.vctrl + k * step, 4) for k in range(1, count))
    return sorted(added - done)


def targets(condition):
    return sorted(set(RANGE[condition.corner]) | {GAIN_TARGET})


# RULES
def judge(condition, points, confirm=None):
    """Figures and verdicts at one condition. A verdict is True, False, or None when undecided.

    confirm: the duty of a rerun at the interpolated VCTRL for 25%, or None where there was none.
    """
    low, high = RANGE[condition.corner]
    figures = {
        "duty_off": duty_at(points, COARSE[0]),
        "duty_full": duty_at(points, COARSE[-1]),
        "low": crossing(points, low),
        "high": crossing(points, high),
        "vctrl_25": crossing(points, GAIN_TARGET),
        "gain": gain_at(points),
        "peak": peak_at(points),
        "confirm": confirm,
        "vddl_current": value_at(points, GAIN_TARGET, "vddl_current"),
        "vdd_current": value_at(points, GAIN_TARGET, "vdd_current"),
    }
    verdicts = {}
    for rule, target in (("low", low), ("high", high)):
        verdicts[rule] = None if undecided(points, target) else figures[rule] is not None
    if (condition.corner, condition.temp) in GAIN_CONDITIONS:
        if undecided(points, GAIN_TARGET) or figures["gain"] is None:
            verdicts["gain"] = None if undecided(points, GAIN_TARGET) else False
        elif confirm is None or abs(confirm - GAIN_TARGET) > CONFIRM_TOLERANCE:
            verdicts["gain"] = None
        else:
            verdicts["gain"] = figures["gain"] <= GAIN_LIMIT
    return figures, verdicts


def misses(judged, loaded):
    """Verdicts that are not a pass, undecided ones included, at the loaded VDDL or at the full VDDL.

    judged: (condition, (figures, verdicts)) pairs.
    """
    return sum(verdict is not True for condition, (_, verdicts) in judged if condition.loaded == loaded
               for verdict in verdicts.values())


def choose(scores):
    """The candidate with the fewest misses at the loaded VDDL, then at the full VDDL, then the least added
    gate width, then the least added front-end current.

    scores: name -> (misses loaded, misses full, added gate width in um, added current in A).
    """
    if not scores:
        raise PasizerError("no candidate to choose from")
    return min(scores, key=lambda name: (*scores[name], name))


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


class Runner:
    def __init__(self, design, workers, reuse):
        self.design = design
        self.period = 1 / design["freq_hz"]
        self.environment = jinja_environment(STUDY)
        self.workers = workers
        self.reuse = reuse
        self.runs = 0
        self.reused = 0

    def variables(self, case, condition, values, reference=False):
        sense = self.design["loop"]["sense"]
        period = self.period
        return {
            "case": case, **bench.corner_variables(condition.corner, condition.temp),
            "reference": reference, "reference_ohm": f"{REFERENCE_OHM:g}",
            "vdd": f"{VDD:g}", "vddl": f"{condition.vddl:g}", "level": f"{LEVEL:g}",
            "points": [f"{value:.4f}" for value in values],
            "edge": seconds(bench.RF_EDGE_S), "flat": seconds(period / 2 - bench.RF_EDGE_S),
            "period": seconds(period),
            "reference_width": seconds(period * REFERENCE_DUTY / 100 - bench.RF_EDGE_S),
            "sense": {"wp": sense["wp_um"], "wn": sense["wn_um"], "l": sense["l_um"],
                      "fingers_p": [finger_count(width) for width in sense["wp_um"]],
                      "fingers_n": [finger_count(width) for width in sense["wn_um"]]},
            "network": bench.board_variables(self.design)["network"],
            "tstep": seconds(TSTEP), "window_start": seconds(SETTLE_PERIODS * period),
            "window_stop": seconds((SETTLE_PERIODS + WINDOW_PERIODS) * period),
            "tstop": seconds((SETTLE_PERIODS + WINDOW_PERIODS + SPARE_PERIODS) * period),
        }

    def deck(self, case, condition, values, reference=False):
        return self.environment.get_template(f"{DECK}.j2").render(
            **self.variables(case, condition, values, reference))

    def run(self, folder, condition, values, netlist):
        """One ngspice run over several VCTRL values; returns their points."""
        deck = self.deck(folder.name, condition, values)
        files = {"pa_switch.spice": netlist}
        log = ngspice.earlier_log(folder, DECK, deck, files, finished="RESULT points") if self.reuse else None
        if log is None:
            log = ngspice.run_deck(folder, DECK, deck, files)
            self.runs += 1
        else:
            self.reused += 1
        return read_run(log, folder, values, self.period)

    def sweep(self, netlists, condition_list):
        """Points of every candidate at every condition: the coarse sweep, two finer rounds and the rerun at 25%."""
        table = {(name, condition): [] for name in netlists for condition in condition_list}
        confirms = {}
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            def submit(stage, wanted):
                futures = []
                for (name, condition), values in wanted.items():
                    for index, part in enumerate(chunks(values)):
                        folder = BUILD / name / condition.name / f"{stage}{index}"
                        futures.append((name, condition, pool.submit(
                            self.run, folder, condition, part, netlists[name])))
                return [(name, condition, future.result()) for name, condition, future in futures]

            for name, condition, points in submit("coarse", {key: COARSE for key in table}):
                table[(name, condition)].extend(points)
            for round_index, step in enumerate(FINE_STEPS):
                wanted = {key: refinement(table[key], targets(key[1]), step) for key in table}
                wanted = {key: values for key, values in wanted.items() if values}
                for name, condition, points in submit(f"fine{round_index}_", wanted):
                    table[(name, condition)].extend(points)
            wanted = {}
            for key in table:
                vctrl = crossing(table[key], GAIN_TARGET)
                if vctrl is not None:
                    wanted[key] = [round(vctrl, 4)]
            for name, condition, points in submit("confirm", wanted):
                confirms[(name, condition)] = points[0].duty
        return table, confirms

    def reference(self, condition):
        """An ideal 25% pulse at G1 and resistors on both supplies, read the way the cell's runs are read."""
        folder = BUILD / "reference"
        deck = self.deck("reference", condition, [0.0], reference=True)
        log = ngspice.run_deck(folder, DECK, deck)
        self.runs += 1
        point = read_run(log, folder, [0.0], self.period)[0]
        problems = reference_problems(point, condition.vddl, self.period)
        if problems:
            raise SimulationError("measurement check: " + "; ".join(problems))
        return point


def read_run(log, folder, values, period):
    """Points of one run: duty and peaks from the waveforms, currents from the log, both against ngspice's own."""
    found = ngspice.parse_results(log)
    names = [f"{kind}{k}" for k in range(len(values))
             for kind in ("vddl_current", "vdd_current", "duty_check", "peak_check")] + ["points"]
    figures = ngspice.require(found, names)
    if round(figures["points"]) != len(values):
        raise SimulationError(f"{folder}: ran {figures['points']:g} points, not {len(values)}")
    points = []
    for k, value in enumerate(values):
        point = read_point(Path(folder) / f"g1_{k}.txt", value, -figures[f"vddl_current{k}"],
                           -figures[f"vdd_current{k}"], period)
        second = figures[f"duty_check{k}"] * 100
        if abs(point.duty - second) > SECOND_DUTY_TOLERANCE:
            raise SimulationError(f"{folder} point {k}: duty {point.duty:.3f}% from the waveform against "
                                  f"{second:.3f}% from ngspice")
        if abs(point.top - figures[f"peak_check{k}"]) > PEAK_TOLERANCE:
            raise SimulationError(f"{folder} point {k}: G1 top {point.top:.4f} V from the waveform against "
                                  f"{figures[f'peak_check{k}']:.4f} V from ngspice")
        points.append(point)
    return points


def reference_problems(point, vddl, period):
    problems = []
    if abs(point.duty - REFERENCE_DUTY) > REFERENCE_TOLERANCE:
        problems.append(f"the ideal {REFERENCE_DUTY:g}% pulse reads {point.duty:.3f}%")
    if abs(point.lowest_peak - VDD) > PEAK_TOLERANCE:
        problems.append(f"its peak reads {point.lowest_peak:.4f} V, not {VDD:g} V")
    for label, current, volts in (("VDDL", point.vddl_current, vddl), ("VDD", point.vdd_current, VDD)):
        expected = volts / REFERENCE_OHM
        if abs(current - expected) > CURRENT_TOLERANCE * expected:
            problems.append(f"{label} current reads {current * 1e6:.2f} uA, not {expected * 1e6:.2f} uA")
    return problems


def chunks(values, size=CHUNK):
    return [values[k:k + size] for k in range(0, len(values), size)]


# REPORT
def volts(value):
    return "-" if value is None else f"{value:.3f}"


def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def microamps(value):
    return "-" if value is None else f"{value * 1e6:.0f}"


def verdict_text(verdicts):
    missed = [rule if verdict is False else f"{rule} undecided"
              for rule, verdict in verdicts.items() if verdict is not True]
    return ", ".join(missed) or "none"


RULE_TEXT = {
    "low": "the lower duty of the corner (15% at tt, 20% at ss and ff) is reached from a pulse",
    "high": "the upper duty of the corner (45% at tt, 35% at ss and ff) is reached with VCTRL at most 1.2 V",
    "gain": f"the gain at 25% is at most {GAIN_LIMIT:g} points per 10 mV at tt 27 C, ss 0 C and ff 85 C, "
            f"and a rerun at the interpolated VCTRL reads 25% within {CONFIRM_TOLERANCE:g} points",
}


def describe_changes(changes):
    if not changes:
        return "none"
    return ", ".join(f"{key} {value:g}" for key, value in changes.items())


def cost_row(name, size, committed_size, judged):
    key = next(condition for condition, _ in judged if (condition.corner, condition.temp) == ("tt", 27)
               and condition.loaded)
    figures = dict(judged)[key][0]
    width, gate_area, resistor_area = size
    return (f"| {name} | {width:.1f} ({width - committed_size[0]:+.1f}) | {gate_area:.2f} "
            f"({gate_area - committed_size[1]:+.2f}) | {resistor_area:.2f} ({resistor_area - committed_size[2]:+.2f}) "
            f"| {microamps(figures['vddl_current'])} | {microamps(figures['vdd_current'])} |")


def summary_row(name, judged):
    def full_duty(corner, loaded):
        values = [figures["duty_full"] for condition, (figures, _) in judged
                  if condition.corner == corner and condition.loaded == loaded
                  and (corner != "tt" or condition.temp == 27)]
        return min(values) if values else None

    gains = [figures["gain"] for condition, (figures, verdicts) in judged if "gain" in verdicts]
    gain = None if not gains or None in gains else max(gains)
    def loaded_figures(corner, temp):
        return next((figures for condition, (figures, _) in judged
                     if (condition.corner, condition.temp) == (corner, temp) and condition.loaded), None)

    tt_loaded, ff_hot, ss_cold = loaded_figures("tt", 27), loaded_figures("ff", 85), loaded_figures("ss", 0)
    span = "-" if ff_hot is None or ss_cold is None else (
        f"{volts(ff_hot['vctrl_25'])} to {volts(ss_cold['vctrl_25'])}")
    return (f"| {name} | {number(full_duty('tt', True))} / {number(full_duty('tt', False))} "
            f"| {number(full_duty('ss', True))} / {number(full_duty('ss', False))} | {number(gain)} "
            f"| {volts(None if tt_loaded is None else tt_loaded['vctrl_25'])} | {span} |")


def candidate_table(judged):
    lines = [
        "| condition | duty at 0 V (%) | duty at 1.2 V (%) | VCTRL at low duty (V) | VCTRL at high duty (V) "
        "| VCTRL at 25% (V) | gain at 25% (points per 10 mV) | rerun at 25% (%) | G1 peak at 25% (V) | missed |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition, (figures, verdicts) in judged:
        lines.append(
            f"| {condition.describe()} | {figures['duty_off']:.2f} | {figures['duty_full']:.2f} "
            f"| {volts(figures['low'])} | {volts(figures['high'])} | {volts(figures['vctrl_25'])} "
            f"| {number(figures['gain'])} | {number(figures['confirm'])} | {number(figures['peak'], 3)} "
            f"| {verdict_text(verdicts)} |")
    return lines


def write_results(judged, sizes, scores, chosen, reference, version, elapsed, runner, arguments, loaded):
    names = list(judged)
    committed_size = sizes["committed"] if "committed" in sizes else None
    period = runner.period
    lines = [
        "# Forced duty range of the driver chain",
        "",
        f"Generated by `{' '.join([COMMAND] + arguments)}` with {version} in {elapsed / 60:.1f} minutes of wall "
        f"time on {runner.workers} workers ({runner.runs} ngspice runs, {runner.reused} read from earlier logs). "
        f"Design file {bench.design_version()}. Edits are overwritten.",
        "",
        "`pa_switch` is rendered through its template from design/ook_pa.json with each candidate's changes, "
        "and the committed candidate renders to cells/pa_switch.spice exactly. "
        f"It runs open loop with VCTRL held by an ideal source, DATA high, RF_IN a {1e-9 / period:g} GHz square "
        f"with {bench.RF_EDGE_S * 1e12:g} ps edges, VDD at {VDD:g} V and VDDL held by an ideal source. The first "
        "sense inverter of the loop sits on G1 from VDDL with the second as its load, as in `duty_loop`. The drain "
        "sees the sized network into 50 ohm, fed through the 5 ohm supply resistance from a source of its own, so "
        "the VDD current is that of the last stage. Each corner runs at the settled VDDL of the loop start table "
        f"(design/loop_start.csv) and at {FULL_VDDL:g} V; ss uses worst-case passives and ff best-case ones.",
        "",
        f"Duty is the share of {WINDOW_PERIODS} whole periods from the first G1 rise after {SETTLE_PERIODS} "
        f"periods for which G1 is above {LEVEL:g} V, at a {TSTEP * 1e12:g} ps step. VCTRL runs at 0 V and from "
        f"{COARSE[1]:.2f} V to {COARSE[-1]:.2f} V in {(COARSE[2] - COARSE[1]) * 1e3:.0f} mV steps, with points "
        f"at {FINE_STEPS[0] * 1e3:g} mV and then {FINE_STEPS[1] * 1e3:g} mV added inside the bracket of each "
        "target duty. VCTRL at a duty is interpolated between the points either side, and the gain at 25% is the "
        "slope across them. A duty reached only from a vanished pulse counts as not reached, and a bracket that "
        "holds an irregular or unsettled pulse train leaves its rule undecided, which is a miss. The G1 peak is "
        "the lowest pulse peak of the two points either side of 25%. The currents are means over the window, "
        "interpolated to 25%.",
        "",
        f"Measurement check: an ideal {REFERENCE_DUTY:g}% pulse on G1 with {REFERENCE_OHM:g} ohm on each supply "
        f"in place of the cell reads {reference.duty:.3f}% with a peak of {reference.lowest_peak:.4f} V, and "
        f"{reference.vddl_current * 1e6:.2f} uA from VDDL and {reference.vdd_current * 1e6:.2f} uA from VDD, "
        f"against {loaded[('tt', 27)] / REFERENCE_OHM * 1e6:.2f} uA and {VDD / REFERENCE_OHM * 1e6:.2f} uA by hand. "
        f"At every point the duty from the waveform agrees with ngspice's own average of G1 above {LEVEL:g} V "
        f"over the same whole periods within {SECOND_DUTY_TOLERANCE:.1f} points, or the study stops.",
        "",
        "## Rules",
        "",
        "Each is judged at both VDDL values, and the choice counts the misses at the loaded VDDL first:",
        "",
    ]
    lines += [f"- {text}" for text in RULE_TEXT.values()]
    lines += [
        "",
        "## Candidates",
        "",
        f"| candidate | change | reason | misses at the loaded VDDL | misses at {FULL_VDDL:g} V |",
        "|---|---|---|---|---|",
    ]
    for name in names:
        changes, reason = CANDIDATES[name]
        lines.append(f"| {name} | {describe_changes(changes)} | {reason} | {scores[name][0]} | {scores[name][1]} |")
    lines += [
        "",
        "The summary gives the duty with VCTRL at 1.2 V at tt 27 C and the lowest over the ss conditions, each at "
        "the loaded VDDL and at 1.2 V, and the highest gain at 25% over the conditions where it is judged.",
        "",
        "| candidate | tt 27 C at 1.2 V, loaded / full VDDL (%) | ss at 1.2 V, lowest, loaded / full VDDL (%) "
        "| highest judged gain (points per 10 mV) | VCTRL at 25%, tt 27 C loaded (V) "
        "| VCTRL at 25%, ff 85 C to ss 0 C loaded (V) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [summary_row(name, judged[name]) for name in names]
    lines += [
        "",
        "The cost is taken at tt 27 C and the loaded VDDL. Gate width and gate area add up the MOS devices of "
        "`pa_switch` without the switch pair, and the rppd area is the degeneration resistor's body, with the "
        "change from the committed cell in brackets. No layout was drawn for the candidates.",
        "",
        "| candidate | gate width (um) | gate area (um2) | rppd area (um2) | VDDL current at 25% (uA) "
        "| VDD current at 25% (uA) |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        if committed_size is not None:
            lines.append(cost_row(name, sizes[name], committed_size, judged[name]))
    lines += ["", choice_text(chosen, scores)]
    lines += findings(judged, scores)
    for name in names:
        lines += ["", f"## {name}", ""]
        lines += candidate_table(judged[name])
    RESULTS.write_text("\n".join(lines) + "\n")


def findings(judged, scores):
    """Sentences on the full VDDL at tt 27 C, from the figures, for the candidates that meet the loaded rules."""
    def tt_full(name):
        return next(item for condition, item in judged[name]
                    if (condition.corner, condition.temp) == ("tt", 27) and not condition.loaded)

    meeting = [name for name in judged if scores[name][0] == 0]
    lines = []
    if meeting:
        best = max(meeting, key=lambda name: tt_full(name)[0]["duty_full"])
        top = tt_full(best)[0]["duty_full"]
        lines += ["", f"Of the candidates that meet every rule at the loaded VDDL, {best} reaches the highest duty at "
                  f"tt 27 C with VDDL at {FULL_VDDL:g} V, {top:.2f}% at VCTRL = 1.2 V."]
    reaching = [name for name in judged if tt_full(name)[1]["high"] is True]
    if reaching:
        parts = []
        for name in reaching:
            gains = [figures["gain"] for condition, (figures, verdicts) in judged[name] if "gain" in verdicts]
            worst = None if not gains or None in gains else max(gains)
            parts.append(f"{name} (highest judged gain {number(worst)} points per 10 mV)")
        lines += ["", f"{RANGE['tt'][1]:g}% at tt 27 C with VDDL at {FULL_VDDL:g} V is reached by "
                  + ", ".join(parts) + "."]
    else:
        lines += ["", f"No candidate reaches {RANGE['tt'][1]:g}% at tt 27 C with VDDL at {FULL_VDDL:g} V."]
    return lines


def choice_text(chosen, scores):
    loaded, full = scores[chosen][:2]
    if loaded == 0 and full == 0:
        return (f"We take {chosen}. It meets every rule at both VDDL values and, among those that do, adds the "
                "least gate width and then the least front-end current.")
    if loaded == 0:
        return (f"We take {chosen}. It meets every rule at the loaded VDDL, which is where the block runs, and "
                f"misses {full} at {FULL_VDDL:g} V. Among the candidates that meet the loaded rules it misses "
                "the fewest there, then adds the least gate width and then the least front-end current.")
    return (f"No candidate meets every rule at the loaded VDDL. {chosen} misses the fewest there ({loaded}), "
            "so it is the nearest, and the design should not follow it without a further change.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forced duty range of pa_switch against VCTRL, per candidate.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--candidate", action="append", choices=list(CANDIDATES),
                        help="candidate to run, repeatable (all by default)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlist")
    arguments = parser.parse_args(argv)
    names = arguments.candidate or list(CANDIDATES)
    if "committed" not in names:
        names = ["committed"] + names
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")

    started = clock.monotonic()
    version = ngspice.version()
    design = design_file.load(ROOT / design_file.DEFAULT_PATH)
    loaded = loaded_vddl()
    condition_list = conditions(loaded)
    runner = Runner(design, arguments.workers, arguments.reuse)
    reference = runner.reference(Condition("tt", 27, loaded[("tt", 27)], True))
    print(f"reference pulse: {reference.duty:.3f}%")

    netlists = {name: netlist_of(design, CANDIDATES[name][0]) for name in names}
    committed = (ROOT / "cells" / "pa_switch.spice").read_text()
    if netlists["committed"] != committed:
        raise PasizerError("cells/pa_switch.spice differs from the design file; run make cells")
    table, confirms = runner.sweep(netlists, condition_list)

    judged, scores, sizes = {}, {}, {}
    for name in names:
        judged[name] = [(condition, judge(condition, table[(name, condition)], confirms.get((name, condition))))
                        for condition in condition_list]
        sizes[name] = front_end_size(netlists[name])
    base = dict(judged["committed"])[condition_list[0]][0]
    for name in names:
        figures = dict(judged[name])[condition_list[0]][0]
        current = None
        if figures["vddl_current"] is not None and base["vddl_current"] is not None:
            current = (figures["vddl_current"] + figures["vdd_current"]
                       - base["vddl_current"] - base["vdd_current"])
        scores[name] = (misses(judged[name], True), misses(judged[name], False),
                        sizes[name][0] - sizes["committed"][0], math.inf if current is None else current)
    chosen = choose(scores)
    given = [] if argv is None else list(argv)
    if argv is None:
        given = sys.argv[1:]
    write_results(judged, sizes, scores, chosen, reference, version, clock.monotonic() - started, runner,
                  given, loaded)
    for name in names:
        print(f"{name}: {scores[name][0]} misses at the loaded VDDL, {scores[name][1]} at {FULL_VDDL:g} V")
    print(f"wrote {RESULTS.relative_to(ROOT)}; chosen {chosen}")


if __name__ == "__main__":
    main()
