"""Shared pieces of the schematic studies of the loop: corners, cell files and the board."""

import hashlib
import math
import subprocess
from pathlib import Path

from pasizer import PasizerError
from pasizer import design as design_file
from pasizer.netlist import CELLS, render_cell
from pasizer.network import Network
from pasizer.spice import ROOT, mim_units, render

PASSIVES = {"tt": ("res_typ", "cap_typ"), "ss": ("res_wcs", "cap_wcs"), "ff": ("res_bcs", "cap_bcs")}
TEMPERATURES = (0, 27, 85)
RF_EDGE_S = 50e-12

# SUPPLY AGGRESSOR
AGGRESSOR_LOW_V = 1.15
AGGRESSOR_HIGH_V = 1.25
AGGRESSOR_FREQ_HZ = 50e6
AGGRESSOR_EDGE_S = 0.5e-9


def conditions():
    """Every corner at every temperature of the specification."""
    return [(corner, temp) for corner in PASSIVES for temp in TEMPERATURES]


def corner_variables(corner, temp):
    res, cap = PASSIVES[corner]
    return {"mos": f"mos_{corner}", "res": res, "cap": cap, "temp": temp}


def cell_files(design):
    """Netlist text of every cell, rendered from the design, keyed by file name."""
    return {f"{cell}.spice": render_cell(cell, design, design_file.DEFAULT_PATH) for cell in CELLS}


def vctrl_caps(design):
    """Instance names of the VCTRL capacitor's units in duty_loop, whose inner nodes a start must set."""
    cap = design["loop"]["vctrl_cap"]
    return [f"xcv{index}" for index in range(1, len(mim_units(cap["c_w_um"], cap["c_l_um"])) + 1)]


def network_of(design):
    values = design["sizing"]["network"]
    return Network(ld_h=values["feed_inductor_nh"] * 1e-9, cp_f=values["shunt_capacitor_pf"] * 1e-12,
                   ls_h=values["series_inductor_nh"] * 1e-9, cb_f=values["dc_block_pf"] * 1e-12,
                   c_drain_f=0.0, freq_hz=design["freq_hz"], q_inductor=values["q_inductor"],
                   q_capacitor=values["q_capacitor"], load_ohm=values["load_ohm"], supply_ohm=values["supply_ohm"])


def seconds(value):
    return f"{value * 1e12:.4f}p"


def board(design, aggressor=False, aggressor_delay_s=0.0):
    """The board deck lines: supply, RF drive, drain network, load and the ook_pa instance."""
    return render("benches/board.sp.j2", **board_variables(design, aggressor, aggressor_delay_s))


def board_variables(design, aggressor=False, aggressor_delay_s=0.0):
    network = network_of(design)
    period = 1 / design["freq_hz"]
    variables = {
        "template": "templates/benches/board.sp.j2",
        "design_path": str(design_file.DEFAULT_PATH),
        "vdd": f"{design['vdd_v']:g}",
        "rf": {"edge": seconds(RF_EDGE_S), "flat": seconds(period / 2 - RF_EDGE_S), "period": seconds(period)},
        "network": {
            "supply_ohm": f"{network.supply_ohm:g}", "load_ohm": f"{network.load_ohm:g}",
            "ld": f"{network.ld_h:.6g}", "ld_loss": f"{network.inductor(network.ld_h, 1).real:.6g}",
            "cp": f"{network.cp_f:.6g}", "cp_loss": f"{network.capacitor(network.cp_f, 1).real:.6g}",
            "cb": f"{network.cb_f:.6g}", "cb_loss": f"{network.capacitor(network.cb_f, 1).real:.6g}",
            "ls": f"{network.ls_h:.6g}", "ls_loss": f"{network.inductor(network.ls_h, 1).real:.6g}",
        },
        "aggressor": None,
    }
    if aggressor:
        half = 1 / AGGRESSOR_FREQ_HZ / 2
        variables["aggressor"] = {
            "low": f"{AGGRESSOR_LOW_V:g}", "high": f"{AGGRESSOR_HIGH_V:g}", "delay": seconds(aggressor_delay_s),
            "edge": seconds(AGGRESSOR_EDGE_S), "flat": seconds(half - AGGRESSOR_EDGE_S),
            "period": seconds(1 / AGGRESSOR_FREQ_HZ),
        }
    return variables


def time_average(time, values, start, stop):
    """Mean of a piecewise-linear waveform between two times, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the waveform")
    total = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
        at_left = values[k - 1] + slope * (left - time[k - 1])
        at_right = values[k - 1] + slope * (right - time[k - 1])
        total += (at_left + at_right) / 2 * (right - left)
    return total / (stop - start)


def design_commit(path=design_file.DEFAULT_PATH):
    """Short SHA-256 of a design file, the checked-out commit, and whether the committed design file equals it."""
    path = Path(path)
    digest = hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    committed = path.resolve() == (ROOT / design_file.DEFAULT_PATH).resolve()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        clean = committed and subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(design_file.DEFAULT_PATH)],
                                             cwd=ROOT).returncode == 0
    except (OSError, subprocess.CalledProcessError):
        return digest, None, False
    return digest, commit, clean


def design_version(path=design_file.DEFAULT_PATH):
    """The design file's short SHA-256, with the commit when it is the committed file unchanged."""
    digest, commit, clean = design_commit(path)
    if Path(path).resolve() != (ROOT / design_file.DEFAULT_PATH).resolve():
        return f"SHA-256 {digest}, read from {path}"
    if commit is None:
        return f"SHA-256 {digest}"
    return f"SHA-256 {digest}, as committed in {commit}" if clean else f"SHA-256 {digest}, not committed"


def source_commit():
    """The checked-out commit, marked when the design file differs from it; no commit fails."""
    _, commit, clean = design_commit()
    if commit is None:
        raise PasizerError("cannot read the git commit of the design file")
    return commit if clean else f"{commit} with local edits to the design file"


def selected_conditions(names, conditions):
    """The conditions named like ss_0C, all of them when none is named; an unknown name stops the study."""
    if not names:
        return list(conditions)
    chosen = [condition for condition in conditions if f"{condition[0]}_{condition[1]}C" in names]
    if len(chosen) != len(set(names)):
        raise SystemExit(f"unknown condition among {', '.join(names)}")
    return chosen
