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

from pasizer import PasizerError  # noqa: E402
from pasizer import bench, extracted_runs, ngspice  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.netlist import render_cell  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

BUILD = ROOT / "build" / "studies" / "reference_tap"
RESULTS = STUDY / "results.md"
EXTRACTED = STUDY / "extracted.md"
COMMAND = "python3 studies/reference_tap/run.py"
CASES = ROOT / "tests" / "cases" / "reference_tap"
WORKERS = 2

# CONDITIONS
VDD = 1.2
SUPPLIES = (1.1, 1.2)  # VDDL
COUNTS = (4, 3)  # reference PMOS, the design's first
CLAMP_FRACTION = 1 / 3

# RULES
TAP_TOLERANCE = 0.005  # of VDDL, lowest tap against 1/count
RESISTANCE_SHARE = 0.1  # ladder output resistance against the tap filter resistor, if unbuffered
BUFFER_TOLERANCE = 0.1  # DC step against small-signal output resistance

# PROBE
FREQUENCY = 1e3
PROBE_STEP = 1e-3  # V of tap shift for the DC step

# MEASUREMENT CHECK
IDEAL_RESISTOR = 100e3
IDEAL_TOLERANCE = 1e-6

# KIT VALUES
SHEET_RESISTANCE = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}  # rppd, ohm per square


@dataclass(frozen=True)
class Tap:
    vddl: float
    top: float  # N1 over VDDL
    tap: float  # lowest tap over VDDL
    buffered: float  # T over VDDL
    clamp: float  # K at the clamp comparator over VDDL
    offset: float  # T - tap, V
    resistance: float  # small signal, ohm
    step_resistance: float  # from the DC step, ohm

    @property
    def offset_points(self):
        """Buffer offset in duty points: one point of F is a hundredth of VDDL."""
        return self.offset / (self.vddl / 100)


# MEASUREMENT
def node_names(count, clamp_count):
    return {"top": "n1", "tap": f"n{count - 1}", "buffered": "t", "clamp": f"k{clamp_count - 1}"}


def read_tap(log, count, clamp_count):
    names = node_names(count, clamp_count)
    figures = ngspice.require(ngspice.parse_results(log), sorted(set(names.values())) + [
        "vddl", "ac_resistance", "probe_current", "tap_pushed", "tap_pulled"])
    vddl = figures["vddl"]
    if vddl <= 0:
        raise SimulationError(f"VDDL reads {vddl:g} V")
    ratios = {key: figures[node] / vddl for key, node in names.items()}
    if figures["probe_current"] <= 0:
        raise SimulationError(f"probe current of {figures['probe_current']:g} A")
    step = (figures["tap_pushed"] - figures["tap_pulled"]) / (2 * figures["probe_current"])
    return Tap(vddl, ratios["top"], ratios["tap"], ratios["buffered"], ratios["clamp"],
               figures[names["buffered"]] - figures[names["tap"]], figures["ac_resistance"], step)


# RULES
def tap_error(tap, count):
    return tap.tap - 1 / count


def judge_tap(tap, count, tolerance=TAP_TOLERANCE):
    return abs(tap_error(tap, count)) <= tolerance


def step_agrees(tap, tolerance=BUFFER_TOLERANCE):
    return tap.resistance > 0 and abs(tap.step_resistance - tap.resistance) <= tolerance * tap.resistance


def filter_resistance(loop, res):
    """Body resistance of the tap filter rppd at the passives' corner."""
    return SHEET_RESISTANCE[res] * loop["filter"]["r_l_um"] / loop["filter"]["r_w_um"]


def worst(rows, key):
    """The row with the largest key."""
    if not rows:
        raise PasizerError("no rows to pick from")
    return max(rows, key=lambda row: (key(row), row[0]))


# RUNS
INSTANCES = {"xloop": "duty_loop"}


def loop_netlist(design, count):
    data = copy.deepcopy(design)
    data["loop"]["reference"]["count"] = count
    design_file.validate(data)
    return render_cell("duty_loop", data, design_file.DEFAULT_PATH)


