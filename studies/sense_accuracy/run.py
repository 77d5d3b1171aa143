#!/usr/bin/env python3

import argparse
import copy
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError  # noqa: E402
from pasizer import bench, extracted_runs, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

BUILD = ROOT / "build" / "studies" / "sense_accuracy"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
COMMAND = "python3 studies/sense_accuracy/run.py"
STAND_IN = ROOT / "tests" / "cases" / "sense_accuracy" / "ideal_ook_pa.spice"
WORKERS = 2

# CONDITIONS
VDD = 1.2
PERIOD = 1 / 2.44e9
LEVEL = VDD / 2
CONDITIONS = bench.conditions()
FIRST_CONDITIONS = (("tt", 27), ("ss", 0), ("ff", 85))
TARGETS = (20.0, 25.0, 30.0)
CURRENT_POINT = (("tt", 27), 25.0)

# RULES
ERROR_LIMIT = 1.0  # points, reported against true duty
SETTLED_LIMIT = 0.1  # points between two successive windows
# A larger sense inverter loads G1, so the control stage study's swing rule is kept: every G1 pulse at 25%
# must reach 90% of VDD
SWING_FRACTION = 0.9
SWING_TARGET = 25.0

REFERENCE_TOLERANCE = 0.05  # points, ideal stand-in against its 25%

# VCTRL SEARCH
# VCTRL at 20% and 30% of the committed control stage with VDDL at 1.1 V, from studies/rise_pmos
GUESSES = {
    ("tt", 0): (0.752, 0.818), ("tt", 27): (0.727, 0.794), ("tt", 85): (0.680, 0.747),
    ("ss", 0): (0.934, 1.006), ("ss", 27): (0.906, 0.968), ("ss", 85): (0.855, 0.912),
    ("ff", 0): (0.611, 0.697), ("ff", 27): (0.589, 0.675), ("ff", 85): (0.548, 0.633),
}
SWEEP_MARGIN = 0.04
SWEEP_STEP = 0.02
EXTENSION_POINTS = 3
EXTENSIONS = 2  # sweep extensions when a target is not bracketed
SEARCH_TOP = VDD  # V; a target not reached with VCTRL at the supply has no VCTRL
DUTY_TOLERANCE = 1.0  # points from the target before the settled run is repeated
RETRIES = 2

# RUN LENGTH
TSTEP = 4e-12
SWEEP_SETTLE = 10e-9
SWEEP_PERIODS = 8
SETTLE = 30e-9
WINDOW_PERIODS = 20

# CANDIDATES
# Changes against design/ook_pa.json. The driver lists hold stages three and four
CANDIDATES = {
    "present": {},
    "sense_x2": {"sense_wp": [3.6, 1.8], "sense_wn": [2.4, 1.2]},
    "sense_low": {"sense_wp": [1.8, 1.8], "sense_wn": [2.4, 1.2]},
    "sense_x4": {"sense_wp": [7.2, 1.8], "sense_wn": [4.8, 1.2]},
    "sense_x6": {"sense_wp": [10.8, 1.8], "sense_wn": [7.2, 1.2]},
    "stage4_x2": {"driver_wn": [2.4, 4.8], "driver_wp": [4.8, 9.6]},
    "stage4_x2_sense_x4": {"driver_wn": [2.4, 4.8], "driver_wp": [4.8, 9.6],
                           "sense_wp": [7.2, 1.8], "sense_wn": [4.8, 1.2]},
    "stage4_x2_sense_x5": {"driver_wn": [2.4, 4.8], "driver_wp": [4.8, 9.6],
                           "sense_wp": [9.0, 1.8], "sense_wn": [6.0, 1.2]},
    "stage4_x2_sense_x6": {"driver_wn": [2.4, 4.8], "driver_wp": [4.8, 9.6],
                           "sense_wp": [10.8, 1.8], "sense_wn": [7.2, 1.2]},
}


@dataclass(frozen=True)
class SweepPoint:
    vctrl: float
    duty: float
    sense: float  # mean of the sense output SO, V
    lowest_peak: float


@dataclass(frozen=True)
class Reading:
    vctrl: float
    true: float  # G1 duty, percent
    reported: float  # second window, percent
    earlier: float  # first window, percent
    lowest_peak: float
    vddl: float  # mean, V
    current: float  # mean VDDL current, A

    @property
    def error(self):
        return self.reported - self.true

    @property
    def settled(self):
        return abs(self.reported - self.earlier) <= SETTLED_LIMIT


