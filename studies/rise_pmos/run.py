#!/usr/bin/env python3
"""Duty at the M1 gate against VCTRL for several rise-time PMOS widths.

Renders pa_switch from design/ook_pa.json with only the rise-time PMOS width changed,
runs one ngspice transient per (width, corner, temperature, VCTRL) in a folder of its
own, and writes results.md beside this file.
"""

import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import design as design_file  # noqa: E402
from pasizer import ngspice  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.netlist import render_cell  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402

BUILD = ROOT / "build" / "studies" / "rise_pmos"
RESULTS = STUDY / "results.md"
COMMAND = "python3 studies/rise_pmos/run.py"
WORKERS = 2

# CONDITIONS
VDD = 1.2
VDDL = 1.2  # the VDDL filter's drop is left out; VCTRL is read against 1.2 V
FREQ = 2.44e9
PERIOD = 1 / FREQ
EDGE = 50e-12
RLOAD = 200.0
TARGET_DUTY = 25.0
VCTRL_WINDOW = (0.65, 0.80)  # the plan's range for VCTRL at every corner

WIDTHS_UM = (4.0, 8.0, 12.0, 16.0, 24.0)
CONDITIONS = (
    ("mos_tt", 27), ("mos_ss", 27), ("mos_ff", 27),
    ("mos_ss", 0), ("mos_ss", 85), ("mos_ff", 0), ("mos_ff", 85),
)
VCTRL_STEP = 0.025
VCTRL_POINTS = 23  # 0.40 V to 0.95 V
VCTRL_START = 0.40
REFINE_STEP = 0.005  # second pass inside each 25% bracket

# RUN LENGTH
TSTEP = 2e-12
SETTLE_CYCLES = 30
CYCLES = 8
TSTOP = (SETTLE_CYCLES + CYCLES + 1.9) * PERIOD
PERIOD_TOLERANCE = 0.01  # rise-to-rise against the RF period
SETTLED_SPREAD = 0.5  # points between the cycles of one run

REFERENCE_DUTY = 25.0
REFERENCE_TOLERANCE = 0.1  # points

def duty_from_measures(values, cycles=CYCLES, period=PERIOD, half=VDD / 2):
    """Mean duty in percent over the window, with the per-cycle figures.

    A gate that stays on one side of VDD/2 through the window is a decided 0% or 100%.
    Anything else needs every edge, rises one period apart, and a fall between them.
    """
    levels = ngspice.require(values, ("g1_max", "g1_min"))
    if levels["g1_max"] < half:
        return 0.0, []
    if levels["g1_min"] > half:
        return 100.0, []

    numbers = range(1, cycles + 2)
    edges = ngspice.require(values, [f"{kind}{k}" for kind in ("rise", "fall") for k in numbers])
    rises = [edges[f"rise{k}"] for k in numbers]
    falls = [edges[f"fall{k}"] for k in numbers]
    per_cycle = []
    for k in range(cycles):
        start, end = rises[k], rises[k + 1]
        if abs((end - start) / period - 1) > PERIOD_TOLERANCE:
            raise SimulationError(f"cycle {k + 1}: rise to rise is {(end - start) * 1e12:.1f} ps, not one period")
        fall = next((t for t in falls if start < t), None)
        if fall is None or fall >= end:
            raise SimulationError(f"cycle {k + 1}: no fall between two rises")
        per_cycle.append((fall - start) / period * 100)
    if max(per_cycle) - min(per_cycle) > SETTLED_SPREAD:
        raise SimulationError(
            f"duty not settled: cycles range from {min(per_cycle):.2f}% to {max(per_cycle):.2f}%"
        )
    return sum(per_cycle) / len(per_cycle), per_cycle


def bracket(points, target=TARGET_DUTY):
    """The two neighbouring (vctrl, duty) points between which the duty falls through the target.

    points: pairs in any order. The duty must not rise with VCTRL.
    Returns None when the sweep does not reach the target on both sides.
    """
    if len(points) < 2:
        raise SimulationError("fewer than two points in the sweep")
    points = sorted(points)
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if d1 > d0 + SETTLED_SPREAD:
            raise SimulationError(f"duty rises with VCTRL between {v0:.3f} V and {v1:.3f} V")
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if d0 >= target >= d1 and d0 != d1:
            return (v0, d0), (v1, d1)
    return None


def crossing(points, target=TARGET_DUTY):
    """VCTRL at which the duty falls through the target, by linear interpolation in its bracket."""
    pair = bracket(points, target)
    if pair is None:
        return None
    (v0, d0), (v1, d1) = pair
    return v0 + (d0 - target) / (d0 - d1) * (v1 - v0)


