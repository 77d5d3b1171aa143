import copy
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from pasizer import PasizerError, chain, tables, units
from pasizer import design as design_file
from pasizer.model import Budget, Model, Sizes, fingers
from pasizer.network import Network
from pasizer.spice import DRIVER_FINGER_MAX_UM, finger_count

# OPERATING POINT AND WORST CASE
DUTY = 0.25  # the loop's lock point, set by the reference tap
VDS_DUTY = 0.30
VDS_SUPPLY_STEP = 0.05  # aggressor high
VDS_LIMIT = 1.5
VDS_ALLOWANCE = 0.005  # kept free by the search for rounding to the layout grid
VDS_SEARCHED = 2  # worst conditions of the RC-edge gate, held through the search; all are checked at the end
RATIOS = (1.5, 2.0, 3.0)
SEARCH_RATIO = 2.0  # W2/W1 while M1 and the taper are searched; the ratio is chosen at the end
SWEEP = np.round(np.arange(0.10, 0.4501, 0.01), 2)
CONDITIONS = tuple((corner, temp) for corner in tables.CORNERS for temp in tables.TEMPS)
BOUNDS = {"rl_ohm": (100.0, 5000.0)}
LOAD_POINTS = 9  # over the load's bounds, where it is solved for the target with G1 held

# RULES ON THE CHAIN
GATE_DUTY = 0.20  # narrowest pulse of the shape rule, and the hardest
GATE_SHARE = chain.EDGE_HIGH  # level of the shape rule, times VDD
SHAPE_DUTIES = (GATE_DUTY, DUTY, 0.30)
SHARE_LIMIT = chain.HIGH_SHARE
ENVELOPE_STEP_V = 0.01
ENVELOPE_LIMIT = 0.015  # change of the drain swing per ENVELOPE_STEP_V of VDDL
ENVELOPE_LOST = 1.0  # where the pulse vanishes as VDDL moves
RANGE_CONDITION = ("tt", 27)
RANGE_LIMITS = (0.15, 0.45)
RULES = ("pout", "share", "envelope", "range")
OPTIMISED = (("tt", 27), ("ss", 0), ("ss", 27), ("ss", 85))  # where the duty is held to DUTY_TARGET
SHAPE_SEARCHED = ("ff", 85)  # where the shape rule is tightest besides the slow corner
SLOW_SEARCHED = (0, 85)  # slow temperatures that the search holds the target at; all three are checked at the end
ENVELOPE_SEARCHED = (0, 85)

# DUTY SEARCH
SEARCH_POINTS = 13  # VCTRL from 0 V to VDD
SEARCH_ROUNDS = 5
HINT_SPAN_V = 0.06  # either side of the VCTRL found last time at the same condition
BORROWED_SPAN_V = 0.1  # the same, for a hint taken from the nearest condition already run
DUTY_TARGET = 0.004  # the search stops inside it
SEARCH_TARGET = 0.01  # the same, for the search over M1 and the taper
DUTY_TOLERANCE = 0.01  # the nearest run within it stands for the duty, as G1's edge can step
RANGE_REFINE = 7  # lanes inside the bracket where the first pulse appears
RANGE_ROUNDS = 1
SWEEP_LANES = 12  # tt 27 C, from below the first pulse to VCTRL = VDD, for the optimum duty
SWEEP_BELOW_V = 0.1

# M1 AND THE TAPER
# Stage 1 stays as the rise-time study drew it, because the starved edge and its load set the control
# range. Stage 2 keeps equal NMOS and PMOS widths, which puts its threshold low on that slow edge.
SECOND_RATIO = 1.0
PMOS_RATIO = 2.0
SKEW_STAGE = 3  # its PMOS ratio moves the forced duty range
START = {"w1_um": 20.0, "second_wn_um": 1.5, "last_wn_um": 9.0, "skew": 2.5}
START_RL_OHM = 800.0
STEPS = {"w1_um": 1.4, "second_wn_um": 1.5, "last_wn_um": 1.5, "skew": 0.5}  # factor on a width, added to the ratio
LIMITS = {"w1_um": (4.0, 60.0), "second_wn_um": (0.6, 4.0), "last_wn_um": (2.0, 24.0), "skew": (1.0, 4.0)}
ORDER = ("last_wn_um", "w1_um", "skew", "second_wn_um")
EVALUATIONS = 2  # points of the coordinate search after its start
SEARCH_PASSES = 2


def switch_fingers(w1_um, ratio):
    """W1 on the layout grid, and the finger counts of M1 and M2 with fingers of one width, so that W2/W1
    stays exactly the ratio."""
    count = fingers(w1_um)
    if not float(count * ratio).is_integer():
        count += 1
    finger = round(w1_um / count, 2)
    return round(count * finger, 2), count, round(count * ratio)


def driver_width(width_um):
    """A driver width in equal fingers of at most DRIVER_FINGER_MAX_UM, each on the 0.01 um grid."""
    count = finger_count(width_um, DRIVER_FINGER_MAX_UM)
    return round(count * round(width_um / count, 2), 2)


@dataclass(frozen=True)
class Candidate:
    """M1, stage 2 and the last stage's NMOS with the stages between on a geometric taper, and stage 3's
    PMOS ratio."""

    w1_um: float
    second_wn_um: float
    last_wn_um: float
    skew: float

    def widths(self, first_wn_um, first_wp_um, count):
        step = (self.last_wn_um / self.second_wn_um) ** (1 / (count - 2))
        wn = [first_wn_um] + [driver_width(self.second_wn_um * step**index) for index in range(count - 1)]
        ratios = [SECOND_RATIO] + [self.skew if stage == SKEW_STAGE else PMOS_RATIO for stage in range(3, count + 1)]
        wp = [first_wp_um] + [driver_width(width * ratio) for width, ratio in zip(wn[1:], ratios)]
        return tuple(wn), tuple(wp)

    def moved(self, name, direction, scale=1.0):
        """One step of the search along one parameter, or None where it leaves its limits."""
        value = getattr(self, name)
        if name == "skew":
            value = round(value + direction * STEPS[name] * scale, 3)
        else:
            value = round(value * STEPS[name] ** (direction * scale), 3)
        low, high = LIMITS[name]
        if not low <= value <= high:
            return None
        return replace(self, **{name: value})


