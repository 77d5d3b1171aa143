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
sys.path.insert(0, str(STUDY.parent / "clamp"))

from periods import LEVEL, PERIOD, SETTLE_BAND, VDD, period_pulses, settle_time, window_duty  # noqa: E402
from pasizer import bench, ngspice, pulses  # noqa: E402
from pasizer import design as design_file  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402

BUILD = ROOT / "build" / "studies" / "hold"
RESULTS = STUDY / "results.md"
COMMAND = "python3 studies/hold/run.py"
WORKERS = 2

# CONDITIONS
CONDITIONS = (("ss", 0), ("ff", 85))  # tt 27 C not run
# DATA edge midpoint against the RF_IN rise midpoint, in periods
PHASES = {"before_rf": -0.125, "after_rf": 0.125}
DATA_EDGE = 50e-12
RF_EDGE = bench.RF_EDGE_S

# RULES
HOLD_LIMIT = 2.0  # points of duty after a 1 us OFF bit
HOLD_PERIODS = 5  # whole RF periods after DATA rises that the hold error is taken over

# RUN LENGTH
TSTEP = 4e-12
SETTLE = 0.9e-6
OFF = 1e-6
AFTER = 0.4e-6
SETTLED_WINDOW = 100e-9
# Points between the last window and the one before it. The limit is tight because the reference ladder
# settles over microseconds at ss 0 C; a tail of up to 500 ns then has under 0.1 point to go.
DRIFT_LIMIT = 0.02


# MEASUREMENT
@dataclass(frozen=True)
class Held:
    before: float  # V, mean over the RF period before DATA falls
    end: float  # V, mean over the last RF period of the OFF bit

    @property
    def change(self):
        return self.end - self.before


def held(time, values, off, on, period=PERIOD):
    """A node's mean over the period before the OFF bit and over the last period of it."""
    if off - period < time[0] or on > time[-1]:
        raise SimulationError("the waveform does not span the OFF bit")
    return Held(bench.time_average(time, values, off - period, off),
                bench.time_average(time, values, on - period, on))


def edge_times(off, on):
    """Start of the DATA falling and rising edges; the waveform's own midpoints are a half edge later."""
    return off - DATA_EDGE / 2, on - DATA_EDGE / 2


@dataclass(frozen=True)
class Restart:
    settled: float  # percent, before OFF
    drift: float  # points
    first: tuple  # widths of the first periods after DATA rises, percent
    error: float  # points, largest over HOLD_PERIODS whole periods
    recovery: float  # s from DATA rising to within the band for good, None if never
    lag: float  # s from an RF_IN rise to the G1 rise, before OFF


def rf_rises(time, values, level=LEVEL):
    return [t for t, rising in pulses.crossings(time, values, level) if rising]


def restart(train, rises, off, on, period=PERIOD, window=SETTLED_WINDOW, periods=HOLD_PERIODS):
    """Duty before the OFF bit and the duty error after DATA rises at `on` (edge midpoint)."""
    settled = window_duty(train, off - window, off)
    drift = settled - window_duty(train, off - 2 * window, off - window)
    last = [pulse for pulse in train if off - window <= pulse.rise < off][-1]
    before = [rise for rise in rises if rise < last.rise]
    if not before:
        raise SimulationError("no RF_IN rise before the last G1 pulse")
    lag = last.rise - before[-1]

    # A pulse belongs to the RF_IN rise a lag before it. The first period counted is the one whose
    # RF_IN high half DATA rises in, or else the next; the periods of the OFF bit read 0% in the train.
    current = [rise for rise in rises if rise <= on]
    following = next((rise for rise in rises if rise > on), None)
    if not current or following is None:
        raise SimulationError("RF_IN does not rise both before and after DATA rises")
    opening = current[-1] if on < current[-1] + period / 2 else following
    after = [pulse for pulse in train if pulse.rise > opening + lag - period / 2]
    whole = [pulse for pulse in after if pulse.rise > following + lag - period / 2][:periods]
    if len(whole) < periods:
        raise SimulationError(f"{len(whole)} G1 pulses after DATA rises, fewer than {periods}")
    error = max((pulse.width - settled for pulse in whole), key=abs)
    return Restart(settled, drift, tuple(pulse.width for pulse in after[:3]), error,
                   settle_time(after, settled, SETTLE_BAND, start=on), lag)


