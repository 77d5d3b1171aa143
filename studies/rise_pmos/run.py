#!/usr/bin/env python3

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import headroom  # noqa: E402
from pasizer import PasizerError  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer import ngspice, pulses  # noqa: E402
from pasizer.netlist import render_cell  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.sweep import LOCK_DUTY, bracket, crossing, gain_at, ordered, pulse_bracket, value_at  # noqa: E402,F401

BUILD = ROOT / "build" / "studies" / "rise_pmos"
RESULTS = STUDY / "results.md"
COMMAND = "python3 studies/rise_pmos/run.py"
COMMITTED_NETLIST = ROOT / "cells" / "pa_switch.spice"
WORKERS = 2

# CONDITIONS
VDD = 1.2
SUPPLIES = (1.1, 1.2)  # loaded VDDL, then VDDL at VDD
CORNERS = {"tt": ("res_typ", "cap_typ"), "ss": ("res_wcs", "cap_wcs"), "ff": ("res_bcs", "cap_bcs")}
TEMPERATURES = (0, 27, 85)
FREQ = 2.44e9
PERIOD = 1 / FREQ
EDGE = 50e-12
RLOAD = 200.0

# RULES
TARGETS = (15.0, 20.0, 25.0, 30.0, 35.0)
GAIN_TARGET = LOCK_DUTY
GAIN_LIMIT = 2.0  # duty points per 10 mV
SWING_FRACTION = 0.9  # of VDD, lowest pulse peak at 25%
SPAN = (20.0, 30.0)  # duty span that must sit inside the amplifier's range
AMPLIFIER = "strong"  # headroom sizing taken as the loop amplifier
OVERDRIVE = 0.15  # V of VCTRL over the hold PMOS |Vth| across the span
MONOTONIC_TOLERANCE = 0.2  # points a duty may fall as VCTRL rises before it counts

# SWEEP
VCTRL_START = 0.40
VCTRL_STEP = 0.02
VCTRL_POINTS = 41  # 0.40 V to 1.20 V
REFINE_STEP = 0.005
CHUNK = 11  # points per ngspice run

# RUN LENGTH
TSTEP = 2e-12
SETTLE_CYCLES = 30
CYCLES = 8
TSTOP = (SETTLE_CYCLES + CYCLES + 1.9) * PERIOD

REFERENCE_DUTY = 25.0
REFERENCE_TOLERANCE = 0.1  # points

# SELF-CHECK OF THE CURRENTS
CHECK_CONDITION = ("tt", 27, 1.1)
CHECK_VCTRL = 0.74
SHEET_RESISTANCE = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}  # rppd, ohm per square
CHARGE_TOLERANCE = 0.01  # mean VDDL current against the integrated charge
# The hand value takes the rppd body alone; its two contact ends add about 3% at 5 kohm
DEGENERATION_TOLERANCE = 0.1
CHECK_START = SETTLE_CYCLES * PERIOD + TSTEP  # first stored sample after the window opens

# CANDIDATES
# Control stage sizes against the committed design; the driver is the same in every candidate.
CANDIDATES = {
    "n4_r5k": {},
    "n8_r5k": {"wn_um": 8.0},
    "n4_r3k": {"r_l_um": 6.3},
    "n4_r7k": {"r_l_um": 13.5},
}


@dataclass(frozen=True)
class Point:
    vctrl: float
    duty: float
    lowest_peak: float
    regular: bool
    settled: bool
    static: float  # A from VDDL with the driver static
    supply: float  # A from VDDL, mean over the window


# MEASUREMENT
def read_point(path, vctrl, static, supply, vdd=VDD, period=PERIOD, cycles=CYCLES):
    time, values = pulses.read_waveform(path)
    train = pulses.pulse_train(time, values, vdd / 2, period, cycles)
    return Point(vctrl, train.duty, train.lowest_peak, train.regular, train.settled, static, supply)


def peak_near(points, target):
    """Lower pulse peak of the two points either side of the target duty."""
    pair = bracket(points, target)
    if pair is None:
        return None
    return min(point.lowest_peak for point in pair)


