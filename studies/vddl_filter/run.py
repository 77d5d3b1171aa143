#!/usr/bin/env python3

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "studies" / "vddl_filter"
RESULTS = STUDY / "results.md"
COMMAND = "python3 studies/vddl_filter/run.py"

# CONDITIONS
LOAD_CURRENT = 60e-6  # VDDL load until the driver and loop are sized
AGGRESSOR_PP = 0.1
AGGRESSOR_PERIOD = 20e-9
RIPPLE_BUDGET = 10e-3
TARGET_RC = 50e-9

# KIT VALUES
SHEET_RESISTANCE = {"res_typ": 260.0, "res_bcs": 234.0}  # rppd, ohm/sq
AREA_CAPACITANCE = {"cap_typ": 1.5e-15, "cap_bcs": 1.35e-15}  # cap_cmim, F/um^2
PERIMETER_CAPACITANCE = 0.04e-15  # F/um, not scaled by the corner

# FILTER GEOMETRY
RPPD_W = 2.0
RPPD_L = 7.7
PLATE = 30.0  # largest cap_cmim side the kit's Magic generator draws
FILTERS = {"rc20": 15, "rc50": 37}  # plates per filter
PASSIVES = {"typ": ("res_typ", "cap_typ"), "bcs": ("res_bcs", "cap_bcs")}

# RUN LENGTH
TSTEP = 0.1e-9
TSTOP = 1000e-9
WINDOW = 3 * AGGRESSOR_PERIOD

MEASURES = ("drop", "vdd_pp", "vddl_pp", "vddl_pp_before", "vddl_mean")
RESULT_LINE = re.compile(r"^RESULT\s+(\S+)(?:\s+(.*))?$")


class MeasureError(RuntimeError):
    pass


def parse_measures(log, names=MEASURES):
    values = {}
    for line in log.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), (match.group(2) or "").strip()
        if name in values:
            raise MeasureError(f"measure {name} printed twice")
        if not text:
            raise MeasureError(f"measure {name} has no value")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"measure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} is not finite: {text!r}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("measures missing from the log: " + ", ".join(missing))
    return values


def nanoseconds(seconds):
    return f"{seconds * 1e9:g}n"


def nominal_resistance(res_lib):
    return SHEET_RESISTANCE[res_lib] * RPPD_L / RPPD_W


def nominal_capacitance(cap_lib, plates):
    plate = AREA_CAPACITANCE[cap_lib] * PLATE**2 + PERIMETER_CAPACITANCE * 4 * PLATE
    return plates * plate


def hand_ripple(rc):
    return AGGRESSOR_PP * math.tanh(AGGRESSOR_PERIOD / 2 / (2 * rc))


def cases():
    for filter_name, plates in FILTERS.items():
        for passives, (res_lib, cap_lib) in PASSIVES.items():
            yield {
                "case": f"{filter_name}_{passives}",
                "res_lib": res_lib,
                "cap_lib": cap_lib,
                "rppd_w": f"{RPPD_W:g}",
                "rppd_l": f"{RPPD_L:g}",
                "plate": f"{PLATE:g}",
                "plates": plates,
                "load_current": f"{LOAD_CURRENT * 1e6:g}u",
                "tstep": nanoseconds(TSTEP),
                "tstop": nanoseconds(TSTOP),
                "window_start": nanoseconds(TSTOP - WINDOW),
                "before_start": nanoseconds(TSTOP - 2 * WINDOW),
            }


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        sys.exit(f"no .spiceinit in the kit: {path}")
    return path


def ngspice_version():
    output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise MeasureError("cannot read the ngspice version")
    return match.group(0)


