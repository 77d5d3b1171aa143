import copy
import json
import math
from dataclasses import dataclass
from pathlib import Path

from pasizer import PasizerError, bench, ngspice
from pasizer import design as design_file
from pasizer.extracted_runs import check_committed
from pasizer.ngspice import SimulationError
from pasizer.spice import ROOT, parse_subckt

BUILD = ROOT / "build" / "power"
START_TABLE = ROOT / "design" / "loop_start.csv"
START_COLUMNS = ("corner", "temp_c", "vddl_v", "tap_v", "filter_v", "vctrl_v", "duty_pct")
DECK = "standing.sp"
COMMAND = "pasizer power"

# CONTROL STAGE
# Instances of pa_switch copied into the deck; PG and CS may reach other devices only at a MOS gate or a MIM plate
CONTROL_DEVICES = ("XMC", "XRC", "XMPM", "XCPG")
CONTROL_PORTS = ("VDDL", "VSS", "VCTRL")
NO_DC_MODELS = ("cap_cmim",)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# RESULT NAMES
STATES = ("on", "off")
SOURCES = {"vddl": "vvddl", "data": "vdata", "vctrl": "vvctrl", "filter": "vfilter", "tap": "vtap"}
HELD = tuple(SOURCES)  # sources whose current each state reads


@dataclass(frozen=True)
class Start:
    """Settled loop values of one condition, from the loop start table."""
    vddl: float
    tap: float
    filter: float
    vctrl: float


@dataclass(frozen=True)
class Standing:
    """Currents in uA at one condition; a supply current is what the cell draws."""
    loop_on_ua: float
    loop_off_ua: float
    control_ua: float
    data_on_ua: float  # into the DATA pin, the cell's only path to a VDD-level source
    data_off_ua: float
    amplifier_on_ua: float  # net amplifier output current into the held VCTRL
    control_source_v: float  # the control NMOS's source, across the rppd
    control_gate_v: float  # the mirror's gate, PG


def condition_key(corner, temp):
    return f"{corner}_{temp}"


# START TABLE
def read_start(path=START_TABLE):
    """Settled VDDL, tap, filter node and VCTRL per (corner, temp); a condition missing or given twice fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PasizerError(f"loop start table {path} does not exist") from None
    rows = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or tuple(word.strip() for word in rows[0][1].split(",")) != START_COLUMNS:
        raise PasizerError(f"{path}: the header must be {','.join(START_COLUMNS)}")
    starts = {}
    for number, line in rows[1:]:
        words = [word.strip() for word in line.split(",")]
        if len(words) != len(START_COLUMNS):
            raise PasizerError(f"{path} line {number}: {len(words)} fields, not {len(START_COLUMNS)}")
        corner = words[0]
        try:
            temp = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise PasizerError(f"{path} line {number} is not understood: {line}") from None
        if (corner, temp) not in bench.conditions():
            raise PasizerError(f"{path} line {number}: unknown condition {corner} {temp} C")
        if not all(math.isfinite(value) for value in values):
            raise PasizerError(f"{path} line {number}: a value is not finite")
        if (corner, temp) in starts:
            raise PasizerError(f"{path} line {number}: {corner} {temp} C is given twice")
        vddl, tap, filter_v, vctrl, _ = values
        if not 0 < filter_v < vddl or not 0 < tap < vddl or not 0 < vctrl < vddl:
            raise PasizerError(f"{path} line {number}: tap, filter node and VCTRL must lie between 0 and VDDL")
        starts[(corner, temp)] = Start(vddl, tap, filter_v, vctrl)
    missing = [f"{corner} {temp} C" for corner, temp in bench.conditions() if (corner, temp) not in starts]
    if missing:
        raise PasizerError(f"{path} has no row for {', '.join(missing)}")
    return starts


# NETLISTS
def device_line(device):
    params = " ".join(f"{key}={value}" for key, value in device["params"].items())
    return " ".join([device["name"], *device["nodes"], device["model"], params]).rstrip()


def control_stage(pa_switch):
    """The control stage's instances of a rendered pa_switch, as a subcircuit on VDDL, VSS and VCTRL."""
    cell = parse_subckt(pa_switch, "pa_switch")
    devices = {device["name"].upper(): device for device in cell["devices"]}
    missing = [name for name in CONTROL_DEVICES if name not in devices]
    if missing:
        raise PasizerError(f"pa_switch has no {', '.join(missing)} in its control stage")
    chosen = [devices[name] for name in CONTROL_DEVICES]
    nets = {node.upper() for device in chosen for node in device["nodes"]}
    stray = sorted(nets & {port.upper() for port in cell["ports"]} - set(CONTROL_PORTS))
    if stray:
        raise PasizerError(f"the control stage of pa_switch reaches {', '.join(stray)}")
    inner = nets - set(CONTROL_PORTS)
    for name, device in devices.items():
        if name in CONTROL_DEVICES:
            continue
        for position, node in enumerate(device["nodes"]):
            if node.upper() not in inner:
                continue
            if device["model"] in NO_DC_MODELS or (device["model"] in MOS_MODELS and position == 1):
                continue
            raise PasizerError(f"{name} of pa_switch draws DC current from the control stage's node {node}")
    lines = [f".subckt control_stage {' '.join(CONTROL_PORTS)}", *map(device_line, chosen), ".ends"]
    return "* pa_switch control stage, copied from the rendered cell\n" + "\n".join(lines) + "\n"


