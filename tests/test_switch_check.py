import math
from pathlib import Path

import numpy as np
import pytest

from pasizer import PasizerError, ngspice, sizing, spice, switch_check
from pasizer import design as design_file
from pasizer.model import fingers

PERIOD = 1 / 2.44e9


def waveform(periods=20, points=200, amplitude=0.8):
    time = np.arange(periods * points + 1) * PERIOD / points
    angle = 2 * math.pi * time / PERIOD
    return time, 1.2 + amplitude * np.cos(angle + 0.4) + 0.3 * np.cos(2 * angle)


# CARRIER AMPLITUDE
def test_fundamental_of_a_known_wave():
    time, values = waveform()
    assert switch_check.fundamental(time, values, PERIOD, 10) == pytest.approx(0.8, rel=1e-6)


def test_fundamental_needs_whole_window():
    time, values = waveform(periods=5)
    with pytest.raises(PasizerError, match="shorter than 10 periods"):
        switch_check.fundamental(time, values, PERIOD, 10)


def test_fundamental_needs_uniform_steps():
    time, values = waveform()
    time = time.copy()
    time[-3] += 0.3 * (time[-2] - time[-3])
    with pytest.raises(PasizerError, match="not uniformly sampled"):
        switch_check.fundamental(time, values, PERIOD, 10)


# WAVEFORM FILE
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 1.2 0 0.1\n 1e-12 1.3 1e-12 0.2\n")
    assert switch_check.read_columns(path, 4).shape == (2, 4)


