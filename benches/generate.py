#!/usr/bin/env python3

import argparse
import csv
import math
import sys
from pathlib import Path

import jinja2

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError, bench  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.spice import environment, render  # noqa: E402

START_TABLE = ROOT / "design" / "loop_start.csv"
START_COLUMNS = ("corner", "temp_c", "vddl_v", "tap_v", "filter_v", "vctrl_v", "duty_pct")
ENVIRONMENT = environment(BENCHES)

# SIZING SWEEP
SIZING_DECK = BENCHES / "sizing.sp"
SIZING_START = ("tt", 27)
TARGETS = (15, 20, 25, 30, 35, 40, 45)  # percent duty at G1
STEPS_PER_PERIOD = 100
SETTLE_S = 6e-9  # VDDL's filter settles a 50 mV VCTRL step to 0.1 point of duty in about 5 ns
WINDOW_PERIODS = 12
TOLERANCE_PTS = 1.0
ATTEMPTS = 4  # blocks a target may take after the first block
GAIN_PER_V = 150.0  # loop study's control gain at 25%, 1.5 points per 10 mV, for a first step
SLOPE_FLOOR_PER_V = 10.0  # the duty flattens to about 10 points a volt near VDD
STEP_LIMIT_V = 0.15
BAND_V = 0.2  # width of the G1 ramp that the search's duty integrates


def number(value):
    return f"{value:.7g}"


def read_start(path, corner, temp):
    """VDDL, tap, filter node and VCTRL of one row of the loop start table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PasizerError(f"loop start table {path} does not exist") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(word.strip() for word in rows[0]) != START_COLUMNS:
        raise PasizerError(f"{path}: the header must be {','.join(START_COLUMNS)}")
    found = [row for row in rows[1:] if len(row) == len(START_COLUMNS) and row[0].strip() == corner
             and row[1].strip() == str(temp)]
    if len(found) != 1:
        raise PasizerError(f"{path} holds {len(found)} rows for {corner} {temp} C, not one")
    try:
        vddl, tap, filter_v, vctrl, duty = (float(word) for word in found[0][2:])
    except ValueError:
        raise PasizerError(f"{path}: the {corner} {temp} C row is not numeric: {','.join(found[0])}") from None
    if not all(math.isfinite(value) for value in (vddl, tap, filter_v, vctrl, duty)):
        raise PasizerError(f"{path}: the {corner} {temp} C row holds a value that is not finite")
    if not (0 < tap < vddl and 0 < filter_v < vddl and 0 < vctrl < vddl and 0 < duty < 100):
        raise PasizerError(f"{path}: the {corner} {temp} C row lies outside 0 to VDDL or 0 to 100%")
    return {"corner": corner, "temp": temp, "vddl": f"{vddl:g}", "tap": f"{tap:g}", "filter": f"{filter_v:g}",
            "vctrl": f"{vctrl:g}", "duty": duty}


def search_order(targets, start_duty):
    """The target nearest the start first, then down, then up, so that each block moves VCTRL little."""
    nearest = min(targets, key=lambda target: abs(target - start_duty))
    below = sorted((target for target in targets if target < nearest), reverse=True)
    above = sorted(target for target in targets if target > nearest)
    return [nearest, *below, *above]


def board(design):
    variables = bench.board_variables(design)
    variables["vdd"] = "{vdd}"
    return render("benches/board.sp.j2", **variables)


def sizing_deck(design, start_table=START_TABLE):
    start = read_start(start_table, *SIZING_START)
    period = 1 / design["freq_hz"]
    block = SETTLE_S + WINDOW_PERIODS * period
    attempts_total = 1 + len(TARGETS) * ATTEMPTS
    variables = {
        "board": board(design),
        "start": start,
        "targets": TARGETS,
        "targets_in_order": search_order(TARGETS, start["duty"]),
        "period": number(period),
        "step": bench.seconds(period / STEPS_PER_PERIOD),
        "settle": number(SETTLE_S),
        "window_periods": WINDOW_PERIODS,
        "band": number(BAND_V),
        "tolerance": number(TOLERANCE_PTS),
        "attempts": ATTEMPTS,
        "attempts_total": attempts_total,
        "gain": number(GAIN_PER_V),
        "slope_floor": number(SLOPE_FLOOR_PER_V),
        "step_limit": number(STEP_LIMIT_V),
        # Longer than every block the search may take, so that only the search ends the run
        "run_stop": f"{math.ceil((attempts_total + 1) * block * 1e9)}n",
    }
    try:
        return ENVIRONMENT.get_template("sizing.sp.j2").render(**variables)
    except jinja2.UndefinedError as error:
        raise PasizerError(f"benches/sizing.sp.j2: undefined variable: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the bench decks from the design file.")
    parser.add_argument("--design", type=Path, default=ROOT / design_file.DEFAULT_PATH)
    parser.add_argument("--start", type=Path, default=START_TABLE)
    parser.add_argument("--out", type=Path, default=BENCHES)
    args = parser.parse_args(argv)
    try:
        design = design_file.load(args.design)
        text = sizing_deck(design, args.start)
    except PasizerError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / SIZING_DECK.name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