# MEASUREMENT
def window_mean(wave, start, stop):
    try:
        return bench.time_average(*wave, start, stop)
    except ValueError as error:
        raise SimulationError(str(error)) from None


def reported_duty(filter_wave, vddl_wave, start, stop):
    """Mean of F over mean of VDDL in one window, in percent."""
    supply = window_mean(vddl_wave, start, stop)
    mean = window_mean(filter_wave, start, stop)
    if supply <= 0:
        raise SimulationError(f"VDDL averages {supply:g} V")
    return mean / supply * 100


def read_reading(folder, index, vctrl, current, window_start, period=PERIOD, periods=WINDOW_PERIODS):
    """True and reported duty of one settled run, from its waveforms."""
    folder = Path(folder)
    g1 = pulses.read_waveform(folder / f"g1_{index}.txt")
    filter_wave = pulses.read_waveform(folder / f"f_{index}.txt")
    vddl_wave = pulses.read_waveform(folder / f"vddl_{index}.txt")
    # The stored run starts at the first accepted step at or after window_start
    window_start = max(window_start, filter_wave[0][0], vddl_wave[0][0])
    middle = window_start + periods * period
    stop = middle + periods * period
    earlier = reported_duty(filter_wave, vddl_wave, window_start, middle)
    reported = reported_duty(filter_wave, vddl_wave, middle, stop)

    first = next((k for k, t in enumerate(g1[0]) if t >= middle), None)
    if first is None:
        raise SimulationError(f"{folder}: G1 ends before the second window")
    train = pulses.pulse_train(g1[0][first:], g1[1][first:], LEVEL, period, periods)
    vddl = window_mean(vddl_wave, middle, stop)
    return Reading(vctrl, train.duty, reported, earlier, train.lowest_peak, vddl, current)


def read_sweep_point(folder, index, vctrl, periods=SWEEP_PERIODS, period=PERIOD):
    folder = Path(folder)
    time, values = pulses.read_waveform(folder / f"g1_{index}.txt")
    train = pulses.pulse_train(time, values, LEVEL, period, periods)
    sense_time, sense = pulses.read_waveform(folder / f"so_{index}.txt")
    start = sense_time[0]
    mean = window_mean((sense_time, sense), start, start + periods * period)
    return SweepPoint(vctrl, train.duty, mean, train.lowest_peak)


# SEARCH
def bracket(points, target):
    """Neighbouring points between which the duty first rises through the target from a pulse, or None."""
    ordered = sorted(points, key=lambda point: point.vctrl)
    for low, high in zip(ordered, ordered[1:]):
        if low.duty < target <= high.duty:
            return (low, high) if low.duty > 0 else None
    return None


def interpolate(points, target):
    """VCTRL and mean sense output at the target duty, or None."""
    pair = bracket(points, target)
    if pair is None:
        return None
    low, high = pair
    share = (target - low.duty) / (high.duty - low.duty)
    return (low.vctrl + share * (high.vctrl - low.vctrl), low.sense + share * (high.sense - low.sense))


def extension(points, targets=TARGETS, step=SWEEP_STEP, count=EXTENSION_POINTS, top=SEARCH_TOP):
    """VCTRL values to add when a target has no bracket: beyond an end up to the top, or inside a jump from
    no pulse."""
    if len(points) < 2:
        raise SimulationError("fewer than two points in the sweep")
    ordered = sorted(points, key=lambda point: point.vctrl)
    added = set()
    for target in targets:
        if bracket(points, target) is not None:
            continue
        if all(point.duty < target for point in ordered):
            added.update(ordered[-1].vctrl + k * step for k in range(1, count + 1))
        elif ordered[0].duty >= target and ordered[0].duty > 0:
            added.update(ordered[0].vctrl - k * step for k in range(1, count + 1))
        else:
            for low, high in zip(ordered, ordered[1:]):
                if low.duty < target <= high.duty:
                    added.update(low.vctrl + k * (high.vctrl - low.vctrl) / (count + 1) for k in range(1, count + 1))
                    break
    done = {round(point.vctrl, 4) for point in points}
    return sorted({round(value, 4) for value in added if round(value, 4) <= top} - done)


def extension_rounds(values, top=SEARCH_TOP, step=SWEEP_STEP, count=EXTENSION_POINTS):
    """Extensions allowed after the first sweep: the study's own, or as many as carry it up to the top."""
    return max(EXTENSIONS, math.ceil((top - max(values)) / (count * step) - 1e-6))