def deck_variables(case, corner, temp, vddl, count, clamp_count):
    variables = bench.corner_variables(corner, temp)
    variables.update(case=case, vddl=f"{vddl:g}", vdd=f"{VDD:g}", tap=f"n{count - 1}",
                     nodes=sorted(set(node_names(count, clamp_count).values())),
                     frequency=f"{FREQUENCY:g}", probe_step=f"{PROBE_STEP:g}")
    return variables


def run_tap(environment, folder, files, corner, temp, vddl, count, clamp_count):
    """One operating point; files holds duty_loop.spice, rendered or extracted."""
    variables = deck_variables(folder.name, corner, temp, vddl, count, clamp_count)
    deck = environment.get_template("tap.sp.j2").render(**variables)
    deck, files = extracted_runs.prepare(deck, files, INSTANCES)
    log = ngspice.run_deck(folder, "tap.sp", deck, files)
    return read_tap(log, count, clamp_count)


def conditions():
    return [(corner, temp, vddl) for corner, temp in bench.conditions() for vddl in SUPPLIES]


def describe(condition):
    corner, temp, vddl = condition
    return f"{corner} {bench.PASSIVES[corner][0][4:]} {temp} C {vddl:g} V"


def hand_resistance(count, unit=IDEAL_RESISTOR):
    """A ladder of equal resistors seen from its lowest tap: one unit against the rest in series."""
    return unit * (count - 1) / count


def ideal_check(environment, build=BUILD):
    """Equal resistors in place of the PMOS through the same deck and code, against the hand values."""
    checks = {}
    for count in COUNTS:
        files = {"duty_loop.spice": (CASES / f"ideal_loop{count}.spice").read_text()}
        tap = run_tap(environment, build / f"ideal{count}", files, "tt", 27, 1.1, count, 3)
        hand = hand_resistance(count)
        if abs(tap_error(tap, count)) > IDEAL_TOLERANCE or abs(tap.clamp - CLAMP_FRACTION) > IDEAL_TOLERANCE:
            raise SimulationError(f"ideal ladder of {count}: tap {tap.tap:.7f}, clamp {tap.clamp:.7f} VDDL")
        if abs(tap.resistance / hand - 1) > IDEAL_TOLERANCE or not step_agrees(tap):
            raise SimulationError(f"ideal ladder of {count}: {tap.resistance:.1f} ohm against {hand:.1f} by hand")
        checks[count] = tap
    return checks


def run_all(workers):
    environment = jinja_environment(STUDY)
    design = design_file.load()
    clamp_count = design["loop"]["clamp_reference"]["count"]
    netlists = {count: loop_netlist(design, count) for count in COUNTS}
    if design["loop"]["reference"]["count"] != COUNTS[0]:
        raise PasizerError(f"the design's reference has {design['loop']['reference']['count']} PMOS, not {COUNTS[0]}")
    table = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {}
        for count in COUNTS:
            for condition in conditions():
                corner, temp, vddl = condition
                folder = BUILD / f"count{count}" / f"{corner}_{temp}C_{vddl:g}V"
                futures[(count, condition)] = pool.submit(
                    run_tap, environment, folder, {"duty_loop.spice": netlists[count]}, corner, temp, vddl, count,
                    clamp_count)
        for key, future in futures.items():
            table[key] = future.result()
    return table, design


