import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pasizer import PasizerError
from pasizer import design as design_file

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import generate  # noqa: E402
import measure  # noqa: E402
import sizing_post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
FREQ = 2.44e9
T = 1 / FREQ
STEP = T / 100
SETTLE_PERIODS = 8
WINDOW_PERIODS = 12
VDD = 1.2
BLOCK_VDD = 1.19
LOAD_OHM = 50.0
DESIGN = {"freq_hz": FREQ, "sizing": {"network": {"load_ohm": LOAD_OHM}}}
ENVIRON = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}
DUTIES = (15, 20, 25, 30, 35, 40, 45)


def simulated(duty):
    """Global efficiency of the synthetic block, a parabola with its vertex at 32% duty."""
    return 0.35 - 0.0004 * (duty - 32) ** 2


def trapezoid(time, start, duty, high=VDD, edge=30e-12):
    """G1 pulses that rise at the start of each period and stay above half height for `duty` percent of it."""
    phase = (time - start) % T
    flat = duty / 100 * T - edge
    return high * np.clip(np.minimum(phase / edge, (2 * edge + flat - phase) / edge), 0, 1)


def write_sweep(folder, duties=DUTIES, efficiency=simulated, pulse=None, current=1e-3):
    """Points and waveform files as the deck writes them: one block a point, a settle and then the window.

    pulse: G1 high level of each point by index, overriding VDD.
    """
    times, columns, lines = [], [], ["# target_pct vctrl_v duty_pct window_start_s window_stop_s"]
    samples = (SETTLE_PERIODS + WINDOW_PERIODS) * 100
    for index, duty in enumerate(duties):
        start = index * samples * STEP
        time = start + np.arange(samples + 1) * STEP
        amplitude = math.sqrt(efficiency(duty) * BLOCK_VDD * current * 2 * LOAD_OHM)
        high = (pulse or {}).get(index, VDD)
        columns.append(np.column_stack([time, trapezoid(time, start, duty, high),
                                        amplitude * np.cos(2 * math.pi * FREQ * time),
                                        np.full_like(time, BLOCK_VDD), np.full_like(time, current)]))
        window_stop = time[-1]
        window_start = window_stop - WINDOW_PERIODS * T
        # ngspice's echo prints six significant digits
        lines.append(f"{duty:g} {0.7 + duty / 100:.6g} {duty:.6g} {window_start:.5E} {window_stop:.5E}")
    table = np.concatenate(columns)
    np.savetxt(folder / sizing_post.WAVES_FILE, table, fmt="%.9e")
    (folder / sizing_post.POINTS_FILE).write_text("\n".join(lines) + "\n")
    return folder


class Model:
    """Stands in for the sizing model: global efficiency as a function of duty (a fraction)."""

    def __init__(self, efficiency):
        self.efficiency = efficiency

    def point(self, sizes, corner, temp, vdd, duty):
        value = self.efficiency(duty * 100)
        if value is None:
            raise PasizerError(f"the driver cannot make a {duty:.0%} pulse at G1")
        return SimpleNamespace(global_efficiency=value)


def peaked(vertex, height=0.4):
    return Model(lambda duty: height - 0.0004 * (duty - vertex) ** 2)


def figures(lines):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if not line.startswith("#"))}


def run(folder, model, environ=ENVIRON):
    return figures(list(sizing_post.evaluate(folder, environ, DESIGN, model, sizes=None)))


def point(duty, efficiency, model_efficiency):
    return sizing_post.Point(duty, 0.8, duty, 1e-4, 1e-3, efficiency, model_efficiency)


