#!/usr/bin/env python3

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))

from pasizer import PasizerError  # noqa: E402
from pasizer import ngspice  # noqa: E402
from pasizer.spice import environment as jinja_environment  # noqa: E402
from pasizer.ngspice import SimulationError  # noqa: E402

BUILD = ROOT / "build" / "studies" / "rise_pmos" / "headroom"
COMMAND = "python3 studies/rise_pmos/headroom.py"
RESULTS = STUDY / "headroom.md"
WORKERS = 2

# CONDITIONS
CORNERS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}  # passives paired with each MOS corner
PASSIVES = ("typ", "wcs", "bcs")
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.1, 1.2)

# LOOP AMPLIFIER
PAIR_W_UM = 4.0
PAIR_L_UM = 1.0
MIRROR_W_UM = 2.0
MIRROR_L_UM = 1.0
TAIL_CURRENT = 4e-6  # ideal source
REFERENCE_TAP = 0.75  # input common mode, fraction of VDDL
DIFF_SPAN = 0.3  # differential input from -0.3 V to +0.3 V
DIFF_STEP = 0.1e-3
RANGE_FRACTION = 0.5  # of the peak gain
INFO_FRACTION = 0.1
MARGIN = 0.05  # VCTRL span to each end of the range
TRANSFER = "transfer.txt"

# OUTPUT-SIDE DEVICES
SATURATION_QUANTITY = "vdss"  # PSP drain-source saturation voltage

# HOLD PMOS
HOLD_W_UM = 1.0
HOLD_L_UM = 0.13
CURRENT_PER_SQUARE = 100e-9  # threshold criterion, times W/L
HOLD_VSD = 0.05
VSG_STEP = 1e-3

# SELF-CHECK TOLERANCES
OUTPUT_TOLERANCE = 1e-3  # V, operating point against the transfer curve
SATURATION_TOLERANCE = 2e-3  # V, |Vds| against |Vdsat| at a found saturation edge
GAIN_TOLERANCE = 0.01  # AC gain against the curve, relative
PHASE_TOLERANCE = 0.01  # imaginary over real part of the AC gain
# The hand gain gm2 / (gds2 + gds4) leaves out the mirror diode and the unequal branch currents
# at the peak, so it reads above the AC gain. Where m1 is close to triode at the peak (2/2 um pair
# at 1.1 V) it reads up to a quarter high. The tolerance still catches a factor of two.
HAND_TOLERANCE = 0.3
CURRENT_TOLERANCE = 0.02  # drain current at the found Vsg against 100 nA W/L
BIAS_TOLERANCE = 1e-6  # V
SIZE_TOLERANCE = 1e-3  # relative

ENVIRONMENT = jinja_environment(STUDY)


@dataclass(frozen=True)
class Amplifier:
    pair_w_um: float = PAIR_W_UM
    pair_l_um: float = PAIR_L_UM
    mirror_w_um: float = MIRROR_W_UM
    mirror_l_um: float = MIRROR_L_UM
    tail_current: float = TAIL_CURRENT

    def __post_init__(self):
        for name, value in vars(self).items():
            if not value > 0:
                raise PasizerError(f"amplifier {name} must be positive, not {value!r}")

    @property
    def devices(self):
        return (
            ("m1", "sg13_lv_nmos", self.pair_w_um, self.pair_l_um),
            ("m2", "sg13_lv_nmos", self.pair_w_um, self.pair_l_um),
            ("m3", "sg13_lv_pmos", self.mirror_w_um, self.mirror_l_um),
            ("m4", "sg13_lv_pmos", self.mirror_w_um, self.mirror_l_um),
        )

    def describe(self):
        return (f"NMOS pair {self.pair_w_um:g}/{self.pair_l_um:g} um, PMOS mirror "
                f"{self.mirror_w_um:g}/{self.mirror_l_um:g} um, ideal {self.tail_current * 1e6:g} uA tail")


