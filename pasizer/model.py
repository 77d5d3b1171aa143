"""Global efficiency of the switch, its driver's last stage and the loop, from the device tables.

The drain follows the letter's model (pasizer.efficiency): a sinusoid about
VDD whose swing balances the switch current's fundamental against the drain
load. The switch here is the M1/M2 stack read from the tables, driven by the
gate waveform that the last driver stage makes, so the finite edge at small
duty raises the effective Ron. The network's harmonics give the drain ring.
"""

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import optimize

from pasizer import PasizerError, tables
from pasizer import network as drain_network

ANGLES = np.linspace(-math.pi, math.pi, 257)[:-1]
HARMONICS = range(2, 8)
SWITCH_L_UM = 0.13
STACK_VG = np.linspace(0.0, 1.5, 61)
STACK_VD = np.linspace(0.0, 1.5, 61)
BISECTIONS = 40
RIPPLE_PASSES = 3  # undamped; the swing settles within 1 mV
FINGER_UM = 1.5  # finger width of the drawn switch pair


def fingers(width_um):
    return max(1, round(width_um / FINGER_UM))


# REGULAR GRID
class Grid:
    """Bilinear interpolation on a regular grid, clamped at its edges."""

    def __init__(self, x, y, values):
        self.x0, self.dx, self.nx = x[0], x[1] - x[0], len(x)
        self.y0, self.dy, self.ny = y[0], y[1] - y[0], len(y)
        self.values = values

    def __call__(self, x, y):
        fx = np.clip((np.asarray(x, float) - self.x0) / self.dx, 0, self.nx - 1.000001)
        fy = np.clip((np.asarray(y, float) - self.y0) / self.dy, 0, self.ny - 1.000001)
        ix, iy = fx.astype(int), fy.astype(int)
        tx, ty = fx - ix, fy - iy
        v = self.values
        return ((1 - tx) * (1 - ty) * v[ix, iy] + tx * (1 - ty) * v[ix + 1, iy]
                + (1 - tx) * ty * v[ix, iy + 1] + tx * ty * v[ix + 1, iy + 1])


