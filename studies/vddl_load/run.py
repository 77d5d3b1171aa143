#!/usr/bin/env python3

import argparse
import importlib.util
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path
from time import monotonic

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError, bench, extracted_runs, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

# The open-loop calibration and the filter candidates belong to the supply study
_spec = importlib.util.spec_from_file_location("supply_run", ROOT / "studies" / "supply" / "run.py")
supply = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(supply)

BUILD = ROOT / "build" / "studies" / "vddl_load"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
SUMMARY = BUILD / "load.json"
COMMAND = "python3 studies/vddl_load/run.py"
WORKERS = 2

# RULES
DROP_LIMIT = 0.100  # V, full load at tt 27 C
DROP_CONDITION = ("tt", 27)
SETTLED_DROP = 0.5e-3  # V between the first and last blocks of the window
DROP_TOLERANCE = 0.1  # drop against mean VDDL current times the resistor's DC resistance
CAPACITANCE_TOLERANCE = 0.1  # AC figure against the ramp figure, and MIM against 1.5 fF/um2
MIM_HAND = 1.5e-15  # F/um2

# PASSIVES BENCH
BIAS = 1.1  # V on the gate capacitors
PLATE = 30.0  # um, MIM side for the area figure
FREQUENCY = 1e6
TEST_VOLTAGE = 0.1
RAMP = (1.05, 1.15)
RAMP_TIME = 100e-9
SHEET_RESISTANCE = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}  # rppd, ohm per square

# LOAD BENCH
STEP = 2e-12
BLOCK = 20e-9  # averaging block for the settling check
WINDOW_BLOCKS = 4
SETTLE_RC = 3.0  # time constants after the .ic start, rounded up to whole blocks
SETTLE_MINIMUM = 2  # blocks
ATTEMPTS = 2  # a run that has not settled is repeated once from its own final VDDL
STATIC_START = 10e-9
STATIC_BLOCKS = 2
STATIC_BLOCK = 5e-9
VDD_ESTIMATE_DROP = 0.005  # V across the shared 5 ohm, start value only
SENSE_NAME = "v.xblock.vsense"


@dataclass(frozen=True)
class Passives:
    gate_c: float  # F, one gate capacitor
    ramp_c: float  # F, the same gate from the ramp
    mim_density: float  # F/um2
    leakage: float  # A, one gate capacitor at the bias
    resistances: dict  # candidate name to ohm


@dataclass(frozen=True)
class Load:
    drop: float  # V, mean of vdd - vddl over whole RF periods
    vdd: float
    vddl: float
    drift: float  # V of drop between the first and last blocks
    duty: float
    settled: bool
    attempts: int


# MEASUREMENT
def read_load(folder, start, block, blocks, period=supply.PERIOD):
    """Mean VDD, VDDL and drop over whole RF periods of the window, with the drift of the drop."""
    folder = Path(folder)
    count = math.floor(blocks * block / period)
    vdd_time, vdd_values = pulses.read_waveform(folder / "vdd.txt")
    vddl_time, vddl_values = pulses.read_waveform(folder / "vddl.txt")
    vdd_means = supply.period_means(vdd_time, vdd_values, start, period, count)
    vddl_means = supply.period_means(vddl_time, vddl_values, start, period, count)
    vdd_blocks = supply.period_means(vdd_time, vdd_values, start, block, blocks)
    vddl_blocks = supply.period_means(vddl_time, vddl_values, start, block, blocks)
    vdd, vddl = sum(vdd_means) / count, sum(vddl_means) / count
    drift = (vdd_blocks[-1] - vddl_blocks[-1]) - (vdd_blocks[0] - vddl_blocks[0])
    time, values = pulses.read_waveform(folder / "g1.txt")
    train = pulses.pulse_train(time, values, supply.LEVEL, period, count - 1)
    return Load(vdd - vddl, vdd, vddl, drift, train.duty, abs(drift) <= SETTLED_DROP, 1)


def hand_resistance(resistor, res):
    """Body resistance of an rppd from its sheet resistance, contacts left out."""
    return SHEET_RESISTANCE[res] * resistor["r_l_um"] / resistor["r_w_um"]


