import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pasizer import PasizerError, ngspice
from pasizer.ngspice import SimulationError
from pasizer.spice import ROOT, render

TABLES = ROOT / "tables"
BUILD = ROOT / "build" / "tables"
COMMAND = "pasizer tables"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 85)

# GRIDS
# Two fingers of 1.5 um, as in the drawn switch pair, whose per-um current is about 4% above a single 1 um finger
WIDTH_UM = 3.0
FINGERS = 2
LENGTHS_UM = (0.13, 0.5, 1.0)
VOLTAGE_STEP = 0.05
VOLTAGE_MAX = 1.5
RON_VDS = 0.025  # extra drain row for Ron
SWEEP_VDS_STEP = 0.025  # a linear sweep cannot add one row, so it runs every 25 mV and the 50 mV rows are kept
SUPPLY_RANGE_V = (0.0, VOLTAGE_MAX)
GRID_TOLERANCE = 1e-6  # V

# THRESHOLD
VTH_L_UM = 0.13
VTH_VDS = 0.6
VSB_STEP = 0.1
VSB_MAX = 1.2
VTH_VGS_STEP = 1e-3
CURRENT_PER_SQUARE = 100e-9  # threshold criterion, times W/L

# AC CHECK
AC_CORNER = "tt"
AC_TEMP = 27
AC_L_UM = 0.13
AC_BIASES = ((1.2, 0.05), (0.0, 0.05))  # |Vgs|, |Vds|
AC_START_HZ = 10e6
AC_STOP_HZ = 20e9
AC_POINTS_PER_DECADE = 20
AC_AMPLITUDE = 1.0
AC_TOLERANCE = 0.02

# TABLE QUANTITIES
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdb")
COLUMNS = ("l_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f", "cgd_f", "cdb_f")
VTH_COLUMNS = ("vsb_v", "vth_v")

# The PSP operating-point values cgg, cgd and cdb are intrinsic only. The overlap and junction
# terms are added so that the tables agree with an AC run. lp_cgbov is the constant gate-bulk
# overlap, which no operating-point value includes.
SOURCES = {
    "id": ("ide",),
    "gm": ("gm",),
    "gds": ("gds",),
    "cgg": ("cgg", "cgsol", "cgdol", "lp_cgbov"),
    "cgd": ("cgd", "cgdol"),
    "cdb": ("cdb", "cjd"),
}
RAW_NAMES = tuple(dict.fromkeys(name for names in SOURCES.values() for name in names))
AC_QUANTITIES = ("cgg", "cgd", "cdb")

# AC drives: driven source, probed terminal source, sign of Im(I)/(2 pi f Vac)
DRIVES = {
    "cgg": ("VG", "VG", 1),
    "cgd": ("VD", "VG", -1),
    "cdb": ("VB", "VD", -1),
}


def grid(stop, step, extra=()):
    count = round(stop / step)
    points = {round(index * step, 9) for index in range(count + 1)} | {round(value, 9) for value in extra}
    return np.array(sorted(points))


VGS = grid(VOLTAGE_MAX, VOLTAGE_STEP)
VDS = grid(VOLTAGE_MAX, VOLTAGE_STEP, extra=(RON_VDS,))
SWEEP_VDS = grid(VOLTAGE_MAX, SWEEP_VDS_STEP)
VSB = grid(VSB_MAX, VSB_STEP)
VTH_VGS = grid(VOLTAGE_MAX, VTH_VGS_STEP)


def vector(device, index, name):
    return f"@n.xm{index}.n{device}[{name}]"


def case_label(device, corner, temp):
    return f"{device} at {corner} {temp} C"


def table_name(corner, temp):
    try:
        return f"{corner}_{float(temp):g}C"
    except (TypeError, ValueError):
        raise PasizerError(f"temperature {temp!r} is not a number") from None


def used_by(name):
    return ", ".join(quantity for quantity, names in SOURCES.items() if name in names)


