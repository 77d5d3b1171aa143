import math

import pytest
import sympy

from pasizer import PasizerError, efficiency

POINTS = [(0.25, 80.0, 1000.0, 1.2), (0.15, 50.0, 600.0, 1.2), (0.35, 200.0, 1500.0, 1.25)]


# AGAINST DIRECT INTEGRATION
@pytest.mark.parametrize("duty, ron, rl, vdd", POINTS)
def test_closed_form_matches_integration(duty, ron, rl, vdd):
    current, edges = efficiency.resistive_switch(duty, ron)
    numeric = efficiency.drain_numeric(current, vdd, rl, edges)
    assert efficiency.swing_v(duty, ron, rl, vdd) == pytest.approx(numeric["swing_v"], rel=1e-6)
    assert efficiency.dc_current_a(duty, ron, rl, vdd) == pytest.approx(numeric["dc_current_a"], rel=1e-6)
    assert efficiency.output_power_w(duty, ron, rl, vdd) == pytest.approx(numeric["output_power_w"], rel=1e-6)


def test_supply_power_is_output_plus_switch_loss():
    balance = efficiency.SUPPLY_POWER - efficiency.OUTPUT_POWER - efficiency.SWITCH_LOSS
    assert sympy.simplify(balance) == 0


# HAND FIGURES
def test_ideal_switch_limit():
    # 2 sin(pi/4) / (pi/4 + sin(pi/2)/2) = 1.41421 / 1.28540
    assert efficiency.ideal_switch_swing(0.25) == pytest.approx(1.100214, abs=1e-6)
    assert efficiency.swing_v(0.25, 1e-9, 1000.0, 1.2) / 1.2 == pytest.approx(1.100214, abs=1e-6)


def test_finite_switch_by_hand():
    # Ron/RL = 0.1, VDD = 1 V: 1.41421 / (0.31416 + 0.78540 + 0.5) = 0.88413
    assert efficiency.swing_v(0.25, 100.0, 1000.0, 1.0) == pytest.approx(0.88413, abs=2e-5)
    # supply current (pi D - x sin(pi D)) / (pi Ron) = (0.78540 - 0.62517) / 314.16
    assert efficiency.dc_current_a(0.25, 100.0, 1000.0, 1.0) == pytest.approx(5.1003e-4, rel=1e-4)


def test_efficiency_rises_as_duty_falls_at_small_ron():
    values = [efficiency.drain_efficiency(duty, 50.0, 1000.0, 1.2) for duty in (0.35, 0.25, 0.15)]
    assert values[0] < values[1] < values[2]


def test_no_swing_without_current():
    with pytest.raises(PasizerError, match="no swing"):
        efficiency.drain_numeric(lambda angle, voltage: 0.0, 1.2, 1000.0)