def filter_figures(top, passives, name):
    """Resistance, capacitance, time constant and gate area of one candidate."""
    count = top["gate_count"]
    capacitance = count * passives.gate_c
    resistance = passives.resistances[name]
    return {"resistance": resistance, "capacitance": capacitance, "rc": resistance * capacitance,
            "gate_area": count * top["gate_w_um"] * top["gate_l_um"]}


def judge_drop(load, condition, limit=DROP_LIMIT):
    """True or False at the condition the limit applies to, None elsewhere."""
    if tuple(condition) != DROP_CONDITION:
        return None
    return load.settled and load.drop <= limit


def judge_hand_drop(drop, current, resistance, tolerance=DROP_TOLERANCE):
    """The drop against the mean VDDL current times the DC resistance. Both must be positive."""
    hand = current * resistance
    return drop > 0 and hand > 0 and abs(drop - hand) <= tolerance * hand


def judge_capacitance(passives, tolerance=CAPACITANCE_TOLERANCE, mim_hand=MIM_HAND):
    return {
        "ramp": passives.gate_c > 0 and abs(passives.gate_c - passives.ramp_c) <= tolerance * passives.ramp_c,
        "mim": abs(passives.mim_density - mim_hand) <= tolerance * mim_hand,
    }


# RUNS
def top_of(design, name):
    return dict(design["top"]["vddl"], **supply.CANDIDATES[name])


def passives_variables(condition, design, names):
    top = design["top"]["vddl"]
    resistors = [{"w": f"{top_of(design, name)['r_w_um']:g}", "l": f"{top_of(design, name)['r_l_um']:g}"}
                 for name in names]
    return dict(
        bench.corner_variables(*condition), case=supply.condition_name(condition), bias=f"{BIAS:g}",
        gate_w=f"{top['gate_w_um']:g}", gate_l=f"{top['gate_l_um']:g}", plate=f"{PLATE:g}",
        ramp_low=f"{RAMP[0]:g}", ramp_high=f"{RAMP[1]:g}", ramp_time=supply.seconds(RAMP_TIME),
        ramp_step=supply.seconds(RAMP_TIME / 200), ramp_middle=supply.seconds(RAMP_TIME / 2),
        resistors=resistors, test_voltage=f"{TEST_VOLTAGE:g}", frequency=f"{FREQUENCY:g}")


def run_passives(environment, condition, design, names, reuse=False):
    for name in names:
        if set(supply.CANDIDATES[name]) - {"r_w_um", "r_l_um", "gate_count"}:
            raise PasizerError(f"candidate {name} changes the gate size, but the passives bench measures one size")
    folder = BUILD / "passives" / supply.condition_name(condition)
    deck = environment.get_template("passives.sp.j2").render(**passives_variables(condition, design, names))
    log = supply.run_cached(folder, "passives.sp", deck, {}, reuse)
    keys = ["gate_leakage", "gate_c", "mim_c", "ramp_current"] + [f"resistance{k}" for k in range(len(names))]
    figures = ngspice.require(ngspice.parse_results(log), keys)
    slope = (RAMP[1] - RAMP[0]) / RAMP_TIME
    return Passives(figures["gate_c"], -figures["ramp_current"] / slope, figures["mim_c"] / PLATE**2,
                    figures["gate_leakage"], {name: figures[f"resistance{k}"] for k, name in enumerate(names)})


def sensed(netlist):
    """ook_pa with a zero-volt source in series with the VDDL resistor."""
    return extracted_runs.meter_vddl(netlist, "VSENSE", "VDDLS")


def load_deck(environment, case, design, condition, vctrl, data, initial, start, stop, sense=False):
    variables = dict(
        bench.corner_variables(*condition), case=case, board=bench.board(design), data=f"{data:g}",
        vctrl=f"{vctrl:.4f}", initial=None if initial is None else f"{initial:.5f}",
        tstep=supply.seconds(STEP), tstop=supply.seconds(stop), window_start=supply.seconds(start),
        sense=SENSE_NAME if sense else None)
    return environment.get_template("load.sp.j2").render(**variables)


def settle_blocks(rc):
    return max(SETTLE_MINIMUM, math.ceil(SETTLE_RC * rc / BLOCK))


