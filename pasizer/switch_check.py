"""The sized switch pair in ngspice against the drain model, with an ideal gate pulse."""

import math
from pathlib import Path

import numpy as np

from pasizer import PasizerError, ngspice
from pasizer.model import fingers, trapezoid
from pasizer.spice import render

EDGE_S = 20e-12
PERIODS = 40
WINDOW = 10  # whole periods at the end of the run
STEP_S = 0.5e-12
TOLERANCE = 0.05


def read_columns(path, count):
    """wrdata output as columns; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise PasizerError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PasizerError(f"{path} line {number} is not numbers: {line.strip()}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise PasizerError(f"{path} line {number} does not hold {count} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise PasizerError(f"{path} holds no waveform")
    return np.array(rows)


def fundamental(time, values, period, periods):
    """Amplitude of the carrier over the last whole periods of a uniformly sampled waveform."""
    end = time[-1]
    start = end - periods * period
    if start < time[0] - 1e-15:
        raise PasizerError(f"the run is shorter than {periods} periods")
    inside = time >= start - 1e-15
    window_time, window_values = time[inside], values[inside]
    steps = np.diff(window_time)
    if len(steps) == 0 or np.ptp(steps) > 1e-3 * steps.mean():
        raise PasizerError("the waveform is not uniformly sampled")
    # Trapezoid rule over the window, whose length is whole periods
    angle = 2 * math.pi * window_time / period
    weights = np.full(len(window_time), steps.mean())
    weights[0] = weights[-1] = steps.mean() / 2
    span = weights.sum()
    cosine = 2 * np.sum(weights * window_values * np.cos(angle)) / span
    sine = 2 * np.sum(weights * window_values * np.sin(angle)) / span
    return math.hypot(cosine, sine)


def share_above(time, values, level, period, periods):
    """Share of the last whole periods that a uniformly sampled waveform spends above a level."""
    start = time[-1] - periods * period
    if start < time[0] - 1e-15:
        raise PasizerError(f"the run is shorter than {periods} periods")
    inside = time >= start - 1e-15
    return float(np.mean(values[inside][:-1] > level))


def deck(sizes, network, vdd, freq_hz, duty, corner="tt", temp=27, driver=False):
    return render("checks/switch_transient.sp.j2",
                  **deck_variables(sizes, network, vdd, freq_hz, duty, corner, temp, driver))


def deck_variables(sizes, network, vdd, freq_hz, duty, corner="tt", temp=27, driver=False):
    period = 1 / freq_hz
    stage = ({"wn": f"{sizes.last_wn_um:.4g}", "wp": f"{sizes.last_wp_um:.4g}", "l": f"{sizes.driver_l_um:g}"}
             if driver else None)
    return dict(
        driver=stage,
        mos_lib=f"mos_{corner}", temp=temp, vdd=vdd, supply_ohm=network.supply_ohm,
        duty=duty, delay=0, edge=EDGE_S, flat=duty * period - EDGE_S, period=period,
        w1=f"{sizes.w1_um:.4g}", w2=f"{sizes.w2_um:.4g}", l=0.13,
        fingers1=fingers(sizes.w1_um), fingers2=fingers(sizes.w2_um),
        ld=network.ld_h, ld_loss=network.inductor(network.ld_h, 1).real,
        cp=network.cp_f, cp_loss=network.capacitor(network.cp_f, 1).real,
        cb=network.cb_f, cb_loss=network.capacitor(network.cb_f, 1).real,
        ls=network.ls_h, ls_loss=network.inductor(network.ls_h, 1).real,
        load_ohm=network.load_ohm, step=STEP_S, stop=PERIODS * period,
        window_start=(PERIODS - WINDOW) * period,
    )


def simulate(folder, sizes, network, vdd, freq_hz, duty, corner="tt", temp=27, driver=False):
    log = ngspice.run_deck(folder, "switch_transient.sp",
                           deck(sizes, network, vdd, freq_hz, duty, corner, temp, driver))
    names = ["points", "vds2_max", "vds1_max"] + (["drive_power", "rise_time", "fall_time"] if driver else [])
    figures = ngspice.require(ngspice.parse_results(log), names)
    columns = read_columns(Path(folder) / "switch_transient.txt", 6)
    time, drain, output, gate = columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 5]
    period = 1 / freq_hz
    swing = fundamental(time, drain, period, WINDOW)
    load = fundamental(time, output, period, WINDOW)
    result = {"swing_v": swing, "output_power_w": load**2 / (2 * network.load_ohm),
              "vds_peak_v": max(figures["vds2_max"], figures["vds1_max"]),
              "duty": share_above(time, gate, vdd / 2, period, WINDOW)}
    if driver:
        result.update(drive_power_w=figures["drive_power"], rise_s=figures["rise_time"], fall_s=figures["fall_time"])
    return result


def predicted(model, sizes, vdd, duty, corner="tt", temp=27):
    gate = trapezoid(duty, vdd, model.period, EDGE_S)
    point = model.point(sizes, corner, temp, vdd, duty, gate=gate)
    return {"swing_v": point.swing_v, "output_power_w": point.output_power_w, "vds_peak_v": point.vds_peak_v}


def predicted_drive(model, sizes, vdd, corner="tt", temp=27):
    """Power of the last stage into G1, and its 10-90% edges, as the model takes them."""
    rise, fall = model.edges(sizes, corner, temp, vdd)
    return {"drive_power_w": model.g1_capacitance(sizes, corner, temp, vdd) * vdd**2 * model.freq_hz,
            "rise_s": rise * math.log(9), "fall_s": fall * math.log(9)}


def compare(model_figures, simulated, tolerance=TOLERANCE, names=("swing_v", "output_power_w")):
    """Relative errors of the model against the run; any beyond the tolerance fails."""
    errors = {}
    for name in names:
        if name not in model_figures or name not in simulated:
            raise PasizerError(f"figure {name} is missing")
        reference = simulated[name]
        if not reference > 0:
            raise PasizerError(f"simulated {name} is {reference!r}")
        errors[name] = model_figures[name] / reference - 1
    worst = max(errors, key=lambda name: abs(errors[name]))
    if abs(errors[worst]) > tolerance:
        raise PasizerError(f"model {worst} is off by {errors[worst]:+.1%} against ngspice "
                           f"(tolerance {tolerance:.0%})")
    return errors
