import copy
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from pasizer import PasizerError, tables, units
from pasizer import design as design_file
from pasizer.model import Budget, Model, Sizes, fingers
from pasizer.network import Network

# OPERATING POINT AND WORST CASE
DUTY = 0.25  # the loop's lock point, set by the reference tap
VDS_DUTY = 0.30
VDS_SUPPLY_STEP = 0.05  # aggressor high
VDS_LIMIT = 1.5
VDS_ALLOWANCE = 0.005  # kept free by the optimiser for rounding to the layout grid
GATE_DUTY = 0.20
GATE_SHARE = 0.9
RATIOS = (1.5, 2.0, 3.0)
SWEEP = np.round(np.arange(0.10, 0.4501, 0.01), 2)

QUICK_ITERATIONS = 25  # a feasible target converges in about 15

BOUNDS = {"w1_um": (0.5, 60.0), "rl_ohm": (100.0, 5000.0), "last_wn_um": (0.3, 8.0)}


@dataclass
class Result:
    sizes: Sizes
    typical: object
    slow: list
    worst_vds: object
    gate_check: list
    network: object
    sweep: list
    optimum_duty: float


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


class Sizer:
    def __init__(self, target_w, vdd, freq_hz, design, folder=tables.TABLES):
        self.passes = None
        self.target_w = target_w
        self.vdd = vdd
        self.design = design
        self.model = Model(freq_hz, vdd, budget_from(design), folder=folder)

        # Every table up front, so a missing or garbled one is named rather than taken for an infeasible size
        for device in tables.DEVICES:
            for corner in tables.CORNERS:
                for temp in tables.TEMPS:
                    tables.load(device, corner, temp, folder)
        self.driver_l_um = float(design["driver"]["l_um"])

    def sizes(self, vector, ratio):
        w1, rl, wn = (float(math.exp(value)) for value in vector)
        return Sizes(w1, ratio, rl, wn, 2 * wn, self.driver_l_um)

    # Figures the optimiser uses
    def slow_points(self, sizes):
        return [self.model.point(sizes, "ss", temp, self.vdd, DUTY, passes=self.passes) for temp in tables.TEMPS]

    def vds_points(self, sizes):
        return [self.model.point(sizes, corner, temp, self.vdd + VDS_SUPPLY_STEP, VDS_DUTY, passes=self.passes)
                for corner in tables.CORNERS for temp in tables.TEMPS]

    def gate_points(self, sizes):
        return [self.model.gate(sizes, "ss", temp, self.vdd, GATE_DUTY)[1] for temp in tables.TEMPS]

    def evaluate(self, sizes):
        typical = self.model.point(sizes, "tt", 27, self.vdd, DUTY, passes=self.passes)
        slow = self.slow_points(sizes)
        vds = self.vds_points(sizes)
        gates = self.gate_points(sizes)
        return {
            "efficiency": typical.global_efficiency,
            "pout_db": 10 * math.log10(min(point.output_power_w for point in slow) / self.target_w),
            "vds_margin": VDS_LIMIT - max(point.vds_peak_v for point in vds),
            "vds_margin_optimiser": VDS_LIMIT - VDS_ALLOWANCE - max(point.vds_peak_v for point in vds),
            "gate_margin": min(gates) / self.vdd - GATE_SHARE,
            "typical": typical, "slow": slow, "vds": vds, "gates": gates,
        }

    def optimise(self, ratio, start=None, iterations=60):
        cache = {}

        def figures(vector):
            key = tuple(np.round(vector, 12))
            if key not in cache:
                try:
                    cache[key] = self.evaluate(self.sizes(vector, ratio))
                except PasizerError:
                    cache[key] = None
            return cache[key]

        def objective(vector):
            result = figures(vector)
            return 1.0 if result is None else -result["efficiency"]

        def constraint(name):
            def value(vector):
                result = figures(vector)
                return -1.0 if result is None else result[name]
            return value

        start = np.log([12.0 * 2 / ratio, 800.0, 2.0]) if start is None else start
        bounds = [tuple(np.log(BOUNDS[name])) for name in ("w1_um", "rl_ohm", "last_wn_um")]
        solution = optimize.minimize(
            objective, start, method="SLSQP", bounds=bounds,
            constraints=[{"type": "eq", "fun": constraint("pout_db")},
                         {"type": "ineq", "fun": constraint("vds_margin_optimiser")},
                         {"type": "ineq", "fun": constraint("gate_margin")}],
            options={"maxiter": iterations, "ftol": 1e-6})
        result = figures(solution.x)
        feasible = (result is not None and abs(result["pout_db"]) < 0.01 and result["vds_margin"] >= -1e-4
                    and result["gate_margin"] >= -1e-4)
        return self.sizes(solution.x, ratio), result, feasible, solution.x

    def largest_output(self):
        """The largest slow-corner Pout within the Vds bound, with the widest last stage.

        Searched on the model without the harmonic ripple; at the point found, the load is
        lowered until the whole model holds the bound, and that model's Pout is returned.
        """
        best = 0.0
        wn = BOUNDS["last_wn_um"][1]
        bounds = [tuple(np.log(BOUNDS[name])) for name in ("w1_um", "rl_ohm")]
        for ratio in RATIOS:
            def sizes(vector):
                return Sizes(math.exp(vector[0]), ratio, math.exp(vector[1]), wn, 2 * wn, self.driver_l_um)

            cache = {}

            def figures(vector):
                key = (self.passes, *np.round(vector, 12))
                if key not in cache:
                    try:
                        trial = sizes(vector)
                        cache[key] = (min(point.output_power_w for point in self.slow_points(trial)),
                                      VDS_LIMIT - max(point.vds_peak_v for point in self.vds_points(trial)))
                    except PasizerError:
                        cache[key] = (1e-12, -1.0)
                return cache[key]

            self.passes = 0
            found = optimize.minimize(
                lambda vector: -units.dbm(figures(vector)[0]), np.log([20.0, 400.0]), method="SLSQP",
                bounds=bounds, constraints=[{"type": "ineq", "fun": lambda vector: figures(vector)[1]}],
                options={"maxiter": 25})
            self.passes = None
            width, load = found.x
            try:
                if figures([width, load])[1] < 0:
                    if figures([width, bounds[1][0]])[1] < 0:
                        continue
                    load = optimize.brentq(lambda value: figures([width, value])[1], bounds[1][0], load, xtol=1e-3)
            except PasizerError:
                continue
            best = max(best, figures([width, load])[0])
        return best

    def size(self):
        # Ratios compared on the model without the harmonic ripple, which is three times faster,
        # then the best one optimised again on the whole model from there
        candidates = []
        self.passes = 0
        for ratio in RATIOS:
            sizes, result, feasible, vector = self.optimise(ratio, iterations=QUICK_ITERATIONS)
            if feasible:
                candidates.append((result["efficiency"], ratio, vector))
        self.passes = None
        if candidates:
            _, ratio, vector = max(candidates, key=lambda item: item[0])
            sizes, result, feasible, _ = self.optimise(ratio, start=vector)
            candidates = [(result["efficiency"], sizes, result)] if feasible else []
        if not candidates:
            largest = self.largest_output()
            reach = f"{units.dbm(largest):.2f} dBm" if largest > 0 else "nothing"
            raise PasizerError(f"a Pout of {units.dbm(self.target_w):.2f} dBm cannot be reached at the slow corner "
                               f"within the {VDS_LIMIT:g} V drain bound; the largest reachable is {reach}")
        _, sizes, result = max(candidates, key=lambda item: item[0])
        sizes = self.rounded(sizes)
        result = self.report(sizes)
        margin = VDS_LIMIT - result.worst_vds.vds_peak_v
        if margin < 0:
            raise PasizerError(f"the rounded sizes break the {VDS_LIMIT:g} V drain bound by {-margin * 1e3:.1f} mV")
        return result

    def rounded(self, sizes):
        """Finger counts and widths on the layout grid, then the load re-solved for the target."""
        fingers1, fingers2 = fingers(sizes.w1_um), fingers(sizes.w2_um)
        w1 = round(sizes.w1_um / fingers1, 2) * fingers1
        w2 = round(sizes.w2_um / fingers2, 2) * fingers2
        wn = round(sizes.last_wn_um, 2)
        sizes = replace(sizes, w1_um=w1, ratio=w2 / w1, last_wn_um=wn, last_wp_um=2 * wn)

        def miss(log_rl):
            trial = replace(sizes, rl_ohm=math.exp(log_rl))
            slow = self.slow_points(trial)
            return 10 * math.log10(min(point.output_power_w for point in slow) / self.target_w)

        # Pout peaks against the load, so the bracket stays near the optimiser's load, on its high side
        centre = math.log(sizes.rl_ohm)
        log_rl = optimize.brentq(miss, centre - 0.2, centre + 0.2, xtol=1e-6)
        return replace(sizes, rl_ohm=round(math.exp(log_rl), 1))

    def report(self, sizes):
        figures = self.evaluate(sizes)
        sweep = []
        for duty in SWEEP:
            try:
                sweep.append((float(duty), self.model.point(sizes, "tt", 27, self.vdd, float(duty))))
            except PasizerError:
                continue
        worst = max(figures["vds"], key=lambda point: point.vds_peak_v)
        return Result(sizes, figures["typical"], figures["slow"], worst, figures["gates"],
                      self.model.network(sizes), sweep, optimum_duty(sweep))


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
def updated_design(design, result, target_w, vdd, freq_hz, command):
    sizes = result.sizes
    data = copy.deepcopy(design)
    data["origin"] = (f"switch pair, last driver stage and drain network from `{command}`; the other driver "
                      "stages and the control stage from the rise-time study")
    data["vdd_v"] = vdd
    data["freq_hz"] = freq_hz
    data["switch"].update({"w1_um": round(sizes.w1_um, 3), "w2_um": round(sizes.w2_um, 3),
                           "fingers1": fingers(sizes.w1_um), "fingers2": fingers(sizes.w2_um)})
    data["driver"]["wn_um"][-1] = sizes.last_wn_um
    data["driver"]["wp_um"][-1] = sizes.last_wp_um
    network = result.network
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
            "vds_worst_at": f"{result.worst_vds.corner} {result.worst_vds.temp} C",
        },
    }
    return data


