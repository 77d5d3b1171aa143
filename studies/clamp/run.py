#!/usr/bin/env python3

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

from periods import (LEVEL, PERIOD, SETTLE_BAND, VDD, Pulse, largest, period_pulses,  # noqa: E402
                     settle_time, window_duty)
from pasizer import bench, devices as device_list  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer import extracted, extracted_runs, ngspice, pulses  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

BUILD = ROOT / "build" / "studies" / "clamp"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
COMMAND = "python3 studies/clamp/run.py"
WORKERS = 2

# CONDITIONS
CONDITIONS = (("ss", 0), ("ff", 85), ("tt", 27))
# F, then VCTRL and AO, at t = 0; T starts at 0 V in every case
STARTS = {"zero": (0.0, 0.0), "filter_high": (VDD, 0.0), "control_high": (VDD, VDD)}
BLOCK_NETS = ("vdd", "0", "rf", "data", "pa_out", "vctrl")  # XBLOCK line of the board
INSTANCES = {"xblock": "ook_pa"}  # cell of each instance that the deck names

# RULES
DUTY_LIMIT = 35.0  # percent, any single RF period
VDS_LIMIT = 1.5

# RUN LENGTH
TSTEP = 4e-12
TSTOP = 1.5e-6
SETTLED_WINDOW = 100e-9  # settled duty is the mean pulse width over the last window
# Points between the last window and the one before it. The limit is tight because the reference ladder
# settles over microseconds at ss 0 C; a tail of up to 500 ns then has under 0.1 point to go.
DRIFT_LIMIT = 0.02
LATE = 100e-9  # second |Vds| figure from here on, after the supply step has rung out
DUTY_LATE = 10e-9  # second duty figure from here on, once VDDL is up behind its filter
LADDER_SHARE = 0.251  # N3 over VDDL above which the ladder is taken as still settling
NODES = ("vctrl", "vddl", "filter", "tap", "ladder")  # waveform files, F, T and N3 under their own names


# MEASUREMENT
@dataclass(frozen=True)
class Startup:
    peak: Pulse  # widest pulse of the run, None if there is none
    late_peak: Pulse  # widest from DUTY_LATE on
    over: tuple  # pulses wider than the limit from DUTY_LATE on: count, first and last rise
    settled: float  # percent
    drift: float  # points, last window against the one before
    settle: float  # s from power-up, None if never inside the band
    vds: float  # V, whole run
    device: str
    late_vds: float  # V, from LATE on
    late_device: str
    ends: dict  # V, mean of each node over the settled window
    by_device: tuple  # (whole run, from LATE on) for every device, in the order of the device list


def judge(startup, duty_limit=DUTY_LIMIT, vds_limit=VDS_LIMIT, drift_limit=DRIFT_LIMIT):
    """Verdicts of one run; a run without a single pulse fails the duty rules, being undecided."""
    return {
        "duty": startup.peak is not None and startup.peak.width <= duty_limit,
        "late_duty": startup.late_peak is not None and startup.late_peak.width <= duty_limit,
        "vds": startup.vds <= vds_limit,
        "late_vds": startup.late_vds <= vds_limit,
        "settled": startup.settle is not None and abs(startup.drift) <= drift_limit,
    }


def worst_vds(figures, devices):
    """The largest |Vds| and the device that has it."""
    if len(figures) != len(devices):
        raise SimulationError(f"{len(figures)} Vds figures for {len(devices)} devices")
    value, device = max(zip(figures, devices), key=lambda pair: pair[0])
    return value, device.path