# DUTY SEARCH
def clean(run):
    return len(run.g1.pulses) == 1


def bracket(runs, duty):
    """The first pair of runs, in order of VCTRL, whose duties enclose the duty with a clean pulse above it."""
    ordered = sorted(runs, key=lambda run: run.vctrl)
    for low, high in zip(ordered, ordered[1:]):
        if low.duty < duty <= high.duty and clean(high):
            return low, high
    return None


def search(chain_run, duties, swept=(), hint=None, target=None, span=HINT_SPAN_V):
    """The run at each duty, or None where the chain makes no clean pulse within DUTY_TOLERANCE of it.

    Lanes either side of a hint give each duty its bracket, and a sweep of VCTRL from 0 V to VDD does
    where they do not (unless `swept` already holds one); regula falsi rounds then run every duty at once.
    """
    vdd = chain_run.vdd
    runs = list(swept)
    if hint and not swept:
        lanes = sorted({min(max(control + side, 0.0), vdd) for control in hint.values()
                        for side in (-span, 0.0, span)})
        runs += chain_run.integrate(lanes)
    if not swept and any(bracket(runs, duty) is None for duty in duties):
        runs += chain_run.integrate(np.linspace(0.0, vdd, SEARCH_POINTS))

    brackets = {duty: bracket(runs, duty) for duty in duties}
    best = {duty: min((run for run in pair if clean(run)), key=lambda run: abs(run.duty - duty))
            for duty, pair in brackets.items() if pair}
    for _ in range(SEARCH_ROUNDS):
        pending = [duty for duty in best if abs(best[duty].duty - duty) > (DUTY_TARGET if target is None else target)]
        if not pending:
            break
        trials = []
        for duty in pending:
            low, high = brackets[duty]
            # Halved where the pulse only appears inside the bracket, and clipped elsewhere, so that a
            # bracket on a steep step still shrinks every round
            fraction = 0.5
            if clean(low):
                fraction = min(max((duty - low.duty) / (high.duty - low.duty), 0.1), 0.9)
            trials.append(low.vctrl + fraction * (high.vctrl - low.vctrl))
        for duty, run in zip(pending, chain_run.integrate(trials)):
            low, high = brackets[duty]
            brackets[duty] = (low, run) if run.duty >= duty and clean(run) else (run, high)
            if clean(run) and abs(run.duty - duty) < abs(best[duty].duty - duty):
                best[duty] = run
    return {duty: best[duty] if duty in best and abs(best[duty].duty - duty) <= DUTY_TOLERANCE else None
            for duty in duties}


def forced_range(chain_run):
    """The lowest duty of a clean pulse and the highest, with VCTRL from 0 V to VDD, and every run made."""
    controls = np.linspace(0.0, chain_run.vdd, SEARCH_POINTS)
    runs = chain_run.integrate(controls)
    first = next((index for index, run in enumerate(runs) if clean(run)), None)
    if first is None:
        return None, None, runs
    if first > 0:
        low, high = controls[first - 1], controls[first]
        for _ in range(RANGE_ROUNDS):
            lanes = np.linspace(low, high, RANGE_REFINE + 2)[1:-1]
            more = chain_run.integrate(lanes)
            runs += more
            appears = next((index for index, run in enumerate(more) if clean(run)), None)
            if appears is None:
                low = lanes[-1]
            else:
                high = lanes[appears]
                low = lanes[appears - 1] if appears else low
    duties = [run.duty for run in runs if clean(run)]
    return min(duties), max(duties), runs


# RULE FIGURES
def lowest_share(shares):
    """The least share of the pulse width above GATE_SHARE times VDD, as (share, corner, temp, duty).

    `shares` maps (corner, temp) to {duty: share}; a duty the chain cannot make holds None and counts as 0.
    """
    if not shares:
        raise PasizerError("no condition holds a G1 share")
    found = None
    for (corner, temp), values in shares.items():
        for duty, value in values.items():
            value = 0.0 if value is None else value
            if found is None or value < found[0]:
                found = (value, corner, temp, duty)
    return found


def largest_envelope(envelopes):
    """The largest envelope change per step of VDDL, as (change, corner, temp); None cannot be decided."""
    if not envelopes:
        raise PasizerError("no condition holds an envelope figure")
    found = None
    for (corner, temp), value in envelopes.items():
        value = math.inf if value is None else value
        if found is None or value > found[0]:
            found = (value, corner, temp)
    return found


def envelope_change(swings):
    """The larger change of the drain swing, relative to the centre, from VDDL moved down and up one step."""
    low, centre, high = swings
    if not centre > 0:
        raise PasizerError(f"the drain swing at the loaded VDDL is {centre!r}")
    return max(abs(high - centre), abs(centre - low)) / centre


def share_miss(share):
    value, corner, temp, duty = share
    if value >= SHARE_LIMIT - chain.SHARE_TOLERANCE:
        return None
    where = f"{corner} {temp} C and {duty:.0%} duty"
    if value <= 0:
        return (f"G1 never stays above {GATE_SHARE:.0%} of VDD at {where} (or the chain makes no clean pulse "
                f"there), against two thirds of its width")
    return (f"G1 stays above {GATE_SHARE:.0%} of VDD for {value:.1%} of its width at {where}, "
            f"{(SHARE_LIMIT - value) * 100:.1f} points short of two thirds")


