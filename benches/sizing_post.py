import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# signoff runs faults in a copy of the project, whose own pasizer the venv's editable install would not find
sys.path[:0] = [str(BENCHES), str(ROOT)]

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from pasizer import PasizerError, sizing  # noqa: E402
from pasizer import design as design_file  # noqa: E402

POINTS_FILE = "sizing_points.txt"
WAVES_FILE = "sizing_waves.txt"
WAVE_COLUMNS = 4  # G1, load, block-side VDD, current drawn from the supply
SPAN_PCT = (15.0, 45.0)
SPAN_SLACK_PTS = 1.0  # the deck's search tolerance
POINTS_MIN = 7
SNAP_S = 2e-12  # the deck prints window times to six digits


@dataclass(frozen=True)
class Entry:
    target_pct: float
    vctrl_v: float
    start_s: float
    stop_s: float


@dataclass(frozen=True)
class Point:
    target_pct: float
    vctrl_v: float
    duty_pct: float
    pout_w: float
    supply_w: float
    efficiency: float
    model_efficiency: float = math.nan

    @property
    def relative_error_pct(self):
        return abs(self.model_efficiency - self.efficiency) / self.efficiency * 100


# INPUTS
def read_entries(path):
    """The deck's list of points: target, VCTRL, search duty and window of each."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist, so the deck's search did not finish") from None
    entries = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            target, vctrl, _, start, stop = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path} line {number} is not five numbers: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, (target, vctrl, start, stop))) or not 0 <= start < stop:
            raise MeasureError(f"{path} line {number} holds no valid window: {line.strip()[:80]!r}")
        entries.append(Entry(target, vctrl, start, stop))
    if not entries:
        raise MeasureError(f"{path} lists no point")
    return entries


def conditions(environ):
    """Process, temperature and supply of the run, as signoff sets them."""
    try:
        process = environ["SIGNOFF_PROCESS"]
        temp = float(environ["SIGNOFF_TEMP"])
        vdd = float(environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; the script runs as the post of a signoff bench") from None
    except ValueError as error:
        raise MeasureError(f"a condition of the run is not a number: {error}") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD must be positive, not {vdd!r}")
    return process, int(temp) if temp.is_integer() else temp, vdd


# SIMULATED POINTS
def window(time, entry, period):
    """Whole periods ending at the data point nearest the printed window end."""
    periods = measure.whole_periods(entry.start_s, entry.stop_s + SNAP_S, period)
    nearest = int(np.argmin(np.abs(time - entry.stop_s)))
    if abs(time[nearest] - entry.stop_s) > SNAP_S:
        raise MeasureError(f"the window of the {entry.target_pct:g}% point ends at {entry.stop_s * 1e9:.4f} ns, "
                           "where the waveform has no point")
    return time[nearest] - periods * period, periods


def measure_point(waves, entry, period, vdd, load_ohm):
    time, g1, load, block_vdd, supply = waves
    start, periods = window(time, entry, period)
    duties = measure.period_duties(time, g1, vdd / 2, start, period, periods)
    for index, share in enumerate(duties, 1):
        if not 0 < share < 100:
            raise MeasureError(f"the {entry.target_pct:g}% point at VCTRL {entry.vctrl_v:.4f} V has no pulse at G1 "
                               f"in period {index} of its window ({share:.2f}%)")
    pout = measure.load_power(time, load, load_ohm, start, period, periods)
    supply_w = measure.mean_power(time, block_vdd, supply, start, period, periods)
    efficiency = measure.global_efficiency(pout, supply_w)
    return Point(entry.target_pct, entry.vctrl_v, float(np.mean(duties)), pout, supply_w, efficiency)


def simulated_points(folder, period, vdd, load_ohm):
    """One point for each window the deck listed, in order of duty; a window listed twice counts once."""
    folder = Path(folder)
    entries = read_entries(folder / POINTS_FILE)
    waves = measure.read_columns(folder / WAVES_FILE, WAVE_COLUMNS)
    distinct = {}
    for entry in entries:
        distinct.setdefault(round(entry.stop_s / SNAP_S), entry)
    points = [measure_point(waves, entry, period, vdd, load_ohm) for entry in distinct.values()]
    return sorted(points, key=lambda point: point.duty_pct)


# MODEL
def with_model(points, model, sizes, process, temp, vdd):
    found = []
    for point in points:
        try:
            value = model.point(sizes, process, temp, vdd, point.duty_pct / 100).global_efficiency
        except PasizerError as error:
            raise MeasureError(f"the model gives no point at {point.duty_pct:.2f}% duty: {error}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the model's global efficiency at {point.duty_pct:.2f}% duty is {value!r}")
        found.append(Point(point.target_pct, point.vctrl_v, point.duty_pct, point.pout_w, point.supply_w,
                           point.efficiency, value))
    return found


def model_optimum_pct(model, sizes, process, temp, vdd):
    """The optimum duty that the sizing tool itself reports, from its own sweep."""
    sweep = []
    for duty in sizing.SWEEP:
        try:
            sweep.append((float(duty), model.point(sizes, process, temp, vdd, float(duty))))
        except PasizerError:
            continue
    try:
        return sizing.optimum_duty(sweep) * 100
    except PasizerError as error:
        raise MeasureError(f"the model has no optimum duty: {error}") from None


# FIGURES
def largest_error_pct(points):
    """Largest |model - simulated| / simulated over the sweep, in percent."""
    if not points:
        raise MeasureError("no point to compare with the model")
    for point in points:
        if not point.efficiency > 0 or not math.isfinite(point.model_efficiency):
            raise MeasureError(f"the {point.duty_pct:.2f}% point has no efficiency to compare "
                               f"(simulated {point.efficiency!r}, model {point.model_efficiency!r})")
    return max(point.relative_error_pct for point in points)


def parabola_vertex(duties, values):
    """Duty at the vertex of the parabola through the three largest values; it must be a maximum."""
    if len(duties) != len(values):
        raise MeasureError("duties and values differ in count")
    if len(duties) < 3:
        raise MeasureError(f"{len(duties)} points cannot place a parabola; three are needed")
    best = sorted(range(len(values)), key=lambda index: values[index], reverse=True)[:3]
    x = np.array([duties[index] for index in best], float)
    y = np.array([values[index] for index in best], float)
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a point of the parabola is not finite")
    if min(abs(x[0] - x[1]), abs(x[0] - x[2]), abs(x[1] - x[2])) < 1e-9:
        raise MeasureError(f"two of the three best points share a duty ({', '.join(f'{value:.2f}' for value in x)}%)")
    a, b, _ = np.polyfit(x, y, 2)
    if not a < 0:
        raise MeasureError(f"the three best points ({', '.join(f'{value:.2f}' for value in sorted(x))}%) "
                           "do not bend down, so they place no optimum")
    vertex = -b / (2 * a)
    if not min(duties) <= vertex <= max(duties):
        raise MeasureError(f"the parabola's vertex at {vertex:.2f}% lies outside the sweep "
                           f"({min(duties):.2f}% to {max(duties):.2f}%)")
    return float(vertex)


def simulated_optimum_pct(points):
    return parabola_vertex([point.duty_pct for point in points], [point.efficiency for point in points])


def check_sweep(points, low=SPAN_PCT[0], high=SPAN_PCT[1], slack=SPAN_SLACK_PTS, least=POINTS_MIN):
    """The sweep must hold enough points and reach both ends of the span."""
    duties = [point.duty_pct for point in points]
    if len(duties) < least or min(duties) > low + slack or max(duties) < high - slack:
        raise MeasureError(f"the sweep holds {len(duties)} points from {min(duties):.2f}% to {max(duties):.2f}% "
                           f"duty, not {least} or more from {low:g}% to {high:g}% within {slack:g} point")


# REPORT
def table_lines(points):
    lines = ["# target_pct vctrl_v duty_pct pout_dbm efficiency_sim_pct efficiency_model_pct model_over_sim_pct"]
    for point in points:
        gap = (point.model_efficiency / point.efficiency - 1) * 100
        lines.append(f"# {point.target_pct:5.1f} {point.vctrl_v:8.4f} {point.duty_pct:8.3f} "
                     f"{measure.dbm(point.pout_w):8.3f} {point.efficiency * 100:8.3f} "
                     f"{point.model_efficiency * 100:8.3f} {gap:+8.2f}")
    return lines


def evaluate(folder, environ, design, model=None, sizes=None):
    """The report lines, the table first and the figures last; a sweep that cannot decide the rows raises.

    model and sizes default to the sizing model of the design file.
    """
    process, temp, vdd = conditions(environ)
    try:
        period = 1 / float(design["freq_hz"])
        load_ohm = float(design["sizing"]["network"]["load_ohm"])
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise MeasureError(f"the design file gives no carrier or load ({error!r})") from None
    if model is None:
        model, sizes, _ = sizing.committed(design)
    points = with_model(simulated_points(folder, period, vdd, load_ohm), model, sizes, process, temp, vdd)
    yield from table_lines(points)
    error_pct = largest_error_pct(points)
    predicted = model_optimum_pct(model, sizes, process, temp, vdd)
    yield f"# largest relative gap {error_pct:.2f}%, optimum predicted by the sizing tool {predicted:.2f}%"

    # The span is checked before the optimum, because a sweep cut short is the likelier cause of a lost vertex
    try:
        check_sweep(points)
        simulated = simulated_optimum_pct(points)
    except MeasureError as error:
        raise MeasureError(f"{error}; the efficiency is off by up to {error_pct:.1f}% over these points") from None
    duties = [point.duty_pct for point in points]
    try:
        same_rule = f"{parabola_vertex(duties, [point.model_efficiency for point in points]):.2f}%"
    except MeasureError as error:
        same_rule = f"none, {error}"
    yield f"# model optimum by the same parabola rule at the simulated duties: {same_rule}"
    yield f"points = {len(points)}"
    yield f"duty_lowest_pct = {points[0].duty_pct:.3f}"
    yield f"duty_highest_pct = {points[-1].duty_pct:.3f}"
    yield f"optimum_duty_simulated_pct = {simulated:.3f}"
    yield f"optimum_duty_model_pct = {predicted:.3f}"
    yield f"efficiency_error_pct = {error_pct:.3f}"
    yield f"optimum_duty_error_pts = {abs(predicted - simulated):.3f}"


def main(environ=None, design_path=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set; the script runs as the post of a signoff bench")
        design = design_file.load(design_path or ROOT / design_file.DEFAULT_PATH)
        for line in evaluate(folder, environ, design):
            print(line, flush=True)
    except (MeasureError, PasizerError) as error:
        print(f"sizing_post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