def judge(result, limit=HOLD_LIMIT):
    return abs(result.error) <= limit


def settled(result, limit=DRIFT_LIMIT):
    return abs(result.drift) <= limit


@dataclass(frozen=True)
class Case:
    restart: Restart
    vctrl: Held
    vddl: Held
    filter: Held
    tap: Held


def read_case(folder, off, on, stop):
    waves = {}
    for name in ("g1", "rf", "vctrl", "vddl", "filter", "tap"):
        waves[name] = pulses.read_waveform(folder / f"{name}.txt")
        end = waves[name][0][-1]
        if end < stop * (1 - 1e-6):
            raise SimulationError(f"{folder}: {name} ends at {end * 1e9:.1f} ns, not {stop * 1e9:.1f} ns")
    train = period_pulses(*waves["g1"])
    result = restart(train, rf_rises(*waves["rf"]), off, on)
    return Case(result, *(held(*waves[name], off, on) for name in ("vctrl", "vddl", "filter", "tap")))


# RUNS
def seconds(value):
    return f"{value * 1e12:.4f}p"


def timing(phase):
    """DATA edge midpoints of the OFF bit and the end of the run."""
    rf_mid = RF_EDGE / 2
    off = round(SETTLE / PERIOD) * PERIOD + rf_mid + PHASES[phase] * PERIOD
    on = off + round(OFF / PERIOD) * PERIOD
    return off, on, on + AFTER


def case_name(condition, phase):
    corner, temp = condition
    return f"{corner}_{temp}C_{phase}"


def deck_for(environment, design, condition, phase):
    corner, temp = condition
    off, on, stop = timing(phase)
    fall, rise = edge_times(off, on)
    return environment.get_template("hold.sp.j2").render(
        case=case_name(condition, phase), **bench.corner_variables(corner, temp), board=bench.board(design),
        vdd=f"{VDD:g}", vctrl_caps=bench.vctrl_caps(design), off=seconds(fall), off_end=seconds(fall + DATA_EDGE),
        on=seconds(rise),
        on_end=seconds(rise + DATA_EDGE), tstep=seconds(TSTEP), tstop=seconds(stop))


def run_case(environment, design, files, condition, phase, reuse):
    folder = BUILD / case_name(condition, phase)
    deck = deck_for(environment, design, condition, phase)
    began = clock.monotonic()
    if not (reuse and ngspice.earlier_log(folder, "hold.sp", deck, files) is not None):
        ngspice.run_deck(folder, "hold.sp", deck, files)
    print(f"{case_name(condition, phase)}: {clock.monotonic() - began:.0f} s", flush=True)
    return read_case(folder, *timing(phase))


# REPORT
def millivolts(value):
    return f"{value * 1e3:+.1f}"