# WRDATA FILES
def parse_columns(text, header, points, what, labels=None):
    """Rows under an exact wrdata header; every message starts with `what`."""
    labels = labels or list(header)
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{what}: the file is empty")
    if lines[0] != list(header):
        raise SimulationError(f"{what}: the header is {' '.join(lines[0])!r}, not {' '.join(header)!r}")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise SimulationError(f"{what}: line {number} has {len(words)} values, not {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{what}: line {number} does not parse: {' '.join(words)!r}") from None
        for label, value in zip(labels, row):
            if not math.isfinite(value):
                raise SimulationError(f"{what}: {label} is not finite on line {number}")
        rows.append(row)

    if len(rows) != points:
        raise SimulationError(f"{what}: {len(rows)} points, the sweep has {points}")
    return np.array(rows)


def require_count(values, key, points, what):
    count = values.get(key)
    if count is None:
        raise SimulationError(f"{what}: the vector is empty or missing")
    if count != points:
        raise SimulationError(f"{what}: {count:g} points, the sweep has {points}")


def grid_index(values, axis, what):
    """Index of every value on a grid, or a failure for one that is off it."""
    index = np.clip(np.searchsorted(axis, values), 0, len(axis) - 1)
    below = np.clip(index - 1, 0, len(axis) - 1)
    nearer = np.where(np.abs(axis[below] - values) < np.abs(axis[index] - values), below, index)
    off = np.abs(axis[nearer] - values) > GRID_TOLERANCE
    if np.any(off):
        raise SimulationError(f"{what}: {values[np.argmax(off)]:g} V is not on the grid")
    return nearer


# MAIN SWEEP
def sweep_variables(device, corner, temp):
    sign = POLARITY[device]
    readings = [
        {"name": name, "file": f"{name}.txt",
         "vectors": [vector(device, index, name) for index in range(len(LENGTHS_UM))]}
        for name in RAW_NAMES
    ]
    return {
        "device": device, "corner": corner, "temp": temp,
        "width": f"{WIDTH_UM:g}", "fingers": FINGERS, "lengths": [f"{length:g}" for length in LENGTHS_UM],
        "vgs_stop": f"{sign * VOLTAGE_MAX:g}", "vgs_step": f"{sign * VOLTAGE_STEP:g}",
        "vds_stop": f"{sign * VOLTAGE_MAX:g}", "vds_step": f"{sign * SWEEP_VDS_STEP:g}",
        "readings": readings,
    }


def read_raw(folder, values, device, corner, temp, name, points):
    """Rows (v-sweep, v(g), v(d), one column per length) of one PSP value from its wrdata file."""
    vectors = [vector(device, index, name) for index in range(len(LENGTHS_UM))]
    labels = [f"{name} at L = {length:g} um" for length in LENGTHS_UM]
    what = f"{case_label(device, corner, temp)}: cannot read {name} (for {used_by(name)})"
    for index, name_vector in enumerate(vectors):
        require_count(values, f"{name}_{index}_points", points, f"{what}, {name_vector}")
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise SimulationError(f"{what}: no {path}")
    rows = parse_columns(path.read_text(), ["v-sweep", "v(g)", "v(d)", *vectors], points, what,
                         ["v-sweep", "v(g)", "v(d)", *labels])
    return rows, what


def read_sweep(folder, log, device, corner, temp):
    """Quantities of one sweep as arrays [length, vgs, vds], magnitudes per um of width."""
    values = ngspice.parse_results(log)
    points = len(VGS) * len(SWEEP_VDS)
    require_count(values, "points", points, f"{case_label(device, corner, temp)}: the sweep")
    raw = {name: place_on_grid(*read_raw(folder, values, device, corner, temp, name, points))
           for name in RAW_NAMES}
    return {quantity: np.abs(sum(raw[name] for name in names)) / WIDTH_UM for quantity, names in SOURCES.items()}