def run_full_load(environment, folder, design, files, condition, vctrl, initial, rc, reuse=False, sense=False):
    """DATA high, repeated once from the final VDDL of the first attempt if the drop still drifts."""
    start = settle_blocks(rc) * BLOCK
    stop = start + WINDOW_BLOCKS * BLOCK
    for attempt in range(1, ATTEMPTS + 1):
        here = folder / f"attempt{attempt}"
        deck = load_deck(environment, folder.name, design, condition, vctrl, supply.VDD, initial, start, stop, sense)
        log = supply.run_cached(here, "load.sp", deck, files, reuse)
        results = ngspice.parse_results(log)
        ngspice.require(results, ["done"] + (["vddl_current"] if sense else []))
        load = read_load(here, start, BLOCK, WINDOW_BLOCKS)
        load = Load(**dict(asdict(load), attempts=attempt))
        if load.settled:
            break
        initial = load.vddl
    current = results["vddl_current"] if sense else None
    return load, current


def run_static(environment, folder, design, files, condition, vctrl, reuse=False):
    stop = STATIC_START + STATIC_BLOCKS * STATIC_BLOCK
    deck = load_deck(environment, folder.name, design, condition, vctrl, 0.0, None, STATIC_START, stop)
    log = supply.run_cached(folder, "load.sp", deck, files, reuse)
    ngspice.require(ngspice.parse_results(log), ["done"])
    load = read_load(folder, STATIC_START, STATIC_BLOCK, STATIC_BLOCKS)
    return load


def initial_vddl(calibration, resistance, design):
    """Start value of VDDL at full load from the open-loop VDDL current and the loop's bias allowance."""
    current = calibration["supply"] + design["power"]["loop_bias_ua"] * 1e-6
    return supply.VDD - VDD_ESTIMATE_DROP - current * resistance


def run_loads(names, workers=WORKERS, reuse=False, calibration=None, design=None):
    """Passives, full-load and static drop of every candidate at every condition."""
    environment = jinja_environment(STUDY)
    design = design or design_file.load()
    if calibration is None:
        calibration = supply.calibrate(workers, reuse, design)
    conditions = bench.conditions()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        passive_jobs = {c: pool.submit(run_passives, environment, c, design, list(supply.CANDIDATES), reuse)
                        for c in conditions}
        passives = {c: job.result() for c, job in passive_jobs.items()}

        def job(name, condition, static):
            files = supply.ook_pa_files(design, supply.CANDIDATES[name])
            vctrl = calibration[condition]["vctrl"]
            folder = BUILD / name / supply.condition_name(condition)
            if static:
                return run_static(environment, folder / "static", design, files, condition, vctrl, reuse)
            figures = filter_figures(top_of(design, name), passives[condition], name)
            initial = initial_vddl(calibration[condition], figures["resistance"], design)
            return run_full_load(environment, folder / "full", design, files, condition, vctrl, initial,
                                 figures["rc"], reuse)[0]
        jobs = {(name, condition, static): pool.submit(job, name, condition, static)
                for name in names for condition in conditions for static in (False, True)}
        loads = {key: future.result() for key, future in jobs.items()}
    table = {name: {condition: {"full": loads[(name, condition, False)], "static": loads[(name, condition, True)]}
                    for condition in conditions} for name in names}
    return table, passives, calibration, design


def drop_check(environment, design, name, calibration, passives, reuse=False):
    """Drop at tt 27 C against the mean VDDL current, read in the same run, times the DC resistance."""
    condition = DROP_CONDITION
    files = supply.ook_pa_files(design, supply.CANDIDATES[name])
    files["ook_pa.spice"] = sensed(files["ook_pa.spice"])
    figures = filter_figures(top_of(design, name), passives[condition], name)
    initial = initial_vddl(calibration[condition], figures["resistance"], design)
    load, current = run_full_load(environment, BUILD / "drop_check" / name, design, files, condition,
                                  calibration[condition]["vctrl"], initial, figures["rc"], reuse, sense=True)
    return load, current, figures["resistance"]


def save_summary(table, path=SUMMARY):
    data = {name: {supply.condition_name(c): {kind: asdict(load) for kind, load in rows.items()}
                   for c, rows in conditions.items()} for name, conditions in table.items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))