def envelope_miss(envelope):
    value, corner, temp = envelope
    if value <= ENVELOPE_LIMIT:
        return None
    if math.isinf(value):
        return f"the envelope cannot be taken at {corner} {temp} C, where the chain makes no clean 25% pulse"
    return (f"the envelope moves by {value:.2%} per {ENVELOPE_STEP_V * 1e3:g} mV of VDDL at {corner} {temp} C, "
            f"{(value - ENVELOPE_LIMIT) * 100:.2f} points over the {ENVELOPE_LIMIT:.1%} limit")


def range_miss(low, high):
    corner, temp = RANGE_CONDITION
    if low is None:
        return f"the chain makes no clean pulse at {corner} {temp} C with VCTRL from 0 V to VDD"
    short = []
    if low > RANGE_LIMITS[0]:
        short.append(f"its lowest duty is {low:.1%}, {(low - RANGE_LIMITS[0]) * 100:.1f} points above "
                     f"{RANGE_LIMITS[0]:.0%}")
    if high < RANGE_LIMITS[1]:
        short.append(f"its highest is {high:.1%}, {(RANGE_LIMITS[1] - high) * 100:.1f} points short of "
                     f"{RANGE_LIMITS[1]:.0%}")
    if not short:
        return None
    return f"the forced duty at {corner} {temp} C misses its range: " + " and ".join(short)


def shortfalls(share=None, envelope=None, forced=None):
    """Each rule's distance past its limit, relative to the limit, for the taper search; 0 where it holds."""
    found = {}
    if share is not None:
        found["share"] = max(0.0, (SHARE_LIMIT - share) / SHARE_LIMIT)
    if envelope is not None:
        found["envelope"] = 1.0 if math.isinf(envelope) else max(0.0, envelope / ENVELOPE_LIMIT - 1)
    if forced is not None:
        low, high = forced
        found["range"] = (1.0 if low is None else max(0.0, low / RANGE_LIMITS[0] - 1)
                          + max(0.0, 1 - high / RANGE_LIMITS[1]))
    return found


# DESIGN FILE INPUTS
POWER_KEYS = ("front_end_ua", "front_end_vddl_v", "measured_last_wn_um", "measured_last_wp_um", "loop_bias_ua")


def budget_from(design):
    power = design.get("power")
    if not isinstance(power, dict):
        raise PasizerError("design file: the 'power' section is missing")
    for key in POWER_KEYS:
        value = power.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PasizerError(f"design file: 'power.{key}' must be a positive number, not {value!r}")
    return Budget(
        front_end_a=power["front_end_ua"] * 1e-6,
        front_end_vddl_v=power["front_end_vddl_v"],
        front_end_last_wn_um=power["measured_last_wn_um"],
        front_end_last_wp_um=power["measured_last_wp_um"],
        loop_bias_a=power["loop_bias_ua"] * 1e-6,
    )


def check_ranges(vdd, freq_hz, folder=tables.TABLES):
    info = tables.manifest(folder)
    low, high = info["supply_range_v"]
    if not low < vdd + VDS_SUPPLY_STEP <= high:
        raise PasizerError(f"supply {vdd:g} V (and {vdd + VDS_SUPPLY_STEP:g} V for the worst case) "
                           f"is outside the tables' range of {low:g} V to {high:g} V")
    low, high = info["freq_range_hz"]
    if not low <= freq_hz <= high:
        raise PasizerError(f"frequency {freq_hz / 1e9:g} GHz is outside the tables' range of "
                           f"{low / 1e9:g} GHz to {high / 1e9:g} GHz")


def check_allowed(allowed):
    unknown = sorted(set(allowed) - set(RULES))
    if unknown:
        raise PasizerError(f"--allow-miss {unknown[0]!r} names no rule; the rules are {', '.join(RULES)}")
    return frozenset(allowed)


@dataclass
class Result:
    sizes: Sizes
    taper: tuple  # (NMOS widths, PMOS widths) of every stage
    typical: object
    slow: list
    worst_vds: object
    network: object
    sweep: list
    optimum_duty: float
    shares: dict  # (corner, temp) -> {duty: share or None}
    share: tuple  # lowest_share
    envelopes: dict  # (corner, temp) -> change or None
    envelope: tuple  # largest_envelope
    forced: tuple  # lowest and highest duty at RANGE_CONDITION
    control_a: tuple  # least and largest control current from 20% to 30% over the conditions
    vctrl: dict  # (corner, temp) -> VCTRL at DUTY
    vddl_typical_v: float
    misses: dict  # rule -> text


def least_output(points):
    return min(points, key=lambda point: point.output_power_w)


def largest_vds(points):
    return max(points, key=lambda point: point.vds_peak_v)


def pout_miss(power_w, target_w):
    if power_w >= target_w * (1 - 1e-9):
        return None
    if power_w <= 0:
        return f"no Pout at the slow corner within the {VDS_LIMIT:g} V drain bound"
    return (f"Pout at the slow corner reaches {units.dbm(power_w):.2f} dBm within the {VDS_LIMIT:g} V drain bound, "
            f"{units.dbm(target_w) - units.dbm(power_w):.2f} dB short of the {units.dbm(target_w):.2f} dBm target")