def monotonic(points, low=TARGETS[0], high=TARGETS[-1], tolerance=MONOTONIC_TOLERANCE):
    """Largest fall of duty with rising VCTRL over the sweep from just below `low` to just above `high`.

    Returns (ok, worst fall in points). Irregular pulse trains inside the range count as a failure.
    """
    sorted_points = ordered(points)
    start = max((k for k, point in enumerate(sorted_points) if point.duty < low), default=0)
    stop = min((k for k, point in enumerate(sorted_points) if point.duty > high), default=len(sorted_points) - 1)
    part = sorted_points[start:stop + 1]
    worst = max([earlier.duty - later.duty for earlier, later in zip(part, part[1:])], default=0.0)
    clean = all(point.regular and point.settled for point in part if point.duty > 0)
    reached = crossing(points, low) is not None and crossing(points, high) is not None
    return worst <= tolerance and clean and reached, worst


def refinement(points, targets=TARGETS, step=REFINE_STEP):
    """VCTRL values at the finer step inside each target's bracket, without the ones already run."""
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


# RULES
def judge(points, amplifier_limits, threshold, vdd=VDD):
    """Figures and verdicts of one candidate at one condition."""
    at = {target: crossing(points, target) for target in TARGETS}
    gain = gain_at(points)
    ok_monotonic, worst_fall = monotonic(points)
    peaks = {target: peak_near(points, target) for target in (20.0, 25.0, 30.0)}
    figures = {
        "vctrl": at,
        "gain": gain,
        "worst_fall": worst_fall,
        "peaks": peaks,
        "static": value_at(points, GAIN_TARGET, "static"),
        "supply": value_at(points, GAIN_TARGET, "supply"),
        "span_low": None, "span_high": None, "overdrive": None,
    }
    span = (at[SPAN[0]], at[SPAN[1]])
    if None not in span:
        margins = headroom.span_margins(span, amplifier_limits, threshold)
        figures["span_low"], figures["span_high"] = margins["low"], margins["high"]
        figures["overdrive"] = margins["threshold"] - OVERDRIVE
    verdicts = {
        "gain": gain is not None and gain <= GAIN_LIMIT,
        "monotonic": ok_monotonic,
        "swing": peaks[25.0] is not None and peaks[25.0] >= SWING_FRACTION * vdd,
        "span": figures["span_low"] is not None and min(figures["span_low"], figures["span_high"]) >= 0,
        "threshold": figures["overdrive"] is not None and figures["overdrive"] >= 0,
    }
    return figures, verdicts


def least_margin(judged):
    """Least span margin of a candidate over its conditions; a missing span counts as no margin."""
    margins = []
    for figures, _ in judged:
        if figures["span_low"] is None:
            return None
        margins.append(min(figures["span_low"], figures["span_high"]))
    return min(margins) if margins else None


def score(judged_rows):
    """Rules missed anywhere, misses over all conditions, and the least span margin of one candidate."""
    verdicts = [row_verdicts for _, (_, row_verdicts) in judged_rows]
    rules = {rule for row in verdicts for rule, ok in row.items() if not ok}
    misses = sum(not ok for row in verdicts for ok in row.values())
    return len(rules), misses, least_margin([row for _, row in judged_rows])


def choose(scores):
    """Candidate that misses the fewest rules, then the fewest times, then has the largest least span margin.

    scores: name -> (rules missed, misses, least margin or None). A missing margin ranks last.
    """
    if not scores:
        raise PasizerError("no candidate to choose from")

    def rank(name):
        rules, misses, margin = scores[name]
        return (rules, misses, 0 if margin is not None else 1, -(margin if margin is not None else 0.0), name)
    return min(scores, key=rank)


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


def conditions():
    return [(corner, temp, vddl) for corner in CORNERS for temp in TEMPERATURES for vddl in SUPPLIES]


def condition_name(condition):
    corner, temp, vddl = condition
    return f"{corner}_{temp}C_{vddl:g}V"