def slope_at(points, target=TARGET_DUTY):
    """Points of duty lost per 10 mV of VCTRL across the bracket."""
    pair = bracket(points, target)
    if pair is None:
        return None
    (v0, d0), (v1, d1) = pair
    return (d0 - d1) / (v1 - v0) * 0.01


def refinement(points, target=TARGET_DUTY, step=REFINE_STEP):
    """VCTRL points inside the bracket at the finer step, or none if there is no bracket."""
    pair = bracket(points, target)
    if pair is None:
        return []
    (v0, _), (v1, _) = pair
    count = round((v1 - v0) / step)
    return [round(v0 + k * step, 4) for k in range(1, count)]


def window_margin(crossings, window=VCTRL_WINDOW):
    """Least distance in volts of any crossing inside the window; negative outside, None if one is missing."""
    if not crossings or any(value is None for value in crossings):
        return None
    low, high = window
    return min(min(value - low, high - value) for value in crossings)


def best_width(margins):
    """Width with the largest window margin; widths with a missing crossing are never chosen."""
    known = {width: margin for width, margin in margins.items() if margin is not None}
    if not known:
        return None
    return max(known, key=lambda width: (known[width], -width))


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


def deck_variables(case, corner, temp, vctrl, reference=False):
    return {
        "case": case,
        "corner": corner,
        "temp": temp,
        "reference": reference,
        "vdd": f"{VDD:g}",
        "vddl": f"{VDDL:g}",
        "vctrl": f"{vctrl:.4f}",
        "half": f"{VDD / 2:g}",
        "edge": seconds(EDGE),
        "period": seconds(PERIOD),
        "rf_width": seconds(PERIOD / 2 - EDGE),
        "reference_width": seconds(PERIOD * REFERENCE_DUTY / 100 - EDGE),
        "rload": f"{RLOAD:g}",
        "tstep": seconds(TSTEP),
        "tstop": seconds(TSTOP),
        "window_start": seconds(SETTLE_CYCLES * PERIOD),
        "edges": CYCLES + 1,
    }


def run_case(environment, variables, netlist):
    deck = environment.get_template("duty.sp.j2").render(**variables)
    files = {} if netlist is None else {"pa_switch.spice": netlist}
    log = ngspice.run_deck(BUILD / variables["case"], "duty.sp", deck, files)
    duty, _ = duty_from_measures(ngspice.parse_results(log))
    return duty


def netlist_for(design, width):
    data = copy.deepcopy(design)
    data["driver"]["rise_wp_um"] = width
    return render_cell("pa_switch", data, "design/ook_pa.json")


def sweep():
    return [round(VCTRL_START + i * VCTRL_STEP, 4) for i in range(VCTRL_POINTS)]