class Sizer:
    def __init__(self, target_w, vdd, freq_hz, design, folder=tables.TABLES, allowed=()):
        self.target_w = target_w
        self.vdd = vdd
        self.freq_hz = freq_hz
        self.folder = folder
        self.allowed = check_allowed(allowed)
        self.base = chain.driver_from(design)
        self.model = Model(freq_hz, vdd, budget_from(design), folder=folder, driver=self.base)
        self.edge_model = Model(freq_hz, vdd, budget_from(design), folder=folder)

        # Every table up front, so a missing or garbled one is named rather than taken for an infeasible size
        for device in tables.DEVICES:
            for corner in tables.CORNERS:
                for temp in tables.TEMPS:
                    tables.load(device, corner, temp, folder)
        self.driver_l_um = float(design["driver"]["l_um"])
        self.hints = {}  # (corner, temp, vdd) -> {duty: VCTRL}
        self.merits = {}
        self.chains = {}  # (driver, corner, temp, vdd) -> chain
        self.runs = {}  # the same -> {duty: run or None}
        self.ranges = {}  # the same -> forced_range
        self.taper_ranges = {}  # driver without its switch pair -> lowest and highest forced duty
        self.ranked = None  # conditions of the largest Vds, ranked once on the first sizes weighed

    # CHAIN RUNS
    def driver(self, candidate, ratio):
        wn, wp = candidate.widths(self.base.stages_wn[0], self.base.stages_wp[0], len(self.base.stages_wn))
        w1, _, _ = switch_fingers(candidate.w1_um, ratio)
        return replace(self.base, stages_wn=wn, stages_wp=wp, w1=w1, w2=w1 * ratio)

    def sizes(self, candidate, ratio, rl_ohm=START_RL_OHM):
        driver = self.driver(candidate, ratio)
        return Sizes(driver.w1, ratio, rl_ohm, driver.stages_wn[-1], driver.stages_wp[-1], self.driver_l_um)

    def chain_at(self, driver, corner, temp, vdd=None):
        key = (driver, corner, temp, round(self.vdd if vdd is None else vdd, 6))
        if key not in self.chains:
            self.chains[key] = chain.Chain(driver, corner, temp, key[3], self.freq_hz, self.folder)
        return self.chains[key]

    def forget(self, keep):
        """Chains and their runs of every driver but `keep` are dropped, to bound the memory."""
        self.chains = {key: value for key, value in self.chains.items() if key[0] == keep}
        self.runs = {key: value for key, value in self.runs.items() if key[0] == keep}
        self.ranges = {key: value for key, value in self.ranges.items() if key[0] == keep}

    def pulses(self, chain_run, duties, swept=(), target=None):
        """The runs at each duty, kept with the chain so that a later call at the same duties reuses them."""
        key = (chain_run.driver, chain_run.corner, chain_run.temp, round(chain_run.vdd, 6))
        kept = self.runs.setdefault(key, {})
        goal = DUTY_TARGET if target is None else target
        wanted = [duty for duty in duties if duty not in kept or
                  (kept[duty] is not None and abs(kept[duty].duty - duty) > goal)]
        if wanted:
            hint_key = key[1:]
            hint, span = self.hints.get(hint_key), HINT_SPAN_V
            if not hint:
                hint, span = self.borrowed(*hint_key), BORROWED_SPAN_V
            found = search(chain_run, wanted, swept, hint, target, span)
            self.hints.setdefault(hint_key, {}).update({duty: run.vctrl for duty, run in found.items() if run})
            kept.update(found)
        return {duty: kept[duty] for duty in duties}

    def borrowed(self, corner, temp, vdd):
        """The hint of the nearest temperature of the same corner already run, or of tt at this temperature."""
        near = sorted((abs(other - temp), other) for other in tables.TEMPS if other != temp)
        for candidate in [(corner, other, vdd) for _, other in near] + [("tt", temp, vdd)]:
            if self.hints.get(candidate):
                return self.hints[candidate]
        return None

    def forced(self, chain_run):
        key = (chain_run.driver, chain_run.corner, chain_run.temp, round(chain_run.vdd, 6))
        if key not in self.ranges:
            self.ranges[key] = forced_range(chain_run)
        return self.ranges[key]

    def envelope_runs(self, chain_run, centre):
        return [chain_run.integrate([centre.vctrl], vddl=centre.vddl + side)[0]
                for side in (-ENVELOPE_STEP_V, ENVELOPE_STEP_V)]

    def envelope(self, sizes, corner, temp, centre, runs, passes=None):
        low, high = runs
        if not (clean(low) and clean(high)):
            return ENVELOPE_LOST
        return envelope_change([self.model.point(sizes, corner, temp, self.vdd, DUTY, passes=passes,
                                                 chained=run).swing_v for run in (low, centre, high)])

    # LOAD AND VDS
    def vds_points(self, sizes, conditions=CONDITIONS, passes=None):
        # The RC-edge gate reaches the rail sooner than the chain's, so its swing and Vds read high
        return [self.edge_model.point(sizes, corner, temp, self.vdd + VDS_SUPPLY_STEP, VDS_DUTY, passes=passes)
                for corner, temp in conditions]

    def vds_ranked(self, sizes):
        """The conditions of the largest Vds with the RC-edge gate, worst first, at the start's load.

        The order hardly moves with the sizes, so the search ranks them once; the final load is checked
        at every condition.
        """
        points = self.vds_points(replace(sizes, rl_ohm=START_RL_OHM), passes=0)
        return [(point.corner, point.temp) for point in sorted(points, key=lambda point: -point.vds_peak_v)]

    def slow_points(self, sizes, slow_runs, passes=None):
        return [self.model.point(sizes, "ss", temp, self.vdd, DUTY, passes=passes, chained=run)
                for temp, run in slow_runs]

    def load_choice(self, sizes, slow_runs, passes=None, conditions=None):
        """The largest load below the Vds bound that puts the least slow Pout at the target, with G1 held.

        The bound is held at `conditions`, by default the VDS_SEARCHED worst of vds_ranked. Returns those
        sizes (None where no load reaches the target) and the load of the largest slow Pout within the
        bound, with that Pout.
        """
        if conditions is None:
            if self.ranked is None:
                self.ranked = self.vds_ranked(sizes)
            conditions = self.ranked[:VDS_SEARCHED]

        # Vds always with the drain's harmonic ripple, which adds a tenth of a volt or more to a wide switch
        # pair; a drain with no solution counts as past the bound
        def margin(log_rl):
            try:
                points = self.vds_points(replace(sizes, rl_ohm=math.exp(log_rl)), conditions)
            except PasizerError:
                return -1.0
            return VDS_LIMIT - VDS_ALLOWANCE - largest_vds(points).vds_peak_v

        def power(log_rl):
            return least_output(self.slow_points(replace(sizes, rl_ohm=math.exp(log_rl)), slow_runs, passes)
                                ).output_power_w

        loads = list(np.linspace(*np.log(BOUNDS["rl_ohm"]), LOAD_POINTS))
        margins = [margin(value) for value in loads]
        if margins[0] < 0:
            return None, replace(sizes, rl_ohm=BOUNDS["rl_ohm"][0]), 0.0
        # The drain solution turns unreliable well past the bound, so the bound is taken at its first crossing
        inside = next((index - 1 for index, value in enumerate(margins) if value < 0), len(loads) - 1)
        if inside + 1 < len(loads):
            loads = loads[:inside + 1] + [optimize.brentq(margin, loads[inside], loads[inside + 1], xtol=1e-3)]
        powers = [power(value) for value in loads]
        best = int(np.argmax(powers))
        largest = replace(sizes, rl_ohm=math.exp(loads[best]))
        excess = [10 * math.log10(value / self.target_w) if value > 0 else -math.inf for value in powers]
        crossings = [index for index in range(len(loads) - 1) if (excess[index] >= 0) != (excess[index + 1] >= 0)]
        if crossings:
            index = crossings[-1]
            root = optimize.brentq(lambda value: 10 * math.log10(power(value) / self.target_w),
                                   loads[index], loads[index + 1], xtol=1e-5)
            return replace(sizes, rl_ohm=math.exp(root)), largest, powers[best]
        if excess[-1] >= 0:
            return replace(sizes, rl_ohm=math.exp(loads[-1])), largest, powers[best]
        return None, largest, powers[best]

    # SEARCH
    def merit(self, candidate, ratio):
        """Efficiency at tt 27 C where the target and every rule held by the search are met; below zero by
        the summed shortfall where a shape or envelope rule misses, below -100 by the dB missing where the
        target does, and below -1000 where the forced range misses.

        The chain runs at tt 27 C, at the slow corner's ends of temperature and at the shape rule's searched
        condition; a rule that is allowed to miss is left out, except that the target is always sought first.
        """
        key = (candidate, ratio)
        if key in self.merits:
            return self.merits[key]
        try:
            value = self.weigh(candidate, ratio)
        except PasizerError:
            value = -math.inf
        self.merits[key] = value
        return value

    def weigh(self, candidate, ratio):
        driver = self.driver(candidate, ratio)
        share_held = "share" not in self.allowed
        slow, slow_chains = {}, {}
        for temp in SLOW_SEARCHED:
            slow_chains[temp] = self.chain_at(driver, "ss", temp)
            slow[temp] = self.pulses(slow_chains[temp], SHAPE_DUTIES if share_held else (DUTY,), target=SEARCH_TARGET)
            if slow[temp][DUTY] is None:
                return -math.inf
        loaded, _, power = self.load_choice(self.sizes(candidate, ratio),
                                            [(temp, found[DUTY]) for temp, found in slow.items()], passes=0)

        # The forced range hardly moves with M1, so the search takes it once for each taper
        forced, swept = None, ()
        if "range" not in self.allowed:
            taper = replace(driver, w1=1.0, w2=1.0)
            if taper not in self.taper_ranges:
                low, high, swept = self.forced(self.chain_at(driver, *RANGE_CONDITION))
                self.taper_ranges[taper] = (low, high)
            forced = self.taper_ranges[taper]
            missed = shortfalls(forced=forced)["range"]
            if missed > 0:
                return -1000.0 - missed
        if loaded is None:
            return -100.0 + (units.dbm(power) - units.dbm(self.target_w) if power > 0 else -100.0)

        shares, envelope = {}, None
        if share_held:
            shares = {("ss", temp): {duty: run and run.g1.lowest_high_share for duty, run in found.items()}
                      for temp, found in slow.items()}
            found = self.pulses(self.chain_at(driver, *SHAPE_SEARCHED), SHAPE_DUTIES, target=SEARCH_TARGET)
            shares[SHAPE_SEARCHED] = {duty: run and run.g1.lowest_high_share for duty, run in found.items()}
        if "envelope" not in self.allowed:
            envelope = max(self.envelope(loaded, "ss", temp, slow[temp][DUTY],
                                         self.envelope_runs(slow_chains[temp], slow[temp][DUTY]), passes=0)
                           for temp in ENVELOPE_SEARCHED)
        missed = sum(shortfalls(share=lowest_share(shares)[0] if shares else None, envelope=envelope).values())
        if missed > 0:
            return -1.0 - missed
        typical = self.pulses(self.chain_at(driver, *RANGE_CONDITION), [DUTY], swept, SEARCH_TARGET)[DUTY]
        if typical is None:
            return -math.inf
        return self.model.point(loaded, "tt", 27, self.vdd, DUTY, passes=0, chained=typical).global_efficiency

    def ratio_for(self, candidate):
        """The ratio W2/W1 that weighs best with the G1 that the search ran at SEARCH_RATIO.

        M2 loads G1 only through the node between the pair, so G1 is taken as it is for every ratio.
        """
        driver = self.driver(candidate, SEARCH_RATIO)
        slow = [(temp, self.pulses(self.chain_at(driver, "ss", temp), [DUTY], target=SEARCH_TARGET)[DUTY])
                for temp in SLOW_SEARCHED]
        typical = self.pulses(self.chain_at(driver, *RANGE_CONDITION), [DUTY], target=SEARCH_TARGET)[DUTY]
        if typical is None or any(run is None for _, run in slow):
            return SEARCH_RATIO

        def weight(ratio):
            loaded, _, power = self.load_choice(self.sizes(candidate, ratio), slow, passes=0)
            if loaded is None:
                return units.dbm(power) - 100.0 if power > 0 else -math.inf
            return self.model.point(loaded, "tt", 27, self.vdd, DUTY, passes=0, chained=typical).global_efficiency

        return max(RATIOS, key=weight)

    def search_switch_and_taper(self):
        """A coordinate search along M1 and each taper parameter in turn, for a fixed number of points, with
        the steps halved on the second pass. Returns the best point and the ratio W2/W1 chosen for it."""
        best, ratio = Candidate(**START), SEARCH_RATIO
        merit = self.merit(best, ratio)
        count = 0
        for number in range(SEARCH_PASSES):
            for name in ORDER:
                for direction in (1, -1):
                    trial = best.moved(name, direction, 0.5**number)
                    if count == EVALUATIONS or trial is None or trial == best:
                        continue
                    count += 1
                    value = self.merit(trial, ratio)
                    self.forget(self.driver(trial if value > merit else best, ratio))
                    if value > merit:
                        best, merit = trial, value
                        break
        return best, self.ratio_for(best)

    # WHOLE RUN
    def size(self):
        candidate, ratio = self.search_switch_and_taper()
        result = self.report(candidate, ratio)
        margin = VDS_LIMIT - result.worst_vds.vds_peak_v
        if margin < 0:
            raise PasizerError(f"the rounded sizes break the {VDS_LIMIT:g} V drain bound by {margin * -1e3:.1f} mV "
                               f"at {result.worst_vds.corner} {result.worst_vds.temp} C")
        held = [rule for rule in RULES if rule in result.misses and rule not in self.allowed]
        if held:
            texts = [result.misses[rule] for rule in held]
            if held[0] == "pout":
                texts[0] = (f"a Pout of {units.dbm(self.target_w):.2f} dBm cannot be reached at the slow corner "
                            f"within the {VDS_LIMIT:g} V drain bound; the largest reachable is "
                            f"{units.dbm(least_output(result.slow).output_power_w):.2f} dBm")
            raise PasizerError("; ".join(texts))
        return result

    def report(self, candidate, ratio):
        """Every rule at every condition with M1 and the taper found, and the load solved for the target."""
        driver = self.driver(candidate, ratio)
        runs, envelope_runs = {}, {}
        forced, typical_chain = (None, None), None
        # tt first, each condition borrowing its start from one already run
        for corner, temp in sorted(CONDITIONS, key=lambda condition: condition != RANGE_CONDITION):
            chain_run = self.chain_at(driver, corner, temp)
            swept = ()
            if (corner, temp) == RANGE_CONDITION:
                low, high, swept = self.forced(chain_run)
                forced, typical_chain = (low, high), chain_run
            found = self.pulses(chain_run, SHAPE_DUTIES, swept, SEARCH_TARGET)
            if (corner, temp) in OPTIMISED:
                found.update(self.pulses(chain_run, [DUTY]))
            runs[(corner, temp)] = found
            envelope_runs[(corner, temp)] = found[DUTY] and self.envelope_runs(chain_run, found[DUTY])
        for corner, temp in OPTIMISED:
            if runs[(corner, temp)][DUTY] is None:
                raise PasizerError(f"the driver chain makes no clean {DUTY:.0%} pulse at {corner} {temp} C")

        # The load for the target with the final G1, or for the largest slow Pout where the target is out of
        # reach. The bound is held at the worst conditions, and once more with a condition that the load breaks.
        slow_runs = [(temp, runs[("ss", temp)][DUTY]) for temp in tables.TEMPS]
        held = self.vds_ranked(self.sizes(candidate, ratio))[:VDS_SEARCHED]
        for _ in range(2):
            loaded, largest, _ = self.load_choice(self.sizes(candidate, ratio), slow_runs, conditions=held)
            sizes = replace(loaded or largest, rl_ohm=round((loaded or largest).rl_ohm, 1))
            vds = self.vds_points(sizes)
            worst = largest_vds(vds)
            if worst.vds_peak_v <= VDS_LIMIT or (worst.corner, worst.temp) in held:
                break
            held = held + [(worst.corner, worst.temp)]
        typical = self.model.point(sizes, "tt", 27, self.vdd, DUTY, chained=runs[RANGE_CONDITION][DUTY])
        slow = self.slow_points(sizes, slow_runs)

        shares = {condition: {duty: run and run.g1.lowest_high_share for duty, run in found.items()}
                  for condition, found in runs.items()}
        envelopes = {condition: self.envelope(sizes, *condition, found[DUTY], envelope_runs[condition])
                     if found[DUTY] else None for condition, found in runs.items()}
        share, envelope = lowest_share(shares), largest_envelope(envelopes)
        currents = [run.control_current_a for found in runs.values() for duty, run in found.items()
                    if run and duty in (SHAPE_DUTIES[0], SHAPE_DUTIES[-1])]
        misses = {rule: text for rule, text in (
            ("pout", pout_miss(least_output(slow).output_power_w, self.target_w)), ("share", share_miss(share)),
            ("envelope", envelope_miss(envelope)), ("range", range_miss(*forced))) if text}

        sweep = self.duty_sweep(sizes, typical_chain, runs[RANGE_CONDITION])
        return Result(sizes, (driver.stages_wn, driver.stages_wp), typical, slow, largest_vds(vds),
                      self.model.network(sizes), sweep, optimum_duty(sweep), shares, share, envelopes, envelope,
                      forced, (min(currents, default=0.0), max(currents, default=0.0)),
                      {condition: found[DUTY] and found[DUTY].vctrl for condition, found in runs.items()},
                      runs[RANGE_CONDITION][DUTY].vddl, misses)

    def duty_sweep(self, sizes, chain_run, found):
        """Global efficiency against duty at tt 27 C, from VCTRL lanes between the first pulse and VDD."""
        start = max(0.0, min((run.vctrl for run in found.values() if run), default=0.0) - SWEEP_BELOW_V)
        sweep = []
        for run in chain_run.integrate(np.linspace(start, self.vdd, SWEEP_LANES)):
            if clean(run):
                try:
                    sweep.append((run.duty, self.model.point(sizes, "tt", 27, self.vdd, run.duty, chained=run)))
                except PasizerError:
                    continue
        return sorted(sweep, key=lambda item: item[0])