# REPORT
def describe(condition):
    return supply.describe(condition)


def write_results(design, version, table, passives, checks, names, seconds_taken, workers):
    top = design["top"]["vddl"]
    tt = DROP_CONDITION
    unit = passives[tt]
    capacitance_verdicts = judge_capacitance(unit)
    lines = [
        "# VDDL drop at full load",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten. The last invocation took "
        f"{seconds_taken / 60:.0f} minutes on {workers} ngspice processes and read the logs of earlier invocations "
        f"wherever deck and netlists were unchanged. Every run used the same pa_switch and duty_loop netlists (fingerprint "
        f"{supply.fingerprint(design)}"
        f"{', read from ' + supply.PINNED_SOURCE[0] if supply.PINNED_SOURCE else ''}) and `ook_pa` rendered for "
        f"each candidate.",
        "",
        "VDDL is made from the block's VDD through an rppd into NMOS gate capacitors. We run the whole `ook_pa` on "
        "the board of `pasizer.bench.board` without the aggressor, with an ideal source on `vctrl` at the value "
        "that gives 25% in the open-loop bench of studies/supply at the same condition. The drop is the mean of "
        "vdd minus VDDL over whole RF periods of an 80 ns window. At full load DATA is high and the driver "
        f"switches. VDDL starts from `.ic` at a hand estimate and the window opens after {SETTLE_RC:g} RC, rounded "
        f"up to whole {BLOCK * 1e9:g} ns blocks. A run whose drop still moves by more than "
        f"{SETTLED_DROP * 1e3:g} mV between the first and last block is repeated once from its own final VDDL. "
        f"With DATA low the driver is static, and the drop is read over {STATIC_BLOCKS * STATIC_BLOCK * 1e9:g} ns "
        f"after {STATIC_START * 1e9:g} ns from the operating point. The ON/OFF step is the difference of the two. "
        "Runs are under build/studies/vddl_load/NAME/CONDITION/.",
        "",
        f"The limit is a drop of at most {DROP_LIMIT * 1e3:g} mV at full load at tt 27 C.",
        "",
        "## Capacitors",
        "",
        f"Measured at tt 27 C with {BIAS:g} V across (build/studies/vddl_load/passives/tt_27C/). One gate capacitor "
        f"of {top['gate_w_um']:g} x {top['gate_l_um']:g} um has {unit.gate_c * 1e12:.3f} pF from an AC run at "
        f"{FREQUENCY / 1e6:g} MHz, {unit.gate_c / (top['gate_w_um'] * top['gate_l_um']) * 1e15:.2f} fF/um2, against "
        f"{unit.ramp_c * 1e12:.3f} pF from the current of a {RAMP[0]:g} V to {RAMP[1]:g} V ramp over "
        f"{RAMP_TIME * 1e9:g} ns in the same deck (agreement within {CAPACITANCE_TOLERANCE:.0%}: "
        f"{'yes' if capacitance_verdicts['ramp'] else 'no'}). Its gate leakage is {unit.leakage * 1e9:.2f} nA. "
        f"A {PLATE:g} x {PLATE:g} um cap_cmim plate gives {unit.mim_density * 1e15:.3f} fF/um2 (within "
        f"{CAPACITANCE_TOLERANCE:.0%} of {MIM_HAND * 1e15:g} fF/um2: "
        f"{'yes' if capacitance_verdicts['mim'] else 'no'}), so a gate capacitor holds "
        f"{unit.gate_c / (top['gate_w_um'] * top['gate_l_um']) / unit.mim_density:.1f} times the capacitance of "
        "MIM per um2 and no MIM is used in the filter.",
        "",
        "| condition | gate capacitor (pF) | fF/um2 of gate | MIM fF/um2 | gate leakage (nA) |",
        "|---|---|---|---|---|",
    ]
    area = top["gate_w_um"] * top["gate_l_um"]
    for condition in bench.conditions():
        row = passives[condition]
        lines.append(f"| {describe(condition)} | {row.gate_c * 1e12:.3f} | {row.gate_c / area * 1e15:.2f} "
                     f"| {row.mim_density * 1e15:.3f} | {row.leakage * 1e9:.2f} |")

    lines += ["", "## Candidates", "",
              "| candidate | rppd W/L (um) | R at tt 27 C (ohm) | R hand, body only (ohm) | gates | C at tt 27 C (pF) "
              "| gate area (um2) | share of 200 x 200 um | drop at tt 27 C (mV) | meets the drop limit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        candidate = top_of(design, name)
        figures = filter_figures(candidate, unit, name)
        load = table[name][tt]["full"]
        ok = judge_drop(load, tt)
        lines.append(
            f"| {name} | {candidate['r_w_um']:g}/{candidate['r_l_um']:g} | {figures['resistance']:.1f} "
            f"| {hand_resistance(candidate, 'res_typ'):.1f} | {candidate['gate_count']} "
            f"| {figures['capacitance'] * 1e12:.1f} | {figures['gate_area']:,.0f} "
            f"| {figures['gate_area'] / 200 ** 2:.1%} | {load.drop * 1e3:.1f} | {'yes' if ok else 'no'} |")

    lines += ["", "## Hand check of the drop", ""]
    if checks:
        lines += [
            "At tt 27 C a zero-volt source in series with the VDDL resistor reads the mean VDDL current in a second "
            "run of the same bench (build/studies/vddl_load/drop_check/). The hand figure is that current times "
            f"the DC resistance of the rppd alone at {TEST_VOLTAGE:g} V, and the drop must agree within "
            f"{DROP_TOLERANCE:.0%}.",
            "",
            "| candidate | mean VDDL current (uA) | R (ohm) | hand drop (mV) | simulated drop (mV) | agrees |",
            "|---|---|---|---|---|---|",
        ]
        for name, (load, current, resistance) in checks.items():
            ok = judge_hand_drop(load.drop, current, resistance)
            lines.append(f"| {name} | {current * 1e6:.1f} | {resistance:.1f} | {current * resistance * 1e3:.1f} "
                         f"| {load.drop * 1e3:.1f} | {'yes' if ok else 'no'} |")
    else:
        lines.append("The hand check was not run.")

    for name in names:
        lines += ["", f"## {name}", "",
                  "| condition | full-load drop (mV) | VDDL at full load (V) | duty (%) | drift (mV) | settled "
                  "| drop with DATA low (mV) | ON/OFF step (mV) |",
                  "|---|---|---|---|---|---|---|---|"]
        for condition in bench.conditions():
            full, static = table[name][condition]["full"], table[name][condition]["static"]
            lines.append(
                f"| {describe(condition)} | {full.drop * 1e3:.1f} | {full.vddl:.4f} | {full.duty:.2f} "
                f"| {full.drift * 1e3:+.2f} | {'yes' if full.settled else 'no'} "
                f"(attempt {full.attempts}) | {static.drop * 1e3:.1f} | {(full.drop - static.drop) * 1e3:.1f} |")
    lines += ["", "## Not run", "",
              "Layout resistance of the VDDL wiring and the well and contact area around the gate capacitors are "
              "not included, and DATA was held in each run rather than keyed."]
    RESULTS.write_text("\n".join(lines) + "\n")


# EXTRACTED CELLS
@dataclass(frozen=True)
class Case:
    """The tt 27 C case on one netlist: open-loop VCTRL, full load, DATA low and the drop check."""
    calibration: dict = None  # None when the open-loop bench finds no VCTRL for 25%
    full: Load = None
    static: Load = None
    checked: Load = None  # full load again, with the sense source
    current: float = None  # mean VDDL current of the drop check, A
    missing: str = ""  # why the runs after the open-loop bench were not made


def committed_candidate(design):
    """The filter candidate whose rendered ook_pa is the committed one, which the layout was drawn from."""
    for name in supply.CANDIDATES:
        if not extracted_runs.committed_differences(supply.ook_pa_files(design, supply.CANDIDATES[name])):
            return name
    raise PasizerError("no filter candidate renders the committed cells")


def netlists(design, name, layout):
    """Rendered and extracted cell files of the committed candidate."""
    if supply.PINNED:
        raise PasizerError("--netlists and --extracted do not go together")
    return {"schematic": extracted_runs.Rendered(supply.ook_pa_files(design, supply.CANDIDATES[name])),
            "extracted": layout}


def calibrations(kinds, commit, workers, reuse=False):
    """Open-loop row at 25% on each netlist by the supply study's own bench, or the sweep that found none."""
    environment = jinja_environment(supply.STUDY)

    def calibrate(files, build):
        try:
            return supply.calibrate_condition(environment, DROP_CONDITION, files, reuse, build)
        except supply.NotReached as missing:
            return missing
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {kind: pool.submit(calibrate, files, supply.BUILD / "extracted" / commit / kind)
                   for kind, files in kinds.items()}
        return {kind: future.result() for kind, future in futures.items()}


def extracted_cases(design, name, kinds, commit, workers, reuse=False, static=True):
    """Calibration, then full load, DATA low and the drop check of each netlist at tt 27 C."""
    environment = jinja_environment(STUDY)
    condition = DROP_CONDITION
    passives = run_passives(environment, condition, design, list(supply.CANDIDATES), reuse)
    figures = filter_figures(top_of(design, name), passives, name)
    calibration = calibrations(kinds, commit, workers, reuse)
    cases = {kind: Case(missing=f"On the {kind} `pa_switch` the open-loop bench {row.describe()}; the load runs "
                                "were not made")
             for kind, row in calibration.items() if isinstance(row, supply.NotReached)}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for kind, files in kinds.items():
            if kind in cases:
                continue
            vctrl = calibration[kind]["vctrl"]
            initial = initial_vddl(calibration[kind], figures["resistance"], design)
            base = BUILD / "extracted" / commit / kind
            folder = base / name / supply.condition_name(condition)
            futures[(kind, "full")] = pool.submit(run_full_load, environment, folder / "full", design, files,
                                                  condition, vctrl, initial, figures["rc"], reuse)
            if static:
                futures[(kind, "static")] = pool.submit(run_static, environment, folder / "static", design, files,
                                                        condition, vctrl, reuse)
                metered = extracted_runs.with_file(files, "ook_pa.spice", sensed(files["ook_pa.spice"]))
                futures[(kind, "checked")] = pool.submit(run_full_load, environment, base / "drop_check" / name,
                                                         design, metered, condition, vctrl, initial, figures["rc"],
                                                         reuse, sense=True)
        done = {key: future.result() for key, future in futures.items()}
    for kind in kinds:
        if kind in cases:
            continue
        checked, current = done[(kind, "checked")] if static else (None, None)
        cases[kind] = Case(calibration[kind], done[(kind, "full")][0], done.get((kind, "static")), checked, current)
    return cases, passives


def extracted_figures(schematic, layout, resistance):
    """Figures of the two tt 27 C cases. schematic, layout: Case; resistance of the VDDL rppd alone, ohm."""
    value = extracted_runs.value

    def row(name, read, digits, limit="", rule=None, scale=1.0, sign=False):
        # A case without runs reads "-" and misses every rule
        numbers = [None if case.missing else read(case) for case in (schematic, layout)]
        verdicts = [None if rule is None else bool(not case.missing and rule(case)) for case in (schematic, layout)]
        return extracted_runs.Figure(name, limit, value(numbers[0], digits, scale, sign),
                                     value(numbers[1], digits, scale, sign), *verdicts)
    return [
        row("VCTRL at 25% in the open-loop bench (V)", lambda c: c.calibration["vctrl"], 4),
        row("full-load drop (mV)", lambda c: c.full.drop, 1, f"at most {DROP_LIMIT * 1e3:g} mV, settled",
            lambda c: judge_drop(c.full, DROP_CONDITION), scale=1e3),
        row("drift of the drop over the window (mV)", lambda c: c.full.drift, 2,
            f"at most {SETTLED_DROP * 1e3:g} mV either way", lambda c: c.full.settled, scale=1e3, sign=True),
        row("VDDL at full load (V)", lambda c: c.full.vddl, 4),
        row("duty at full load (%)", lambda c: c.full.duty, 2),
        row("drop with DATA low (mV)", lambda c: c.static.drop, 1, scale=1e3),
        row("ON/OFF step (mV)", lambda c: c.full.drop - c.static.drop, 1, scale=1e3),
        row("mean VDDL current of the drop check (uA)", lambda c: c.current, 1, scale=1e6),
        row("hand drop, current times R (mV)", lambda c: c.current * resistance, 1, scale=1e3),
        row("drop of the drop check (mV)", lambda c: c.checked.drop, 1,
            f"within {DROP_TOLERANCE:.0%} of the hand drop",
            lambda c: judge_hand_drop(c.checked.drop, c.current, resistance), scale=1e3),
    ]


def write_extracted(figures, name, layout, resistance, version, command, source, missing=(), path=EXTRACTED):
    method = [
        f"We run the study's tt 27 C cases of candidate {name}, whose rendered `ook_pa` is the committed one, "
        "through the same decks and code on the schematic cells and on the extracted `ook_pa`, `pa_switch` and "
        "`duty_loop` with wire R and C. VCTRL comes from the open-loop bench of studies/supply at tt 27 C, run on "
        "the `pa_switch` of the same netlist, so each side holds its own 25% value; its sweep goes on up to "
        f"{supply.VCTRL_TOP:g} V while the duty is short of the target. VDDL is read at its labelled "
        "piece `vddl`, where the `.ic` also starts it; the other pieces of the net take their start from the "
        "operating point. The drop check's 0 V source sits between the extracted rppd and its VDDL piece. "
        f"Runs are under build/studies/vddl_load/extracted/{layout.commit}/ and "
        f"build/studies/supply/extracted/{layout.commit}/.",
        f"The hand drop is the mean VDDL current times {resistance:.1f} ohm, the DC resistance of the rppd alone "
        "from the passives bench. On the extracted netlist the drop also holds the wire resistance between VDD, "
        "the rppd and the VDDL label.",
        "The schematic column is a run on the current cells. The committed results.md may come from older "
        "netlists, as its header says, so its figures can differ from this column.",
    ]
    not_run = [f"{reason}." for reason in missing] + [
        "The other corners and temperatures, and the candidates with more gates: the extraction is of the "
        "committed filter.",
        "The passives bench, which does not involve the cells.",
    ]
    extracted_runs.write(path, "VDDL drop on the extracted cells", command, version, layout, source, method,
                         figures, not_run)


def run_extracted(arguments, command):
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    source = bench.source_commit()
    design = design_file.load()
    name = committed_candidate(design)
    cases, passives = extracted_cases(design, name, netlists(design, name, layout), layout.commit,
                                      arguments.workers, arguments.reuse)
    resistance = passives.resistances[name]
    figures = extracted_figures(cases["schematic"], cases["extracted"], resistance)
    missing = [case.missing for case in cases.values() if case.missing]
    write_extracted(figures, name, layout, resistance, version, command, source, missing)
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="VDDL drop of ook_pa at full load and with the driver static.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--candidate", action="append", choices=list(supply.CANDIDATES),
                        help="filter candidate, repeatable (all by default)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlists")
    parser.add_argument("--netlists", help="folder whose pa_switch.spice and duty_loop.spice replace the rendered ones")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the committed candidate's tt 27 C cases on these extracted netlists and on the "
                             "schematic, and write extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if the folder name lacks it")
    arguments = parser.parse_args()
    if arguments.extracted:
        if arguments.netlists or arguments.candidate:
            parser.error("--extracted runs the committed candidate on the extracted netlists alone")
        run_extracted(arguments, " ".join([COMMAND] + sys.argv[1:]))
        return
    names = arguments.candidate or list(supply.CANDIDATES)
    if arguments.netlists:
        supply.pin(arguments.netlists)
    began = monotonic()

    version = ngspice.version()
    table, passives, calibration, design = run_loads(names, arguments.workers, arguments.reuse)
    save_summary(table)
    environment = jinja_environment(STUDY)
    checks = {}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = {name: pool.submit(drop_check, environment, design, name, calibration, passives, arguments.reuse)
                for name in names}
        checks = {name: job.result() for name, job in jobs.items()}
    for name in names:
        row = table[name][DROP_CONDITION]["full"]
        print(f"{name}: drop {row.drop * 1e3:.1f} mV at tt 27 C")
    write_results(design, version, table, passives, checks, names, monotonic() - began, arguments.workers)
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