def deck_variables(case, condition, points, reference=False, check=False):
    corner, temp, vddl = condition
    res, cap = CORNERS[corner]
    return {
        "case": case, "corner": f"mos_{corner}", "res": res, "cap": cap, "temp": temp,
        "reference": reference, "check": check, "vdd": f"{VDD:g}", "vddl": f"{vddl:g}",
        "points": [f"{value:.4f}" for value in points],
        "edge": seconds(EDGE), "period": seconds(PERIOD),
        "rf_width": seconds(PERIOD / 2 - EDGE),
        "reference_width": seconds(PERIOD * REFERENCE_DUTY / 100 - EDGE),
        "rload": f"{RLOAD:g}", "tstep": seconds(TSTEP), "tstop": seconds(TSTOP),
        "window_start": seconds(SETTLE_CYCLES * PERIOD),
        "check_start": seconds(CHECK_START),
    }


def run_points(environment, folder, condition, values, netlist, reuse=False):
    """One ngspice run over several VCTRL values; returns their points."""
    deck = environment.get_template("duty.sp.j2").render(**deck_variables(folder.name, condition, values))
    files = {} if netlist is None else {"pa_switch.spice": netlist}
    log = (ngspice.earlier_log(folder, "duty.sp", deck, {"pa_switch.spice": netlist})
           if reuse and netlist is not None else None)
    if log is None:
        log = ngspice.run_deck(folder, "duty.sp", deck, files)
    results = ngspice.parse_results(log)
    names = [f"{kind}{k}" for k in range(len(values)) for kind in ("static", "supply")] + ["points"]
    figures = ngspice.require(results, names)
    if round(figures["points"]) != len(values):
        raise SimulationError(f"{folder}: ran {figures['points']:g} points, not {len(values)}")
    return [read_point(folder / f"g1_{k}.txt", value, figures[f"static{k}"], -figures[f"supply{k}"])
            for k, value in enumerate(values)]


def sweep():
    return [round(VCTRL_START + k * VCTRL_STEP, 4) for k in range(VCTRL_POINTS)]


def chunks(values, size=CHUNK):
    return [values[k:k + size] for k in range(0, len(values), size)]


def netlist_for(design, overrides):
    data = copy.deepcopy(design)
    data["control"].update(overrides)
    design_file.validate(data)
    return render_cell("pa_switch", data, design_file.DEFAULT_PATH)


def committed_candidate(design, netlists):
    """The candidate whose netlist is the committed one, which must be current."""
    committed = COMMITTED_NETLIST.read_text()
    if committed != render_cell("pa_switch", design, design_file.DEFAULT_PATH):
        raise PasizerError("cells/pa_switch.spice differs from the design file; run make cells")
    return next((name for name, text in netlists.items() if text == committed), None)


def reference_check(environment):
    folder = BUILD / "reference"
    deck = environment.get_template("duty.sp.j2").render(
        **deck_variables("reference", ("tt", 27, 1.2), [0.6], reference=True))
    ngspice.parse_results(ngspice.run_deck(folder, "duty.sp", deck))
    time, values = pulses.read_waveform(folder / "g1_0.txt")
    duty = pulses.pulse_train(time, values, VDD / 2, PERIOD, CYCLES).duty
    if abs(duty - REFERENCE_DUTY) > REFERENCE_TOLERANCE:
        raise SimulationError(f"the ideal {REFERENCE_DUTY:g}% pulse reads {duty:.3f}%")
    return duty


def hand_degeneration(control, res):
    """Body resistance of the degeneration rppd."""
    return SHEET_RESISTANCE[res] * control["r_l_um"] / control["r_w_um"]


def judge_current_check(figures, control, res):
    """Mismatches of the two current figures against their second measurement, or an empty list."""
    problems = []
    window = TSTOP - CHECK_START
    integrated = (figures["charge_stop0"] - figures["charge_start0"]) * 1e-15 / window
    supply = -figures["supply0"]
    if supply <= 0 or abs(supply - integrated) > CHARGE_TOLERANCE * supply:
        problems.append(f"mean VDDL current {supply * 1e6:.2f} uA against {integrated * 1e6:.2f} uA integrated")
    hand = figures["degeneration0"] / hand_degeneration(control, res)
    static = figures["static0"]
    if static <= 0 or abs(static - hand) > DEGENERATION_TOLERANCE * static:
        problems.append(f"control branch {static * 1e6:.2f} uA against {hand * 1e6:.2f} uA from V(CS) over the rppd")
    return problems