def cell_files(design):
    """duty_loop and the control stage, rendered from the design, which must render the committed cells."""
    files = bench.cell_files(design)
    check_committed(files)
    return {"duty_loop.spice": files["duty_loop.spice"], "control_stage.spice": control_stage(files["pa_switch.spice"])}


def deck(corner, temp, start, data_high_v):
    variables = bench.corner_variables(corner, temp)
    lines = [
        f"Standing current of duty_loop and the pa_switch control stage, {corner} {temp} C",
        "",
        f".lib cornerMOSlv.lib {variables['mos']}",
        f".lib cornerRES.lib {variables['res']}",
        f".lib cornerCAP.lib {variables['cap']}",
        ".include duty_loop.spice",
        ".include control_stage.spice",
        "",
        f".temp {temp}",
        "* Currents are read to a nanoamp, tighter than the default tolerance",
        ".options reltol=1e-6 abstol=1e-15",
        "",
        "* LOOP",
        "* G1 is held low, so the sense inverters stand still and draw no crowbar current",
        f"VVDDL vddl 0 {start.vddl:g}",
        "VG1 g1 0 0",
        f"VDATA data 0 {data_high_v:g}",
        f"VVCTRL vctrl 0 {start.vctrl:g}",
        "XLOOP vddl 0 g1 data vctrl duty_loop",
        "* The hold switches leave the filter node and the tap floating with DATA low, so both are held",
        f"VFILTER xloop.f 0 {start.filter:g}",
        f"VTAP xloop.t 0 {start.tap:g}",
        "",
        "* CONTROL STAGE",
        f"VCVDDL cvddl 0 {start.vddl:g}",
        f"VCVCTRL cvctrl 0 {start.vctrl:g}",
        "XCONTROL cvddl 0 cvctrl control_stage",
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "option numdgt=9",
    ]
    for state in STATES:
        if state == "off":
            lines.append("alter @vdata[dc]=0")
        lines += ["", f"* DATA {'HIGH' if state == 'on' else 'LOW'}", "op"]
        for name in HELD:
            lines += [f"let {state}_{name} = i({SOURCES[name]})", f'echo "RESULT {state}_{name}_a $&{state}_{name}"']
        if state == "on":
            lines += [
                "let control_vddl = i(vcvddl)",
                'echo "RESULT control_vddl_a $&control_vddl"',
                "let control_source = v(xcontrol.cs)",
                'echo "RESULT control_source_v $&control_source"',
                "let control_gate = v(xcontrol.pg)",
                'echo "RESULT control_gate_v $&control_gate"',
            ]
        lines.append("destroy all")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# READING
def result_names():
    return ([f"{state}_{name}_a" for state in STATES for name in HELD]
            + ["control_vddl_a", "control_source_v", "control_gate_v"])


def drawn_ua(values, name, what):
    """A supply source's current as the current drawn from it, which must be positive."""
    drawn = -values[name] * 1e6
    if drawn <= 0:
        raise SimulationError(f"{what} reads {drawn:.6g} uA, so no current is drawn from the supply")
    return drawn