def place_on_grid(rows, what):
    """Sweep rows to [length, vgs, vds]; rows off the kept drain rows are dropped."""
    vgs = np.abs(rows[:, 1])
    vds = np.abs(rows[:, 2])
    vgs_index = grid_index(vgs, VGS, f"{what}, Vgs")
    grid_index(vds, SWEEP_VDS, f"{what}, Vds")
    kept = np.min(np.abs(VDS[:, None] - vds[None, :]), axis=0) <= GRID_TOLERANCE
    vds_index = grid_index(vds[kept], VDS, f"{what}, Vds")

    placed = np.full((len(LENGTHS_UM), len(VGS), len(VDS)), np.nan)
    placed[:, vgs_index[kept], vds_index] = rows[kept, 3:].T
    if np.isnan(placed).any():
        raise SimulationError(f"{what}: the sweep leaves grid points empty")
    return placed


def run_sweep(device, corner, temp, build=BUILD):
    folder = Path(build) / device / table_name(corner, temp) / "sweep"
    log = ngspice.run_deck(folder, "sweep.sp", render("tables/sweep.sp.j2", **sweep_variables(device, corner, temp)))
    return read_sweep(folder, log, device, corner, temp)


# THRESHOLD
def threshold_current(width_um=WIDTH_UM, length_um=VTH_L_UM):
    return CURRENT_PER_SQUARE * width_um / length_um


def threshold_variables(device, corner, temp):
    sign = POLARITY[device]
    return {
        "device": device, "corner": corner, "temp": temp,
        "width": f"{WIDTH_UM:g}", "fingers": FINGERS, "length": f"{VTH_L_UM:g}",
        "vds": f"{sign * VTH_VDS:g}",
        "vgs_stop": f"{sign * VOLTAGE_MAX:g}", "vgs_step": f"{sign * VTH_VGS_STEP:g}",
        "vb_stop": f"{-sign * VSB_MAX:g}", "vb_step": f"{-sign * VSB_STEP:g}",
        "current": vector(device, 0, "ide"),
        "file": "threshold.txt",
    }


def read_threshold(folder, log, device, corner, temp):
    case = case_label(device, corner, temp)
    what = f"{case}: cannot read ide (for vth)"
    values = ngspice.parse_results(log)
    points = len(VTH_VGS) * len(VSB)
    require_count(values, "points", points, f"{case}: the threshold sweep")
    require_count(values, "current_points", points, what)
    path = Path(folder) / "threshold.txt"
    if not path.is_file():
        raise SimulationError(f"{what}: no {path}")
    rows = parse_columns(path.read_text(), ["v-sweep", "v(g)", "v(b)", vector(device, 0, "ide")], points, what)
    return threshold_from_rows(rows, case)


def threshold_from_rows(rows, case, target=None):
    """|Vgs| at which |Id| first reaches the target, at each Vsb of the grid."""
    target = threshold_current() if target is None else target
    vgs_index = grid_index(np.abs(rows[:, 1]), VTH_VGS, f"{case}: threshold sweep Vgs")
    vsb_index = grid_index(np.abs(rows[:, 2]), VSB, f"{case}: threshold sweep Vsb")
    current = np.full((len(VSB), len(VTH_VGS)), np.nan)
    current[vsb_index, vgs_index] = np.abs(rows[:, 3])
    if np.isnan(current).any():
        raise SimulationError(f"{case}: the threshold sweep leaves grid points empty")

    thresholds = []
    for vsb, curve in zip(VSB, current):
        above = np.nonzero(curve >= target)[0]
        if len(above) == 0:
            raise SimulationError(f"{case}: |Id| stays below {target:.4g} A up to |Vgs| = {VTH_VGS[-1]:g} V "
                                  f"at Vsb = {vsb:g} V")
        first = above[0]
        if first == 0:
            raise SimulationError(f"{case}: |Id| is already {curve[0]:.4g} A at Vgs = 0, Vsb = {vsb:g} V")
        low, high = curve[first - 1], curve[first]
        thresholds.append(VTH_VGS[first - 1] + (target - low) / (high - low) * VTH_VGS_STEP)
    return np.array(thresholds)