def read_startup(folder, devices, stop=TSTOP, window=SETTLED_WINDOW, pulsing=True):
    """Figures of one run. A run whose G1 stops pulsing before the settled windows fails; with pulsing False it
    gives no settled figures, and its node means are those of the last window of the run."""
    path = folder / "powerup.log"
    if not path.is_file():
        raise SimulationError(f"{folder}: no ngspice log")
    results = ngspice.parse_results(path.read_text())
    count = len(devices)
    names = [f"vds_{part}{k}" for part in ("run", "late") for k in range(count)] + ["devices"]
    figures = ngspice.require(results, names)
    if round(figures["devices"]) != count:
        raise SimulationError(f"{folder}: the deck measured {figures['devices']:g} devices, not {count}")
    whole = [figures[f"vds_run{k}"] for k in range(count)]
    late = [figures[f"vds_late{k}"] for k in range(count)]
    vds, device = worst_vds(whole, devices)
    late_vds, late_device = worst_vds(late, devices)

    time, values = pulses.read_waveform(folder / "g1.txt")
    if time[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{folder}: G1 ends at {time[-1] * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    train = period_pulses(time, values)
    end = train[-1].rise + PERIOD if train else 0.0
    if end < stop - 2 * window:
        if pulsing:
            raise SimulationError(f"{folder}: G1 stops pulsing at {end * 1e9:.1f} ns")
        end, settled, drift = stop, None, None
    else:
        settled = window_duty(train, end - window, end)
        drift = settled - window_duty(train, end - 2 * window, end - window)
    later = [pulse for pulse in train if pulse.rise >= DUTY_LATE]
    wide = [pulse.rise for pulse in later if pulse.width > DUTY_LIMIT]
    over = (len(wide), wide[0], wide[-1]) if wide else (0, None, None)
    ends = {node: window_mean(folder / f"{node}.txt", end - window, end) for node in NODES}
    settle = None if settled is None else settle_time(train, settled)
    return Startup(largest(train), largest(later), over, settled, drift, settle, vds, device, late_vds, late_device, ends,
                   tuple(zip(whole, late)))


def window_mean(path, start, stop):
    time, values = pulses.read_waveform(path)
    return bench.time_average(time, values, start, stop)


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


def case_name(condition, start):
    corner, temp = condition
    return f"{corner}_{temp}C_{start}"


def deck_for(environment, design, condition, start, devices, probes=()):
    corner, temp = condition
    saves = ["v(xblock.g1)", "v(vctrl)", "v(xblock.vddl)", "v(xblock.xloop.f)", "v(xblock.xloop.t)",
             "v(xblock.xloop.n3)"]
    saves += [f"v({net})" for net in device_list.saved_nets(devices) if f"v({net})" not in saves]
    return environment.get_template("powerup.sp.j2").render(
        case=case_name(condition, start), **bench.corner_variables(corner, temp), board=bench.board(design),
        vdd=f"{VDD:g}", filter_start=f"{STARTS[start][0]:g}", control_start=f"{STARTS[start][1]:g}", saves=saves,
        vctrl_caps=bench.vctrl_caps(design),
        devices=devices, probes=probes,
        tstep=seconds(TSTEP), tstop=seconds(TSTOP), late=seconds(LATE))


def run_case(environment, design, files, devices, condition, start, reuse, read_only=False, build=BUILD,
             pulsing=True):
    """One start; files holds the rendered cells, or one side of an extracted comparison."""
    folder = build / case_name(condition, start)
    deck, files = extracted_runs.prepare(deck_for(environment, design, condition, start, devices), files, INSTANCES)
    began = clock.monotonic()
    earlier = ngspice.earlier_log(folder, "powerup.sp", deck, files) if reuse or read_only else None
    if earlier is None and read_only:
        raise SimulationError(f"{folder}: no earlier run with this deck and these netlists")
    if earlier is None:
        ngspice.run_deck(folder, "powerup.sp", deck, files)
    print(f"{case_name(condition, start)}: {clock.monotonic() - began:.0f} s", flush=True)
    return read_startup(folder, devices, pulsing=pulsing)


# REPORT
def nanoseconds(value):
    return "not settled" if value is None else f"{value * 1e9:.0f}"


def verdict(ok):
    return "meets" if ok else "misses"


def widest(pulse):
    return ("-", "-") if pulse is None else (f"{pulse.width:.2f}", f"{pulse.rise * 1e9:.2f}")


def span(over):
    count, first, last = over
    return "-" if not count else f"{first * 1e9:.1f} to {last * 1e9:.1f}"


def write_results(table, devices, version, design, missing, command=COMMAND):
    late = f"{LATE * 1e9:.0f} ns"
    duty_late = f"{DUTY_LATE * 1e9:.0f} ns"
    lines = [
        "# Duty clamp at power-up",
        "",
        f"Generated by `{command}` with {version}. Edits are overwritten.",
        "",
        f"Cells rendered from design/ook_pa.json ({design}).",
        "",
        "We run the whole `ook_pa` on the board (5 ohm supply, drain network, 50 ohm load) with DATA high and "
        f"RF_IN a {1e-9 / PERIOD:.2f} GHz square. The run starts with `uic` from 0 V everywhere, so the supply "
        "steps up at t = 0. The tap filter T always starts at 0 V. There are three starts:",
        "",
        "- zero: the filter node F, VCTRL and the amplifier output AO start at 0 V.",
        f"- filter_high: F starts at {VDD:g} V, so the duty clamp sees a high duty first. VCTRL and AO start at 0 V.",
        f"- control_high: F, VCTRL and AO start at {VDD:g} V, so the driver begins at its widest duty and the "
        "clamp must pull VCTRL down.",
        "",
        f"Each run is {TSTOP * 1e6:g} us at a {TSTEP * 1e12:g} ps maximum step.",
        "",
        f"The duty of an RF period is the width of its G1 pulse above {LEVEL:g} V (pulse widths of "
        "`pasizer.pulses.pulse_train`), and a period without a pulse counts as 0%. A pulse that stays high for "
        "longer than one period reads above 100%. The settled duty is the mean over the last "
        f"{SETTLED_WINDOW * 1e9:.0f} ns, and the drift is that mean less the one of the "
        f"{SETTLED_WINDOW * 1e9:.0f} ns before. The settling time runs from t = 0 to the first pulse after which "
        f"every pulse stays within {SETTLE_BAND:g} point of the settled duty. A run counts as settled when the drift "
        f"is within {DRIFT_LIMIT:g} point. The largest |Vds| is taken for each of the {len(devices)} MOS devices of "
        "`ook_pa` listed by `pasizer.devices`, including the MOS capacitors. Duty is given over the whole run and "
        f"again from {duty_late} on, once VDDL is up. |Vds| is given over the whole run and again from {late} on, "
        "after the supply step has rung out.",
        "",
        "## Rules",
        "",
        f"- The duty of any single RF period never exceeds {DUTY_LIMIT:g}%.",
        f"- Every MOS device keeps |Vds| within {VDS_LIMIT:g} V.",
        "",
        "## Duty",
        "",
        f"| run | largest duty (%) | at (ns) | largest from {duty_late} (%) | at (ns) | periods above "
        f"{DUTY_LIMIT:g}% from {duty_late} | first and last (ns) | settled duty (%) | drift (points) "
        f"| settling time (ns) | rule, whole run | rule, from {duty_late} |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    verdicts = {name: judge(startup) for name, startup in table.items()}
    for name, startup in table.items():
        lines.append(
            f"| {name} | {' | '.join(widest(startup.peak))} | {' | '.join(widest(startup.late_peak))} "
            f"| {startup.over[0]} | {span(startup.over)} | {startup.settled:.2f} | {startup.drift:+.2f} | {nanoseconds(startup.settle)} "
            f"| {verdict(verdicts[name]['duty'])} | {verdict(verdicts[name]['late_duty'])} |")
    unsettled = [name for name in table if not verdicts[name]["settled"]]
    lines.append("")
    if unsettled:
        lines.append(f"Not settled within {TSTOP * 1e6:g} us: {', '.join(unsettled)}.")
        slow = [name for name in unsettled if table[name].ends["ladder"] / table[name].ends["vddl"] > LADDER_SHARE]
        if slow:
            lines.append(f"In {', '.join(slow)} the reference tap N3 is still above {LADDER_SHARE:.1%} of VDDL "
                         "at the end (table of loop nodes), and the duty follows it down.")
    else:
        lines.append(f"Every run settled within {TSTOP * 1e6:g} us.")
    early = [name for name, startup in table.items()
             if startup.peak is not None and startup.peak.width > DUTY_LIMIT and startup.peak.rise < DUTY_LATE]
    if early:
        lines += ["", f"In {', '.join(early)} the widest pulse comes before {duty_late}, while VDDL is still "
                  "rising behind its filter and VDD is already up."]
    if missing:
        lines += ["", f"Not run: {', '.join(missing)}."]
    lines += [
        "",
        "## Loop nodes when settled",
        "",
        f"Means over the last {SETTLED_WINDOW * 1e9:.0f} ns, in volts. N3 is the reference ladder's lowest tap, "
        "T the buffered and filtered tap and F the filtered copy of G1.",
        "",
        "| run | VCTRL | VDDL | N3 | N3 / VDDL (%) | T | F | T - F (mV) | F / VDDL (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, startup in table.items():
        ends = startup.ends
        lines.append(f"| {name} | {ends['vctrl']:.4f} | {ends['vddl']:.4f} | {ends['ladder']:.4f} "
                     f"| {ends['ladder'] / ends['vddl'] * 100:.2f} | {ends['tap']:.4f} "
                     f"| {ends['filter']:.4f} | {(ends['tap'] - ends['filter']) * 1e3:+.1f} "
                     f"| {ends['filter'] / ends['vddl'] * 100:.2f} |")
    lines += [
        "",
        "## Largest |Vds|",
        "",
        f"| run | whole run (V) | device | from {late} (V) | device | rule, whole run | rule, from {late} |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, startup in table.items():
        lines.append(f"| {name} | {startup.vds:.3f} | {startup.device} | {startup.late_vds:.3f} "
                     f"| {startup.late_device} | {verdict(verdicts[name]['vds'])} "
                     f"| {verdict(verdicts[name]['late_vds'])} |")
    lines += [
        "",
        "## Every device",
        "",
        "The largest |Vds| of each device over the runs above, with the run that gives it.",
        "",
        f"| device | model | drain | source | whole run (V) | run | from {late} (V) | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for index, device in enumerate(devices):
        whole = max(table, key=lambda name: table[name].by_device[index][0])
        after = max(table, key=lambda name: table[name].by_device[index][1])
        lines.append(f"| {device.path} | {device.model.removeprefix('sg13_lv_')} | {device.drain} | {device.source} "
                     f"| {table[whole].by_device[index][0]:.3f} | {whole} "
                     f"| {table[after].by_device[index][1]:.3f} | {after} |")
    RESULTS.write_text("\n".join(lines) + "\n")


# EXTRACTED CELLS
EXTRACTED_CONDITION = ("tt", 27)


def drawn_from(moved):
    """A sentence naming the cells that the current design renders otherwise than the layout's commit."""
    if not moved:
        return ""
    return (f"The design has moved on since: it now renders {', '.join(moved)} otherwise, and neither column "
            "runs that netlist. ")


def compared(name, limit, rule, form, values, notes=("", "")):
    """One figure of both sides; a side that gave no value misses the rule."""
    texts = [("-" if value is None else format(value, form)) + (f" ({note})" if note else "")
             for value, note in zip(values, notes)]
    verdicts = [None if rule is None else value is not None and bool(rule(value)) for value in values]
    return extracted_runs.Figure(name, limit, *texts, *verdicts)


def worst_device(runs, index):
    """Largest whole-run |Vds| of one device over the runs, and the run that gives it."""
    name = max(runs, key=lambda run: runs[run].by_device[index][0])
    return runs[name].by_device[index][0], name


def extracted_figures(schematic, extracted, devices):
    """Every tt 27 C figure of the study on both sides, with the study's own rules; schematic, extracted: run
    name -> Startup."""
    duty_late, late = f"{DUTY_LATE * 1e9:.0f} ns", f"{LATE * 1e9:.0f} ns"
    duty_limit, vds_limit = f"at most {DUTY_LIMIT:g}", f"at most {VDS_LIMIT:g}"
    figures = []
    for name in schematic:
        sides = schematic[name], extracted[name]

        def add(label, read, form, limit="", rule=None, note=None):
            notes = [note(side) for side in sides] if note else ("", "")
            figures.append(compared(f"{name}: {label}", limit, rule, form, [read(side) for side in sides], notes))

        add("largest duty (%)", lambda run: run.peak and run.peak.width, ".2f", duty_limit,
            lambda value: value <= DUTY_LIMIT)
        add(f"largest duty from {duty_late} (%)", lambda run: run.late_peak and run.late_peak.width, ".2f",
            duty_limit, lambda value: value <= DUTY_LIMIT)
        add(f"periods above {DUTY_LIMIT:g}% from {duty_late}", lambda run: run.over[0], "d")
        add("settled duty (%)", lambda run: run.settled, ".2f")
        add("drift (points)", lambda run: run.drift, "+.2f", f"within {DRIFT_LIMIT:g} either way",
            lambda value: abs(value) <= DRIFT_LIMIT)
        add("settling time (ns)", lambda run: run.settle and run.settle * 1e9, ".0f", "settled within the run",
            lambda value: True)
        add("largest \\|Vds\\| (V)", lambda run: run.vds, ".3f", vds_limit, lambda value: value <= VDS_LIMIT,
            lambda run: run.device)
        add(f"largest \\|Vds\\| from {late} (V)", lambda run: run.late_vds, ".3f", vds_limit,
            lambda value: value <= VDS_LIMIT, lambda run: run.late_device)
        for node, label in (("vctrl", "VCTRL"), ("vddl", "VDDL"), ("ladder", "N3"), ("tap", "T"), ("filter", "F")):
            add(f"{label} when settled (V)", lambda run: run.ends[node], ".4f")

    for index, device in enumerate(devices):
        worst = [worst_device(side, index) for side in (schematic, extracted)]
        if max(value for value, _ in worst) > VDS_LIMIT:
            figures.append(compared(f"\\|Vds\\| of {device.path}, largest of the runs (V)", vds_limit,
                                    lambda value: value <= VDS_LIMIT, ".3f", [value for value, _ in worst],
                                    [run for _, run in worst]))
    return figures


def write_extracted(figures, devices, layout, version, command, source, moved=(), path=EXTRACTED):
    corner, temp = EXTRACTED_CONDITION
    method = [
        f"We run the study's three {corner} {temp} C starts ({', '.join(STARTS)}) through the same deck, readers "
        "and rules on the committed cells and on the extracted ones with wire R and C. Nets are read and started at "
        "their labelled pieces of the flat extracted `ook_pa`. The devices are the "
        f"{len(devices)} MOS devices of the schematic, and a device's \\|Vds\\| is taken between the labelled "
        "pieces of the two nets it joins there, so the wire from a label to the device's own terminal is left out. "
        "A device's own row is listed where it passes the limit on either side. The schematic column is a run of "
        f"the committed cells of {layout.commit}, from which the layout was drawn, on KLU. results.md comes from "
        "SPARSE 1.3 and from the cells its header names, so its figures can differ slightly from this column. "
        f"{drawn_from(moved)}"
        f"Runs are under build/studies/clamp/extracted/{layout.commit}/.",
    ]
    others = ", ".join(f"{c} {t} C" for c, t in CONDITIONS if (c, t) != EXTRACTED_CONDITION)
    not_run = [f"The starts at {others}, which stay on the schematic in results.md."]
    extracted_runs.write(path, "Duty clamp on the extracted cells", command, version, layout, source, method,
                         figures, not_run)


def extracted_main(arguments, command):
    started = clock.monotonic()
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    design = design_file.load()
    # The schematic side is the cells the layout was drawn from, which the design may have moved on from
    rendered = extracted.committed_cells(layout.commit)
    source = layout.commit
    current = bench.cell_files(design)
    moved = [name for name in rendered if current[name] != rendered[name]]
    devices = device_list.mos_devices(rendered, "xblock", BLOCK_NETS)
    environment = jinja_environment(STUDY)
    sides = {"schematic": extracted_runs.Rendered(rendered), "extracted": layout}
    names = [case_name(EXTRACTED_CONDITION, start) for start in STARTS]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {(side, start): pool.submit(run_case, environment, design, files, devices, EXTRACTED_CONDITION,
                                              start, arguments.reuse, arguments.read_only,
                                              BUILD / "extracted" / layout.commit / side, False)
                   for side, files in sides.items() for start in STARTS}
        found = {side: {name: futures[(side, start)].result() for name, start in zip(names, STARTS)}
                 for side in sides}
    figures = extracted_figures(found["schematic"], found["extracted"], devices)
    write_extracted(figures, devices, layout, version, command, source, moved)
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)} in {(clock.monotonic() - started) / 60:.0f} minutes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Duty and |Vds| of ook_pa at power-up.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--condition", action="append", help="corner and temperature such as ss_0C, repeatable")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlists")
    parser.add_argument("--read-only", action="store_true", help="read earlier runs only; one missing fails")
    parser.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH, help="design file")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the tt 27 C starts on the extracted netlists in FOLDER and write extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if FOLDER is not named for it")
    arguments = parser.parse_args(argv)
    if arguments.extracted:
        return extracted_main(arguments, " ".join([COMMAND] + (sys.argv[1:] if argv is None else list(argv))))
    conditions = bench.selected_conditions(arguments.condition, CONDITIONS)

    version = ngspice.version()
    fingerprint = bench.design_version(arguments.design)
    design = design_file.load(arguments.design)
    files = bench.cell_files(design)
    devices = device_list.mos_devices(files, "xblock", BLOCK_NETS)
    environment = jinja_environment(STUDY)
    cases = [(condition, start) for start in STARTS for condition in conditions]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {case_name(*case): pool.submit(run_case, environment, design, files, devices, *case,
                                                 arguments.reuse, arguments.read_only)
                   for case in cases}
        table = {name: future.result() for name, future in futures.items()}
    missing = [case_name(condition, start) for condition in CONDITIONS if condition not in conditions
               for start in STARTS]
    command = " ".join([COMMAND] + sys.argv[1:])
    write_results(table, devices, version, fingerprint, missing, command)
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