def sweep_values(condition, margin=SWEEP_MARGIN, step=SWEEP_STEP):
    low, high = GUESSES[condition]
    start = round((low - margin) / step) * step
    count = round((high + margin - start) / step) + 1
    return [round(start + k * step, 4) for k in range(count)]


def correction(reading, target, points):
    """Next VCTRL and F start for a settled run that missed the target duty, along the sweep's slope."""
    pair = bracket(points, target)
    if pair is None:
        return None
    low, high = pair
    slope = (high.duty - low.duty) / (high.vctrl - low.vctrl)
    sense_slope = (high.sense - low.sense) / (high.vctrl - low.vctrl)
    if slope <= 0:
        return None
    step = (target - reading.true) / slope
    return reading.vctrl + step, reading.reported / 100 * reading.vddl + sense_slope * step


# RULES
def error_ok(reading):
    return reading is not None and abs(reading.error) <= ERROR_LIMIT


def settled_ok(reading):
    return reading is not None and reading.settled


def judge(reading):
    """True for a settled reading within the error limit. A missing point fails."""
    return error_ok(reading) and settled_ok(reading)


def swing_ok(reading, vdd=VDD):
    return reading is not None and reading.lowest_peak >= SWING_FRACTION * vdd


def score(readings):
    """Accuracy misses, swing misses and the worst error magnitude of one candidate.

    readings: (condition, target) -> Reading or None. A missing point misses both rules.
    """
    misses = sum(not judge(reading) for reading in readings.values())
    swing = sum(not swing_ok(reading) for (_, target), reading in readings.items() if target == SWING_TARGET)
    errors = [abs(reading.error) for reading in readings.values() if reading is not None]
    return misses, swing, max(errors) if errors else None


def choose(scores):
    """Fewest accuracy misses, then fewest swing misses, then the least worst error. No error figure ranks last."""
    if not scores:
        raise PasizerError("no candidate to choose from")

    def rank(name):
        misses, swing, worst = scores[name]
        return (misses, swing, worst is None, worst if worst is not None else 0.0, name)
    return min(scores, key=rank)


# RENDERING
def candidate_design(design, changes):
    data = copy.deepcopy(design)
    if "sense_wp" in changes:
        data["loop"]["sense"]["wp_um"] = list(changes["sense_wp"])
    if "sense_wn" in changes:
        data["loop"]["sense"]["wn_um"] = list(changes["sense_wn"])
    if "driver_wn" in changes:
        data["driver"]["wn_um"][2:4] = list(changes["driver_wn"])
    if "driver_wp" in changes:
        data["driver"]["wp_um"][2:4] = list(changes["driver_wp"])
    if len(data["driver"]["wn_um"]) != 5 or data["driver"]["wn_um"][4] != design["driver"]["wn_um"][4]:
        raise PasizerError("a candidate must keep five driver stages and the last one")
    return design_file.validate(data)


def metered(ook_pa):
    """ook_pa with a 0 V source between the VDDL filter resistor and VDDL, to read the VDDL current."""
    return extracted_runs.meter_vddl(ook_pa, "VMETER", "VDDLM")


def cell_files(design):
    files = bench.cell_files(design)
    files["ook_pa.spice"] = metered(files["ook_pa.spice"])
    return files


# RUNS
INSTANCES = {"xblock": "ook_pa"}


def deck_variables(case, condition, design, points, filter_start=None, full=False):
    corner, temp = condition
    variables = bench.corner_variables(corner, temp)
    if full:
        window_start = SETTLE
        tstop = SETTLE + (2 * WINDOW_PERIODS + 1.5) * PERIOD
    else:
        window_start = SWEEP_SETTLE
        tstop = SWEEP_SETTLE + (SWEEP_PERIODS + 1.5) * PERIOD
    variables.update(
        case=case, board=bench.board(design), vdd=f"{VDD:g}", points=[f"{value:.4f}" for value in points],
        filter_start=None if filter_start is None else f"{filter_start:.5f}", full=full,
        tstep=bench.seconds(TSTEP), tstop=bench.seconds(tstop), window_start=bench.seconds(window_start),
        middle=bench.seconds(SETTLE + WINDOW_PERIODS * PERIOD),
        window_stop=bench.seconds(SETTLE + 2 * WINDOW_PERIODS * PERIOD))
    return variables


