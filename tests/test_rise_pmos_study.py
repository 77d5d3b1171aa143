import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "rise_pmos" / "run.py"
spec = importlib.util.spec_from_file_location("rise_pmos_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = 400e-12


def measures(duty=25.0, start=10e-9, cycles=8, lead_fall=False):
    """Edges of a clean pulse train at G1, as the deck's RESULT lines would give them."""
    values = {"g1_max": 1.2, "g1_min": 0.0}
    offset = T if lead_fall else 0.0
    for k in range(1, cycles + 2):
        rise = start + offset + (k - 1) * T
        values[f"rise{k}"] = rise
        values[f"fall{k}"] = rise + duty / 100 * T - (T if lead_fall else 0.0)
    return values


# DUTY
def test_duty_hand_value():
    # Rises every period and falls a quarter period later: 25%, not 75% (swapped edges).
    duty, cycles = run.duty_from_measures(measures(25.0), period=T)
    assert duty == pytest.approx(25.0, abs=1e-9)
    assert len(cycles) == 8


def test_duty_window_starting_high():
    # The first edge after the window start is a fall; it must not pair with the first rise.
    duty, _ = run.duty_from_measures(measures(30.0, lead_fall=True), period=T)
    assert duty == pytest.approx(30.0, abs=1e-9)


def test_gate_low_is_zero_and_high_is_hundred():
    low = {"g1_max": 0.5, "g1_min": 0.0}
    high = {"g1_max": 1.2, "g1_min": 0.7}
    assert run.duty_from_measures(low, period=T) == (0.0, [])
    assert run.duty_from_measures(high, period=T) == (100.0, [])


def test_gate_level_missing():
    values = measures()
    values["g1_min"] = None
    with pytest.raises(run.SimulationError, match="g1_min"):
        run.duty_from_measures(values, period=T)
    del values["g1_min"]
    with pytest.raises(run.SimulationError, match="g1_min"):
        run.duty_from_measures(values, period=T)


def test_edge_missing_while_crossing():
    values = measures()
    values["fall4"] = None
    with pytest.raises(run.SimulationError, match="fall4"):
        run.duty_from_measures(values, period=T)


def test_rises_not_one_period_apart():
    values = measures()
    for k in range(5, 10):
        values[f"rise{k}"] += 0.02 * T
        values[f"fall{k}"] += 0.02 * T
    with pytest.raises(run.SimulationError, match="one period"):
        run.duty_from_measures(values, period=T)


def test_no_fall_between_rises():
    values = measures()
    # Cycle 3 loses its fall: the next fall after rise3 comes after rise4.
    values["fall3"] = values["rise4"] + 0.1 * T
    with pytest.raises(run.SimulationError, match="no fall"):
        run.duty_from_measures(values, period=T)


@pytest.mark.parametrize("step, settled", [(0.49, True), (0.51, False)])
def test_settling_spread(step, settled):
    values = measures()
    values["fall8"] += step / 100 * T
    if settled:
        run.duty_from_measures(values, period=T)
    else:
        with pytest.raises(run.SimulationError, match="not settled"):
            run.duty_from_measures(values, period=T)


# CROSSING
POINTS = [(0.60, 40.0), (0.65, 30.0), (0.70, 20.0), (0.75, 0.0)]


def test_crossing_hand_value_in_both_orders():
    assert run.crossing(POINTS) == pytest.approx(0.675)
    assert run.crossing(list(reversed(POINTS))) == pytest.approx(0.675)


def test_crossing_not_reached():
    assert run.crossing([(0.6, 40.0), (0.7, 30.0)]) is None
    assert run.crossing([(0.6, 20.0), (0.7, 10.0)]) is None


def test_crossing_rising_duty_fails():
    with pytest.raises(run.SimulationError, match="rises"):
        run.crossing([(0.6, 20.0), (0.7, 30.0)])


def test_crossing_one_point_fails():
    with pytest.raises(run.SimulationError, match="two points"):
        run.crossing([(0.6, 20.0)])


def test_slope():
    assert run.slope_at(POINTS) == pytest.approx(2.0)


# WINDOW AND CHOICE
@pytest.mark.parametrize("values, sign", [
    ([0.651, 0.75], 1), ([0.649, 0.75], -1), ([0.70, 0.799], 1), ([0.70, 0.801], -1),
])
def test_window_margin_just_past_each_edge(values, sign):
    assert run.window_margin(values) * sign > 0
    assert run.window_margin(list(reversed(values))) == run.window_margin(values)


def test_window_margin_missing_crossing():
    assert run.window_margin([0.7, None]) is None
    assert run.window_margin([]) is None


def test_best_width_both_orders():
    assert run.best_width({8.0: 0.01, 12.0: 0.03}) == 12.0
    assert run.best_width({12.0: 0.03, 8.0: 0.01}) == 12.0
    assert run.best_width({8.0: 0.03, 12.0: 0.01}) == 8.0
    assert run.best_width({8.0: -0.02, 12.0: None}) == 8.0
    assert run.best_width({8.0: None}) is None


def test_refinement_inside_bracket():
    assert run.refinement(POINTS, step=0.01) == pytest.approx([0.66, 0.67, 0.68, 0.69])
    assert run.refinement(list(reversed(POINTS)), step=0.01) == pytest.approx([0.66, 0.67, 0.68, 0.69])
    assert run.refinement([(0.6, 40.0), (0.7, 30.0)]) == []
