"""The M1 gate waveform of the whole driver chain, integrated in time from the device tables."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.linalg import lapack

from pasizer import PasizerError, bench, ngspice, pulses, tables
from pasizer.model import stack
from pasizer.spice import DRIVER_FINGER_MAX_UM, FINGER_MAX_UM, finger_count, render
from pasizer.switch_check import read_columns

# TIME GRID
STEPS = 200  # per RF period
COARSE_STEPS = 50  # in the runs that place the loaded VDDL
SETTLE = 0.375  # of a period from the static state before the kept period
SETTLE_TOLERANCE_V = 0.02  # G1 against its value one period earlier
EXTRA_PERIODS = 4  # at most, for a chain whose delay outlasts the first settle
VDDL_SPAN_V = 0.1  # between the two VDDLs of the coarse runs
FILTER_START = 0.25  # sense filter node, times VDDL, held through the run
RF_EDGE_S = 50e-12

# RULES ON G1
HALF = 0.5  # duty level, times VDD
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
HIGH_SHARE = 2 / 3  # of the pulse's width at VDD/2 spent above EDGE_HIGH times VDD
SHARE_TOLERANCE = 1e-9

# VCTRL SEARCH
COARSE_POINTS = 13  # from 0 V to VDD
FINE_POINTS = 11  # inside the coarse bracket
CONTROL_BISECTIONS = 24
CONTROL_POINTS = 241  # VCTRL from 0 V to VDD
CONTROL_VDDL_POINTS = 17  # VDDL over the span below VDD
CONTROL_VDDL_SPAN_V = 0.4

# RPPD
# Sheet resistance rsh_rppd of the kit's cornerRES.lib (res_typ, res_wcs, res_bcs), paired with the
# MOS corners as the benches pair them. The rppd subcircuit of resistors_mod.lib widens the body by
# 6 nm and its r3_cmc card by another 6 nm, and adds a head of rzspec = 35e-6 ohm m per end.
RPPD_SHEET_OHM = {"tt": 260.0, "ss": 286.0, "ff": 234.0}
RPPD_WIDTH_GROWTH_UM = 0.012
RPPD_HEAD_OHM_UM = 35.0
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
RPPD_HEAD_TC1 = -950e-6
RPPD_TNOM = 27.0

# DIFFUSIONS
# The kit's MOS subcircuits (sg13g2_moslv_mod.lib) size the drain and source from the finger count, with
# z1 at an outer end and z2 between fingers. The tables' cdb is the shared inner drain of two 1.5 um
# fingers, so each device's cdb is scaled by its own diffusion, weighting the perimeter by
# cjorsti / cjorbot of the model cards.
DIFFUSION_END_UM, DIFFUSION_INNER_UM = 0.34, 0.38
SIDEWALL_UM = {1: 2.5279e-11 / 0.00097636 * 1e6, -1: 3.1915e-11 / 0.00086306 * 1e6}

# TABLE RESAMPLING
VGS_STEP, VDS_STEP, TABLE_TOP = 0.05, 0.025, 1.5
REVERSE_V = 0.5  # the drain may swing this far past the source
BODY_FIT_V = 0.45
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdb")


def rppd_ohm(width_um, length_um, corner, temp):
    """Resistance of an rppd body with its two heads (b = 0)."""
    if corner not in RPPD_SHEET_OHM:
        raise PasizerError(f"no rppd sheet resistance for corner {corner!r}")
    delta = temp - RPPD_TNOM
    body = RPPD_SHEET_OHM[corner] * length_um / (width_um + RPPD_WIDTH_GROWTH_UM)
    heads = 2 * RPPD_HEAD_OHM_UM / width_um
    return body * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta**2) + heads * (1 + RPPD_HEAD_TC1 * delta)


def diffusion(width_um, fingers, drain=True):
    """Area (um2) and perimeter (um) of a drain or source as the kit's subcircuit draws it."""
    finger, end, inner = width_um / fingers, DIFFUSION_END_UM, DIFFUSION_INNER_UM
    if fingers % 2:
        pairs = (fingers - 1) / 2
        return finger * (end + pairs * inner), 2 * (finger * (pairs + 1) + end + pairs * inner)
    if drain:
        return finger * inner / 2 * fingers, (finger + inner) * fingers
    middle = max(fingers - 2, 0) / 2
    return finger * (2 * end + middle * inner), 2 * (finger * (2 + middle) + 2 * end + middle * inner)


def junction_scale(polarity, width_um, fingers, drain=True):
    """The drawn diffusion's junction per um against the tables' device."""
    def weight(area, perimeter, width):
        return (area + SIDEWALL_UM[polarity] * perimeter) / width

    return (weight(*diffusion(width_um, fingers, drain), width_um)
            / weight(*diffusion(tables.WIDTH_UM, tables.FINGERS), tables.WIDTH_UM))


# DRIVER SIZES
@dataclass(frozen=True)
class Driver:
    """Every size of the chain and of its loads, in um."""

    stages_wn: tuple
    stages_wp: tuple
    stage_l: float
    nand_wn: float
    nand_wp: float
    nand_l: float
    control_wn: float
    control_ln: float
    control_r_w: float
    control_r_l: float
    mirror_wp: float
    rise_wp: float
    mirror_l: float
    sense_wn: tuple
    sense_wp: tuple
    sense_l: float
    filter_r_w: float
    filter_r_l: float
    vddl_r_w: float
    vddl_r_l: float
    w1: float
    w2: float
    switch_l: float
    loop_bias_a: float

    def with_last_stage(self, wn_um, wp_um):
        return replace(self, stages_wn=self.stages_wn[:-1] + (wn_um,), stages_wp=self.stages_wp[:-1] + (wp_um,))

    def with_switch(self, w1_um, w2_um):
        return replace(self, w1=w1_um, w2=w2_um)