def optimum_duty(sweep):
    """Duty of the largest global efficiency, refined by a parabola through the best three points."""
    if len(sweep) < 3:
        raise PasizerError("the duty sweep has fewer than three points")
    duties = np.array([duty for duty, _ in sweep])
    values = np.array([point.global_efficiency for _, point in sweep])
    best = int(np.argmax(values))
    if best == 0 or best == len(values) - 1:
        return float(duties[best])
    a, b, _ = np.polyfit(duties[best - 1:best + 2], values[best - 1:best + 2], 2)
    return float(-b / (2 * a)) if a < 0 else float(duties[best])


# OUTPUT
def condition_name(corner, temp):
    return f"{corner} {temp} C"


def vctrl_span(result):
    values = [value for value in result.vctrl.values() if value is not None]
    return (min(values), max(values)) if values else (math.nan, math.nan)


def updated_design(design, result, target_w, vdd, freq_hz, command, allowed=()):
    sizes = result.sizes
    wn, wp = result.taper
    data = copy.deepcopy(design)
    data["origin"] = (f"switch pair, driver stages 2 to {len(wn)} and drain network from `{command}` with the "
                      "driver chain model; the NAND, the first driver stage and the control stage from the "
                      "rise-time study")
    data["vdd_v"] = vdd
    data["freq_hz"] = freq_hz
    _, fingers1, fingers2 = switch_fingers(sizes.w1_um, sizes.ratio)
    data["switch"].update({"w1_um": round(sizes.w1_um, 3), "w2_um": round(sizes.w2_um, 3),
                           "fingers1": fingers1, "fingers2": fingers2})
    data["driver"]["wn_um"] = list(wn)
    data["driver"]["wp_um"] = list(wp)
    network = result.network
    share, corner, temp, duty = result.share
    envelope, envelope_corner, envelope_temp = result.envelope
    low, high = result.forced
    data["sizing"] = {
        "command": command,
        "pout_target_dbm": round(units.dbm(target_w), 3),
        "duty": DUTY,
        "optimum_duty": round(result.optimum_duty, 3),
        "drain_load_ohm": round(sizes.rl_ohm, 1),
        "network": {**{name: round(value, 4) for name, value in network.parts().items()},
                    "q_inductor": network.q_inductor, "q_capacitor": network.q_capacitor,
                    "load_ohm": network.load_ohm, "supply_ohm": network.supply_ohm},
        "predicted": {
            "pout_dbm_tt": round(units.dbm(result.typical.output_power_w), 3),
            "pout_dbm_slow": round(units.dbm(min(point.output_power_w for point in result.slow)), 3),
            "global_efficiency_tt": round(result.typical.global_efficiency, 4),
            "drain_efficiency_tt": round(result.typical.drain_efficiency, 4),
            "swing_v_tt": round(result.typical.swing_v, 4),
            "vds_worst_v": round(result.worst_vds.vds_peak_v, 4),
            "vds_worst_at": condition_name(result.worst_vds.corner, result.worst_vds.temp),
            "g1_high_share_worst": round(share, 4),
            "g1_high_share_worst_at": f"{condition_name(corner, temp)}, {duty:.0%}",
            "envelope_per_10mv_worst": None if math.isinf(envelope) else round(envelope, 5),
            "envelope_worst_at": condition_name(envelope_corner, envelope_temp),
            "forced_duty_tt": [None if low is None else round(low, 4), None if high is None else round(high, 4)],
            "control_current_ua": [round(value * 1e6, 2) for value in result.control_a],
            "vctrl_v_at_25": [round(value, 4) for value in vctrl_span(result)],
            "vddl_v_tt": round(result.vddl_typical_v, 4),
        },
        "missed": {rule: result.misses[rule] for rule in RULES if rule in result.misses and rule in allowed},
    }
    return data