def run_threshold(device, corner, temp, build=BUILD):
    folder = Path(build) / device / table_name(corner, temp) / "threshold"
    deck = render("tables/threshold.sp.j2", **threshold_variables(device, corner, temp))
    log = ngspice.run_deck(folder, "threshold.sp", deck)
    return read_threshold(folder, log, device, corner, temp)


# AC CHECK
def bias_label(vgs):
    return f"vgs{round(vgs * 1000)}mv"


def ac_variables(device):
    sign = POLARITY[device]
    return {
        "device": device, "corner": AC_CORNER, "temp": AC_TEMP,
        "width": f"{WIDTH_UM:g}", "fingers": FINGERS, "length": f"{AC_L_UM:g}",
        "biases": [{"label": bias_label(vgs), "vg": f"{sign * vgs:g}", "vd": f"{sign * vds:g}"}
                   for vgs, vds in AC_BIASES],
        "readings": [{"name": name, "vector": vector(device, 0, name)}
                     for name in dict.fromkeys(name for quantity in AC_QUANTITIES for name in SOURCES[quantity])],
        "drives": [{"name": quantity, "source": DRIVES[quantity][0], "probe": DRIVES[quantity][1]}
                   for quantity in AC_QUANTITIES],
        "vac": f"{AC_AMPLITUDE:g}",
        "points_per_decade": AC_POINTS_PER_DECADE,
        "start": f"{AC_START_HZ:g}", "stop": f"{AC_STOP_HZ:g}",
    }


def ac_capacitance(rows, sign, amplitude=AC_AMPLITUDE):
    """Im of the terminal current (minus the source current) over 2 pi f Vac."""
    frequency = rows[:, 0]
    imaginary = -rows[:, 2]
    return frequency, sign * imaginary / (2 * math.pi * frequency * amplitude)


def read_ac_check(folder, log, device):
    case = case_label(device, AC_CORNER, AC_TEMP)
    values = ngspice.parse_results(log)
    checks = []
    for vgs, vds in AC_BIASES:
        label = bias_label(vgs)
        tables = {}
        for quantity in AC_QUANTITIES:
            total = 0.0
            for name in SOURCES[quantity]:
                value = values.get(f"{label}_{name}")
                if value is None:
                    raise SimulationError(f"{case}: cannot read {name} (for {quantity}) at |Vgs| = {vgs:g} V")
                total += value
            tables[quantity] = abs(total) / WIDTH_UM

        measured = {}
        frequency = None
        for quantity in AC_QUANTITIES:
            _, probe, sign = DRIVES[quantity]
            what = f"{case}: AC {quantity} at |Vgs| = {vgs:g} V"
            path = Path(folder) / f"{label}_{quantity}.txt"
            if not path.is_file():
                raise SimulationError(f"{what}: no {path}")
            current = f"i({probe})"
            rows = parse_ac_file(path.read_text(), ["frequency", current, current], what)
            points, capacitance = ac_capacitance(rows, sign)
            if frequency is None:
                frequency = points
            elif len(points) != len(frequency) or np.any(points != frequency):
                raise SimulationError(f"{what}: the frequencies differ from the other drives")
            measured[quantity] = capacitance / WIDTH_UM
        checks.append({"device": device, "vgs": vgs, "vds": vds, "tables": tables,
                       "frequency": frequency, "measured": measured})
    return checks


def parse_ac_file(text, header, what):
    lines = [line for line in text.splitlines() if line.strip()]
    return parse_columns(text, header, max(len(lines) - 1, 0), what)


def run_ac_check(device, build=BUILD):
    folder = Path(build) / "ac" / device
    log = ngspice.run_deck(folder, "ac.sp", render("tables/ac.sp.j2", **ac_variables(device)))
    return read_ac_check(folder, log, device)