def read_log(path):
    """The figures of one run's log; a missing log, figure or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no ngspice log at {path}")
    values = ngspice.require(ngspice.parse_results(path.read_text()), result_names())
    if values["control_source_v"] <= 0:
        raise SimulationError(f"the control NMOS's source sits at {values['control_source_v']:.6g} V")
    return Standing(
        loop_on_ua=drawn_ua(values, "on_vddl_a", "duty_loop's VDDL with DATA high"),
        loop_off_ua=drawn_ua(values, "off_vddl_a", "duty_loop's VDDL with DATA low"),
        control_ua=drawn_ua(values, "control_vddl_a", "the control stage's VDDL"),
        data_on_ua=-values["on_data_a"] * 1e6,
        data_off_ua=-values["off_data_a"] * 1e6,
        amplifier_on_ua=values["on_vctrl_a"] * 1e6,
        control_source_v=values["control_source_v"],
        control_gate_v=values["control_gate_v"],
    )


# RUNS
def run_condition(folder, files, corner, temp, start, data_high_v):
    ngspice.run_deck(folder, DECK, deck(corner, temp, start, data_high_v), files)
    return read_log(Path(folder) / (Path(DECK).stem + ".log"))


def run(design, build=BUILD, start_table=START_TABLE, report=None):
    """Every corner and temperature in turn, one ngspice process at a time."""
    starts = read_start(start_table)
    files = cell_files(design)
    readings = {}
    for corner, temp in bench.conditions():
        folder = Path(build) / f"{corner}_{temp}C"
        readings[(corner, temp)] = run_condition(folder, files, corner, temp, starts[(corner, temp)],
                                                 design["vdd_v"])
        if report:
            report(corner, temp, readings[(corner, temp)])
    return readings


# DESIGN FILE
def figures(reading):
    return {key: round(getattr(reading, key), 3) for key in design_file.STANDING_KEYS}


def origin_text(previous, command, version):
    front_end = previous.split("; loop bias:")[0]
    return (f"{front_end}; loop bias: duty_loop's VDDL current at tt 27 C with DATA high, read by `{command}` "
            f"from {version} operating points of the committed duty_loop with VDDL, the filter node, the tap and "
            "VCTRL held at their settled values from design/loop_start.csv and G1 held low, so that the sense "
            "inverters draw no crowbar current; 'standing' holds the loop with DATA high and low and the pa_switch "
            "control stage (XMC over XRC with the mirror XMPM at the settled VCTRL) at every corner and temperature")


def updated_design(design, readings, command, version):
    data = copy.deepcopy(design)
    power = data.get("power")
    if not isinstance(power, dict):
        raise PasizerError("design file: the 'power' section is missing")
    missing = [f"{corner} {temp} C" for corner, temp in bench.conditions() if (corner, temp) not in readings]
    if missing:
        raise PasizerError(f"no standing current at {', '.join(missing)}")
    standing = {condition_key(corner, temp): figures(readings[(corner, temp)]) for corner, temp in bench.conditions()}
    power["origin"] = origin_text(power.get("origin", ""), command, version)
    power["loop_bias_ua"] = standing[design_file.STANDING_NOMINAL]["loop_on_ua"]
    power["standing"] = standing
    return design_file.validate(data)


def write_design(data, path):
    design_file.validate(data)
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


# REPORT
def extremes(readings, key):
    """The conditions of the least and the greatest figure, ties to the first name."""
    if not readings:
        raise PasizerError("no readings to pick from")
    items = sorted(readings.items())
    least = min(items, key=lambda item: getattr(item[1], key))
    greatest = max(items, key=lambda item: getattr(item[1], key))
    return least[0], greatest[0]


def table_lines(readings):
    lines = ["| condition | loop, DATA high (uA) | loop, DATA low (uA) | control stage (uA) | DATA pin, high (nA) "
             "| amplifier into VCTRL (uA) | control source (V) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, temp), reading in readings.items():
        lines.append(f"| {corner} {bench.PASSIVES[corner][0][4:]} {temp} C | {reading.loop_on_ua:.3f} "
                     f"| {reading.loop_off_ua:.3f} | {reading.control_ua:.3f} | {reading.data_on_ua * 1e3:.3f} "
                     f"| {reading.amplifier_on_ua:+.3f} | {reading.control_source_v:.4f} |")
    for key, label in (("loop_on_ua", "loop, DATA high"), ("loop_off_ua", "loop, DATA low"),
                       ("control_ua", "control stage")):
        least, greatest = extremes(readings, key)
        lines.append(f"{label}: {getattr(readings[least], key):.3f} uA at {least[0]} {least[1]} C to "
                     f"{getattr(readings[greatest], key):.3f} uA at {greatest[0]} {greatest[1]} C")
    return lines
