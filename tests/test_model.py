import math

import numpy as np
import pytest

from pasizer import PasizerError, efficiency, model

PERIOD = 1 / 2.44e9


def test_grid_is_bilinear():
    x = np.linspace(0, 1, 11)
    y = np.linspace(0, 2, 21)
    grid = model.Grid(x, y, x[:, None] + 2 * y[None, :] + x[:, None] * y[None, :])
    assert grid(0.33, 1.27) == pytest.approx(0.33 + 2.54 + 0.33 * 1.27, rel=1e-3)
    assert grid(0.3, 1.2) == pytest.approx(0.3 + 2.4 + 0.36, rel=1e-12)


def test_resistive_switch_matches_the_derivation():
    # A stack table that is an ideal switch of 100 ohm um above VDD/2 and off below
    vdd, duty, ron, rl = 1.2, 0.25, 100.0, 1000.0
    gate_axis = np.linspace(0, 1.5, 61)
    drain_axis = np.linspace(0, 1.5, 61)
    on = (gate_axis > vdd / 2)[:, None]
    grid = model.Grid(gate_axis, drain_axis, on * drain_axis[None, :] / ron)
    gate = np.where(np.abs(model.ANGLES) < math.pi * duty, vdd, 0.0)
    swing, _ = model.solve_drain(grid, 1.0, gate, vdd, rl)
    assert swing == pytest.approx(efficiency.swing_v(duty, ron, rl, vdd), rel=0.02)


@pytest.mark.parametrize("duty", [0.15, 0.25, 0.35])
def test_trapezoid_half_level_width(duty):
    gate = model.trapezoid(duty, 1.2, PERIOD, 20e-12)
    assert np.mean(gate > 0.6) == pytest.approx(duty, abs=1.5 / len(model.ANGLES))


@pytest.mark.parametrize("rise, fall", [(5e-12, 15e-12), (15e-12, 5e-12)])
def test_rc_gate_half_level_width(rise, fall):
    gate, peak = model.gate_waveform(0.25, 1.2, PERIOD, rise, fall)
    assert np.mean(gate > 0.6) == pytest.approx(0.25, abs=1.5 / len(model.ANGLES))
    assert 0.6 < peak <= 1.2


def test_slow_edge_lowers_the_peak():
    _, fast = model.gate_waveform(0.15, 1.2, PERIOD, 5e-12, 5e-12)
    _, slow = model.gate_waveform(0.15, 1.2, PERIOD, 40e-12, 40e-12)
    assert slow < fast


def test_no_pulse_from_a_very_slow_edge():
    with pytest.raises(PasizerError, match="cannot make"):
        model.gate_waveform(0.05, 1.2, PERIOD, 2e-9, 2e-9)


def test_fourier_of_a_cosine():
    values = 0.7 * np.cos(2 * model.ANGLES) + 0.2 * np.sin(2 * model.ANGLES) + 0.1
    assert model.fourier(values, 2) == pytest.approx(0.7 - 0.2j, abs=1e-12)
    assert model.fourier(values, 0) == pytest.approx(0.1, abs=1e-12)


def test_x_off_is_vdd_less_the_body_shifted_threshold():
    budget = model.Budget(200e-6, 1.1, 2.7, 5.4, 15e-6)
    fixed = model.Model(2.44e9, 1.2, budget)
    node = fixed.x_off("tt", 27, 1.25)
    threshold = float(fixed.devices("tt", 27)[0].vth(node))
    assert node + threshold == pytest.approx(1.25, abs=1e-4)
    assert 0.7 < node < 1.0


def test_stack_conducts_more_with_more_gate():
    grid, _ = model.stack("tt", 27, 2.0, 1.2)
    currents = grid(np.array([0.6, 0.9, 1.2]), np.array([0.3, 0.3, 0.3]))
    assert currents[0] < currents[1] < currents[2]
    assert grid(1.2, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_fingers():
    assert model.fingers(13.77) == 9
    assert model.fingers(0.4) == 1