# READING WAVEFORMS
def test_read_columns_keeps_the_first_of_a_repeated_time(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 2\n1e-12 3 4\n1e-12 5 6\n2e-12 7 8\n")
    time, first, second = measure.read_columns(path, 2)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [1, 3, 7] and list(second) == [2, 4, 8]


@pytest.mark.parametrize("name, cause", [
    ("waves_garbled.txt", "line 3 is not numeric"),
    ("waves_short_row.txt", "line 2: expected time and 4 values"),
    ("waves_backwards.txt", "line 3: time runs backwards"),
    ("waves_nan.txt", "line 2 is not finite"),
    ("no_such_file.txt", "does not exist"),
])
def test_read_columns_refuses_a_bad_file(name, cause):
    with pytest.raises(MeasureError, match=cause):
        measure.read_columns(CASES / name, 4)


def test_a_window_shorter_than_a_period_fails():
    with pytest.raises(MeasureError, match="no whole period"):
        measure.whole_periods(0, 0.9 * T, T)
    assert measure.whole_periods(0, 12 * T, T) == 12


def test_a_window_outside_the_waveform_fails():
    time = np.arange(0, 5 * T, STEP)
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.duty(time, trapezoid(time, 0, 25), 0.6, 0, T, 6)


# OUTPUT POWER
def test_pout_of_a_sinusoid_is_v_squared_over_2r():
    # Uneven steps, as ngspice takes them, and a window that starts mid-period
    steps = np.resize([3e-12, 4.1e-12, 1.7e-12, 4e-12], 3000)
    time = np.concatenate([[0], np.cumsum(steps)])
    voltage = 0.2 * np.cos(2 * math.pi * FREQ * time + 0.7) + 0.05
    power = measure.load_power(time, voltage, LOAD_OHM, 0.37 * T, T, 12)
    assert power == pytest.approx(0.2 ** 2 / (2 * LOAD_OHM), rel=2e-4)
    assert measure.dbm(power) == pytest.approx(-3.979, abs=0.002)


def test_second_harmonic_is_read_apart_from_the_fundamental():
    time = np.arange(0, 10 * T, STEP / 2)
    voltage = 0.2 * np.cos(2 * math.pi * FREQ * time) + 0.01 * np.sin(4 * math.pi * FREQ * time)
    assert measure.load_power(time, voltage, LOAD_OHM, 0, T, 8, order=2) == pytest.approx(1e-6, rel=1e-3)
    assert measure.load_power(time, voltage, LOAD_OHM, 0, T, 8) == pytest.approx(4e-4, rel=1e-4)


def test_power_without_a_load_fails():
    time = np.arange(0, 2 * T, STEP)
    with pytest.raises(MeasureError, match="positive resistance"):
        measure.load_power(time, np.cos(2 * math.pi * FREQ * time), 0, 0, T, 1)


# SUPPLY POWER AND EFFICIENCY
def test_mean_power_keeps_the_product_of_the_ripples():
    time = np.arange(0, 13 * T, STEP)
    ripple = np.sin(2 * math.pi * FREQ * time)
    voltage, current = 1.0 + 0.1 * ripple, 1e-3 + 1e-4 * ripple
    assert measure.mean_power(time, voltage, current, 0, T, 12) == pytest.approx(1e-3 + 0.5e-5, rel=1e-6)


def test_efficiency_against_a_hand_figure():
    # 0.2 V peak into 50 ohm is 0.4 mW; 1.19 V at 1 mA is 1.19 mW
    time = np.arange(0, 13 * T, STEP)
    output = measure.load_power(time, 0.2 * np.cos(2 * math.pi * FREQ * time), LOAD_OHM, 0, T, 12)
    supply = measure.mean_power(time, np.full_like(time, 1.19), np.full_like(time, 1e-3), 0, T, 12)
    assert measure.global_efficiency(output, supply) == pytest.approx(0.4 / 1.19, rel=1e-4)


def test_a_reversed_supply_current_fails():
    with pytest.raises(MeasureError, match="sense reversed"):
        measure.global_efficiency(4e-4, -1.19e-3)


# DUTY
def test_duty_of_a_trapezoid_at_half_height():
    time = np.arange(0, 14 * T, STEP)
    assert measure.duty(time, trapezoid(time, 0, 25), VDD / 2, T, T, 12) == pytest.approx(25.0, abs=1e-6)


def test_duty_is_the_share_above_not_below():
    time = np.arange(0, 14 * T, STEP)
    assert measure.duty(time, trapezoid(time, 0, 75), VDD / 2, T, T, 12) == pytest.approx(75.0, abs=1e-6)
    assert measure.duty(time, VDD - trapezoid(time, 0, 75), VDD / 2, T, T, 12) == pytest.approx(25.0, abs=1e-6)


def test_duty_reads_unequal_edges_at_their_crossings():
    # 0 to 1.2 V in 40 ps up and 20 ps down: the half-height crossings are 20 ps and 10 ps into the edges
    time = np.array([0, 40, 140, 160, 400]) * 1e-12
    values = np.array([0, 1.2, 1.2, 0, 0])
    assert measure.time_above(time, values, 0.6, 0, 400e-12) == pytest.approx(130e-12, rel=1e-9)


def test_period_duties_find_a_missing_pulse():
    time = np.arange(0, 6 * T, STEP)
    values = trapezoid(time, 0, 30)
    values[(time >= 2 * T) & (time < 3 * T)] = 0
    shares = measure.period_duties(time, values, VDD / 2, 0, T, 5)
    assert shares[2] == 0
    assert shares[0] == pytest.approx(30.0, abs=1e-6) and shares[4] == pytest.approx(30.0, abs=1e-6)


# LARGEST EFFICIENCY ERROR
def test_error_just_past_20_percent():
    assert sizing_post.largest_error_pct([point(25, 0.30, 0.36006)]) == pytest.approx(20.02)
    assert sizing_post.largest_error_pct([point(25, 0.30, 0.35994)]) == pytest.approx(19.98)


def test_error_is_relative_to_the_simulation_either_way():
    assert sizing_post.largest_error_pct([point(25, 0.30, 0.24)]) == pytest.approx(20.0)
    assert sizing_post.largest_error_pct([point(25, 0.24, 0.30)]) == pytest.approx(25.0)


def test_largest_error_is_picked_in_either_order():
    points = [point(15, 0.10, 0.19), point(25, 0.30, 0.33), point(40, 0.33, 0.30)]
    assert sizing_post.largest_error_pct(points) == pytest.approx(90.0)
    assert sizing_post.largest_error_pct(points[::-1]) == pytest.approx(90.0)


def test_error_without_a_simulated_efficiency_fails():
    with pytest.raises(MeasureError, match="no efficiency to compare"):
        sizing_post.largest_error_pct([point(25, 0.0, 0.3)])
    with pytest.raises(MeasureError, match="no efficiency to compare"):
        sizing_post.largest_error_pct([point(25, 0.3, math.nan)])
    with pytest.raises(MeasureError, match="no point"):
        sizing_post.largest_error_pct([])


# PARABOLA
def test_vertex_against_a_hand_figure():
    # Through (25, 0.34), (30, 0.35), (35, 0.33): 30 + 2.5 (0.34 - 0.33) / (0.34 - 0.70 + 0.33) = 29.1667
    duties = [15, 20, 25, 30, 35, 40]
    values = [0.20, 0.30, 0.34, 0.35, 0.33, 0.28]
    assert sizing_post.parabola_vertex(duties, values) == pytest.approx(29.16667, abs=1e-4)


def test_vertex_takes_the_three_best_in_any_order():
    duties = [15, 20, 25, 30, 35, 40]
    values = [0.20, 0.30, 0.34, 0.35, 0.33, 0.28]
    for order in ([3, 2, 4, 0, 1, 5], [5, 4, 3, 2, 1, 0], [0, 5, 2, 1, 4, 3]):
        assert sizing_post.parabola_vertex([duties[k] for k in order], [values[k] for k in order]) == \
            pytest.approx(29.16667, abs=1e-4)


def test_vertex_with_fewer_than_three_points_fails():
    with pytest.raises(MeasureError, match="three are needed"):
        sizing_post.parabola_vertex([25, 30], [0.3, 0.35])


def test_vertex_of_points_that_do_not_bend_down_fails():
    with pytest.raises(MeasureError, match="do not bend down"):
        sizing_post.parabola_vertex([15, 20, 25, 30], [0.1, 0.2, 0.3, 0.45])


def test_vertex_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        sizing_post.parabola_vertex([15, 20, 25, 30, 35], [0.1, 0.2, 0.3, 0.35, 0.38])


# WHOLE POST SCRIPT ON A SYNTHETIC SWEEP
def test_sweep_figures_against_the_synthetic_block(tmp_path):
    found = run(write_sweep(tmp_path), peaked(32.0, height=0.35))
    assert found["points"] == 7
    assert found["duty_lowest_pct"] == pytest.approx(15.0, abs=1e-3)
    assert found["duty_highest_pct"] == pytest.approx(45.0, abs=1e-3)
    assert found["optimum_duty_simulated_pct"] == pytest.approx(32.0, abs=1e-3)
    assert found["efficiency_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert found["optimum_duty_error_pts"] == pytest.approx(0.0, abs=1e-3)


def test_efficiency_error_just_past_20_percent_at_one_point(tmp_path):
    def model(duty):
        return simulated(duty) * (1.2002 if abs(duty - 20) < 0.01 else 1.1)

    assert run(write_sweep(tmp_path), Model(model))["efficiency_error_pct"] == pytest.approx(20.02, abs=1e-3)


def test_optimum_just_past_5_points(tmp_path):
    write_sweep(tmp_path)
    assert run(tmp_path, peaked(37.02))["optimum_duty_error_pts"] == pytest.approx(5.02, abs=1e-3)
    assert run(tmp_path, peaked(26.98))["optimum_duty_error_pts"] == pytest.approx(5.02, abs=1e-3)
    assert run(tmp_path, peaked(36.98))["optimum_duty_error_pts"] == pytest.approx(4.98, abs=1e-3)


def test_points_listed_out_of_order_give_the_same_figures(tmp_path):
    write_sweep(tmp_path, duties=(45, 15, 35, 25, 40, 20, 30))
    found = run(tmp_path, peaked(34.0))
    assert found["optimum_duty_simulated_pct"] == pytest.approx(32.0, abs=1e-3)
    assert found["optimum_duty_error_pts"] == pytest.approx(2.0, abs=1e-3)


def test_a_point_without_a_pulse_fails(tmp_path):
    write_sweep(tmp_path, pulse={2: 0.5})
    with pytest.raises(MeasureError, match="25% point .* has no pulse at G1"):
        run(tmp_path, peaked(32.0))


def test_fewer_than_three_points_fail(tmp_path):
    write_sweep(tmp_path, duties=(25, 30))
    with pytest.raises(MeasureError, match="holds 2 points from 25.00% to 30.00% duty, not 7 or more"):
        run(tmp_path, peaked(32.0))


def test_a_sweep_short_of_either_end_fails(tmp_path):
    write_sweep(tmp_path, duties=(16.01, 20, 25, 30, 35, 40, 45))
    with pytest.raises(MeasureError, match="7 points from 16.01% to 45.00%"):
        run(tmp_path, peaked(32.0))
    write_sweep(tmp_path, duties=(15.99, 20, 25, 30, 35, 40, 44.01))
    assert run(tmp_path, peaked(32.0))["points"] == 7
    write_sweep(tmp_path, duties=(15, 20, 25, 30, 35, 40, 43.99))
    with pytest.raises(MeasureError, match="from 15.00% to 43.99% duty, not 7 or more from 15% to 45% within 1 point"):
        run(tmp_path, peaked(32.0))


def test_a_window_listed_twice_counts_once(tmp_path):
    write_sweep(tmp_path)
    points = tmp_path / sizing_post.POINTS_FILE
    lines = points.read_text().splitlines()
    points.write_text("\n".join(lines + [lines[-1].replace("45 ", "40 ", 1)]) + "\n")
    assert run(tmp_path, peaked(32.0))["points"] == 7


def test_a_model_without_a_point_fails(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(MeasureError, match="model gives no point at 15.00%"):
        run(tmp_path, Model(lambda duty: None if duty < 16 else simulated(duty)))
    with pytest.raises(MeasureError, match="is nan"):
        run(tmp_path, Model(lambda duty: math.nan))


@pytest.mark.parametrize("points, cause", [
    ("points_garbled.txt", "line 3 is not five numbers"),
    ("points_empty.txt", "lists no point"),
    ("no_such_file.txt", "does not exist"),
])
def test_a_bad_points_file_fails(tmp_path, points, cause):
    write_sweep(tmp_path)
    target = tmp_path / sizing_post.POINTS_FILE
    if (CASES / points).exists():
        target.write_text((CASES / points).read_text())
    else:
        target.unlink()
    with pytest.raises(MeasureError, match=cause):
        run(tmp_path, peaked(32.0))


def test_a_missing_waveform_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / sizing_post.WAVES_FILE).unlink()
    with pytest.raises(MeasureError, match="sizing_waves.txt does not exist"):
        run(tmp_path, peaked(32.0))


def test_a_garbled_waveform_line_fails(tmp_path):
    write_sweep(tmp_path)
    waves = tmp_path / sizing_post.WAVES_FILE
    lines = waves.read_text().splitlines()
    lines[500] = lines[500][:20] + "x" + lines[500][21:]
    waves.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 501 is not numeric"):
        run(tmp_path, peaked(32.0))


def test_a_run_without_its_conditions_fails(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        run(tmp_path, peaked(32.0), environ={"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"})


# SCRIPT AS SIGNOFF RUNS IT
def post(folder):
    environ = dict(os.environ, **ENVIRON, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / "benches" / "sizing_post.py")]
    return subprocess.run(command, env=environ, cwd=ROOT, capture_output=True, text=True)


def test_script_prints_both_figures_with_the_committed_model(tmp_path):
    done = post(write_sweep(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    assert set(found) >= {"efficiency_error_pct", "optimum_duty_error_pts"}
    assert all(math.isfinite(value) and value >= 0 for value in found.values())


def test_script_fails_with_its_cause_and_no_figure(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / sizing_post.WAVES_FILE).unlink()
    done = post(tmp_path)
    assert done.returncode == 1
    assert "sizing_waves.txt does not exist" in done.stderr
    assert "efficiency_error_pct" not in done.stdout


def test_script_without_its_folder_fails():
    environ = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert sizing_post.main(dict(environ, **ENVIRON)) == 1


def test_script_with_a_garbled_design_file_fails(tmp_path, capsys):
    environ = dict(ENVIRON, SIGNOFF_DIR=str(write_sweep(tmp_path)))
    assert sizing_post.main(environ, ROOT / "tests" / "cases" / "design_garbled.json") == 1
    assert "design_garbled.json" in capsys.readouterr().err


# DECK
def test_committed_deck_is_the_rendered_one():
    design = design_file.load(ROOT / design_file.DEFAULT_PATH)
    assert generate.sizing_deck(design) == (ROOT / "benches" / "sizing.sp").read_text(), \
        "benches/sizing.sp is stale: run .venv/bin/python benches/generate.py"


def test_deck_holds_no_models_and_one_step_bound():
    text = (ROOT / "benches" / "sizing.sp").read_text()
    assert not [line for line in text.splitlines() if line.lower().startswith((".lib", ".include", ".temp"))]
    assert "uic" not in text.split(".control")[1]
    assert text.count("tran 4.0984p ") == 1 and text.rstrip().endswith(".end")
    for node in ("xblock.vddl", "xblock.xloop.t", "xblock.xloop.f", "vctrl"):
        assert f"v({node})=" in text


def test_search_starts_near_the_table_duty():
    assert generate.search_order(generate.TARGETS, 24.28) == [25, 20, 15, 30, 35, 40, 45]
    assert generate.search_order(generate.TARGETS, 38.0) == [40, 35, 30, 25, 20, 15, 45]


@pytest.mark.parametrize("name, cause", [
    ("start_no_tt27.csv", "0 rows for tt 27 C"),
    ("start_garbled.csv", "not numeric"),
    ("no_such_file.csv", "does not exist"),
])
def test_a_bad_start_table_fails(name, cause):
    with pytest.raises(PasizerError, match=cause):
        generate.read_start(CASES / name, "tt", 27)