# REPORT
def write_results(table, design, checks, version, command, source):
    loop = design["loop"]
    reference = loop["reference"]
    lines = [
        "# Reference tap of the duty loop",
        "",
        f"Generated by `{command}` with {version}, from design/ook_pa.json at commit {source}. "
        "Edits are overwritten.",
        "",
        f"`duty_loop` alone at its DC operating point, with VDDL from an ideal source, DATA at {VDD:g} V, G1 held "
        "low and VCTRL left to the cell. Each condition is a MOS corner with its passives (ss with worst-case, ff "
        "with best-case), a temperature of 0, 27 or 85 C, and VDDL at 1.1 V or 1.2 V. The reference PMOS are "
        f"{reference['w_um']:g}/{reference['l_um']:g} um, each diode-connected with its bulk on its source. "
        "Ratios are node voltages over VDDL. The buffer offset is T minus the lowest tap, and in duty points it is "
        "that offset over a hundredth of VDDL.",
        "",
        "The ladder's output resistance at the lowest tap is |V| of the tap for a 1 A AC current into it at "
        f"{FREQUENCY:g} Hz. The same run then steps a DC current either way into the tap, sized to move it by "
        f"{PROBE_STEP * 1e3:g} mV, as a second measurement, which must agree within {BUFFER_TOLERANCE:.0%}. "
        "The tap filter resistor is the body "
        f"of its rppd ({loop['filter']['r_w_um']:g}/{loop['filter']['r_l_um']:g} um) at "
        + ", ".join(f"{ohms:g}" for ohms in SHEET_RESISTANCE.values())
        + " ohm per square (typical, worst, best case), without its contact ends.",
        "",
        "Measurement check: with equal 100 kohm resistors for the PMOS and an ideal buffer "
        "(tests/cases/reference_tap/), the same deck and code read "
        + ", ".join(f"a lowest tap of {checks[count].tap:.6f} VDDL and {checks[count].resistance / 1e3:.3f} kohm "
                    f"({checks[count].step_resistance / 1e3:.3f} kohm from the DC step) with {count} resistors"
                    for count in COUNTS)
        + f", against {1 / COUNTS[0]:g} VDDL and 75 kohm, and 1/3 VDDL and 66.667 kohm by hand.",
        "",
        "## Rules",
        "",
        f"- The lowest tap of the four-PMOS ladder is 0.25 VDDL within {TAP_TOLERANCE:g} VDDL.",
        f"- If the tap were not buffered, the ladder's output resistance would have to be under "
        f"{RESISTANCE_SHARE:g} of the tap filter resistor at the weakest corner. The tap is buffered, so this "
        "figure is given for information.",
    ]
    for count in COUNTS:
        rows = [(condition, table[(count, condition)]) for condition in conditions()]
        misses = [describe(condition) for condition, tap in rows if not judge_tap(tap, count)]
        title = "design" if count == reference["count"] else "render with loop.reference.count = 3"
        lines += [
            "",
            f"## {count} reference PMOS ({title})",
            "",
            f"| condition | N1/VDDL | lowest tap/VDDL | tap - VDDL/{count} (mV) | T/VDDL | offset T - tap (mV) "
            "| offset (duty points) | clamp tap K2/VDDL | output resistance (kohm) | DC step (kohm) "
            "| tap filter R (kohm) | output over filter R |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for condition, tap in rows:
            filter_ohms = filter_resistance(loop, bench.PASSIVES[condition[0]][0])
            lines.append(
                f"| {describe(condition)} | {tap.top:.4f} | {tap.tap:.4f} "
                f"| {tap_error(tap, count) * tap.vddl * 1e3:+.3f} "
                f"| {tap.buffered:.4f} | {tap.offset * 1e3:+.2f} | {tap.offset_points:+.2f} | {tap.clamp:.4f} "
                f"| {tap.resistance / 1e3:.0f} | {tap.step_resistance / 1e3:.0f} | {filter_ohms / 1e3:.1f} "
                f"| {tap.resistance / filter_ohms:.2f} |")
        far = worst(rows, lambda row: abs(tap_error(row[1], count)))
        offset = worst(rows, lambda row: abs(row[1].offset))
        weakest = worst(rows, lambda row: row[1].resistance / filter_resistance(loop, bench.PASSIVES[row[0][0]][0]))
        disagree = [describe(condition) for condition, tap in rows if not step_agrees(tap)]
        lines += [
            "",
            f"The lowest tap is furthest from VDDL/{count} at {describe(far[0])}, by "
            f"{tap_error(far[1], count) * far[1].vddl * 1e3:+.3f} mV. "
            f"The largest buffer offset is {offset[1].offset * 1e3:+.2f} mV ({offset[1].offset_points:+.2f} points) "
            f"at {describe(offset[0])}. The output resistance is the largest share of the filter resistor at "
            f"{describe(weakest[0])}, where {weakest[1].resistance / 1e3:.0f} kohm is "
            f"{weakest[1].resistance / filter_resistance(loop, bench.PASSIVES[weakest[0][0]][0]):.1f} times the "
            f"resistor, against the {RESISTANCE_SHARE:g} an unbuffered tap would need.",
        ]
        if count == COUNTS[0]:
            lines.append("")
            lines.append(f"Outside {TAP_TOLERANCE:g} VDDL: {', '.join(misses)}." if misses
                         else f"The lowest tap is within {TAP_TOLERANCE:g} VDDL of 0.25 at every condition.")
        if disagree:
            lines += ["", f"The DC step differs from the small-signal figure by more than {BUFFER_TOLERANCE:.0%} at "
                      f"{', '.join(disagree)}."]
    lines += [
        "",
        "## Notes",
        "",
        "The reference PMOS are identical and the tap drives only the buffer's gate, so each ladder divides VDDL "
        "into equal steps to the printed precision. The ratio error seen in silicon will come from mismatch "
        "between the PMOS, which these runs leave out.",
        "",
        "## Not run",
        "",
        "- Mismatch or Monte Carlo runs of the ladders and the buffer.",
        "- Leakage at the tap from the hold switch and the layout, and any transient on the tap.",
    ]
    RESULTS.write_text("\n".join(lines) + "\n")


# EXTRACTED CELLS
EXTRACTED_CONDITION = ("tt", 27)


def extracted_figures(schematic, layout, loop, count=COUNTS[0]):
    """Figures of the two runs at each VDDL. schematic, layout: VDDL -> Tap."""
    value = extracted_runs.value
    filter_ohms = filter_resistance(loop, bench.PASSIVES[EXTRACTED_CONDITION[0]][0])
    figures = []
    for vddl in SUPPLIES:
        ours, theirs = schematic[vddl], layout[vddl]

        def row(name, read, digits, limit="", rule=None, scale=1.0, sign=False):
            verdicts = (None, None) if rule is None else (rule(ours), rule(theirs))
            return extracted_runs.Figure(f"{vddl:g} V: {name}", limit, value(read(ours), digits, scale, sign),
                                         value(read(theirs), digits, scale, sign), *verdicts)
        figures += [
            row("N1/VDDL", lambda t: t.top, 4),
            row("lowest tap/VDDL", lambda t: t.tap, 4, f"{1 / count:g} within {TAP_TOLERANCE:g}",
                lambda t: judge_tap(t, count)),
            row(f"tap - VDDL/{count} (mV)", lambda t: tap_error(t, count) * t.vddl, 3, scale=1e3, sign=True),
            row("T/VDDL", lambda t: t.buffered, 4),
            row("offset T - tap (mV)", lambda t: t.offset, 2, scale=1e3, sign=True),
            row("offset (duty points)", lambda t: t.offset_points, 2, sign=True),
            row("clamp tap K2/VDDL", lambda t: t.clamp, 4),
            row("output resistance (kohm)", lambda t: t.resistance, 1, scale=1e-3),
            row("DC step (kohm)", lambda t: t.step_resistance, 1,
                f"within {BUFFER_TOLERANCE:.0%} of the output resistance", step_agrees, scale=1e-3),
            row("output over the tap filter R", lambda t: t.resistance / filter_ohms, 2),
        ]
    return figures


def write_extracted(figures, layout, version, command, source, path=EXTRACTED):
    corner, temp = EXTRACTED_CONDITION
    method = [
        f"We run the study's {corner} {temp} C cases of the design's {COUNTS[0]}-PMOS reference, at VDDL "
        f"{' V and '.join(f'{vddl:g}' for vddl in SUPPLIES)} V, through the same deck and code on the committed "
        "`duty_loop` and on the extracted `duty_loop` with wire R and C. The nodes are read at their labelled "
        "pieces (`n1`, `n3`, `t`, `k2`), and the probe current source sits in the deck on the labelled piece of "
        "the lowest tap, so the output resistance includes the wire from the label to the ladder. "
        f"Runs are under build/studies/reference_tap/extracted/{layout.commit}/.",
        "The schematic column is a run on the current cells. The committed results.md may come from older "
        "netlists, as its header says, so its figures can differ from this column.",
    ]
    not_run = [
        "The other corners and temperatures, and the three-PMOS render: the extraction is of the committed design.",
        "The ladders of equal resistors of the measurement check, which do not involve the cells.",
    ]
    extracted_runs.write(path, "Reference tap on the extracted cells", command, version, layout, source, method,
                         figures, not_run)


def comparison(design, layout):
    """Ladder counts and the duty_loop of both sides; the rendered one must be the committed cell."""
    count = design["loop"]["reference"]["count"]
    if count != COUNTS[0]:
        raise PasizerError(f"the design's reference has {count} PMOS, not {COUNTS[0]}")
    netlist = loop_netlist(design, count)
    extracted_runs.check_committed(dict(bench.cell_files(design), **{"duty_loop.spice": netlist}))
    netlists = {"schematic": extracted_runs.Rendered({"duty_loop.spice": netlist}), "extracted": layout}
    return count, design["loop"]["clamp_reference"]["count"], netlists


def run_extracted(arguments, command):
    layout = extracted_runs.load(arguments.extracted, arguments.layout_commit)
    version = ngspice.version()
    source = bench.source_commit()
    environment = jinja_environment(STUDY)
    design = design_file.load()
    count, clamp_count, netlists = comparison(design, layout)
    corner, temp = EXTRACTED_CONDITION
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {(kind, vddl): pool.submit(run_tap, environment,
                                             BUILD / "extracted" / layout.commit / kind / f"{corner}_{temp}C_{vddl:g}V",
                                             files, corner, temp, vddl, count, clamp_count)
                   for kind, files in netlists.items() for vddl in SUPPLIES}
        taps = {key: future.result() for key, future in futures.items()}
    figures = extracted_figures({vddl: taps[("schematic", vddl)] for vddl in SUPPLIES},
                                {vddl: taps[("extracted", vddl)] for vddl in SUPPLIES}, design["loop"], count)
    write_extracted(figures, layout, version, command, source)
    for figure in extracted_runs.misses(figures):
        print(f"miss: {figure.name}: {figure.schematic} schematic, {figure.extracted} extracted")
    print(f"wrote {EXTRACTED.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description="Reference ladder ratios and output resistance of duty_loop.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--extracted", metavar="FOLDER",
                        help="run the tt 27 C cases on these extracted netlists and on the schematic, and write "
                             "extracted.md")
    parser.add_argument("--layout-commit", help="commit of the extracted layout, if the folder name lacks it")
    arguments = parser.parse_args()
    command = " ".join([COMMAND] + sys.argv[1:])
    if arguments.extracted:
        run_extracted(arguments, command)
        return

    version = ngspice.version()
    source = bench.source_commit()
    checks = ideal_check(jinja_environment(STUDY))
    for count, tap in checks.items():
        print(f"ideal ladder of {count}: tap {tap.tap:.6f} VDDL, {tap.resistance / 1e3:.3f} kohm")
    table, design = run_all(arguments.workers)
    write_results(table, design, checks, version, command, source)
    for count in COUNTS:
        taps = [table[(count, condition)].tap for condition in conditions()]
        print(f"{count} PMOS: lowest tap {min(taps):.4f} to {max(taps):.4f} VDDL")
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