def frequency_range(checks, tolerance=AC_TOLERANCE):
    """From the first AC point up to the last one before any quantity of any check leaves the tolerance."""
    frequency = checks[0]["frequency"]
    agree = np.ones(len(frequency), dtype=bool)
    for check in checks:
        if len(check["frequency"]) != len(frequency) or np.any(check["frequency"] != frequency):
            raise SimulationError("the AC checks ran at different frequencies")
        for quantity, table in check["tables"].items():
            agree &= np.abs(check["measured"][quantity] / table - 1) <= tolerance
    if not agree[0]:
        worst = max(check_deviation(check)[1] for check in checks)
        raise SimulationError(f"the AC check and the tables differ by {worst:.1%} at {frequency[0]:g} Hz, "
                              f"more than {tolerance:.0%}")
    stop = len(agree) if agree.all() else int(np.argmin(agree))
    return float(frequency[0]), float(frequency[stop - 1])


def check_deviation(check):
    deviations = {quantity: float(np.max(np.abs(check["measured"][quantity] / table - 1)))
                  for quantity, table in check["tables"].items()}
    return deviations, max(deviations.values())


def ac_summary(check):
    deviations, _ = check_deviation(check)
    return {
        "device": check["device"], "corner": AC_CORNER, "temp": AC_TEMP, "l_um": AC_L_UM,
        "vgs_v": check["vgs"], "vds_v": check["vds"],
        "operating_point_f": {quantity: float(f"{value:.5g}") for quantity, value in check["tables"].items()},
        "ac_start_f": {quantity: float(f"{values[0]:.5g}") for quantity, values in check["measured"].items()},
        "ac_stop_f": {quantity: float(f"{values[-1]:.5g}") for quantity, values in check["measured"].items()},
        "worst_deviation": {quantity: float(f"{value:.3g}") for quantity, value in deviations.items()},
    }


# WRITING
HEADER_COMMENT = "# Generated by pasizer tables, which overwrites this file."


def csv_lines(header, rows):
    return [HEADER_COMMENT, ",".join(header)] + [",".join(f"{value:.5g}" for value in row) for row in rows]


def table_rows(tables):
    for l_index, length in enumerate(LENGTHS_UM):
        for vgs_index, vgs in enumerate(VGS):
            for vds_index, vds in enumerate(VDS):
                yield (length, vgs, vds, *(tables[quantity][l_index, vgs_index, vds_index] for quantity in QUANTITIES))


def manifest_data(command, version, freq_range, checks):
    return {
        "command": command,
        "ngspice": version,
        "devices": list(DEVICES),
        "corners": list(CORNERS),
        "temps": list(TEMPS),
        "width_um": WIDTH_UM,
        "fingers": FINGERS,
        "grids": {
            "l_um": list(LENGTHS_UM),
            "vgs_v": [float(value) for value in VGS],
            "vds_v": [float(value) for value in VDS],
            "vsb_v": [float(value) for value in VSB],
        },
        "threshold": {"l_um": VTH_L_UM, "vds_v": VTH_VDS, "current_per_square_a": CURRENT_PER_SQUARE},
        "sources": {quantity: list(names) for quantity, names in SOURCES.items()},
        "supply_range_v": list(SUPPLY_RANGE_V),
        "freq_range_hz": list(freq_range),
        "ac_check": {
            "start_hz": AC_START_HZ, "stop_hz": AC_STOP_HZ, "points_per_decade": AC_POINTS_PER_DECADE,
            "tolerance": AC_TOLERANCE,
            "points": [ac_summary(check) for check in checks],
        },
    }