def current_check(environment, design):
    """Both current figures of the committed design at one point, against a second measurement."""
    folder = BUILD / "current_check"
    corner = CHECK_CONDITION[0]
    deck = environment.get_template("duty.sp.j2").render(
        **deck_variables("current_check", CHECK_CONDITION, [CHECK_VCTRL], check=True))
    log = ngspice.run_deck(folder, "duty.sp", deck, {"pa_switch.spice": COMMITTED_NETLIST.read_text()})
    names = ("static0", "supply0", "degeneration0", "charge_start0", "charge_stop0")
    figures = ngspice.require(ngspice.parse_results(log), names)
    problems = judge_current_check(figures, design["control"], CORNERS[corner][0])
    if problems:
        raise SimulationError("current self-check: " + "; ".join(problems))
    return figures


def run_candidates(names, workers, reuse=False):
    environment = jinja_environment(STUDY)
    design = design_file.load()
    netlists = {name: netlist_for(design, CANDIDATES[name]) for name in names}
    committed = committed_candidate(design, netlists)
    table = {name: {condition: [] for condition in conditions()} for name in names}

    def job(name, condition, part, values):
        folder = BUILD / name / condition_name(condition) / part
        return name, condition, run_points(environment, folder, condition, values, netlists[name], reuse)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        coarse = [pool.submit(job, name, condition, f"coarse{k}", values)
                  for name in names for condition in conditions() for k, values in enumerate(chunks(sweep()))]
        for future in coarse:
            name, condition, points = future.result()
            table[name][condition].extend(points)
        fine = []
        for name in names:
            for condition in conditions():
                values = refinement(table[name][condition])
                fine += [pool.submit(job, name, condition, f"fine{k}", part) for k, part in enumerate(chunks(values))]
        for future in fine:
            name, condition, points = future.result()
            table[name][condition].extend(points)
    return table, committed, design


# REPORT
def volts(value):
    return "-" if value is None else f"{value:.3f}"


def millivolts(value):
    return "-" if value is None else f"{value * 1e3:+.0f}"