def write_design(data, path):
    design_file.validate(data)
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def table_lines(result, target_w, allowed=()):
    sizes, network, typical = result.sizes, result.network, result.typical
    slow = min(result.slow, key=lambda point: point.output_power_w)
    wn, wp = result.taper
    share, corner, temp, duty = result.share
    envelope, envelope_corner, envelope_temp = result.envelope
    low, high = result.forced

    def marked(rule, text):
        return f"{text}, missed (allowed)" if rule in result.misses and rule in allowed else text

    rows = [
        ("M1 width", f"{sizes.w1_um:.2f} um in {switch_fingers(sizes.w1_um, sizes.ratio)[1]} fingers"),
        ("M2 width", f"{sizes.w2_um:.2f} um in {switch_fingers(sizes.w1_um, sizes.ratio)[2]} fingers"),
        *((f"driver stage {stage}", f"NMOS {n:.2f} um, PMOS {p:.2f} um")
          for stage, (n, p) in enumerate(zip(wn, wp), 1)),
        ("control current, 20% to 30% over the corners",
         f"{result.control_a[0] * 1e6:.1f} uA to {result.control_a[1] * 1e6:.1f} uA"),
        ("VCTRL at 25% over the corners", "{:.3f} V to {:.3f} V".format(*vctrl_span(result))),
        ("forced duty, tt 27 C, VCTRL 0 V to VDD",
         marked("range", "no clean pulse" if low is None else f"{low:.1%} to {high:.1%}")),
        (f"G1 above {GATE_SHARE:.0%} of VDD, worst ({corner} {temp} C, {duty:.0%})",
         marked("share", f"{share:.1%} of its width")),
        (f"envelope per {ENVELOPE_STEP_V * 1e3:g} mV of VDDL, worst ({envelope_corner} {envelope_temp} C)",
         marked("envelope", "not taken" if math.isinf(envelope) else f"{envelope:.2%}")),
        ("loaded VDDL, tt 27 C", f"{result.vddl_typical_v:.3f} V"),
        ("duty at lock", f"{DUTY:.0%}"),
        ("optimum duty (tt 27 C)", f"{result.optimum_duty:.1%}"),
        ("drain load", f"{sizes.rl_ohm:.0f} ohm"),
        ("feed inductor, drain to VDD", f"{network.ld_h * 1e9:.2f} nH (Q {network.q_inductor:g})"),
        ("shunt capacitor at the drain", f"{network.cp_f * 1e12:.3f} pF (Q {network.q_capacitor:g})"),
        ("series inductor to the load", f"{network.ls_h * 1e9:.2f} nH (Q {network.q_inductor:g})"),
        ("DC block in series", f"{network.cb_f * 1e12:.3f} pF (Q {network.q_capacitor:g})"),
        ("network efficiency", f"{network.efficiency:.1%}"),
        ("Pout target", f"{units.dbm(target_w):.2f} dBm"),
        ("Pout, tt 27 C", f"{units.dbm(typical.output_power_w):.2f} dBm"),
        (f"Pout, ss {slow.temp} C (slow)", marked("pout", f"{units.dbm(slow.output_power_w):.2f} dBm")),
        ("drain swing, tt 27 C", f"{typical.swing_v:.3f} V"),
        ("drain efficiency, tt 27 C", f"{typical.drain_efficiency:.1%}"),
        ("global efficiency, tt 27 C", f"{typical.global_efficiency:.1%}"),
        ("H2 and H3 below the carrier, tt 27 C", f"{typical.harmonic_db[2]:.1f} dB and {typical.harmonic_db[3]:.1f} dB"),
        (f"largest Vds, {result.worst_vds.corner} {result.worst_vds.temp} C, "
         f"{VDS_DUTY:.0%}, {result.worst_vds.vdd:g} V", f"{result.worst_vds.vds_peak_v:.3f} V"),
        ("Vds margin", f"{VDS_LIMIT - result.worst_vds.vds_peak_v:.3f} V"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"{name:<{width}}  {value}" for name, value in rows]
    return lines + [f"missed (allowed): {result.misses[rule]}" for rule in RULES
                    if rule in result.misses and rule in allowed]


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    duties = [duty * 100 for duty, _ in result.sweep]
    values = [point.global_efficiency * 100 for _, point in result.sweep]
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot(duties, values, marker="o", markersize=3)
    axes.axvline(result.optimum_duty * 100, linestyle="--", color="grey")
    axes.set_xlabel("duty at G1 (%)")
    axes.set_ylabel("predicted global efficiency (%)")
    axes.set_title("pasizer size, tt 27 C, driver chain model")
    axes.grid(True, alpha=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


# READING BACK
def sized(design):
    """The sizes and the off-chip network that a sized design file holds."""
    try:
        section = design["sizing"]
        parts = section["network"]
        switch, driver = design["switch"], design["driver"]
        sizes = Sizes(float(switch["w1_um"]), float(switch["w2_um"]) / float(switch["w1_um"]),
                      float(section["drain_load_ohm"]), float(driver["wn_um"][-1]), float(driver["wp_um"][-1]),
                      float(driver["l_um"]))
        values = {name: float(parts[name]) for name in ("feed_inductor_nh", "shunt_capacitor_pf",
                                                        "series_inductor_nh", "dc_block_pf", "q_inductor",
                                                        "q_capacitor", "load_ohm", "supply_ohm")}
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise PasizerError(f"design file: the 'sizing' section is incomplete ({error})") from None
    return sizes, values


def network_of(design, model):
    """The stored network, with the drain capacitance of the stored switch pair at tt 27 C."""
    sizes, values = sized(design)
    return sizes, Network(values["feed_inductor_nh"] * 1e-9, values["shunt_capacitor_pf"] * 1e-12,
                          values["series_inductor_nh"] * 1e-9, values["dc_block_pf"] * 1e-12,
                          model.drain_capacitance(sizes, "tt", 27, model.vdd), model.freq_hz,
                          values["q_inductor"], values["q_capacitor"], values["load_ohm"], values["supply_ohm"])


def committed(design, folder=tables.TABLES):
    """The chain model at a sized design file's own supply and carrier, with the sizes and network it holds."""
    model = Model(design["freq_hz"], design["vdd_v"], budget_from(design), folder=folder,
                  driver=chain.driver_from(design))
    sizes, network = network_of(design, model)
    return model, sizes, network