def run(environment, folder, variables, files, reuse=False):
    deck = environment.get_template("accuracy.sp.j2").render(**variables)
    deck, files = extracted_runs.prepare(deck, files, INSTANCES)
    log = ngspice.earlier_log(folder, "accuracy.sp", deck, files) if reuse else None
    if log is None:
        log = ngspice.run_deck(folder, "accuracy.sp", deck, files)
    return ngspice.parse_results(log)


def run_sweep(environment, folder, condition, design, files, values, reuse=False):
    results = run(environment, folder, deck_variables(folder.name, condition, design, values), files, reuse)
    count = ngspice.require(results, ["points"])["points"]
    if round(count) != len(values):
        raise SimulationError(f"{folder}: ran {count:g} points, not {len(values)}")
    return [read_sweep_point(folder, k, value) for k, value in enumerate(values)]


def run_settled(environment, folder, condition, design, files, vctrl, filter_start, reuse=False):
    variables = deck_variables(folder.name, condition, design, [vctrl], filter_start, full=True)
    results = ngspice.require(run(environment, folder, variables, files, reuse), ["supply0", "points"])
    return read_reading(folder, 0, round(vctrl, 4), results["supply0"], SETTLE)


def run_condition(environment, design, files, name, condition, reuse=False, build=BUILD):
    """Sweep, then one settled run per target duty. A target that is not found gives None."""
    base = build / name / f"{condition[0]}_{condition[1]}C"
    first = sweep_values(condition)
    points = run_sweep(environment, base / "sweep0", condition, design, files, first, reuse)
    for round_index in range(1, extension_rounds(first) + 1):
        values = extension(points)
        if not values:
            break
        points += run_sweep(environment, base / f"sweep{round_index}", condition, design, files, values, reuse)

    readings = {}
    for target in TARGETS:
        start = interpolate(points, target)
        reading = None
        for attempt in range(RETRIES + 1):
            if start is None:
                break
            vctrl, filter_start = start
            folder = base / f"duty{target:g}_{attempt}"
            candidate = run_settled(environment, folder, condition, design, files, vctrl, filter_start, reuse)
            if reading is None or abs(candidate.true - target) < abs(reading.true - target):
                reading = candidate
            if abs(candidate.true - target) <= DUTY_TOLERANCE:
                break
            start = correction(candidate, target, points)
        readings[target] = reading
    return points, readings


def reference_check(environment, design, folder=BUILD / "reference", reuse=False):
    """The ideal stand-in: a 25% rail-to-rail G1 copied onto SO and filtered by an ideal RC."""
    files = {"pa_switch.spice": "* stand-in\n", "duty_loop.spice": "* stand-in\n",
             "ook_pa.spice": metered(STAND_IN.read_text())}
    variables = deck_variables("reference", ("tt", 27), design, [0.7], 0.275, full=True)
    results = ngspice.require(run(environment, folder, variables, files, reuse), ["supply0", "points"])
    reading = read_reading(folder, 0, 0.7, results["supply0"], SETTLE)
    if max(abs(reading.true - 25.0), abs(reading.reported - 25.0)) > REFERENCE_TOLERANCE:
        raise SimulationError(f"the ideal 25% stand-in reads {reading.true:.3f}% at G1 and {reading.reported:.3f}% "
                              "from the filter")
    return reading


# REPORT
def number(value, digits=2, sign=False):
    if value is None:
        return "-"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def describe(condition):
    corner, temp = condition
    return f"{corner} {bench.PASSIVES[corner][0][4:]} {temp} C"


def sizes(design):
    sense = design["loop"]["sense"]
    driver = design["driver"]
    return (f"{sense['wp_um'][0]:g}/{sense['wn_um'][0]:g}", f"{sense['wp_um'][1]:g}/{sense['wn_um'][1]:g}",
            f"{sense['l_um']:g}", f"{driver['wp_um'][2]:g}/{driver['wn_um'][2]:g}",
            f"{driver['wp_um'][3]:g}/{driver['wn_um'][3]:g}")


def gate_share(design):
    """Gate width the first sense inverter hangs on G1, over the width of M1."""
    sense = design["loop"]["sense"]
    return (sense["wp_um"][0] + sense["wn_um"][0]) / design["switch"]["w1_um"]