@pytest.mark.parametrize("text, message", [
    (" 0 1.2 0 0.1\n 1e-12 1.3q 1e-12 0.2\n", "not numbers"),
    (" 0 1.2 0 0.1\n 1e-12 1.3 1e-12\n", "does not hold 4"),
    (" 0 1.2 0 nan\n 1e-12 1.3 1e-12 0.2\n", "does not hold 4"),
    (" 0 1.2 0 0.1\n", "holds no waveform"),
])
def test_read_columns_refused(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(PasizerError, match=message):
        switch_check.read_columns(path, 4)


def test_read_columns_missing(tmp_path):
    with pytest.raises(PasizerError, match="missing"):
        switch_check.read_columns(tmp_path / "wave.txt", 4)


# COMPARISON
@pytest.mark.parametrize("error, passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_tolerance_edges(error, passes):
    simulated = {"swing_v": 0.8, "output_power_w": 5e-4}
    predicted = {"swing_v": 0.8 * (1 + error), "output_power_w": 5e-4}
    if passes:
        assert switch_check.compare(predicted, simulated)["swing_v"] == pytest.approx(error)
    else:
        with pytest.raises(PasizerError, match="swing_v is off"):
            switch_check.compare(predicted, simulated)


@pytest.mark.parametrize("swing, power, worst", [(1.06, 1.01, "swing_v"), (1.01, 1.06, "output_power_w")])
def test_worst_figure_named(swing, power, worst):
    simulated = {"swing_v": 0.8, "output_power_w": 5e-4}
    predicted = {"swing_v": 0.8 * swing, "output_power_w": 5e-4 * power}
    with pytest.raises(PasizerError, match=f"{worst} is off"):
        switch_check.compare(predicted, simulated)


def test_missing_or_empty_figure():
    with pytest.raises(PasizerError, match="output_power_w is missing"):
        switch_check.compare({"swing_v": 0.8}, {"swing_v": 0.8, "output_power_w": 5e-4})
    with pytest.raises(PasizerError, match="simulated swing_v"):
        switch_check.compare({"swing_v": 0.8, "output_power_w": 5e-4}, {"swing_v": 0.0, "output_power_w": 5e-4})


# SIZED SWITCH PAIR IN NGSPICE
@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    data = design_file.load()
    model, sizes, network = sizing.committed(data)
    folder = tmp_path_factory.mktemp("switch_transient")
    simulated = switch_check.simulate(folder, sizes, network, data["vdd_v"], data["freq_hz"], sizing.DUTY)
    predicted = switch_check.predicted(model, sizes, data["vdd_v"], sizing.DUTY)
    return predicted, simulated


def test_ideal_pulse_duty_read_back(transient):
    _, simulated = transient
    assert simulated["duty"] == pytest.approx(sizing.DUTY, abs=0.002)


def test_swing_and_pout_match_ngspice(transient):
    predicted, simulated = transient
    errors = switch_check.compare(predicted, simulated)
    print({name: f"{value:+.2%}" for name, value in errors.items()})


def test_vds_bound_is_conservative(transient):
    # The model takes the M1/M2 node at VDD less a 100 nA W/L threshold, which is below where the
    # run leaves it, so it may read high but never low
    predicted, simulated = transient
    assert simulated["vds_peak_v"] <= predicted["vds_peak_v"] <= simulated["vds_peak_v"] + 0.1


# SIZED SWITCH PAIR DRIVEN BY THE LAST STAGE
@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    data = design_file.load()
    model, sizes, network = sizing.committed(data)
    # These runs check the last stage's RC edges, which the sizing still uses for the Vds bound
    model.driver = None
    folder = tmp_path_factory.mktemp("switch_driven")
    simulated = switch_check.simulate(folder, sizes, network, data["vdd_v"], data["freq_hz"], sizing.DUTY,
                                      driver=True)
    return model, sizes, data["vdd_v"], simulated


def test_drive_power_matches_ngspice(driven):
    # The run's stage also carries its crowbar current, which the model leaves out
    model, sizes, vdd, simulated = driven
    errors = switch_check.compare(switch_check.predicted_drive(model, sizes, vdd), simulated, tolerance=0.15,
                                  names=("drive_power_w",))
    print({name: f"{value:+.1%}" for name, value in errors.items()})


@pytest.mark.xfail(strict=True, reason="miss:sizing:rc_edges, the sized last stage's RC edges are 31.6% off ngspice")
def test_edges_match_ngspice(driven):
    model, sizes, vdd, simulated = driven
    errors = switch_check.compare(switch_check.predicted_drive(model, sizes, vdd), simulated, tolerance=0.3,
                                  names=("rise_s", "fall_s"))
    print({name: f"{value:+.1%}" for name, value in errors.items()})


@pytest.mark.xfail(strict=True, reason="miss:sizing:rc_edges, with the sized last stage the RC-edge model's Pout is "
                   "7.0% off ngspice")
def test_driven_swing_and_pout_match_ngspice(driven):
    # The model is taken at the duty the run gives, with its own RC edges
    model, sizes, vdd, simulated = driven
    point = model.point(sizes, "tt", 27, vdd, simulated["duty"])
    errors = switch_check.compare({"swing_v": point.swing_v, "output_power_w": point.output_power_w}, simulated)
    print({name: f"{value:+.2%}" for name, value in errors.items()})


# INPUT CHARGE OF THE LAST STAGE
STAGE_INPUT = Path(__file__).parent / "cases" / "model"


def vddl_current(folder, design, last_wn, last_wp, sizes, vddl, vdd):
    period = 1 / design["freq_hz"]
    driver = design["driver"]
    deck = spice.environment(STAGE_INPUT).get_template("stage_input.sp.j2").render(
        mos_lib="mos_tt", temp=27, vddl=vddl, vdd=vdd, delay=0, edge=switch_check.EDGE_S,
        flat=period / 2 - switch_check.EDGE_S, period=period, l=driver["l_um"],
        stage4={"wn": driver["wn_um"][3], "wp": driver["wp_um"][3]}, last={"wn": last_wn, "wp": last_wp},
        w1=f"{sizes.w1_um:.4g}", fingers1=fingers(sizes.w1_um), drain=vdd / 2,
        step=1e-12, stop=12 * period, window_start=4 * period)
    log = ngspice.run_deck(folder, "stage_input.sp", deck)
    return -ngspice.require(ngspice.parse_results(log), ["vddl_current"])["vddl_current"]


def test_last_stage_input_charge_matches_ngspice(tmp_path):
    # The model moves the front end's VDDL current, measured with one last stage, to another by the
    # change of the last stage's input capacitance times VDDL and the carrier. Here the fourth stage,
    # fed with a sharp edge so that its own crowbar current is small, drives both last stages.
    design = design_file.load()
    model, sizes, _ = sizing.committed(design)
    power = design["power"]
    vddl, vdd = power["front_end_vddl_v"], design["vdd_v"]
    measured = (vddl_current(tmp_path / "sized", design, sizes.last_wn_um, sizes.last_wp_um, sizes, vddl, vdd)
                - vddl_current(tmp_path / "measured", design, power["measured_last_wn_um"],
                               power["measured_last_wp_um"], sizes, vddl, vdd))
    step = model.front_end_current(sizes, "tt", 27) - model.budget.front_end_a
    print(f"VDDL current step {step * 1e6:.2f} uA in the model, {measured * 1e6:.2f} uA in ngspice")
    assert measured > 0
    assert abs(step / measured - 1) <= 0.3