def build(out=TABLES, build_folder=BUILD, workers=2, command=COMMAND):
    """Run every sweep and check, then write the tables; nothing is written if a run fails."""
    if workers < 1:
        raise PasizerError(f"workers must be at least 1, not {workers}")
    version = ngspice.version()
    cases = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPS]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            sweep_jobs = [pool.submit(run_sweep, *case, build_folder) for case in cases]
            threshold_jobs = [pool.submit(run_threshold, *case, build_folder) for case in cases]
            check_jobs = [pool.submit(run_ac_check, device, build_folder) for device in DEVICES]
            sweeps = [job.result() for job in sweep_jobs]
            thresholds = [job.result() for job in threshold_jobs]
            checks = [check for job in check_jobs for check in job.result()]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    freq_range = frequency_range(checks)

    out = Path(out)
    written = []
    for (device, corner, temp), tables, vth in zip(cases, sweeps, thresholds):
        folder = out / device
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{table_name(corner, temp)}.csv"
        path.write_text("\n".join(csv_lines(COLUMNS, table_rows(tables))) + "\n")
        vth_path = folder / f"{table_name(corner, temp)}_vth.csv"
        vth_path.write_text("\n".join(csv_lines(VTH_COLUMNS, zip(VSB, vth))) + "\n")
        written += [path, vth_path]

    manifest_path = out / "manifest.json"
    manifest_path.write_text(json.dumps(manifest_data(command, version, freq_range, checks), indent=1) + "\n")
    written.append(manifest_path)
    _cache.clear()
    return written


# READING
MANIFEST_KEYS = ("supply_range_v", "freq_range_hz", "command", "ngspice", "grids")
GRID_KEYS = ("l_um", "vgs_v", "vds_v", "vsb_v")
_cache = {}