# SWITCH STACK
@lru_cache(maxsize=None)
def stack(corner, temp, ratio, cascode_gate_v, folder=tables.TABLES):
    """Current per um of M1 through M1 and M2 (ratio = W2/W1), over gate and drain voltage.

    M2's bulk is at VSS, so its threshold rises with the node X between the two.
    """
    nmos = tables.load("sg13_lv_nmos", corner, temp, folder)
    gate, drain = np.meshgrid(STACK_VG, STACK_VD, indexing="ij")
    low, high = np.zeros_like(drain), drain.copy()
    threshold0 = nmos.vth(0.0)

    def mismatch(node):
        lower = nmos.value("id", gate, node, SWITCH_L_UM)
        shift = nmos.vth(np.clip(node, 0, 1.2)) - threshold0
        upper_gate = np.clip(cascode_gate_v - node - shift, 0, 1.5)
        upper = ratio * nmos.value("id", upper_gate, drain - node, SWITCH_L_UM)
        return lower - upper

    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        below = mismatch(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    node = 0.5 * (low + high)
    current = nmos.value("id", gate, node, SWITCH_L_UM)
    return Grid(STACK_VG, STACK_VD, current), Grid(STACK_VG, STACK_VD, node)


class GateSlice:
    """The stack current along drain voltage at each angle, for one gate waveform."""

    def __init__(self, grid, gate):
        self.grid, self.gate = grid, gate
        fx = np.clip((np.asarray(gate, float) - grid.x0) / grid.dx, 0, grid.nx - 1.000001)
        ix = fx.astype(int)
        tx = (fx - ix)[:, None]
        self.rows = (1 - tx) * grid.values[ix] + tx * grid.values[ix + 1]
        self.index = np.arange(len(gate))

    def __call__(self, drain):
        grid = self.grid
        fy = np.clip((np.abs(drain) - grid.y0) / grid.dy, 0, grid.ny - 1.000001)
        iy = fy.astype(int)
        ty = fy - iy
        current = (1 - ty) * self.rows[self.index, iy] + ty * self.rows[self.index, iy + 1]
        backward = drain < 0
        if backward.any():
            # Below VSS the stack conducts backwards, with the drain as its source
            depth = np.abs(drain[backward])
            current[backward] = -grid(np.clip(self.gate[backward] + depth, 0, 1.5), depth)
        return current


def stack_current(grid, gate, drain):
    return GateSlice(grid, gate)(np.asarray(drain, float))


# GATE WAVEFORM
def gate_waveform(duty, vdd, period, rise_tau, fall_tau, angles=ANGLES):
    """G1 over one period for a pulse centred on angle 0, with RC edges.

    Returns the waveform and its peak. The input pulse is widened until the
    time above VDD/2 is the duty; a pulse that never reaches VDD/2 is refused.
    """
    target = duty * period

    def width(drive):
        peak = 1 - math.exp(-drive / rise_tau)
        if peak <= 0.5:
            return -target
        return drive + fall_tau * math.log(2 * peak) - rise_tau * math.log(2) - target

    shortest = rise_tau * math.log(2) * (1 + 1e-9)
    if width(period) < 0:
        raise PasizerError(f"the driver cannot make a {duty:.0%} pulse at G1")
    drive = optimize.brentq(width, shortest, period, xtol=1e-16)
    peak = 1 - math.exp(-drive / rise_tau)

    time = angles / (2 * math.pi) * period + drive / 2
    rising = 1 - np.exp(-np.clip(time, 0, None) / rise_tau)
    falling = peak * np.exp(-np.clip(time - drive, 0, None) / fall_tau)
    shape = np.where(time < 0, 0.0, np.where(time <= drive, rising, falling))
    return vdd * shape, vdd * peak


def trapezoid(duty, vdd, period, edge, angles=ANGLES):
    """A gate pulse with linear edges (0 to 100% in `edge`) whose half-level width is the duty."""
    time = np.abs(angles) / (2 * math.pi) * period
    half = duty * period / 2
    return vdd * np.clip(0.5 - (time - half) / edge, 0, 1)


# DRAIN SOLUTION
def fourier(values, order):
    """Complex harmonic of a waveform over ANGLES, as a cos + b sin with value a - jb."""
    if order == 0:
        return values.mean()
    return 2 * np.mean(values * np.exp(-1j * order * ANGLES))


def solve_drain(grid, width_um, gate, vdd, rl_ohm, ripple=None, phase=0.0):
    """Swing and switch current for a gate waveform, with the drain's harmonic ripple held fixed.

    The fundamental sits at `phase` from the gate pulse's centre; the swing balances
    the switch current's fundamental in that phase against the load.
    """
    cosine = np.cos(ANGLES - phase)
    ripple = np.zeros_like(ANGLES) if ripple is None else ripple
    switch = grid if isinstance(grid, GateSlice) else GateSlice(grid, gate)

    def balance(swing):
        current = width_um * switch(vdd - swing * cosine + ripple)
        return np.mean(current * cosine) * 2 - swing / rl_ohm

    top = 3 * vdd
    if balance(0.0) <= 0:
        raise PasizerError("the switch carries no current at this gate drive")
    if balance(top) >= 0:
        raise PasizerError("the drain swing has no solution below three times VDD")
    swing = optimize.brentq(balance, 0.0, top, xtol=1e-7)
    current = width_um * switch(vdd - swing * cosine + ripple)
    return swing, current


def harmonic_ripple(current, network):
    """Drain voltage at the harmonics that the network does not short, and each harmonic's voltage."""
    ripple = np.zeros_like(ANGLES)
    voltages = {}
    for order in HARMONICS:
        voltage = -fourier(current, order) * network.drain_impedance(order)
        voltages[order] = voltage
        ripple = ripple + np.real(voltage * np.exp(1j * order * ANGLES))
    return ripple, voltages


@dataclass
class Point:
    """What the model predicts at one condition."""

    corner: str
    temp: int
    vdd: float
    duty: float
    swing_v: float
    dc_current_a: float
    output_power_w: float
    drain_power_w: float
    drive_power_w: float
    loop_power_w: float
    gate_peak_v: float
    vds_peak_v: float
    x_off_v: float
    harmonic_db: dict

    @property
    def global_efficiency(self):
        return self.output_power_w / (self.drain_power_w + self.drive_power_w + self.loop_power_w)

    @property
    def drain_efficiency(self):
        return self.output_power_w / self.drain_power_w


# DRIVER AND SWITCH SIZES
@dataclass(frozen=True)
class Sizes:
    w1_um: float
    ratio: float  # W2 / W1
    rl_ohm: float
    last_wn_um: float
    last_wp_um: float
    driver_l_um: float = 0.13

    @property
    def w2_um(self):
        return self.ratio * self.w1_um


@dataclass(frozen=True)
class Budget:
    """Power outside the switch and the last driver stage, from the design file."""

    front_end_a: float  # VDDL current of the NAND, control stage and VDDL driver stages
    front_end_vddl_v: float
    front_end_last_wn_um: float  # last stage widths at which the front end was measured
    front_end_last_wp_um: float
    loop_bias_a: float


def average(values):
    return float(np.mean(values))


def gate_capacitance(device_table, vdd, l_um):
    """Charge-equivalent gate capacitance per um over a swing from 0 to VDD."""
    swing = np.linspace(0, vdd, 25)
    return average(device_table.value("cgg", swing, np.full_like(swing, 0.05), l_um))


def switching_resistance(device_table, vdd, l_um):
    """Resistance per um that gives a constant load the device's 10-90% edge, with the gate at VDD.

    The edge takes C times the integral of dV / I(V) over the swing, and an RC edge takes RC ln 9.
    """
    drain = np.linspace(0.1 * vdd, 0.9 * vdd, 33)
    inverse = 1 / device_table.value("id", np.full_like(drain, vdd), drain, l_um)
    return float(np.trapezoid(inverse, drain)) / math.log(9)


class Model:
    def __init__(self, freq_hz, vdd, budget, q_inductor=40.0, q_capacitor=200.0, load_ohm=50.0, supply_ohm=5.0,
                 folder=tables.TABLES, driver=None):
        self.folder = Path(folder)
        self.freq_hz = freq_hz
        self.period = 1 / freq_hz
        self.vdd = vdd
        self._networks = {}
        self._constants = {}
        self._chains = {}
        self.budget = budget
        self.driver = driver  # pasizer.chain.Driver; G1 then comes from the whole chain
        self.network_options = dict(q_inductor=q_inductor, q_capacitor=q_capacitor, load_ohm=load_ohm,
                                    supply_ohm=supply_ohm)

    def devices(self, corner, temp):
        return (tables.load("sg13_lv_nmos", corner, temp, self.folder),
                tables.load("sg13_lv_pmos", corner, temp, self.folder))

    def constants(self, corner, temp, vdd, l_um):
        """Per-um figures that depend only on the condition, computed once."""
        key = (corner, temp, round(vdd, 6), l_um)
        if key not in self._constants:
            nmos, pmos = self.devices(corner, temp)
            self._constants[key] = {
                "cgg_switch": gate_capacitance(nmos, vdd, SWITCH_L_UM),
                "cgg_n": gate_capacitance(nmos, vdd, l_um),
                "cgg_p": gate_capacitance(pmos, vdd, l_um),
                "cdb_n": float(nmos.value("cdb", 0.0, vdd / 2, l_um)),
                "cdb_p": float(pmos.value("cdb", 0.0, vdd / 2, l_um)),
                "cgd_n": float(nmos.value("cgd", 0.0, vdd / 2, l_um)),
                "cgd_p": float(pmos.value("cgd", 0.0, vdd / 2, l_um)),
                "cdrain_switch": float(nmos.value("cdb", 0.0, vdd, SWITCH_L_UM) + nmos.value("cgd", 0.0, vdd, SWITCH_L_UM)),
                "rsw_n": switching_resistance(nmos, vdd, l_um),
                "rsw_p": switching_resistance(pmos, vdd, l_um),
                "x_off": self._x_off(nmos, vdd),
            }
        return self._constants[key]

    def drain_capacitance(self, sizes, corner, temp, vdd):
        return sizes.w2_um * self.constants(corner, temp, vdd, sizes.driver_l_um)["cdrain_switch"]

    def network(self, sizes):
        """The off-chip parts, tuned with the drain capacitance at tt 27 C and the nominal supply."""
        key = sizes
        if key not in self._networks:
            self._networks[key] = drain_network.design(
                sizes.rl_ohm, self.drain_capacitance(sizes, "tt", 27, self.vdd), self.freq_hz,
                **self.network_options)
        return self._networks[key]

    def corner_network(self, sizes, corner, temp, vdd):
        return replace(self.network(sizes), c_drain_f=self.drain_capacitance(sizes, corner, temp, vdd))

    def g1_capacitance(self, sizes, corner, temp, vdd, miller=2):
        """M1's gate and the last stage's own drains.

        The stage's gate-drain charge swings by 2 VDD and counts twice in the supply's charge.
        During an output edge the input edge, about as fast, supplies half of it, so the edge
        time counts it once.
        """
        figures = self.constants(corner, temp, vdd, sizes.driver_l_um)
        drains = (sizes.last_wn_um * (figures["cdb_n"] + miller * figures["cgd_n"])
                  + sizes.last_wp_um * (figures["cdb_p"] + miller * figures["cgd_p"]))
        return sizes.w1_um * figures["cgg_switch"] + drains

    def last_stage_input(self, wn_um, wp_um, l_um, corner, temp, vdd):
        figures = self.constants(corner, temp, vdd, l_um)
        return wn_um * (figures["cgg_n"] + figures["cgd_n"]) + wp_um * (figures["cgg_p"] + figures["cgd_p"])

    def front_end_current(self, sizes, corner, temp):
        """VDDL current of the NAND, control stage and VDDL driver stages, moved from the last stage it was
        measured with to the sized one by the change of that stage's input charge."""
        budget = self.budget
        vddl = budget.front_end_vddl_v
        extra_input = (self.last_stage_input(sizes.last_wn_um, sizes.last_wp_um, sizes.driver_l_um, corner, temp, vddl)
                       - self.last_stage_input(budget.front_end_last_wn_um, budget.front_end_last_wp_um,
                                               sizes.driver_l_um, corner, temp, vddl))
        return budget.front_end_a + extra_input * vddl * self.freq_hz

    def edges(self, sizes, corner, temp, vdd):
        figures = self.constants(corner, temp, vdd, sizes.driver_l_um)
        load = self.g1_capacitance(sizes, corner, temp, vdd, miller=1)
        return figures["rsw_p"] / sizes.last_wp_um * load, figures["rsw_n"] / sizes.last_wn_um * load

    def gate(self, sizes, corner, temp, vdd, duty):
        if self.driver is not None:
            waveform, peak, _ = self.chain_gate(sizes, corner, temp, vdd, duty)
            return waveform, peak
        rise, fall = self.edges(sizes, corner, temp, vdd)
        return gate_waveform(duty, vdd, self.period, rise, fall)

    # WHOLE DRIVER CHAIN
    def chain(self, sizes, corner, temp, vdd):
        """The design's driver with the sized switch pair and last stage, at one condition."""
        from pasizer import chain

        driver = (self.driver.with_last_stage(sizes.last_wn_um, sizes.last_wp_um)
                  .with_switch(sizes.w1_um, sizes.w2_um))
        key = (driver, corner, temp, round(vdd, 6))
        if key not in self._chains:
            self._chains[key] = chain.Chain(driver, corner, temp, vdd, self.freq_hz, self.folder)
        return self._chains[key]

    def chain_gate(self, sizes, corner, temp, vdd, duty):
        """G1 on ANGLES, centred on angle 0, at the VCTRL that gives the duty; its peak and the chain's result."""
        result = self.chain(sizes, corner, temp, vdd).search(duty)
        return result.centred_g1(ANGLES), result.g1.peak_v, result

    def x_off(self, corner, temp, vdd):
        return self.constants(corner, temp, vdd, SWITCH_L_UM)["x_off"]

    @staticmethod
    def _x_off(nmos, vdd):
        """The node between M1 and M2 while M1 is off: VDD less M2's threshold at that source voltage."""
        node = vdd - float(nmos.vth(0.0))
        for _ in range(30):
            node = vdd - float(nmos.vth(min(max(node, 0.0), 1.2)))
        return node

    def point(self, sizes, corner, temp, vdd, duty, gate=None, passes=None, chained=None):
        """The model at one condition; `gate` replaces the driver's waveform (for an ideal pulse), and
        `chained`, a chain result already run, gives G1 and the drive power in place of a new search."""
        grid, _ = stack(corner, temp, sizes.ratio, round(vdd, 6), self.folder)
        if chained is not None:
            gate, peak = chained.centred_g1(ANGLES), chained.g1.peak_v
        elif gate is not None:
            peak = float(np.max(gate))
        elif self.driver is not None:
            gate, peak, chained = self.chain_gate(sizes, corner, temp, vdd, duty)
        else:
            gate, peak = self.gate(sizes, corner, temp, vdd, duty)
        network = self.corner_network(sizes, corner, temp, vdd)
        load = 1 / (1 / network.drain_impedance(1)).real
        # Harmonic ripple and the fundamental's phase back into the switch current, with damping
        ripple, phase = None, 0.0
        switch = GateSlice(grid, gate)
        for _ in range(RIPPLE_PASSES if passes is None else passes):
            swing, current = solve_drain(switch, sizes.w1_um, gate, vdd, load, ripple, phase)
            update, voltages = harmonic_ripple(current, network)
            ripple = update
            phase = float(np.angle(fourier(current, 1)))
        swing, current = solve_drain(switch, sizes.w1_um, gate, vdd, load, ripple, phase)
        ripple, voltages = harmonic_ripple(current, network)
        drain = vdd - swing * np.cos(ANGLES - phase) + ripple

        fundamental_load = abs(network.load_voltage(swing, 1))
        harmonic_db = {order: -20 * math.log10(max(abs(network.load_voltage(voltages[order], order))
                                                    / fundamental_load, 1e-12)) for order in (2, 3)}
        x_off = self.x_off(corner, temp, vdd)
        vds_peak = float(np.max(drain)) - x_off

        output = network.efficiency * swing**2 / (2 * load)
        dc = float(np.real(fourier(current, 0)))
        if chained is None:
            drive = self.g1_capacitance(sizes, corner, temp, vdd) * vdd**2 * self.freq_hz
            loop = (self.budget.front_end_vddl_v * self.front_end_current(sizes, corner, temp)
                    + vdd * self.budget.loop_bias_a)
        else:
            # VDDL's current is drawn from VDD through its filter, so it is counted at VDD
            drive = vdd * chained.vdd_current_a
            loop = vdd * chained.vddl_current_a
        return Point(corner, temp, vdd, duty, swing, dc, output, vdd * dc, drive, loop, peak, vds_peak, x_off,
                     harmonic_db)