def write_design(data, path):
    design_file.validate(data)
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def table_lines(result, target_w):
    sizes, network, typical = result.sizes, result.network, result.typical
    slow = min(result.slow, key=lambda point: point.output_power_w)
    rows = [
        ("M1 width", f"{sizes.w1_um:.2f} um in {fingers(sizes.w1_um)} fingers"),
        ("M2 width", f"{sizes.w2_um:.2f} um in {fingers(sizes.w2_um)} fingers"),
        ("last driver stage", f"NMOS {sizes.last_wn_um:.2f} um, PMOS {sizes.last_wp_um:.2f} um"),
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
        (f"Pout, ss {slow.temp} C (slow)", f"{units.dbm(slow.output_power_w):.2f} dBm"),
        ("drain swing, tt 27 C", f"{typical.swing_v:.3f} V"),
        ("drain efficiency, tt 27 C", f"{typical.drain_efficiency:.1%}"),
        ("global efficiency, tt 27 C", f"{typical.global_efficiency:.1%}"),
        ("H2 and H3 below the carrier, tt 27 C", f"{typical.harmonic_db[2]:.1f} dB and {typical.harmonic_db[3]:.1f} dB"),
        (f"largest Vds, {result.worst_vds.corner} {result.worst_vds.temp} C, "
         f"{VDS_DUTY:.0%}, {result.worst_vds.vdd:g} V", f"{result.worst_vds.vds_peak_v:.3f} V"),
        ("Vds margin", f"{VDS_LIMIT - result.worst_vds.vds_peak_v:.3f} V"),
    ]
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}}  {value}" for name, value in rows]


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
    axes.set_title("pasizer size, tt 27 C")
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
    """The model at a sized design file's own supply and carrier, with the sizes and network it holds."""
    model = Model(design["freq_hz"], design["vdd_v"], budget_from(design), folder=folder)
    sizes, network = network_of(design, model)
    return model, sizes, network