def manifest(folder=TABLES):
    path = Path(folder) / "manifest.json"
    if not path.is_file():
        raise PasizerError(f"no table manifest {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PasizerError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise PasizerError(f"{path} does not hold an object")
    missing = [key for key in MANIFEST_KEYS if key not in data]
    if missing:
        raise PasizerError(f"{path} has no {', '.join(missing)}")
    grids = data["grids"]
    missing = [key for key in GRID_KEYS if not isinstance(grids, dict) or key not in grids]
    if missing:
        raise PasizerError(f"{path} has no grid {', '.join(missing)}")
    return data


def read_csv(path, columns):
    """Rows of floats from a table file, with the line number of each row."""
    if not path.is_file():
        raise PasizerError(f"no table file {path}")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise PasizerError(f"{path} is empty")
    header = lines[0][1].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise PasizerError(f"{path} has no column {', '.join(missing)}")
    if header != list(columns):
        raise PasizerError(f"{path} has the columns {','.join(header)}, not {','.join(columns)}")

    rows = []
    for number, line in lines[1:]:
        words = line.split(",")
        if len(words) != len(columns):
            raise PasizerError(f"{path} line {number} has {len(words)} values, not {len(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PasizerError(f"{path} line {number} is not a row of numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise PasizerError(f"{path} line {number} is not finite: {line!r}")
        rows.append(row)
    return np.array(rows).reshape(-1, len(columns))


def check_grid(path, rows, expected):
    """The grid columns of the rows against the manifest's grid, in order."""
    if len(rows) != len(expected):
        raise PasizerError(f"{path} has {len(rows)} rows, the manifest's grid needs {len(expected)}")
    off = np.abs(rows[:, :expected.shape[1]] - expected) > GRID_TOLERANCE
    if np.any(off):
        row = int(np.argmax(off.any(axis=1)))
        raise PasizerError(f"{path}: row {row + 1} is at {tuple(float(v) for v in rows[row, :expected.shape[1]])}, "
                           f"the manifest's grid has {tuple(float(v) for v in expected[row])} there")


class DeviceTable:
    """One device at one corner and temperature; every value is per um of width."""

    def __init__(self, device, corner, temp, lengths, vgs, vds, data, vsb, vth):
        self.device = device
        self.corner = corner
        self.temp = temp
        self.lengths = tuple(lengths)
        self.vgs = vgs
        self.vds = vds
        self.vsb = vsb
        self.vth_values = vth
        self._data = data  # quantity to [length, vgs, vds]

    def __repr__(self):
        return f"DeviceTable({self.device!r}, {self.corner!r}, {self.temp!r})"

    def _where(self):
        return f"{self.device} {self.corner} {self.temp} C"

    def _length_index(self, l_um):
        for index, length in enumerate(self.lengths):
            if abs(length - l_um) <= 1e-9:
                return index
        raise PasizerError(f"L = {l_um:g} um is not in the {self._where()} table; it has "
                           + ", ".join(f"{length:g}" for length in self.lengths) + " um")

    def _axis(self, axis, values, name):
        low, high = axis[0] - GRID_TOLERANCE, axis[-1] + GRID_TOLERANCE
        inside = (values >= low) & (values <= high)
        if not np.all(inside):
            bad = values[~inside].flat[0]
            raise PasizerError(f"{name} = {bad:g} V is outside the {self._where()} table "
                               f"({axis[0]:g} V to {axis[-1]:g} V)")
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        fraction = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, fraction

    def value(self, quantity, vgs, vds, l_um=0.13):
        """Bilinear in |Vgs| and |Vds|; arrays broadcast, a float comes back as a float."""
        if quantity not in self._data:
            raise PasizerError(f"no quantity {quantity!r} in the tables; they have {', '.join(self._data)}")
        plane = self._data[quantity][self._length_index(l_um)]
        x, y = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        i, t = self._axis(self.vgs, x, "|Vgs|")
        j, u = self._axis(self.vds, y, "|Vds|")
        result = ((1 - t) * (1 - u) * plane[i, j] + t * (1 - u) * plane[i + 1, j]
                  + (1 - t) * u * plane[i, j + 1] + t * u * plane[i + 1, j + 1])
        return float(result) if result.ndim == 0 else result

    def ron(self, vgs, l_um=0.13, vds=RON_VDS):
        """ohm um, |Vds| / |Id|."""
        vds_array = np.asarray(vds, dtype=float)
        if np.any(vds_array <= 0):
            raise PasizerError(f"Ron needs |Vds| above 0, not {vds}")
        current = np.asarray(self.value("id", vgs, vds, l_um))
        if np.any(current <= 0):
            raise PasizerError(f"{self._where()}: no drain current at |Vgs| = {vgs}, |Vds| = {vds}")
        result = vds_array / current
        return float(result) if np.ndim(result) == 0 else result

    def vth(self, vsb):
        """|Vth| in V at L = 0.13 um, linear between the Vsb rows."""
        values = np.asarray(vsb, dtype=float)
        self._axis(self.vsb, values, "Vsb")
        result = np.interp(values, self.vsb, self.vth_values)
        return float(result) if result.ndim == 0 else result


def load(device, corner, temp, folder=TABLES):
    key = (device, corner, temp, str(Path(folder).resolve()))
    if key not in _cache:
        _cache[key] = _load(device, corner, temp, Path(folder))
    return _cache[key]


def _load(device, corner, temp, folder):
    data = manifest(folder)
    grids = data["grids"]
    lengths = np.array(grids["l_um"], dtype=float)
    vgs = np.array(grids["vgs_v"], dtype=float)
    vds = np.array(grids["vds_v"], dtype=float)
    vsb = np.array(grids["vsb_v"], dtype=float)
    for name, axis in (("vgs_v", vgs), ("vds_v", vds), ("vsb_v", vsb)):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise PasizerError(f"{folder / 'manifest.json'}: the grid {name} must rise over two points or more")

    path = folder / device / f"{table_name(corner, temp)}.csv"
    rows = read_csv(path, COLUMNS)
    expected = np.array([(length, x, y) for length in lengths for x in vgs for y in vds]).reshape(-1, 3)
    check_grid(path, rows, expected)
    shape = (len(lengths), len(vgs), len(vds))
    tables = {}
    for index, quantity in enumerate(QUANTITIES, 3):
        plane = rows[:, index].reshape(shape).copy()
        plane.setflags(write=False)
        tables[quantity] = plane

    vth_path = folder / device / f"{table_name(corner, temp)}_vth.csv"
    vth_rows = read_csv(vth_path, VTH_COLUMNS)
    check_grid(vth_path, vth_rows, vsb.reshape(-1, 1))
    vth = vth_rows[:, 1].copy()
    for axis in (vgs, vds, vsb, vth):
        axis.setflags(write=False)
    return DeviceTable(device, corner, temp, [float(length) for length in lengths], vgs, vds, tables, vsb, vth)