# The two strong-inversion sizings run the pair at 5 uA per square instead of 0.5 uA.
SIZINGS = {
    "present": Amplifier(),
    "strong": Amplifier(pair_w_um=1.0, pair_l_um=1.0, mirror_w_um=2.0, mirror_l_um=1.0, tail_current=10e-6),
    "strong_long": Amplifier(pair_w_um=2.0, pair_l_um=2.0, mirror_w_um=4.0, mirror_l_um=2.0, tail_current=10e-6),
}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    side: str  # prefix of its figures in the sweep and the check run
    drain: str  # figure of its |Vds|

    @property
    def vdsat_vector(self):
        return f"@n.x{self.name}.n{self.kind}[{SATURATION_QUANTITY}]"

    @property
    def label(self):
        return f"{SATURATION_QUANTITY} of {self.name} ({self.kind})"


OUTPUT_NMOS = Device("m2", "sg13_lv_nmos", "nmos", "nmos_vds")  # sets the low end
OUTPUT_PMOS = Device("m4", "sg13_lv_pmos", "pmos", "pmos_vsd")  # sets the high end
DIODE_NMOS = Device("m1", "sg13_lv_nmos", "diode", "diode_vds")  # pair NMOS on the mirror diode side
OUTPUT_DEVICES = (OUTPUT_NMOS, OUTPUT_PMOS)
CHECKED_DEVICES = (OUTPUT_NMOS, OUTPUT_PMOS, DIODE_NMOS)
TRANSFER_COLUMNS = ("v(out)", "nmos_vds", OUTPUT_NMOS.vdsat_vector, "pmos_vsd", OUTPUT_PMOS.vdsat_vector)
OPERATING_FIGURES = ("output", "gm2", "gds2", "gds4", "nmos_vds", "nmos_vdsat", "nmos_vgt",
                     "pmos_vsd", "pmos_vdsat", "pmos_vgt", "diode_vds", "diode_vdsat")


@dataclass(frozen=True)
class SaturationEdges:
    low_input: float  # differential input at which m2 leaves saturation
    low: float
    high_input: float  # differential input at which m4 leaves saturation
    high: float


@dataclass(frozen=True)
class Edges:
    fraction: float
    peak_gain: float  # signed dVout/dVin
    peak_input: float
    peak_output: float
    low_input: float  # differential input at the low output edge
    low: float
    high_input: float
    high: float


@dataclass
class OutputRange:
    saturation: SaturationEdges
    half: Edges
    tenth: Edges
    check: dict = field(default_factory=dict)

    @property
    def low(self):
        return self.saturation.low

    @property
    def high(self):
        return self.saturation.high

    @property
    def limits(self):
        return self.saturation.low, self.saturation.high


# TRANSFER CURVE
def sweep_points(span=DIFF_SPAN, step=DIFF_STEP):
    return round(2 * span / step) + 1


def describe_column(column):
    for device in OUTPUT_DEVICES:
        if column == device.vdsat_vector:
            return device.label
    return column