def write_results(table, version, design, missing):
    off, on, stop = timing("before_rf")
    lines = [
        "# VCTRL hold over an OFF bit",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten.",
        "",
        f"Cells rendered from design/ook_pa.json ({design}).",
        "",
        "We run the whole `ook_pa` on the board (5 ohm supply, drain network, 50 ohm load) with RF_IN a "
        f"{1e-9 / PERIOD:.2f} GHz square. The run starts with `uic` from 0 V everywhere, DATA high, and the loop "
        f"settles for {SETTLE * 1e6:g} us. DATA then falls for one OFF bit of {OFF * 1e6:g} us and rises again, "
        f"with {DATA_EDGE * 1e12:g} ps edges, and the run goes on for {AFTER * 1e6:g} us. The DATA edges are placed "
        f"at two phases of RF_IN, with their midpoints {abs(PHASES['before_rf']):g} period before (before_rf) or "
        f"after (after_rf) the midpoint of an RF_IN rise. The G1 lag in the table locates the G1 pulse in the same "
        f"period. The whole run is at a {TSTEP * 1e12:g} ps maximum step, OFF bit included.",
        "",
        "A node's value before OFF is its mean over the RF period before DATA falls, and its value at the end of OFF "
        "is its mean over the last RF period before DATA rises. The settled duty is the mean G1 pulse width above "
        f"{LEVEL:g} V over the {SETTLED_WINDOW * 1e9:.0f} ns before OFF, and the drift is that mean less the one of "
        f"the {SETTLED_WINDOW * 1e9:.0f} ns before. A pulse is taken to belong to the RF_IN rise one G1 lag "
        "before it. The first pulses after DATA rises are listed from the RF period in whose high half DATA rises "
        "(after_rf), or else from the next one (before_rf), and a lost pulse reads 0%. The hold error is the "
        f"deviation from the settled duty of largest size over the first {HOLD_PERIODS} whole RF periods, which "
        "begin at the first RF_IN rise after DATA rises, and it is positive for a wider pulse. The recovery time "
        "runs from DATA rising to the first pulse after which every pulse stays within "
        f"{SETTLE_BAND:g} point of the settled duty.",
        "",
        "## Rule",
        "",
        f"The hold error after a {OFF * 1e6:g} us OFF bit is at most {HOLD_LIMIT:g} points.",
        "",
        "## Duty",
        "",
        "| run | settled duty (%) | drift (points) | G1 lag (ps) | first pulses after DATA rises (%) "
        "| hold error (points) | recovery (ns) | rule |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, case in table.items():
        result = case.restart
        recovery = "never" if result.recovery is None else f"{result.recovery * 1e9:.1f}"
        lines.append(
            f"| {name} | {result.settled:.2f} | {result.drift:+.2f} | {result.lag * 1e12:.0f} "
            f"| {', '.join(f'{width:.2f}' for width in result.first)} | {result.error:+.2f} | {recovery} "
            f"| {'meets' if judge(result) else 'misses'} |")
    lines += [
        "",
        "## Held nodes",
        "",
        "Volts before OFF and at the end of OFF, change in millivolts.",
        "",
        "| run | VCTRL before | VCTRL end | VCTRL change | VDDL before | VDDL end | VDDL step "
        "| F before | F end | F change | T before | T end | T change |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, case in table.items():
        cells = []
        for node in (case.vctrl, case.vddl, case.filter, case.tap):
            cells += [f"{node.before:.4f}", f"{node.end:.4f}", millivolts(node.change)]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    unsettled = [name for name, case in table.items() if not settled(case.restart)]
    lines.append("")
    if unsettled:
        lines.append(f"Not settled before OFF (drift above {DRIFT_LIMIT:g} point): {', '.join(unsettled)}.")
    else:
        lines.append(f"Every run had settled before OFF, with a drift within {DRIFT_LIMIT:g} point.")
    lines += ["", "Not run: tt 27 C" + "".join(f", {name}" for name in missing) + "."]
    RESULTS.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="VCTRL hold and duty after one OFF bit of ook_pa.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--condition", action="append", help="corner and temperature such as ss_0C, repeatable")
    parser.add_argument("--reuse", action="store_true",
                        help="read the log of an earlier run whose folder holds the same deck and netlists")
    arguments = parser.parse_args()
    conditions = bench.selected_conditions(arguments.condition, CONDITIONS)

    version = ngspice.version()
    fingerprint = bench.design_version()
    design = design_file.load()
    files = bench.cell_files(design)
    environment = jinja_environment(STUDY)
    cases = [(condition, phase) for condition in conditions for phase in PHASES]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {case_name(*case): pool.submit(run_case, environment, design, files, *case, arguments.reuse)
                   for case in cases}
        table = {name: future.result() for name, future in futures.items()}
    missing = [case_name(condition, phase) for condition in CONDITIONS if condition not in conditions
               for phase in PHASES]
    write_results(table, version, fingerprint, missing)
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