def run_case(environment, variables, init):
    folder = BUILD / variables["case"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    deck = folder / "ripple.sp"
    deck.write_text(environment.get_template("ripple.sp.j2").render(**variables))
    shutil.copy(init, folder / ".spiceinit")

    env = dict(os.environ, PDK="ihp-sg13g2")
    completed = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env,
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = completed.stdout + completed.stderr
    (folder / "ripple.log").write_text(log)
    if completed.returncode != 0:
        raise MeasureError(f"ngspice failed on {variables['case']} (exit {completed.returncode})")

    values = parse_measures(completed.stdout)

    # Guards
    if values["vdd_pp"] < 0.09:
        raise MeasureError(f"{variables['case']}: aggressor at VDD is only {values['vdd_pp'] * 1e3:.1f} mV")
    if abs(values["vddl_pp"] - values["vddl_pp_before"]) > 0.01 * values["vddl_pp"]:
        raise MeasureError(f"{variables['case']}: ripple still changing at the end of the run")
    return values


def write_results(rows, version):
    lines = [
        "# VDDL filter ripple",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten.",
        "",
        f"Supply 1.15 V to 1.25 V square at 50 MHz (0.5 ns edges) through 5 ohm, then rppd "
        f"(w = {RPPD_W:g} um, l = {RPPD_L:g} um, b = 0) into cap_cmim plates of {PLATE:g} x {PLATE:g} um "
        f"to ground, with an assumed VDDL load of {LOAD_CURRENT * 1e6:g} uA DC at 27 C. "
        f"Nominal R is the body only ({SHEET_RESISTANCE['res_typ']:g} ohm/sq typical, "
        f"{SHEET_RESISTANCE['res_bcs']:g} best case). Nominal C is 1.5 fF/um^2 typical or "
        f"1.35 fF/um^2 best case plus 0.04 fF/um of perimeter. R from the drop includes the "
        f"model's contact ends. Ripple is peak to peak over the last three aggressor periods "
        f"of a {TSTOP * 1e9:g} ns run at a {TSTEP * 1e9:g} ns step.",
        "",
        "| case | passives | plates | R nominal (ohm) | R from drop (ohm) | C nominal (pF) "
        "| RC nominal (ns) | VDD ripple (mV) | VDDL ripple (mV) | hand figure (mV) | drop (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['case']} | {row['res_lib']}, {row['cap_lib']} | {row['plates']} "
            f"| {row['r_nominal']:.0f} | {row['r_drop']:.0f} | {row['c_nominal'] * 1e12:.2f} "
            f"| {row['rc_nominal'] * 1e9:.1f} | {row['vdd_pp'] * 1e3:.2f} | {row['vddl_pp'] * 1e3:.2f} "
            f"| {row['hand'] * 1e3:.2f} | {row['drop'] * 1e3:.1f} |"
        )

    reference = next(row for row in rows if row["case"] == "rc20_typ")
    deviation = (reference["vddl_pp"] / reference["hand"] - 1) * 100
    hand_drop = hand_ripple(reference["r_drop"] * reference["c_nominal"])
    deviation_drop = (reference["vddl_pp"] / hand_drop - 1) * 100
    passing = [row["case"] for row in rows if row["vddl_pp"] <= RIPPLE_BUDGET]

    typical_area = TARGET_RC / nominal_resistance("res_typ") / AREA_CAPACITANCE["cap_typ"]
    best_area = TARGET_RC / nominal_resistance("res_bcs") / AREA_CAPACITANCE["cap_bcs"]
    area_drop = best_area * LOAD_CURRENT * nominal_resistance("res_typ")

    lines += [
        "",
        f"The rc20_typ ripple is {reference['vddl_pp'] * 1e3:.2f} mV against the hand figure "
        f"100 mV x tanh(10 ns / (2 RC)) = {reference['hand'] * 1e3:.2f} mV at the nominal RC, "
        f"a difference of {deviation:+.1f}%. With R from the drop the hand figure is "
        f"{hand_drop * 1e3:.2f} mV ({deviation_drop:+.1f}%). The hand figure assumes ideal "
        f"aggressor edges.",
        "",
        f"Cases within the {RIPPLE_BUDGET * 1e3:g} mV budget: {', '.join(passing) or 'none'}.",
        "",
        f"For {TARGET_RC * 1e9:g} ns with the rppd above, the cap_cmim area (area term only) is "
        f"{typical_area:,.0f} um^2 at typical passives "
        f"({math.ceil(typical_area / PLATE**2)} plates of {PLATE:g} um) and {best_area:,.0f} um^2 "
        f"for {TARGET_RC * 1e9:g} ns at best-case passives "
        f"({math.ceil(best_area / PLATE**2)} plates).",
        "",
        f"At {LOAD_CURRENT * 1e6:g} uA the plate area for {TARGET_RC * 1e9:g} ns at best case "
        f"scales as {area_drop:,.0f} um^2 V divided by the typical drop "
        f"({area_drop / 0.06:,.0f} um^2 at 60 mV, {area_drop / 0.12:,.0f} um^2 at 120 mV).",
        "",
    ]
    RESULTS.write_text("\n".join(lines))


def main():
    init = spiceinit()
    version = ngspice_version()
    environment = Environment(
        loader=FileSystemLoader(STUDY), undefined=StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    )

    rows = []
    for variables in cases():
        values = run_case(environment, variables, init)
        resistance = nominal_resistance(variables["res_lib"])
        capacitance = nominal_capacitance(variables["cap_lib"], variables["plates"])
        row = dict(variables, **values)
        row.update(
            r_nominal=resistance,
            r_drop=values["drop"] / LOAD_CURRENT,
            c_nominal=capacitance,
            rc_nominal=resistance * capacitance,
            hand=hand_ripple(resistance * capacitance),
        )
        rows.append(row)
        print(f"{row['case']}: ripple {row['vddl_pp'] * 1e3:.2f} mV, drop {row['drop'] * 1e3:.1f} mV")

    write_results(rows, version)
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