def parse_transfer(text, points, columns=TRANSFER_COLUMNS):
    """Rows of (input, *columns) from the wrdata file of the sweep; anything short or garbled fails."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise SimulationError("the transfer curve is empty")
    header = rows[0]
    missing = [column for column in columns if column not in header[1:]]
    if missing:
        raise SimulationError("the transfer curve has no " + ", ".join(map(describe_column, missing)))
    if header != ["v-sweep", *columns]:
        raise SimulationError(f"the transfer curve header is {' '.join(header)!r}, not 'v-sweep {' '.join(columns)}'")

    width = len(columns) + 1
    curve = []
    for number, words in enumerate(rows[1:], 2):
        if len(words) != width:
            raise SimulationError(f"transfer curve line {number} has {len(words)} columns, not {width}")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise SimulationError(f"transfer curve line {number} is not numeric: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"transfer curve line {number} is not finite: {' '.join(words)!r}")
        curve.append(row)

    if len(curve) != points:
        raise SimulationError(f"the transfer curve has {len(curve)} points, the run reported {points}")
    return curve


def points_from_log(log, expected=None):
    """Point count that the sweep reported; it must match the sweep asked for, for v(out) and for each vdss."""
    values = ngspice.parse_results(log)
    points = ngspice.require(values, ["points"])["points"]
    expected = sweep_points() if expected is None else expected
    if points != expected:
        raise SimulationError(f"the sweep reported {points:g} points, not {expected}")
    for device in OUTPUT_DEVICES:
        count = values.get(f"{device.side}_points")
        if count is None:
            raise SimulationError(f"the sweep gives no {device.label}")
        if count != expected:
            raise SimulationError(f"the sweep gives {device.label} at {count:g} points, not {expected}")
    return expected


def incremental_gain(curve):
    """(input, output, dVout/dVin) at the middle of each step, in rising input."""
    points = sorted(curve)
    if len(points) < 3:
        raise SimulationError(f"a transfer curve needs at least three points, not {len(points)}")
    steps = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x1 == x0:
            raise SimulationError(f"two points of the transfer curve at input {x0:g} V")
        steps.append(((x0 + x1) / 2, (y0 + y1) / 2, (y1 - y0) / (x1 - x0)))
    return steps


def gain_edges(curve, fraction):
    """Output span around the peak over which |dVout/dVin| stays at or above fraction of the peak."""
    steps = incremental_gain(curve)
    sizes = [abs(gain) for _, _, gain in steps]
    peak = max(range(len(steps)), key=sizes.__getitem__)
    if sizes[peak] == 0:
        raise SimulationError("the output does not move over the sweep")
    level = fraction * sizes[peak]

    def edge(indices, end, end_input):
        inside = peak
        for index in indices:
            if sizes[index] < level:
                share = (sizes[inside] - level) / (sizes[inside] - sizes[index])
                (x0, y0, _), (x1, y1, _) = steps[inside], steps[index]
                return x0 + share * (x1 - x0), y0 + share * (y1 - y0)
            inside = index
        raise SimulationError(
            f"the gain stays at or above {fraction:g} of its peak ({sizes[peak]:.4g}) up to the "
            f"{end} of the sweep at {end_input:g} V, so that edge of the range is not known"
        )

    inputs = [x for x, _ in curve]
    below = edge(range(peak - 1, -1, -1), "low end", min(inputs))
    above = edge(range(peak + 1, len(steps)), "high end", max(inputs))
    (low_input, low), (high_input, high) = sorted((below, above), key=lambda pair: pair[1])
    x, y, gain = steps[peak]
    return Edges(fraction, gain, x, y, low_input, low, high_input, high)


def saturation_margin(row, device):
    """|Vds| - |Vdsat| of an output-side device on one row of the sweep."""
    column = TRANSFER_COLUMNS.index(device.drain) + 1
    vds, vdsat = row[column], row[column + 1]
    for value, quantity in ((vds, f"|Vds| of {device.name}"), (vdsat, device.label)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"{quantity} at input {row[0]:g} V is not a number: {value!r}")
    if vdsat == 0:
        raise SimulationError(f"{device.label} reads zero at input {row[0]:g} V")
    return abs(vds) - abs(vdsat)


def saturation_crossing(points, indices, device, end):
    """Walk from the first index outward until the device leaves saturation; interpolate the crossing."""
    indices = iter(indices)
    inside = next(indices)
    inside_margin = saturation_margin(points[inside], device)
    if inside_margin < 0:
        raise SimulationError(
            f"{device.name} is out of saturation at the peak gain (input {points[inside][0]:g} V, "
            f"|Vds| - |Vdsat| = {inside_margin * 1e3:+.1f} mV)"
        )
    for index in indices:
        margin = saturation_margin(points[index], device)
        if margin < 0:
            share = inside_margin / (inside_margin - margin)
            (x0, y0, *_), (x1, y1, *_) = points[inside], points[index]
            return x0 + share * (x1 - x0), y0 + share * (y1 - y0)
        inside, inside_margin = index, margin
    raise SimulationError(
        f"{device.name} stays in saturation up to the end of the sweep at {points[inside][0]:g} V "
        f"(output {points[inside][1]:.4f} V), so the {end} saturation edge is not known"
    )


def saturation_edges(rows):
    """Outputs at which m2 (low end) and m4 (high end) leave saturation, walking out from the peak gain.

    Each row is (input, output, nmos |Vds|, nmos Vdsat, pmos |Vds|, pmos Vdsat), in any order.
    """
    for row in rows:
        for device in OUTPUT_DEVICES:
            saturation_margin(row, device)
    points = sorted(rows, key=lambda row: row[0])
    steps = incremental_gain([row[:2] for row in points])
    peak = max(range(len(steps)), key=lambda index: abs(steps[index][2]))
    if steps[peak][2] == 0:
        raise SimulationError("the output does not move over the sweep")

    # The peak step lies between points peak and peak + 1.
    below, above = range(peak, -1, -1), range(peak + 1, len(points))
    falling, rising = (below, above) if steps[peak][2] > 0 else (above, below)
    low_input, low = saturation_crossing(points, falling, OUTPUT_NMOS, "low")
    high_input, high = saturation_crossing(points, rising, OUTPUT_PMOS, "high")
    return SaturationEdges(low_input, low, high_input, high)


def output_range(rows):
    curve = [row[:2] for row in rows]
    return OutputRange(saturation_edges(rows), gain_edges(curve, RANGE_FRACTION), gain_edges(curve, INFO_FRACTION))


def span_margins(span, limits, threshold, margin=MARGIN):
    """Volts to spare for a VCTRL span at the low and high ends of the range and over |Vth|.

    A negative figure means the span does not fit.
    """
    bottom, top = sorted(span)
    low, high = limits
    return {"low": bottom - (low + margin), "high": (high - margin) - top, "threshold": bottom - threshold}


# SELF-CHECKS
def amplifier_check_points(result):
    """Differential inputs to revisit, with the output and |gain| that the curve gave there."""
    half, tenth = result.half, result.tenth
    peak = abs(half.peak_gain)
    return {
        "peak": (half.peak_input, half.peak_output, peak),
        "half_low": (half.low_input, half.low, half.fraction * peak),
        "half_high": (half.high_input, half.high, half.fraction * peak),
        "tenth_low": (tenth.low_input, tenth.low, tenth.fraction * peak),
        "tenth_high": (tenth.high_input, tenth.high, tenth.fraction * peak),
    }


def saturation_check_points(result):
    """Differential inputs of the two saturation edges, with the output that the sweep gave there."""
    edges = result.saturation
    return {"saturation_low": (edges.low_input, edges.low), "saturation_high": (edges.high_input, edges.high)}


def amplifier_check_names(points, amplifier):
    names = [f"{device}_{size}" for device, *_ in amplifier.devices for size in ("w", "l")]
    for point in points:
        names += [f"{point}_{figure}" for figure in (*OPERATING_FIGURES, "gain_real", "gain_imag")]
    return names


def read_saturation(values, points):
    """vdss of every checked device at every check point; one that is missing or zero fails."""
    for point in points:
        for device in CHECKED_DEVICES:
            value = values.get(f"{point}_{device.side}_vdsat")
            if value is None:
                raise SimulationError(f"{point}: the operating point gives no {device.label}")
            if value == 0:
                raise SimulationError(f"{point}: {device.label} reads zero")


def judge_sizes(values, expected):
    """Device sizes read back from the operating point; expected maps name to (W, L) in um."""
    for name, (width_um, length_um) in expected.items():
        for size, want in (("w", width_um), ("l", length_um)):
            got = values[f"{name}_{size}"] * 1e6
            if abs(got / want - 1) > SIZE_TOLERANCE:
                raise SimulationError(f"{name} has {size.upper()} = {got:g} um, not {want:g} um")


def judge_amplifier_check(values, result, amplifier):
    """Compare the second run (op and 1 Hz AC at each point) with the transfer curve.

    Returns the AC gains and the hand figure gm2 / (gds2 + gds4) at the peak.
    """
    judge_sizes(values, {name: (width, length) for name, _, width, length in amplifier.devices})
    sign = math.copysign(1.0, result.half.peak_gain)
    figures = {"output_error": 0.0}
    for name, (_, output, gain) in amplifier_check_points(result).items():
        error = values[f"{name}_output"] - output
        if abs(error) > OUTPUT_TOLERANCE:
            raise SimulationError(f"{name}: the operating point is {error * 1e3:+.2f} mV off the transfer curve")
        figures["output_error"] = max(figures["output_error"], abs(error))
        real, imag = values[f"{name}_gain_real"], values[f"{name}_gain_imag"]
        if real * sign <= 0:
            raise SimulationError(f"{name}: AC gain {real:.4g} has the opposite sign to the transfer curve")
        if abs(imag) > PHASE_TOLERANCE * abs(real):
            raise SimulationError(f"{name}: AC gain {real:.4g}{imag:+.4g}j is not real at 1 Hz")
        if abs(abs(real) / gain - 1) > GAIN_TOLERANCE:
            raise SimulationError(f"{name}: AC gain {abs(real):.4g} against {gain:.4g} from the transfer curve")
        figures[f"{name}_gain"] = abs(real)

    hand = values["peak_gm2"] / (values["peak_gds2"] + values["peak_gds4"])
    if abs(hand / figures["peak_gain"] - 1) > HAND_TOLERANCE:
        raise SimulationError(
            f"gm2 / (gds2 + gds4) = {hand:.4g} at the peak against an AC gain of {figures['peak_gain']:.4g}"
        )
    figures["hand_gain"] = hand
    return figures


def judge_saturation_check(values, result):
    """At each found edge the operating point must put the device that sets it at |Vds| = |Vdsat|.

    Returns |Vds| - |Vdsat| at both edges, Vgs - Vth and Vdsat of both devices at the peak, and
    |Vds| - Vdsat of m1 at the peak.
    """
    read_saturation(values, saturation_check_points(result))
    figures = {}
    for device, (name, (_, output)) in zip(OUTPUT_DEVICES, saturation_check_points(result).items()):
        error = values[f"{name}_output"] - output
        if abs(error) > OUTPUT_TOLERANCE:
            raise SimulationError(f"{name}: the operating point is {error * 1e3:+.2f} mV off the transfer curve")
        margin = abs(values[f"{name}_{device.drain}"]) - abs(values[f"{name}_{device.side}_vdsat"])
        if abs(margin) > SATURATION_TOLERANCE:
            raise SimulationError(
                f"{name}: {device.name} has |Vds| - |Vdsat| = {margin * 1e3:+.2f} mV at the edge output {output:.4f} V"
            )
        figures[f"{name}_margin"] = margin
    for device in OUTPUT_DEVICES:
        figures[f"peak_{device.side}_vgt"] = values[f"peak_{device.side}_vgt"]
        figures[f"peak_{device.side}_vdsat"] = abs(values[f"peak_{device.side}_vdsat"])
    figures["peak_diode_margin"] = abs(values["peak_diode_vds"]) - abs(values["peak_diode_vdsat"])
    return figures


def threshold_current(width_um=HOLD_W_UM, length_um=HOLD_L_UM):
    return CURRENT_PER_SQUARE * width_um / length_um


def threshold_from_log(log, vddl):
    vth = ngspice.require(ngspice.parse_results(log), ["vth"])["vth"]
    if not 0 < vth < vddl:
        raise SimulationError(f"|Vth| = {vth:g} V is outside the sweep from 0 V to {vddl:g} V")
    return vth


def judge_threshold_check(values, vth):
    """Drain current at the found Vsg, as a ratio to 100 nA W/L of the device read back."""
    judge_sizes({"hold_w": values["hold_w"], "hold_l": values["hold_l"]}, {"hold": (HOLD_W_UM, HOLD_L_UM)})
    for name, want in (("vsg", vth), ("vsd", HOLD_VSD)):
        if abs(values[name] - want) > BIAS_TOLERANCE:
            raise SimulationError(f"{name} is {values[name]:.6f} V in the check run, not {want:.6f} V")
    target = CURRENT_PER_SQUARE * values["hold_w"] / values["hold_l"]
    ratio = values["current"] / target
    if abs(ratio - 1) > CURRENT_TOLERANCE:
        raise SimulationError(
            f"drain current at |Vth| = {vth:.4f} V is {values['current'] * 1e9:.1f} nA, not {target * 1e9:.1f} nA"
        )
    return ratio


# RUNS
def condition_variables(case, corner, temp, vddl, passives):
    if corner not in CORNERS:
        raise PasizerError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    if passives not in PASSIVES:
        raise PasizerError(f"passives '{passives}' are not one of {', '.join(PASSIVES)}")
    return {
        "case": case,
        "mos_lib": f"mos_{corner}",
        "res_lib": f"res_{passives}",
        "cap_lib": f"cap_{passives}",
        "temp": f"{temp:g}",
        "vddl": f"{vddl:g}",
    }


def render(name, variables, **extra):
    return ENVIRONMENT.get_template(name).render(**variables, **extra)


def amplifier_variables(case, corner, temp, vddl, passives, amplifier=SIZINGS["present"]):
    return dict(
        condition_variables(case, corner, temp, vddl, passives),
        common_mode=f"{REFERENCE_TAP * vddl:.6g}",
        pair_w=f"{amplifier.pair_w_um:g}",
        pair_l=f"{amplifier.pair_l_um:g}",
        mirror_w=f"{amplifier.mirror_w_um:g}",
        mirror_l=f"{amplifier.mirror_l_um:g}",
        tail=f"{amplifier.tail_current * 1e6:g}u",
        span=f"{DIFF_SPAN:g}",
        step=f"{DIFF_STEP * 1e3:g}m",
        transfer=TRANSFER,
        columns=TRANSFER_COLUMNS,
        nmos_vdsat=OUTPUT_NMOS.vdsat_vector,
        pmos_vdsat=OUTPUT_PMOS.vdsat_vector,
        diode_vdsat=DIODE_NMOS.vdsat_vector,
        operating_figures=OPERATING_FIGURES,
        devices=[(name, kind) for name, kind, *_ in amplifier.devices],
    )


def amplifier_range(corner, temp, vddl, passives, folder, check=True, amplifier=SIZINGS["present"]):
    """Output range of the loop amplifier at one condition: saturation edges in .low and .high."""
    folder = Path(folder)
    variables = amplifier_variables(folder.name, corner, temp, vddl, passives, amplifier)

    sweep = folder / "amplifier"
    log = ngspice.run_deck(sweep, "amplifier.sp", render("headroom_amplifier.sp.j2", variables, checks=[]))
    points = points_from_log(log)
    if not (sweep / TRANSFER).is_file():
        raise SimulationError(f"no transfer curve in {sweep}")
    result = output_range(parse_transfer((sweep / TRANSFER).read_text(), points))

    if check:
        targets = {**amplifier_check_points(result), **saturation_check_points(result)}
        checks = [{"name": name, "input": f"{point[0]:.9g}"} for name, point in targets.items()]
        deck = render("headroom_amplifier.sp.j2", variables, checks=checks)
        log = ngspice.run_deck(folder / "amplifier_check", "amplifier_check.sp", deck)
        values = ngspice.parse_results(log)
        read_saturation(values, targets)
        values = ngspice.require(values, amplifier_check_names(targets, amplifier))
        result.check = judge_amplifier_check(values, result, amplifier) | judge_saturation_check(values, result)
    return result


def threshold_run(corner, temp, vddl, passives, folder, check=True):
    """|Vth| of the hold PMOS and, with the check, Id at that Vsg over 100 nA W/L."""
    folder = Path(folder)
    variables = dict(
        condition_variables(folder.name, corner, temp, vddl, passives),
        drain=f"{vddl - HOLD_VSD:.6g}",
        width=f"{HOLD_W_UM:g}",
        length=f"{HOLD_L_UM:g}",
        target=f"{threshold_current():.6e}",
        step=f"{VSG_STEP * 1e3:g}m",
    )

    log = ngspice.run_deck(folder / "threshold", "threshold.sp",
                           render("headroom_threshold.sp.j2", variables, check=False))
    vth = threshold_from_log(log, vddl)
    if not check:
        return vth, None

    deck = render("headroom_threshold.sp.j2", variables, check=True, vsg=f"{vth:.9g}")
    log = ngspice.run_deck(folder / "threshold_check", "threshold_check.sp", deck)
    values = ngspice.require(ngspice.parse_results(log), ["current", "vsg", "vsd", "hold_w", "hold_l"])
    return vth, judge_threshold_check(values, vth)


def pmos_threshold(corner, temp, vddl, passives, folder, check=True):
    return threshold_run(corner, temp, vddl, passives, folder, check)[0]


# TABLE
def conditions():
    return [(corner, temp, vddl, passives)
            for corner, passives in CORNERS.items() for temp in TEMPERATURES for vddl in SUPPLIES]


def case_name(corner, temp, vddl):
    return f"{corner}_{temp}C_{vddl:g}V"


def measure_amplifier(sizing, condition, build=BUILD):
    corner, temp, vddl, passives = condition
    folder = Path(build) / sizing / case_name(corner, temp, vddl)
    result = amplifier_range(corner, temp, vddl, passives, folder, amplifier=SIZINGS[sizing])
    return {"corner": corner, "temp": temp, "vddl": vddl, "passives": passives, "range": result}


def measure_threshold(condition, build=BUILD):
    corner, temp, vddl, passives = condition
    folder = Path(build) / "threshold" / case_name(corner, temp, vddl)
    threshold, current_ratio = threshold_run(corner, temp, vddl, passives, folder)
    return {"corner": corner, "temp": temp, "vddl": vddl, "passives": passives,
            "threshold": threshold, "current_ratio": current_ratio}


def headroom_tables(sizings=tuple(SIZINGS), workers=WORKERS, build=BUILD, selected=None):
    """Amplifier rows for each sizing and threshold rows, each in the order of conditions().

    Every run carries its self-check.
    """
    if workers < 1:
        raise PasizerError("at least one worker is needed")
    unknown = [name for name in sizings if name not in SIZINGS]
    if unknown:
        raise PasizerError(f"sizing {', '.join(unknown)} is not one of {', '.join(SIZINGS)}")
    selected = conditions() if selected is None else selected

    with ThreadPoolExecutor(max_workers=workers) as pool:
        amplifier_jobs = {name: [pool.submit(measure_amplifier, name, condition, build) for condition in selected]
                          for name in sizings}
        threshold_jobs = [pool.submit(measure_threshold, condition, build) for condition in selected]
        amplifiers = {name: [job.result() for job in jobs] for name, jobs in amplifier_jobs.items()}
        thresholds = [job.result() for job in threshold_jobs]
    return amplifiers, thresholds


def amplifier_markdown(rows):
    lines = [
        "| corner | passives | temp (C) | VDDL (V) | saturation low (V) | saturation high (V) "
        "| half-gain low (V) | half-gain high (V) | 10% low (V) | 10% high (V) | peak gain "
        "| m2 Vgs-Vth at peak (V) | m4 \\|Vgs-Vth\\| at peak (V) | m2 Vdsat at peak (V) | m4 \\|Vdsat\\| at peak (V) "
        "| m1 Vds-Vdsat at peak (mV) | edge check low (mV) | edge check high (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        result = row["range"]
        check = result.check or {}

        def figure(name, scale=1.0, digits=3):
            return f"{check[name] * scale:.{digits}f}" if name in check else "-"

        lines.append(
            f"| {row['corner']} | {row['passives']} | {row['temp']} | {row['vddl']:g} "
            f"| {result.low:.3f} | {result.high:.3f} | {result.half.low:.3f} | {result.half.high:.3f} "
            f"| {result.tenth.low:.3f} | {result.tenth.high:.3f} | {abs(result.half.peak_gain):.2f} "
            f"| {figure('peak_nmos_vgt')} | {figure('peak_pmos_vgt')} "
            f"| {figure('peak_nmos_vdsat')} | {figure('peak_pmos_vdsat')} "
            f"| {figure('peak_diode_margin', 1e3, 0)} "
            f"| {figure('saturation_low_margin', 1e3, 3)} | {figure('saturation_high_margin', 1e3, 3)} |"
        )
    return "\n".join(lines)


def threshold_markdown(rows):
    lines = [
        "| corner | passives | temp (C) | VDDL (V) | PMOS \\|Vth\\| (V) | Id at \\|Vth\\| / (100 nA W/L) |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        ratio = row["current_ratio"]
        lines.append(
            f"| {row['corner']} | {row['passives']} | {row['temp']} | {row['vddl']:g} "
            f"| {row['threshold']:.3f} | {'-' if ratio is None else f'{ratio:.4f}'} |"
        )
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Loop amplifier output range and hold PMOS threshold.")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at a time")
    parser.add_argument("--sizing", action="append", choices=list(SIZINGS),
                        help="amplifier sizing to run, repeatable (all of them by default)")
    arguments = parser.parse_args()
    sizings = arguments.sizing or list(SIZINGS)

    version = ngspice.version()
    amplifiers, thresholds = headroom_tables(sizings, arguments.workers)
    lines = [
        "# Loop amplifier output range and hold PMOS threshold",
        "",
        f"Generated by `{COMMAND}` with {version}. Edits are overwritten.",
        "",
        f"Output range of a five-transistor loop amplifier with its inputs at {REFERENCE_TAP:g} VDDL and its output "
        f"unloaded. The range is bounded by the outputs at which m2 (output-side pair NMOS) and m4 (PMOS load) reach "
        f"|Vds| = |Vdsat|, with Vdsat the PSP quantity {SATURATION_QUANTITY}. The half-gain and 10% points are where "
        f"|dVout/dVin| falls to {RANGE_FRACTION:g} and {INFO_FRACTION:g} of its peak. All come from a "
        f"{DIFF_STEP * 1e3:g} mV sweep of the differential input over +-{DIFF_SPAN:g} V. The edge checks give "
        f"|Vds| - |Vdsat| in an operating-point run at each found edge.",
    ]
    for name in sizings:
        lines += ["", f"## {name}: {SIZINGS[name].describe()}", "", amplifier_markdown(amplifiers[name])]
    lines += [
        "", "## Hold PMOS threshold", "",
        f"|Vth| of sg13_lv_pmos {HOLD_W_UM:g}/{HOLD_L_UM:g} um (bulk at source) at Id = "
        f"{CURRENT_PER_SQUARE * 1e9:g} nA W/L and |Vds| = {HOLD_VSD * 1e3:g} mV.",
        "", threshold_markdown(thresholds),
    ]
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