def _entry(design, key):
    node = design
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise PasizerError(f"design file: key '{key}' is missing")
        node = node[part]
    return node


def _positive(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PasizerError(f"design file: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _size(design, key):
    return _positive(key, _entry(design, key))


def _widths(design, key, count=None):
    value = _entry(design, key)
    if not isinstance(value, list) or not value:
        raise PasizerError(f"design file: '{key}' must be a list of widths, not {value!r}")
    if count is not None and len(value) != count:
        raise PasizerError(f"design file: '{key}' must list {count} widths, not {len(value)}")
    return tuple(_positive(f"{key}[{index}]", item) for index, item in enumerate(value))


def driver_from(design, loop_bias_a=None):
    """The chain's sizes from a design file; the standing VDDL current defaults to power.loop_bias_ua."""
    if not isinstance(design, dict):
        raise PasizerError("design file: the top level must be an object")
    wn = _widths(design, "driver.wn_um")
    wp = _widths(design, "driver.wp_um", len(wn))
    if len(wn) < 3 or len(wn) % 2 == 0:
        raise PasizerError("design file: 'driver.wn_um' must list an odd number of stages, three or more")
    if loop_bias_a is None:
        loop_bias_a = _size(design, "power.loop_bias_ua") * 1e-6
    elif not (math.isfinite(loop_bias_a) and loop_bias_a >= 0):
        raise PasizerError(f"the standing VDDL current must be zero or more, not {loop_bias_a!r}")
    return Driver(
        stages_wn=wn, stages_wp=wp, stage_l=_size(design, "driver.l_um"),
        nand_wn=_size(design, "nand.wn_um"), nand_wp=_size(design, "nand.wp_um"), nand_l=_size(design, "nand.l_um"),
        control_wn=_size(design, "control.wn_um"), control_ln=_size(design, "control.ln_um"),
        control_r_w=_size(design, "control.r_w_um"), control_r_l=_size(design, "control.r_l_um"),
        mirror_wp=_size(design, "control.mirror_wp_um"), rise_wp=_size(design, "control.rise_wp_um"),
        mirror_l=_size(design, "control.mirror_l_um"),
        sense_wn=_widths(design, "loop.sense.wn_um", 2), sense_wp=_widths(design, "loop.sense.wp_um", 2),
        sense_l=_size(design, "loop.sense.l_um"),
        filter_r_w=_size(design, "loop.filter.r_w_um"), filter_r_l=_size(design, "loop.filter.r_l_um"),
        vddl_r_w=_size(design, "top.vddl.r_w_um"), vddl_r_l=_size(design, "top.vddl.r_l_um"),
        w1=_size(design, "switch.w1_um"), w2=_size(design, "switch.w2_um"), switch_l=_size(design, "switch.l_um"),
        loop_bias_a=float(loop_bias_a),
    )


# DEVICE PLANES
VGS_AXIS = np.round(np.arange(0, TABLE_TOP + VGS_STEP / 2, VGS_STEP), 9)
VDS_AXIS = np.round(np.arange(-REVERSE_V, TABLE_TOP + VDS_STEP / 2, VDS_STEP), 9)


@lru_cache(maxsize=None)
def plane(device, corner, temp, l_um, folder):
    """id, gm, gds, cgg, cgd and cdb per um over |Vgs| and |Vds| on the grid, shape (Vgs, Vds, quantity).

    Below Vds = 0 the drain acts as the source, so the values are those of the swapped device.
    """
    table = tables.load(device, corner, temp, Path(folder))
    gate, drain = np.meshgrid(VGS_AXIS, VDS_AXIS, indexing="ij")
    swapped = np.minimum(gate + np.maximum(-drain, 0), TABLE_TOP)
    values = np.stack([table.value(name, swapped, np.abs(drain), l_um) for name in QUANTITIES], axis=-1)
    values.setflags(write=False)
    return values


def device_plane(values, width_um, drain_scale, source_scale):
    """Drain current, its slopes on the gate, drain and source, and the four capacitances of one device.

    The current is signed from drain to source in the magnitudes' frame; the caller applies the polarity.
    """
    current, gm, gds, cgg, cgd, cdb = (values[..., index] for index in range(len(QUANTITIES)))
    reverse = (VDS_AXIS < 0)[None, :]
    gate_drain = np.where(reverse, cgg - cgd, cgd)
    return width_um * np.stack([
        np.where(reverse, -current, current),
        np.where(reverse, -gm, gm),
        np.where(reverse, gm + gds, gds),
        np.where(reverse, -gds, -(gm + gds)),
        gate_drain, cgg - gate_drain, cdb * drain_scale, cdb * source_scale], axis=-1)


class Bank:
    """Bilinear lookup of stacked planes over (Vgs, Vds), each point on its own plane, clamped at the edges."""

    def __init__(self, planes):
        planes = np.stack(planes)
        self.quantities = planes.shape[-1]
        self.values = planes.reshape(-1, self.quantities)
        self.nx, self.ny = len(VGS_AXIS), len(VDS_AXIS)
        self.plane_size = self.nx * self.ny
        self.scale = np.array([1 / VGS_STEP, 1 / VDS_STEP])
        self.origin = np.array([0.0, REVERSE_V / VDS_STEP])
        self.top = np.array([self.nx - 1.000001, self.ny - 1.000001])
        self.stride = np.array([self.ny, 1])
        self.offsets = np.array([0, 1, self.ny, self.ny + 1])

    def __call__(self, base, point):
        """Values at `point` (..., 2) of Vgs and Vds, on the planes starting at `base` (index times plane size)."""
        place = np.minimum(np.maximum(point * self.scale + self.origin, 0.0), self.top)
        cell = place.astype(np.intp)
        fraction = place - cell
        corners = np.take(self.values, (base + cell @ self.stride)[..., None] + self.offsets, axis=0)
        sides = np.stack([1 - fraction, fraction], axis=-1)
        weights = (sides[..., 0, :, None] * sides[..., 1, None, :]).reshape(fraction.shape[:-1] + (1, 4))
        return (weights @ corners)[..., 0, :]

    def lookup(self, index, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        return self(np.asarray(index) * self.plane_size, np.stack([vgs, vds], axis=-1))


def body_slope(table):
    """Threshold shift per volt of source-bulk bias, fitted through the origin up to BODY_FIT_V."""
    inside = table.vsb <= BODY_FIT_V
    vsb, shift = table.vsb[inside], table.vth_values[inside] - table.vth(0.0)
    return float(np.sum(vsb * shift) / np.sum(vsb**2))


# CONTROL STAGE
class ControlStage:
    """The degenerated NMOS over its rppd and the diode of the PMOS mirror, solved for their current."""

    def __init__(self, driver, nmos_plane, diode_plane, resistance, body):
        self.driver, self.resistance, self.body = driver, resistance, body
        self.bank = Bank([nmos_plane])
        diode = Bank([diode_plane])
        self.diode_v = np.linspace(0, TABLE_TOP, 301)
        current = driver.mirror_wp * diode.lookup(0, self.diode_v, self.diode_v)[:, 0]
        self.diode_i = np.maximum.accumulate(current)

    def gate(self, current, vddl):
        return vddl - np.interp(current, self.diode_i, self.diode_v)

    def __call__(self, vctrl, vddl):
        """Current, source node (CS) and mirror gate (PG) for each VCTRL and VDDL."""
        vctrl, vddl = np.broadcast_arrays(np.asarray(vctrl, float), np.asarray(vddl, float))
        low = np.zeros_like(vctrl)
        high = np.maximum(vctrl, 0) / self.resistance
        point = np.empty(vctrl.shape + (2,))
        for _ in range(CONTROL_BISECTIONS):
            middle = 0.5 * (low + high)
            source = middle * self.resistance
            point[..., 0] = vctrl - source * (1 + self.body)
            point[..., 1] = self.gate(middle, vddl) - source
            above = self.driver.control_wn * self.bank(0, point)[..., 0] > middle
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        current = 0.5 * (low + high)
        return current, current * self.resistance, self.gate(current, vddl)


# CIRCUIT
@dataclass
class Device:
    name: str
    polarity: int  # +1 NMOS, -1 PMOS
    kind: str  # plane of the tables it is read from
    width: float
    drain: str
    gate: str
    source: str
    bulk: str
    finger_um: float = DRIVER_FINGER_MAX_UM

    @property
    def fingers(self):
        return finger_count(self.width, self.finger_um)


@dataclass
class Pulse:
    rise_s: float  # crossings of VDD/2 from the start of the window
    fall_s: float
    width_s: float
    peak_v: float
    high_share: float  # of the width, above EDGE_HIGH times VDD
    rise_edge_s: float  # 10-90%, None when the pulse does not reach 90%
    fall_edge_s: float


@dataclass
class Shape:
    """A periodic waveform read at VDD/2 as the benches read G1."""

    duty: float
    pulses: list
    peak_v: float
    low_v: float
    overshoot_v: float
    runt: bool  # no crossing of VDD/2, the peak below it

    @property
    def lowest_high_share(self):
        return min((pulse.high_share for pulse in self.pulses), default=0.0)

    @property
    def meets_high_share(self):
        return bool(self.pulses) and self.lowest_high_share >= HIGH_SHARE - SHARE_TOLERANCE


@dataclass
class NodeCharge:
    node: str
    supply: str  # VDDL or VDD
    charge_c: float  # per period, raised by the node's pull-up
    swing_v: float


@dataclass
class ChainResult:
    vctrl: float
    vddl: float
    vddl_error_v: float  # against the VDDL that the kept period's current gives
    control_current_a: float
    vddl_current_a: float  # chain, control stage and standing current
    standing_a: float
    vdd_current_a: float  # last stage
    period_s: float
    time_s: np.ndarray  # one period of samples from phase 0 of RF_IN
    nodes: dict
    g1: Shape
    charges: list
    filter_v: float  # sense filter node, held through the kept period

    @property
    def duty(self):
        return self.g1.duty

    def switched_power_w(self, vdd):
        """C V^2 f of every switched node, each from its own supply."""
        supply = {"VDDL": self.vddl, "VDD": vdd}
        return sum(node.charge_c * supply[node.supply] for node in self.charges) / self.period_s

    def centred_g1(self, angles):
        """G1 on `angles` (radians over one period), with the pulse's centre at angle 0."""
        if len(self.g1.pulses) != 1:
            raise PasizerError(f"G1 has {len(self.g1.pulses)} pulses a period, not one")
        pulse = self.g1.pulses[0]
        centre = pulse.rise_s + pulse.width_s / 2
        time = (np.asarray(angles) / (2 * math.pi) * self.period_s + centre) % self.period_s
        values = self.nodes["G1"]
        wrapped_time = np.append(self.time_s, self.time_s[0] + self.period_s)
        return np.interp(time, wrapped_time, np.append(values, values[0]))


class Chain:
    """The driver of pa_switch and the sense path on G1 at one corner, temperature and VDD."""

    def __init__(self, driver, corner, temp, vdd, freq_hz, folder=tables.TABLES, drain_v=None):
        self.driver = driver
        self.corner, self.temp, self.vdd, self.freq_hz = corner, temp, float(vdd), float(freq_hz)
        self.period = 1 / self.freq_hz
        self.step = self.period / STEPS
        self.folder = str(Path(folder).resolve())
        if not 0 < self.vdd <= TABLE_TOP:
            raise PasizerError(f"VDD {vdd!r} V is outside the tables' 0 V to {TABLE_TOP:g} V")
        self.tables = {1: tables.load("sg13_lv_nmos", corner, temp, Path(folder)),
                       -1: tables.load("sg13_lv_pmos", corner, temp, Path(folder))}
        self.body = {polarity: body_slope(table) for polarity, table in self.tables.items()}
        self.control_ohm = rppd_ohm(driver.control_r_w, driver.control_r_l, corner, temp)
        self.filter_ohm = rppd_ohm(driver.filter_r_w, driver.filter_r_l, corner, temp)
        self.vddl_ohm = rppd_ohm(driver.vddl_r_w, driver.vddl_r_l, corner, temp)
        self.control_stage = ControlStage(driver, self.raw("sg13_lv_nmos", driver.control_ln),
                                          self.raw("sg13_lv_pmos", driver.mirror_l), self.control_ohm, self.body[1])
        self.control_vctrl = np.linspace(0, self.vdd, CONTROL_POINTS)
        self.control_vddl = np.linspace(self.vdd - CONTROL_VDDL_SPAN_V, self.vdd, CONTROL_VDDL_POINTS)
        self.control_current = self.control_stage(self.control_vctrl[None, :], self.control_vddl[:, None])[0]
        self._build_circuit(self.vdd if drain_v is None else drain_v)
        self._systems = {}

    def raw(self, device, l_um):
        return plane(device, self.corner, self.temp, l_um, self.folder)

    def control(self, vctrl, vddl):
        """The control stage's current and mirror gate, read from its table over VCTRL and VDDL."""
        vctrl, vddl = np.broadcast_arrays(np.asarray(vctrl, float), np.asarray(vddl, float))
        if np.any(vctrl < 0) or np.any(vctrl > self.vdd + 1e-12):
            raise PasizerError(f"VCTRL must lie between 0 V and VDD ({self.vdd:g} V)")
        if np.any(vddl < self.control_vddl[0] - 1e-12) or np.any(vddl > self.vdd + 1e-12):
            raise PasizerError(f"VDDL of {np.min(vddl):.3f} V lies more than {CONTROL_VDDL_SPAN_V:g} V below VDD, "
                               "where the control stage is not tabulated")
        row = np.clip((vddl - self.control_vddl[0]) / (self.control_vddl[1] - self.control_vddl[0]),
                      0, len(self.control_vddl) - 1.000001)
        column = np.clip(vctrl / self.control_vctrl[1], 0, len(self.control_vctrl) - 1.000001)
        i, j = row.astype(int), column.astype(int)
        u, v = row - i, column - j
        table = self.control_current
        current = ((1 - u) * ((1 - v) * table[i, j] + v * table[i, j + 1])
                   + u * ((1 - v) * table[i + 1, j] + v * table[i + 1, j + 1]))
        return current, self.control_stage.gate(current, vddl)

    # Nodes and devices
    def _build_circuit(self, drain_v):
        driver = self.driver
        count = len(driver.stages_wn)
        outputs = [f"D{stage}" for stage in range(1, count)] + ["G1"]
        self.outputs = outputs
        self.unknown = ["NANDO", "NS", "RS"] + outputs + ["SB", "SO"]
        self.known = ["VSS", "VDDL", "VDD", "RF", "DATA", "PG", "F"]
        self.supply_of = {name: "VDDL" for name in self.unknown}
        self.supply_of["G1"] = "VDD"
        kinds = {"stage": driver.stage_l, "nand": driver.nand_l, "rise": driver.mirror_l, "sense": driver.sense_l}
        devices = [
            Device("XMNA", 1, "nand", driver.nand_wn, "NANDO", "RF", "NS", "VSS"),
            Device("XMNB", 1, "nand", driver.nand_wn, "NS", "DATA", "VSS", "VSS"),
            Device("XMPA", -1, "nand", driver.nand_wp, "NANDO", "RF", "VDDL", "VDDL"),
            Device("XMPB", -1, "nand", driver.nand_wp, "NANDO", "DATA", "VDDL", "VDDL"),
            Device("XMPR", -1, "rise", driver.rise_wp, "RS", "PG", "VDDL", "VDDL"),
            Device("XMP1", -1, "stage", driver.stages_wp[0], "D1", "NANDO", "RS", "VDDL"),
            Device("XMN1", 1, "stage", driver.stages_wn[0], "D1", "NANDO", "VSS", "VSS"),
        ]
        for stage in range(2, count + 1):
            supply = "VDD" if stage == count else "VDDL"
            node, before = outputs[stage - 1], outputs[stage - 2]
            devices += [Device(f"XMP{stage}", -1, "stage", driver.stages_wp[stage - 1], node, before, supply, supply),
                        Device(f"XMN{stage}", 1, "stage", driver.stages_wn[stage - 1], node, before, "VSS", "VSS")]
        devices += [Device("XMSP", -1, "sense", driver.sense_wp[0], "SB", "G1", "VDDL", "VDDL", FINGER_MAX_UM),
                    Device("XMSN", 1, "sense", driver.sense_wn[0], "SB", "G1", "VSS", "VSS", FINGER_MAX_UM),
                    Device("XMSQ", -1, "sense", driver.sense_wp[1], "SO", "SB", "VDDL", "VDDL", FINGER_MAX_UM),
                    Device("XMSM", 1, "sense", driver.sense_wn[1], "SO", "SB", "VSS", "VSS", FINGER_MAX_UM)]

        planes = []
        for device in devices:
            name = "sg13_lv_nmos" if device.polarity > 0 else "sg13_lv_pmos"
            planes.append(device_plane(self.raw(name, kinds[device.kind]), device.width,
                                       junction_scale(device.polarity, device.width, device.fingers),
                                       junction_scale(device.polarity, device.width, device.fingers, drain=False)))
        # M1 stands as a device with no current whose gate-source capacitance is its gate's
        devices.append(Device("XM1", 1, "switch", driver.w1, "VSS", "G1", "VSS", "VSS"))
        planes.append(self._switch_gate(drain_v))
        self.devices = devices
        self.bank = Bank(planes)
        self.base = np.arange(len(devices)) * self.bank.plane_size

        names = self.unknown + self.known
        column = {name: index for index, name in enumerate(names)}
        self.column = column
        unknowns, total, count = len(self.unknown), len(names), len(devices)

        # Table coordinates of every device as a linear map of the node voltages, the body effect included
        coordinates = np.zeros((total, count, 2))
        for row, device in enumerate(devices):
            sign = device.polarity
            body = self.body[sign] if device.source != device.bulk else 0.0
            for node, gate_weight, drain_weight in ((device.gate, sign, 0), (device.drain, 0, sign),
                                                    (device.source, -sign * (1 + body), -sign),
                                                    (device.bulk, sign * body, 0)):
                coordinates[column[node], row] += (gate_weight, drain_weight)
        self.coordinates = coordinates.reshape(total, 2 * count)

        # Current from drain to source, its sign from the polarity; +1 where a node receives it.
        # The sense filter's resistor adds a current linear in the node voltages.
        incidence = np.zeros((count, total))
        for row, device in enumerate(devices):
            incidence[row, column[device.drain]] -= device.polarity
            incidence[row, column[device.source]] += device.polarity
        self.incidence = incidence
        self.filter_map = np.zeros((total, total))
        conductance = 1 / self.filter_ohm
        self.filter_map[column["SO"], column["SO"]] = -conductance
        self.filter_map[column["F"], column["SO"]] = conductance

        # Slopes (gate, drain, source) and capacitors (gate-drain, gate-source, drain-bulk, source-bulk)
        # of each device in the order of its plane, as the left and right factors of the step's matrix
        left = np.zeros((unknowns, 7 * count))
        right = np.zeros((7 * count, unknowns))
        rf_ends = np.zeros(7 * count)
        for row, device in enumerate(devices):
            for offset, node in enumerate((device.gate, device.drain, device.source)):
                left[:, 7 * row + offset] = -incidence[row, :unknowns]
                if column[node] < unknowns:
                    right[7 * row + offset, column[node]] = device.polarity
            pairs = ((device.gate, device.drain), (device.gate, device.source),
                     (device.drain, device.bulk), (device.source, device.bulk))
            for offset, (first, second) in enumerate(pairs, 3):
                if first == second:
                    continue
                ends = np.zeros(total)
                ends[column[first]] += 1
                ends[column[second]] -= 1
                left[:, 7 * row + offset] = ends[:unknowns]
                right[7 * row + offset] = ends[:unknowns]
                rf_ends[7 * row + offset] = ends[column["RF"]]
        self.left, self.right = left, right
        self.capacitor_slots = np.zeros(7 * count, bool)
        self.capacitor_slots.reshape(count, 7)[:, 3:] = True
        self.rf_ends = rf_ends

        self.g1, self.rf_column = column["G1"], column["RF"] - unknowns
        self.supply_columns = [column["VDDL"], column["VDD"]]

    def _switch_gate(self, drain_v):
        """M1's gate capacitance against G1 as a device plane, with the charge that the M1/M2 node pulls
        through Cgd as it moves."""
        driver = self.driver
        _, node = stack(self.corner, self.temp, driver.w2 / driver.w1, round(self.vdd, 6), Path(self.folder))
        middle = node(VGS_AXIS, np.full_like(VGS_AXIS, drain_v))
        slope = np.gradient(middle, VGS_AXIS)
        values = Bank([self.raw("sg13_lv_nmos", driver.switch_l)]).lookup(0, VGS_AXIS, middle)
        capacitance = driver.w1 * (values[:, 3] - values[:, 4] * slope)
        switch = np.zeros((len(VGS_AXIS), len(VDS_AXIS), 8))
        switch[:, :, 5] = capacitance[:, None]
        return switch

    def system_factors(self, rate):
        """The left factor of the step's matrix with the capacitors over the step, and the RF coupling."""
        if rate not in self._systems:
            left = self.left * np.where(self.capacitor_slots, rate, 1.0)
            self._systems[rate] = (left, (left * self.rf_ends).T)
        return self._systems[rate]

    # Transient
    def rf(self, time):
        phase = np.mod(time, self.period)
        half = self.period / 2
        rising = np.clip(phase / RF_EDGE_S, 0, 1)
        falling = np.clip((phase - half) / RF_EDGE_S, 0, 1)
        return self.vdd * np.where(phase < half, rising, 1 - falling)

    def start(self, lanes, vddl):
        """The static state with RF_IN low: NANDO high and the stage outputs alternating from D1 low."""
        state = np.zeros((lanes, len(self.unknown)))
        for name in ("NANDO", "RS", "SB"):
            state[:, self.column[name]] = vddl
        for index, name in enumerate(self.outputs):
            if index % 2:
                state[:, self.column[name]] = self.vdd if name == "G1" else vddl
        return state

    def step_once(self, state, known, rf_change, rate):
        """One linearised backward-Euler step of every lane, `rate` being one over the step.

        Returns the new state and the current into every node.
        """
        lanes, unknowns = len(state), len(self.unknown)
        left, coupling = self.system_factors(rate)
        voltages = np.concatenate([state, known], axis=1)
        values = self.bank(self.base, (voltages @ self.coordinates).reshape(lanes, -1, 2))
        currents = values[..., 0] @ self.incidence + voltages @ self.filter_map
        factors = values[..., 1:].reshape(lanes, 1, -1)
        system = (left * factors) @ self.right
        right = currents[:, :unknowns] - (factors[:, 0] @ coupling) * rf_change
        if lanes == 1:
            change = lapack.dgesv(system[0], right[0])[2][None, :]
        else:
            change = np.linalg.solve(system, right[..., None])[..., 0]
        return state + change, currents

    def march(self, state, known, count, steps, first=0):
        """`count` steps of a period over `steps` from step `first` after phase 0: the states and the currents
        into every node."""
        rf = self.rf(np.arange(first, first + count + 1) * (self.period / steps))
        rate = steps / self.period
        history = np.empty((count + 1,) + state.shape)
        history[0] = state
        currents = np.empty((count, len(state), len(self.column)))
        for index in range(count):
            known[:, self.rf_column] = rf[index + 1]
            state, currents[index] = self.step_once(state, known, rf[index + 1] - rf[index], rate)
            history[index + 1] = state
        return history, currents

    def inputs(self, vctrl, vddl, filter_v):
        known = np.zeros((len(vctrl), len(self.known)))
        known[:, self.known.index("VDDL")] = vddl
        known[:, self.known.index("VDD")] = self.vdd
        known[:, self.known.index("DATA")] = self.vdd
        known[:, self.known.index("PG")] = self.control(vctrl, vddl)[1]
        known[:, self.known.index("F")] = filter_v
        return known

    def settled(self, vctrl, vddl, steps):
        """One settled period of every lane, from the static state with RF_IN low: its states, the
        currents into every node and the steps it starts after phase 0."""
        settle = math.ceil(SETTLE * steps)
        known = self.inputs(vctrl, vddl, FILTER_START * vddl)
        history, currents = self.march(self.start(len(vctrl), vddl), known, settle + steps, steps)
        history, currents = history[settle:], currents[settle:]

        # A long chain is still moving after the first settle, so its lanes run on a period at a time until
        # G1 repeats. The starved first stage's own nodes drift for many periods where VCTRL leaves it
        # without current, and are not waited for.
        for extra in range(EXTRA_PERIODS + 1):
            change = np.abs(history[-1][:, self.g1] - history[0][:, self.g1])
            moving = np.nonzero(change > SETTLE_TOLERANCE_V)[0]
            if not len(moving):
                break
            if extra == EXTRA_PERIODS:
                lane = moving[np.argmax(change[moving])]
                raise PasizerError(f"the chain has not settled after {EXTRA_PERIODS + 1} periods at VCTRL = "
                                   f"{vctrl[lane]:.3f} V, VDDL = {vddl[lane]:.3f} V, {self.corner} {self.temp} C: "
                                   f"G1 moves by {change[lane] * 1e3:.0f} mV a period")
            more, flows = self.march(history[-1][moving], known[moving], steps, steps, settle)
            history[:, moving], currents[:, moving] = more, flows
        return history[:-1], currents, settle, known[:, self.known.index("F")]

    def loaded_vddl(self, vctrl, standing):
        """VDD less the VDDL filter's drop at the block's VDDL current.

        The chain runs a coarse period at two VDDLs, and the loaded VDDL is where the line through
        their currents meets the filter's own line.
        """
        top = self.vdd - self.vddl_ohm * (standing + self.control(vctrl, self.vdd)[0])
        trial = np.concatenate([top, top - VDDL_SPAN_V])
        controls = np.concatenate([vctrl, vctrl])
        _, currents, _, _ = self.settled(controls, trial, COARSE_STEPS)
        total = -currents[:, :, self.supply_columns[0]].mean(axis=0) + self.control(controls, trial)[0] + standing
        lanes = len(vctrl)
        slope = (total[:lanes] - total[lanes:]) / VDDL_SPAN_V
        low = trial[lanes:]
        return (self.vdd - self.vddl_ohm * (total[lanes:] - slope * low)) / (1 + self.vddl_ohm * slope)

    def integrate(self, vctrl, standing_a=None, vddl=None):
        """G1 and every node over one settled RF period for each VCTRL, at the loaded VDDL or at `vddl`."""
        standing = self.driver.loop_bias_a if standing_a is None else standing_a
        vctrl = np.atleast_1d(np.asarray(vctrl, float))
        if vddl is None:
            loaded = self.loaded_vddl(vctrl, standing)
        else:
            loaded = np.full(len(vctrl), float(vddl))
        history, currents, settle, filter_v = self.settled(vctrl, loaded, STEPS)

        # Samples from phase 0 of the RF period
        history = np.roll(history, settle, axis=0)
        currents = np.roll(currents, settle, axis=0)
        unknowns = len(self.unknown)
        control_current = self.control(vctrl, loaded)[0]
        results = []
        for lane in range(len(vctrl)):
            vddl_current = -currents[:, lane, self.supply_columns[0]].mean() + control_current[lane] + standing
            nodes = {name: history[:, lane, index].copy() for index, name in enumerate(self.unknown)}
            raised = np.maximum(currents[:, lane, :unknowns], 0).sum(axis=0) * self.step
            charges = [NodeCharge(name, self.supply_of[name], float(raised[index]), float(np.ptp(nodes[name])))
                       for index, name in enumerate(self.unknown)]
            error = abs(self.vdd - self.vddl_ohm * vddl_current - loaded[lane]) if vddl is None else 0.0
            results.append(ChainResult(
                vctrl=float(vctrl[lane]), vddl=float(loaded[lane]), vddl_error_v=float(error),
                control_current_a=float(control_current[lane]), vddl_current_a=float(vddl_current),
                standing_a=float(standing),
                vdd_current_a=float(-currents[:, lane, self.supply_columns[1]].mean()),
                period_s=self.period, time_s=np.arange(STEPS) * self.step, nodes=nodes,
                g1=shape(nodes["G1"], self.vdd, self.period), charges=charges, filter_v=float(filter_v[lane])))
        return results

    def run(self, vctrl, standing_a=None):
        return self.integrate([vctrl], standing_a)[0]

    # VCTRL
    def forced_range(self):
        """Duty at VCTRL = 0 V and at VDD."""
        low, high = self.integrate([0.0, self.vdd])
        return low.duty, high.duty

    def search(self, duty):
        """The VCTRL that gives the duty, from a coarse and a fine sweep and one run at the interpolated point."""
        low, high = 0.0, self.vdd
        for points in (COARSE_POINTS, FINE_POINTS):
            controls = np.linspace(low, high, points)
            duties = np.array([result.duty for result in self.integrate(controls)])
            above = np.nonzero(duties >= duty)[0]
            if len(above) == 0:
                raise PasizerError(f"the chain cannot make a {duty:.1%} pulse at G1: {duties.max():.1%} at "
                                   f"VCTRL = {controls[np.argmax(duties)]:.3f} V at {self.corner} {self.temp} C")
            first = above[0]
            if first == 0:
                if points == COARSE_POINTS:
                    raise PasizerError(f"the chain gives {duties[0]:.1%} already at VCTRL = 0 V, above {duty:.1%}")
                return self.run(controls[0])
            low, high = controls[first - 1], controls[first]
            below_duty, above_duty = duties[first - 1], duties[first]
        fraction = (duty - below_duty) / (above_duty - below_duty)
        return self.run(low + fraction * (high - low))


# PULSES
def crossings(values, level, period):
    """Times of the crossings of a periodic waveform sampled uniformly over one period, with their sense."""
    following = np.roll(values, -1)
    before, after = values > level, following > level
    index = np.nonzero(before != after)[0]
    fraction = (level - values[index]) / (following[index] - values[index])
    return (index + fraction) * period / len(values), after[index]


def interval_above(values, level):
    """Share of each sample interval, linearly interpolated and wrapping round, spent above the level."""
    first, second = values - level, np.roll(values, -1) - level
    mixed = (first > 0) != (second > 0)
    span = np.where(mixed, np.abs(first) + np.abs(second), 1.0)
    return np.where(mixed, np.maximum(first, second) / span, ((first > 0) & (second > 0)).astype(float))


def shape(values, vdd, period):
    """Duty at VDD/2, each pulse with its peak, 10-90% edges and high share, and whether G1 is a runt."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 4 or not np.all(np.isfinite(values)):
        raise PasizerError("a waveform must be one period of finite samples, four or more")
    count = len(values)
    step = period / count
    half, low_level, high_level = HALF * vdd, EDGE_LOW * vdd, EDGE_HIGH * vdd
    peak, low = float(values.max()), float(values.min())
    times, rising = crossings(values, half, period)
    lows, low_rising = crossings(values, low_level, period)
    highs, high_rising = crossings(values, high_level, period)
    above_high = interval_above(values, high_level)

    pulses = []
    if len(times):
        order = np.roll(np.arange(len(times)), -int(np.argmax(rising)))
        times = times[order]
        rises, falls = times[0::2], times[1::2]
        for number, (rise, fall) in enumerate(zip(rises, falls)):
            width = (fall - rise) % period
            gap_before = (rise - falls[number - 1]) % period or period
            gap_after = (rises[(number + 1) % len(rises)] - fall) % period or period
            first, last = int(math.floor(rise / step)), int(math.floor((rise + width) / step))
            inside = np.arange(first, last + 1) % count
            edges_inside = values[np.arange(first, last + 2) % count]
            pulses.append(Pulse(
                rise_s=float(rise), fall_s=float(fall), width_s=float(width), peak_v=float(edges_inside.max()),
                high_share=float(np.sum(above_high[inside]) * step / width),
                rise_edge_s=edge(lows[low_rising], highs[high_rising], rise, gap_before, width, period),
                fall_edge_s=edge(highs[~high_rising], lows[~low_rising], fall, width, gap_after, period)))
    return Shape(float(np.sum(interval_above(values, half))) / count, pulses, peak, low, max(peak - vdd, 0.0),
                 not pulses and peak <= half)


def edge(starts, stops, middle, before, after, period):
    """Time from the last start crossing within `before` of the middle crossing to the first stop within `after`."""
    earlier = (middle - starts) % period
    later = (stops - middle) % period
    earlier, later = earlier[earlier < before], later[later < after]
    if not len(earlier) or not len(later):
        return None
    return float(earlier.min() + later.min())


# CHECK AGAINST NGSPICE
CHECK_STEP_S = 1e-12
CHECK_PERIODS = 20
CHECK_WINDOW = 4  # whole periods at the end of the run
CHECK_FILTER_F = 10e-12  # holds the sense filter node at the model's value
CHECK_NODES = ("g1", "xpa.nando", "xpa.rs", "xpa.d1", "sb", "so")
CHECK_LIMITS = {"peak_v": 0.02, "rise_edge_s": 0.2, "fall_edge_s": 0.2, "duty": 0.02,  # duty in absolute terms
                "vddl_current_a": 0.15, "vdd_current_a": 0.15, "control_current_a": 0.05}


def check_variables(design, result, corner, temp):
    """The deck of `pa_switch` open loop at the model's VCTRL and loaded VDDL, drain into its load resistor."""
    sense, loop_filter = design["loop"]["sense"], design["loop"]["filter"]
    period = 1 / design["freq_hz"]
    return dict(
        **bench.corner_variables(corner, temp), vdd=f"{design['vdd_v']:g}", vddl=f"{result.vddl:.6g}",
        vctrl=f"{result.vctrl:.6g}", edge=bench.seconds(RF_EDGE_S), flat=bench.seconds(period / 2 - RF_EDGE_S),
        period=bench.seconds(period), load_ohm=f"{design['sizing']['drain_load_ohm']:g}",
        sense={"wp": sense["wp_um"], "wn": sense["wn_um"], "l": sense["l_um"],
               "fingers_p": [finger_count(width) for width in sense["wp_um"]],
               "fingers_n": [finger_count(width) for width in sense["wn_um"]]},
        filter={"r_w": loop_filter["r_w_um"], "r_l": loop_filter["r_l_um"], "c": f"{CHECK_FILTER_F:g}",
                "start": f"{result.filter_v:.6g}"},
        step=bench.seconds(CHECK_STEP_S), stop=bench.seconds(CHECK_PERIODS * period),
        window_start=bench.seconds((CHECK_PERIODS - CHECK_WINDOW) * period),
        nodes=[f"v({node})" for node in CHECK_NODES])


def simulate_check(folder, design, result, corner="tt", temp=27):
    """G1 of the committed cell in ngspice, read as the model reads its own, with the supply currents."""
    deck = render("checks/chain_transient.sp.j2", **check_variables(design, result, corner, temp))
    log = ngspice.run_deck(folder, "chain_transient.sp", deck,
                           {"pa_switch.spice": bench.cell_files(design)["pa_switch.spice"]})
    figures = ngspice.require(ngspice.parse_results(log), ["points", "vddl_current", "vdd_current",
                                                           "control_current"])
    columns = read_columns(Path(folder) / "chain_transient.txt", 1 + len(CHECK_NODES))
    time, gate = columns[:, 0], columns[:, 1]
    period, vdd = 1 / design["freq_hz"], design["vdd_v"]
    train = pulses.pulse_train(list(time), list(gate), vdd / 2, period, CHECK_WINDOW - 1)
    grid = time[-1] - period + np.arange(STEPS) * (period / STEPS)
    last = shape(np.interp(grid, time, gate), vdd, period)
    return {"duty": train.duty / 100, "g1": last, "vddl_current_a": -figures["vddl_current"],
            "vdd_current_a": -figures["vdd_current"], "control_current_a": figures["control_current"],
            "time_s": time, "nodes": {node: columns[:, index] for index, node in enumerate(CHECK_NODES, 1)}}


def check_figures(result):
    """The model's figures that the run is compared on; the deck has no standing current."""
    pulse = result.g1.pulses[0] if len(result.g1.pulses) == 1 else None
    return {"peak_v": result.g1.peak_v, "duty": result.duty,
            "rise_edge_s": pulse.rise_edge_s if pulse else None, "fall_edge_s": pulse.fall_edge_s if pulse else None,
            "vddl_current_a": result.vddl_current_a - result.standing_a, "vdd_current_a": result.vdd_current_a,
            "control_current_a": result.control_current_a}


def simulated_figures(simulated):
    if len(simulated["g1"].pulses) != 1:
        raise PasizerError(f"the run's G1 has {len(simulated['g1'].pulses)} pulses in its last period, not one")
    pulse = simulated["g1"].pulses[0]
    return {"peak_v": simulated["g1"].peak_v, "duty": simulated["duty"], "rise_edge_s": pulse.rise_edge_s,
            "fall_edge_s": pulse.fall_edge_s, **{name: simulated[name] for name in
                                                 ("vddl_current_a", "vdd_current_a", "control_current_a")}}


def compare_check(model, simulated, limits=None):
    """Errors of the model against the run, relative except the duty's (points); the figure furthest past
    its tolerance fails."""
    limits = CHECK_LIMITS if limits is None else limits
    errors, excess = {}, {}
    for name, limit in limits.items():
        value, expected = model.get(name), simulated.get(name)
        if value is None or expected is None or not (name == "duty" or expected > 0):
            raise PasizerError(f"{name} is missing from the model ({value!r}) or the run ({expected!r})")
        errors[name] = value - expected if name == "duty" else value / expected - 1
        excess[name] = abs(errors[name]) / limit
    worst = max(excess, key=excess.get)
    if excess[worst] > 1:
        shown = (f"{errors[worst] * 100:+.2f} points" if worst == "duty" else f"{errors[worst]:+.1%}")
        raise PasizerError(f"the model's {worst} is off by {shown} against ngspice (tolerance "
                           f"{limits[worst] * 100:g}{' points' if worst == 'duty' else '%'})")
    return errors