def number(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def describe(condition):
    corner, temp, vddl = condition
    return f"{corner} {CORNERS[corner][0][4:]} {temp} C {vddl:g} V"


RULE_NAMES = {
    "gain": f"gain at 25% at most {GAIN_LIMIT:g} points per 10 mV",
    "monotonic": "duty rises monotonically with VCTRL from 15% to 35%",
    "swing": f"every G1 pulse reaches {SWING_FRACTION:.0%} of VDD at 25%",
    "span": "VCTRL from 20% to 30% inside the amplifier's range with 50 mV to spare",
    "threshold": f"VCTRL at 20% at least {OVERDRIVE * 1e3:.0f} mV above the hold PMOS |Vth|",
}


def candidate_table(judged_rows):
    lines = [
        "| condition | V15 | V20 | V25 | V30 | V35 | gain at 25% | peak at 20/25/30% (V) | control branch (uA) "
        "| VDDL current (uA) | span margin low/high (mV) | overdrive margin (mV) | rules missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition, (figures, verdicts) in judged_rows:
        at = figures["vctrl"]
        peaks = "/".join(number(figures["peaks"][target]) for target in (20.0, 25.0, 30.0))
        missed = ", ".join(rule for rule, ok in verdicts.items() if not ok) or "none"
        lines.append(
            f"| {describe(condition)} | " + " | ".join(volts(at[target]) for target in TARGETS)
            + f" | {number(figures['gain'])} | {peaks} "
            f"| {number(None if figures['static'] is None else figures['static'] * 1e6, 1)} "
            f"| {number(None if figures['supply'] is None else figures['supply'] * 1e6, 0)} "
            f"| {millivolts(figures['span_low'])}/{millivolts(figures['span_high'])} "
            f"| {millivolts(figures['overdrive'])} | {missed} |")
    return lines


def write_results(table, judged, chosen, committed, design, reference, check, version, limits):
    lines = [
        "# Control stage of the rise-time PMOS against VCTRL",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten.",
        "",
        f"`pa_switch` as rendered from design/ook_pa.json with only the control stage changed (table below). "
        f"VDD = {VDD:g} V, DATA high, RF_IN a {FREQ / 1e9:g} GHz square of 50% duty with {EDGE * 1e12:g} ps edges, "
        f"PA_OUT returned to VDD through {RLOAD:g} ohm, no other load on G1. Each condition is a MOS corner with its "
        f"passives (ss with worst-case, ff with best-case), a temperature of 0, 27 or 85 C, and VDDL at "
        f"{SUPPLIES[0]:g} V (loaded) or {SUPPLIES[1]:g} V, {len(conditions())} conditions in all. Duty is the share of time G1 spends "
        f"above VDD/2 over {CYCLES} periods from the first rise after {SETTLE_CYCLES} periods of a "
        f"{TSTOP * 1e9:.2f} ns run at a {TSTEP * 1e12:g} ps step. VCTRL runs from {VCTRL_START:g} V to "
        f"{VCTRL_START + (VCTRL_POINTS - 1) * VCTRL_STEP:.2f} V in {VCTRL_STEP * 1e3:g} mV steps, with "
        f"{REFINE_STEP * 1e3:g} mV steps added inside the bracket of each of 15%, 20%, 25%, 30% and 35%. "
        f"VCTRL at a duty is interpolated between the two points either side, and the gain at 25% is the slope "
        f"across them. A pulse train that never crosses VDD/2 reads 0%, and a duty reached only from a vanished "
        f"pulse is given as not reached.",
        "",
        f"The control branch current is the VDDL current of an operating point with RF_IN low, which is the mirror "
        f"diode's branch. The VDDL current is the mean over the measured window. The loop amplifier's range is "
        f"the saturation-edge output range of the five-transistor amplifier `{AMPLIFIER}` of "
        f"`studies/rise_pmos/headroom.py` ({headroom.SIZINGS[AMPLIFIER].describe()}) with its inputs at "
        f"{headroom.REFERENCE_TAP:g} VDDL at the same condition, and the hold PMOS |Vth| is that module's "
        f"constant-current threshold. Span margins are the volts to spare after {headroom.MARGIN * 1e3:g} mV at "
        f"each end, and the overdrive margin is VCTRL at 20% less |Vth| less {OVERDRIVE * 1e3:g} mV.",
        "",
        f"Measurement check: an ideal {REFERENCE_DUTY:g}% pulse at G1 in place of the cell reads "
        f"{reference:.3f}% (tolerance {REFERENCE_TOLERANCE:g} points). At {describe(CHECK_CONDITION)} and VCTRL = "
        f"{CHECK_VCTRL:g} V the committed netlist draws {-check['supply0'] * 1e6:.2f} uA from VDDL, against "
        f"{(check['charge_stop0'] - check['charge_start0']) * 1e-15 / (TSTOP - CHECK_START) * 1e6:.2f} uA from "
        f"the charge integrated over the same window in the same run (tolerance {CHARGE_TOLERANCE:.0%}), and its "
        f"control branch carries {check['static0'] * 1e6:.2f} uA, against "
        f"{check['degeneration0'] / hand_degeneration(design['control'], CORNERS[CHECK_CONDITION[0]][0]) * 1e6:.2f} "
        f"uA from the voltage across the rppd over its body resistance (tolerance {DEGENERATION_TOLERANCE:.0%}).",
        "",
        "## Rules",
        "",
        "Each must hold at every condition:",
        "",
    ]
    lines += [f"- {text}" for text in RULE_NAMES.values()]
    lines += ["", "## Candidates", "",
              "The driver, NAND and switch are those of design/ook_pa.json in every candidate. Sizes in um.", "",
              "| candidate | control NMOS W/L | degeneration rppd W/L | mirror and rise-time PMOS W/L "
              "| mirror gate MIM | rules missed | misses over all conditions | least span margin (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for name in table:
        control = dict(design["control"], **CANDIDATES[name])
        rules, misses, margin = score(judged[name])
        lines.append(
            f"| {name} | {control['wn_um']:g}/{control['ln_um']:g} | {control['r_w_um']:g}/{control['r_l_um']:g} "
            f"| {control['mirror_wp_um']:g}/{control['mirror_l_um']:g} and {control['rise_wp_um']:g}/"
            f"{control['mirror_l_um']:g} | {control['c_w_um']:g} x {control['c_l_um']:g} | {rules} of {len(RULE_NAMES)} "
            f"| {misses} | {millivolts(margin)} |")
    lines += ["", f"Chosen: {chosen}, the candidate that misses the fewest rules, then misses them at the fewest "
              "conditions, then has the largest least span margin."]
    if committed == chosen:
        lines.append("Its netlist is the committed cells/pa_switch.spice.")
    else:
        lines.append(f"The committed cells/pa_switch.spice is candidate {committed or 'none of these'}, "
                     f"not the chosen one; the design file must follow the choice.")

    for name in table:
        lines += ["", f"## {name}", "", "VCTRL in volts at each duty.", ""]
        lines += candidate_table(judged[name])
        missed = {}
        for condition, (_, verdicts) in judged[name]:
            for rule, ok in verdicts.items():
                if not ok:
                    missed.setdefault(rule, []).append(describe(condition))
        lines += [""]
        if missed:
            lines += [f"Missed by {name}:", ""]
            lines += [f"- {RULE_NAMES[rule]}: {', '.join(where)}" for rule, where in missed.items()]
        else:
            lines.append(f"{name} meets every rule at every condition.")

    lines += ["", "## Amplifier range and hold PMOS threshold", "",
              "| condition | range low (V) | range high (V) | hold PMOS \\|Vth\\| (V) |", "|---|---|---|---|"]
    for condition in conditions():
        low, high, threshold = limits[condition]
        lines.append(f"| {describe(condition)} | {low:.3f} | {high:.3f} | {threshold:.3f} |")

    lines += ["", f"## Duty against VCTRL, {chosen} (%)", "",
              "The coarse grid only; a star marks a pulse train that is irregular or not settled.", "",
              "| VCTRL (V) | " + " | ".join(condition_name(condition) for condition in conditions()) + " |",
              "|---|" + "---|" * len(conditions())]
    for value in sweep():
        cells = []
        for condition in conditions():
            point = next(point for point in table[chosen][condition] if round(point.vctrl, 4) == value)
            mark = "" if point.regular and point.settled else "*"
            cells.append(f"{point.duty:.1f}{mark}")
        lines.append(f"| {value:.2f} | " + " | ".join(cells) + " |")
    RESULTS.write_text("\n".join(lines) + "\n")


def amplifier_limits(workers):
    amplifiers, thresholds = headroom.headroom_tables((AMPLIFIER,), workers)
    limits = {}
    for row, threshold in zip(amplifiers[AMPLIFIER], thresholds):
        condition = (row["corner"], row["temp"], row["vddl"])
        limits[condition] = (row["range"].low, row["range"].high, threshold["threshold"])
    missing = set(conditions()) - set(limits)
    if missing:
        raise SimulationError(f"no amplifier range for {', '.join(map(condition_name, sorted(missing)))}")
    return limits


def main():
    parser = argparse.ArgumentParser(description="Duty against VCTRL for candidate control stages.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--candidate", action="append", choices=list(CANDIDATES),
                        help="candidate to run, repeatable (all by default)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlist")
    arguments = parser.parse_args()
    names = arguments.candidate or list(CANDIDATES)

    version = ngspice.version()
    environment = jinja_environment(STUDY)
    reference = reference_check(environment)
    print(f"reference pulse: {reference:.3f}%")
    check = current_check(environment, design_file.load())
    print(f"current check: control branch {check['static0'] * 1e6:.2f} uA, VDDL {-check['supply0'] * 1e6:.2f} uA")
    limits = amplifier_limits(arguments.workers)

    table, committed, design = run_candidates(names, arguments.workers, arguments.reuse)
    judged = {}
    for name in names:
        judged[name] = []
        for condition in conditions():
            low, high, threshold = limits[condition]
            judged[name].append((condition, judge(table[name][condition], (low, high), threshold)))
    scores = {name: score(judged[name]) for name in names}
    chosen = choose(scores)
    write_results(table, judged, chosen, committed, design, reference, check, version, limits)
    for name in names:
        rules, misses, margin = scores[name]
        print(f"{name}: {rules} rules missed, {misses} times, least span margin {millivolts(margin)} mV")
    print(f"wrote {RESULTS.relative_to(ROOT)}; chosen {chosen}")


if __name__ == "__main__":
    main()