def write_results(reference, table, version, base_width):
    conditions = [f"{corner[4:]} {temp} C" for corner, temp in CONDITIONS]
    lines = [
        "# Rise-time PMOS width against VCTRL at 25% duty",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten.",
        "",
        f"`pa_switch` as rendered from design/ook_pa.json (rise-time PMOS {base_width:g} um there), with only the "
        f"rise-time PMOS width changed. VDD = VDDL = {VDD:g} V, DATA high, RF_IN a {FREQ / 1e9:g} GHz square "
        f"of 50% duty with {EDGE * 1e12:g} ps edges, PA_OUT returned to VDD through {RLOAD:g} ohm, no other load on G1. "
        f"Duty is the share of each period for which G1 is above VDD/2, averaged over cycles "
        f"{SETTLE_CYCLES + 1} to {SETTLE_CYCLES + CYCLES} of a {TSTOP * 1e9:.2f} ns run at a "
        f"{TSTEP * 1e12:g} ps step. VCTRL is swept from {VCTRL_START:g} V to "
        f"{VCTRL_START + (VCTRL_POINTS - 1) * VCTRL_STEP:g} V in {VCTRL_STEP * 1e3:g} mV steps, and the "
        f"runs are added at {REFINE_STEP * 1e3:g} mV steps between the two points either side of 25%. "
        f"The VCTRL at 25% is interpolated linearly between the two points either side after that pass. "
        f"A condition at which G1 never crosses VDD/2 in the window counts as 0%.",
        "",
        f"Measurement check: an ideal {REFERENCE_DUTY:g}% pulse at G1 in place of the cell reads "
        f"{reference:.3f}% (tolerance {REFERENCE_TOLERANCE:g} points).",
        "",
        "## VCTRL at 25% duty (V)",
        "",
        "| rise PMOS (um) | " + " | ".join(conditions) + " | least margin to 0.65-0.80 V (mV) |",
        "|---|" + "---|" * (len(conditions) + 1),
    ]
    margins = {}
    for width in WIDTHS_UM:
        crossings = [table[width][condition]["crossing"] for condition in CONDITIONS]
        margins[width] = window_margin(crossings)
        cells = ["not reached" if value is None else f"{value:.3f}" for value in crossings]
        margin = "no crossing" if margins[width] is None else f"{margins[width] * 1e3:+.0f}"
        lines.append(f"| {width:g} | " + " | ".join(cells) + f" | {margin} |")

    chosen = best_width(margins)
    lines += [""]
    if chosen is None:
        lines.append("No width reaches 25% at every condition inside the sweep.")
    else:
        spread = [table[chosen][c]["crossing"] for c in CONDITIONS]
        lines.append(
            f"Largest least margin: {chosen:g} um ({margins[chosen] * 1e3:+.0f} mV). Across the seven "
            f"conditions its VCTRL at 25% spans {min(spread):.3f} V to {max(spread):.3f} V, "
            f"{(max(spread) - min(spread)) * 1e3:.0f} mV against a window of "
            f"{(VCTRL_WINDOW[1] - VCTRL_WINDOW[0]) * 1e3:.0f} mV."
        )

    lines += ["", "## Duty slope at 25%", "",
              f"Points of duty per 10 mV of VCTRL, from the two points {REFINE_STEP * 1e3:g} mV apart either side of 25%.", "",
              "| rise PMOS (um) | " + " | ".join(conditions) + " |",
              "|---|" + "---|" * len(conditions)]
    for width in WIDTHS_UM:
        cells = []
        for condition in CONDITIONS:
            slope = table[width][condition]["slope"]
            cells.append("-" if slope is None else f"{slope:.1f}")
        lines.append(f"| {width:g} | " + " | ".join(cells) + " |")

    lines += ["", "## Duty against VCTRL (%)", "", "The 25 mV grid only; the finer points are in the run folders.", ""]
    for width in WIDTHS_UM:
        lines += [f"Rise-time PMOS {width:g} um:", "",
                  "| VCTRL (V) | " + " | ".join(conditions) + " |",
                  "|---|" + "---|" * len(conditions)]
        for vctrl in sweep():
            cells = [f"{table[width][c]['duty'][vctrl]:.1f}" for c in CONDITIONS]
            lines.append(f"| {vctrl:.3f} | " + " | ".join(cells) + " |")
        lines.append("")
    RESULTS.write_text("\n".join(lines))
    return chosen


def main():
    version = ngspice.version()
    environment = jinja_environment(STUDY)

    reference = run_case(environment, deck_variables("reference", "mos_tt", 27, 0.6, reference=True), None)
    if abs(reference - REFERENCE_DUTY) > REFERENCE_TOLERANCE:
        raise SimulationError(f"the ideal {REFERENCE_DUTY:g}% pulse reads {reference:.3f}%")
    print(f"reference pulse: {reference:.3f}%")

    design = design_file.load()
    netlists = {width: netlist_for(design, width) for width in WIDTHS_UM}
    table = {width: {c: {"duty": {}} for c in CONDITIONS} for width in WIDTHS_UM}

    def run_pass(points):
        jobs = []
        for width, (corner, temp), vctrl in points:
            case = f"w{width:g}_{corner[4:]}_{temp}C_v{vctrl:.3f}"
            jobs.append((width, (corner, temp), vctrl, deck_variables(case, corner, temp, vctrl)))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            duties = list(pool.map(lambda job: run_case(environment, job[3], netlists[job[0]]), jobs))
        for (width, condition, vctrl, _), duty in zip(jobs, duties):
            table[width][condition]["duty"][vctrl] = duty

    run_pass([(w, c, v) for w in WIDTHS_UM for c in CONDITIONS for v in sweep()])
    run_pass([(w, c, v) for w in WIDTHS_UM for c in CONDITIONS
              for v in refinement(list(table[w][c]["duty"].items()))])

    for width in WIDTHS_UM:
        for condition in CONDITIONS:
            entry = table[width][condition]
            points = list(entry["duty"].items())
            entry["crossing"] = crossing(points)
            entry["slope"] = slope_at(points)
            value = entry["crossing"]
            print(f"{width:g} um {condition[0]} {condition[1]} C: 25% at "
                  + ("not reached" if value is None else f"{value:.3f} V"))

    chosen = write_results(reference, table, version, design["driver"]["rise_wp_um"])
    print(f"wrote {RESULTS.relative_to(ROOT)}; largest margin at {chosen} um")


if __name__ == "__main__":
    main()