def reading_table(rows):
    lines = ["| condition | target (%) | VCTRL (V) | G1 duty (%) | reported (%) | error (points) "
             "| window change (points) | lowest G1 peak (V) | VDDL (V) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for condition, readings in rows:
        for target in TARGETS:
            reading = readings.get(target)
            if reading is None:
                lines.append(f"| {describe(condition)} | {target:g} | - | - | - | - | - | - | - | not reached |")
                continue
            verdict = "pass" if judge(reading) else ("not settled" if not reading.settled else "miss")
            if target == SWING_TARGET and not swing_ok(reading):
                verdict += ", swing miss"
            lines.append(
                f"| {describe(condition)} | {target:g} | {reading.vctrl:.4f} | {reading.true:.2f} "
                f"| {reading.reported:.2f} | {reading.error:+.2f} | {reading.reported - reading.earlier:+.3f} "
                f"| {reading.lowest_peak:.3f} | {reading.vddl:.4f} | {verdict} |")
    return lines


def write_results(table, design, chosen, scores, reference, version, command, skipped, source):
    lines = [
        "# Sense path accuracy, open loop",
        "",
        f"Generated by `{command}` with {version}, from design/ook_pa.json at commit {source}. "
        "Edits are overwritten. With `--reuse` the log and waveforms of an earlier run are read wherever its "
        "folder holds the same deck and cell files.",
        "",
        "The whole `ook_pa` sits on the board of `pasizer.bench.board` (1.2 V through 5 ohm, a 2.44 GHz "
        "square on RF_IN, drain network and 50 ohm load) with DATA high and VCTRL forced by an ideal source, "
        "so VDDL is the filtered and loaded one. The true duty is the share of time G1 spends above "
        f"{LEVEL:g} V over {WINDOW_PERIODS} periods from its first rise in the second window. The reported "
        "duty is the mean of F over the mean of VDDL in that window, times 100. Each settled run starts F "
        f"at the mean sense output of the sweep (`.ic`), runs {SETTLE * 1e9:g} ns, then two windows of "
        f"{WINDOW_PERIODS} RF periods. A point whose reported duty changes by more than {SETTLED_LIMIT:g} "
        f"point between the windows is not settled and fails. The time step is at most {TSTEP * 1e12:g} ps.",
        "",
        f"VCTRL for each target comes from a sweep in {SWEEP_STEP * 1e3:g} mV steps ({SWEEP_SETTLE * 1e9:g} ns, "
        f"then {SWEEP_PERIODS} periods) around the control stage study's values, interpolated to the target. "
        f"Where a target is not bracketed, the sweep goes on in the same steps, up to {SEARCH_TOP:g} V at most. "
        f"A settled run more than {DUTY_TOLERANCE:g} point off its target is repeated along the sweep's slope, "
        f"at most {RETRIES} times, and the run nearest the target is kept. "
        f"The rule is an error (reported minus true) of at most {ERROR_LIMIT:g} point at every point. Because a "
        f"larger sense inverter loads G1, the control stage study's swing rule is kept as well: the lowest G1 "
        f"pulse at {SWING_TARGET:g}% must reach {SWING_FRACTION:.0%} of VDD ({SWING_FRACTION * VDD:.2f} V).",
        "",
        f"Measurement check: an ideal stand-in for `ook_pa` (tests/cases/sense_accuracy/ideal_ook_pa.spice), "
        f"with a 25% rail-to-rail G1 scaled onto SO and an ideal RC filter, reads a true duty of "
        f"{reference.true:.3f}% and a reported duty of {reference.reported:.3f}% through the same deck and code, "
        f"with a VDDL current of {reference.current * 1e6:.1f} uA against its 500 uA load.",
        "",
        "## Candidates",
        "",
        f"Sizes are W in um (PMOS/NMOS). The driver's last stage is "
        f"{design['driver']['wp_um'][4]:g}/{design['driver']['wn_um'][4]:g} um in every candidate, and the rest of "
        f"the cell is design/ook_pa.json as read at the start of the run (loop filter rppd "
        f"{design['loop']['filter']['r_w_um']:g}/{design['loop']['filter']['r_l_um']:g} um, MIM "
        f"{design['loop']['filter']['c_w_um']:g} x {design['loop']['filter']['c_l_um']:g} um).",
        "",
        "| candidate | sense inverter 1 | sense inverter 2 | sense L | driver stage 3 | driver stage 4 "
        "| sense gate width over M1 width | points run | accuracy misses | swing misses | worst error (points) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in table:
        misses, swing, worst = scores[name]
        count = sum(len(readings) for readings in table[name].values())
        candidate = candidate_design(design, CANDIDATES[name])
        cells = " | ".join(sizes(candidate))
        lines.append(f"| {name} | {cells} | {gate_share(candidate):.2f} | {count} | {misses} | {swing} "
                     f"| {number(worst)} |")
    full = [name for name in table if len(table[name]) == len(CONDITIONS)]
    lines += [
        "",
        f"Chosen: {chosen}, the candidate with the fewest accuracy misses, then the fewest swing misses, then "
        f"the least worst error, among those run at all {len(CONDITIONS)} conditions ({', '.join(full)}). A "
        "missing or unsettled point counts as a miss of both rules.",
    ]
    points = [(condition, target, reading) for condition, readings in table[chosen].items()
              for target, reading in readings.items() if reading is not None]
    if points:
        largest = max(points, key=lambda point: (abs(point[2].error), point[0], point[1]))
        lowest = min(points, key=lambda point: (point[2].lowest_peak, point[0], point[1]))
        short = [describe(condition) for condition, target, reading in points
                 if target == SWING_TARGET and not swing_ok(reading)]
        lines += [
            "",
            f"The largest error of {chosen} is {largest[2].error:+.2f} points at {describe(largest[0])} and "
            f"{largest[1]:g}%. Its lowest G1 pulse peak is {lowest[2].lowest_peak:.3f} V at "
            f"{describe(lowest[0])} and {lowest[1]:g}%."
            + (f" At {SWING_TARGET:g}% its G1 pulses stay below {SWING_FRACTION * VDD:.2f} V at "
               f"{', '.join(short)}." if short else ""),
        ]
    for name in table:
        lines += ["", f"## {name}", ""]
        lines += reading_table([(condition, table[name][condition]) for condition in table[name]])
    current = table[chosen].get(CURRENT_POINT[0], {}).get(CURRENT_POINT[1])
    lines += ["", "## VDDL current", ""]
    if current is None:
        lines.append(f"No reading of {chosen} at {describe(CURRENT_POINT[0])} and {CURRENT_POINT[1]:g}%.")
    else:
        lines.append(
            f"{chosen} at {describe(CURRENT_POINT[0])} and {current.true:.2f}% duty draws "
            f"{current.current * 1e6:.1f} uA "
            "from VDDL on average over the second window, through a 0 V source placed between the VDDL filter "
            "resistor and VDDL in the rendered netlist.")
        rows = [(name, table[name].get(CURRENT_POINT[0], {}).get(CURRENT_POINT[1])) for name in table]
        lines += ["", "| candidate | G1 duty (%) | VDDL current (uA) |", "|---|---|---|"]
        lines += [f"| {name} | {number(reading and reading.true)} | "
                  f"{number(reading and reading.current * 1e6, 1)} |" for name, reading in rows]
    lines += ["", "## Not run", ""]
    lines += [f"- {text}." for text in skipped]
    lines += [
        "- The closed loop. VCTRL is forced in every run here.",
        "- The board supply other than a steady 1.2 V, so no supply aggressor.",
        "- Mismatch or Monte Carlo runs of the sense inverters.",
        "- Layout parasitics. G1 and the sense path are schematic only.",
    ]
    RESULTS.write_text("\n".join(lines) + "\n")


# EXTRACTED CELLS
EXTRACTED_CONDITION = ("tt", 27)


def committed_candidate(design, names=tuple(CANDIDATES)):
    """The first candidate whose rendered cells are the committed ones, which the layout was drawn from."""
    for name in names:
        files = bench.cell_files(candidate_design(design, CANDIDATES[name]))
        if not extracted_runs.committed_differences(files):
            return name
    raise PasizerError(f"none of {', '.join(names)} renders the committed cells")


def sweep_summary(points):
    """VCTRL span of a search and its widest G1 pulse, or None when G1 never pulsed."""
    ordered = sorted(points, key=lambda point: point.vctrl)
    widest = max(ordered, key=lambda point: (point.duty, -point.vctrl))
    return f"{ordered[0].vctrl:.2f} to {ordered[-1].vctrl:.2f}", widest if widest.duty > 0 else None


def not_reached(kind, points, readings):
    """Why some targets have no reading on one side, or an empty string."""
    targets = [f"{target:g}%" for target in TARGETS if readings.get(target) is None]
    if not targets:
        return ""
    span, widest = sweep_summary(points)
    found = "no G1 pulse" if widest is None else f"at most {widest.duty:.1f}% duty at {widest.vctrl:.2f} V"
    return (f"Settled runs at {', '.join(targets)} on the {kind} cells: the search ran VCTRL from {span} V, found "
            f"{found} and no VCTRL for the target")


def extracted_figures(schematic, layout, sweeps=None):
    """Figures of the two runs at each target. schematic, layout: target -> Reading or None; sweeps: the search
    points of each side, if given."""
    value = extracted_runs.value
    figures = []
    if sweeps is not None:
        spans, widest = zip(*(sweep_summary(points) for points in sweeps))
        duties = ["no pulse" if point is None else f"{point.duty:.1f}% at {point.vctrl:.2f} V" for point in widest]
        figures += [extracted_runs.Figure("sweep: VCTRL from and to (V)", "", *spans, None, None),
                    extracted_runs.Figure("sweep: widest G1 duty", "", *duties, None, None)]
    for target in TARGETS:
        ours, theirs = schematic.get(target), layout.get(target)

        def row(name, read, digits, limit="", rule=None, scale=1.0, sign=False):
            numbers = [None if reading is None else read(reading) for reading in (ours, theirs)]
            verdicts = (None, None) if rule is None else (rule(ours), rule(theirs))
            return extracted_runs.Figure(f"{target:g}%: {name}", limit, value(numbers[0], digits, scale, sign),
                                         value(numbers[1], digits, scale, sign), *verdicts)
        figures += [
            row("VCTRL (V)", lambda r: r.vctrl, 4),
            row("G1 duty (%)", lambda r: r.true, 2),
            row("reported duty (%)", lambda r: r.reported, 2),
            row("error, reported less true (points)", lambda r: r.error, 2, f"at most {ERROR_LIMIT:g} either way",
                error_ok, sign=True),
            row("change between the windows (points)", lambda r: r.reported - r.earlier, 3,
                f"at most {SETTLED_LIMIT:g} either way", settled_ok, sign=True),
        ]
        if target == SWING_TARGET:
            figures += [
                row("lowest G1 peak (V)", lambda r: r.lowest_peak, 3, f"at least {SWING_FRACTION * VDD:.2f} V",
                    swing_ok),
                row("VDDL (V)", lambda r: r.vddl, 4),
                row("VDDL current (uA)", lambda r: r.current, 1, scale=1e6),
            ]
        else:
            figures.append(row("lowest G1 peak (V)", lambda r: r.lowest_peak, 3))
    return figures


def twins(design, name):
    """The other candidates that render the same cells as this one."""
    files = bench.cell_files(candidate_design(design, CANDIDATES[name]))
    return [other for other in CANDIDATES
            if other != name and bench.cell_files(candidate_design(design, CANDIDATES[other])) == files]


def write_extracted(figures, name, layout, version, command, source, missing=(), same_cells=(), path=EXTRACTED):
    corner, temp = EXTRACTED_CONDITION
    same = f" ({', '.join(same_cells)} renders the same cells)" if same_cells else ""
    method = [
        f"We run the {corner} {temp} C case of the sense accuracy study for candidate {name}{same}, whose rendered "
        "cells are the committed cells/*.spice, twice through the same deck, search and measurement code: once on "
        "those schematic cells and once on the extracted `ook_pa`, `pa_switch` and `duty_loop` with wire R and C. "
        "Each run sweeps VCTRL, interpolates to each target duty and makes its own settled runs, so VCTRL is found "
        "afresh on each netlist and the figures compare at about the same G1 duty rather than the same VCTRL. "
        f"A target that the first sweep does not bracket extends it in {SWEEP_STEP * 1e3:g} mV steps, on either "
        f"side alike, up to the supply ({SEARCH_TOP:g} V) before the target counts as not reached.",
        "On the extracted netlist the deck's names move onto the flat cell: G1 and VDDL are read at their "
        "labelled pieces `g1` and `vddl`, F at `xloop_f`, where the `.ic` also starts it. The other pieces of a "
        "net that its wire resistance splits take their start from the operating point, because the runs do not "
        "use `uic`. The VDDL current is read by the same 0 V source, placed between the extracted rppd and its "
        f"VDDL piece. Runs are under build/studies/sense_accuracy/extracted/{layout.commit}/.",
        "The schematic column is a run on the current cells. The committed results.md may come from older "
        "netlists, as its header says, so its figures can differ from this column.",
    ]
    not_run = [f"{reason}." for reason in missing] + [
        "The other corners and temperatures, and the other candidates: the extraction is of the committed design.",
        "The ideal stand-in of the measurement check, which does not involve the cells.",
    ]
    extracted_runs.write(path, "Sense path accuracy on the extracted cells", command, version, layout, source,
                         method, figures, not_run)


def comparison(design, layout):
    """The committed candidate, its design, and the metered cell files of both sides."""
    name = committed_candidate(design)
    candidate = candidate_design(design, CANDIDATES[name])
    netlists = {"schematic": extracted_runs.Rendered(cell_files(candidate)),
                "extracted": layout.with_file("ook_pa.spice", metered(layout["ook_pa.spice"]))}
    return name, candidate, netlists


def run_extracted(arguments, command):
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    environment = jinja_environment(STUDY)
    source = bench.source_commit()
    design = design_file.load()
    name, candidate, netlists = comparison(design, layout)
    base = BUILD / "extracted" / layout.commit
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {kind: pool.submit(run_condition, environment, candidate, files, name, EXTRACTED_CONDITION,
                                     arguments.reuse, base / kind)
                   for kind, files in netlists.items()}
        results = {kind: future.result() for kind, future in futures.items()}
    figures = extracted_figures(results["schematic"][1], results["extracted"][1],
                                (results["schematic"][0], results["extracted"][0]))
    missing = [not_reached(kind, points, readings) for kind, (points, readings) in results.items()]
    write_extracted(figures, name, layout, version, command, source, [reason for reason in missing if reason],
                    twins(design, name))
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Sense path accuracy against G1 duty, open loop on the board.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--candidate", action="append", choices=list(CANDIDATES), help="repeatable, all by default")
    parser.add_argument("--full", action="append", choices=list(CANDIDATES) + ["none"],
                        help="candidate run at every condition, repeatable; all by default, none for only "
                             "tt 27 C, ss 0 C and ff 85 C")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and cells")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the committed candidate at tt 27 C on these extracted netlists and on the "
                             "schematic, and write extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if the folder name lacks it")
    arguments = parser.parse_args()
    command = " ".join([COMMAND] + sys.argv[1:])
    if arguments.extracted:
        if arguments.candidate or arguments.full:
            parser.error("--extracted runs the committed candidate alone")
        run_extracted(arguments, command)
        return
    names = arguments.candidate or list(CANDIDATES)
    full = arguments.full or names

    version = ngspice.version()
    environment = jinja_environment(STUDY)
    # One snapshot of the design for every run
    source = bench.source_commit()
    design = design_file.load()
    reference = reference_check(environment, design, reuse=arguments.reuse)
    print(f"stand-in: true {reference.true:.3f}%, reported {reference.reported:.3f}%")

    # Every netlist is rendered before the first run, so a later edit of the design or templates cannot mix in
    designs = {name: candidate_design(design, CANDIDATES[name]) for name in names}
    files = {name: cell_files(designs[name]) for name in names}
    jobs = []
    for condition in list(FIRST_CONDITIONS) + [c for c in CONDITIONS if c not in FIRST_CONDITIONS]:
        for name in names:
            if condition in FIRST_CONDITIONS or name in full:
                jobs.append((name, condition))
    table = {name: {} for name in names}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {pool.submit(run_condition, environment, designs[name], files[name], name, condition,
                               arguments.reuse): (name, condition)
                   for name, condition in jobs}
        for future, (name, condition) in futures.items():
            _, readings = future.result()
            table[name][condition] = readings
            errors = " ".join(number(readings[t] and readings[t].error, sign=True) for t in TARGETS)
            print(f"{name} {describe(condition)}: errors {errors}", flush=True)
    for name in names:
        table[name] = {condition: table[name][condition] for condition in CONDITIONS if condition in table[name]}

    scores = {name: score({(c, t): r.get(t) for c, r in table[name].items() for t in TARGETS}) for name in names}
    complete = {name: scores[name] for name in names if len(table[name]) == len(CONDITIONS)}
    chosen = choose(complete)
    skipped = [f"{name} at {', '.join(describe(c) for c in CONDITIONS if c not in table[name])}"
               for name in names if len(table[name]) < len(CONDITIONS)]
    write_results(table, design, chosen, scores, reference, version, command, skipped, source)
    for name in names:
        misses, swing, worst = scores[name]
        print(f"{name}: {misses} accuracy misses, {swing} swing misses, worst error {number(worst)}")
    print(f"wrote {RESULTS.relative_to(ROOT)}; chosen {chosen}")


if __name__ == "__main__":
    main()
