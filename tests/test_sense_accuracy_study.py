import importlib.util
import json
from pathlib import Path

import pytest

from pasizer import design as design_file
from pasizer import spice

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "sense_accuracy" / "run.py"
spec = importlib.util.spec_from_file_location("sense_accuracy_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = 400e-12
START = 2e-9


def write_wave(path, function, stop=START + 41 * T, step=1e-12):
    count = round(stop / step)
    path.write_text("\n".join(f"{k * step:.6e} {function(k * step):.9f}" for k in range(count + 1)))


def square(duty, high=1.2):
    # Whole picoseconds, so the floating-point remainder does not move an edge by a sample
    def value(t):
        return high if round(t * 1e12) % round(T * 1e12) < round(duty / 100 * T * 1e12) else 0.0
    return value


def settled_run(folder, duty=25.0, filter_level=0.275, drift=0.0, vddl=1.1):
    """Waveforms of a settled run: G1 at a duty, F flat or drifting linearly, VDDL flat."""
    write_wave(folder / "g1_0.txt", square(duty))
    write_wave(folder / "f_0.txt", lambda t: filter_level + drift * (t - START))
    write_wave(folder / "vddl_0.txt", lambda t: vddl)


def reading(true=25.0, reported=25.0, earlier=None, peak=1.2):
    return run.Reading(0.75, true, reported, reported if earlier is None else earlier, peak, 1.1, 300e-6)


def sweep_point(vctrl, duty, sense=None, peak=1.2):
    return run.SweepPoint(vctrl, duty, duty / 100 * 1.1 if sense is None else sense, peak)


# Duty rises 5 points per 20 mV, with no pulse at 0.66 V
SWEEP = [sweep_point(0.66, 0.0, peak=0.5), sweep_point(0.68, 15.0), sweep_point(0.70, 20.0),
         sweep_point(0.72, 25.0), sweep_point(0.74, 30.0), sweep_point(0.76, 35.0)]


# READING A SETTLED RUN
def test_reading_of_a_known_duty(tmp_path):
    settled_run(tmp_path)
    read = run.read_reading(tmp_path, 0, 0.75, 300e-6, START, period=T)
    assert read.true == pytest.approx(25.0, abs=0.01)
    assert read.reported == pytest.approx(25.0, abs=1e-6)
    assert read.error == pytest.approx(0.0, abs=0.01)
    assert read.settled and read.vddl == pytest.approx(1.1)


def test_reading_divides_by_vddl_not_vdd(tmp_path):
    settled_run(tmp_path, filter_level=0.3, vddl=1.2)
    assert run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T).reported == pytest.approx(25.0, abs=1e-6)


def test_reading_of_a_narrow_duty_is_not_its_complement(tmp_path):
    settled_run(tmp_path, duty=20.0, filter_level=0.22)
    read = run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)
    assert read.true == pytest.approx(20.0, abs=0.01)
    assert read.error == pytest.approx(0.0, abs=0.01)


# F drifts so that the reported duty moves by the given points from one window to the next
@pytest.mark.parametrize("change, settled", [(0.099, True), (0.101, False)])
def test_drift_just_past_the_settling_limit(tmp_path, change, settled):
    settled_run(tmp_path, drift=change / 100 * 1.1 / (20 * T))
    read = run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)
    assert read.reported - read.earlier == pytest.approx(change, abs=1e-4)
    assert read.settled is settled
    assert run.judge(read) is settled


def test_missing_waveform_fails(tmp_path):
    settled_run(tmp_path)
    (tmp_path / "f_0.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_garbled_waveform_fails(tmp_path):
    settled_run(tmp_path)
    (tmp_path / "vddl_0.txt").write_text("0 1.1\n1e-12 oops\n")
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_short_waveform_fails(tmp_path):
    settled_run(tmp_path)
    write_wave(tmp_path / "f_0.txt", lambda t: 0.275, stop=START + 30 * T)
    with pytest.raises(run.SimulationError, match="outside the waveform"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_vddl_at_zero_fails(tmp_path):
    settled_run(tmp_path, vddl=0.0)
    with pytest.raises(run.SimulationError, match="VDDL averages"):
        run.read_reading(tmp_path, 0, 0.75, 0.0, START, period=T)


def test_sweep_point_reads_duty_and_sense_mean(tmp_path):
    write_wave(tmp_path / "g1_0.txt", square(25.0), stop=10 * T)
    write_wave(tmp_path / "so_0.txt", square(25.0, high=1.1), stop=10 * T)
    point = run.read_sweep_point(tmp_path, 0, 0.72, periods=8, period=T)
    assert point.duty == pytest.approx(25.0, abs=0.01)
    assert point.sense == pytest.approx(0.275, abs=0.002)


def test_log_without_the_current_fails(tmp_path):
    # An earlier run in the folder whose log lacks the supply figure
    environment = spice.environment(RUNNER.parent)
    design = design_file.load()
    files = {"ook_pa.spice": "* cell\n"}
    variables = run.deck_variables(tmp_path.name, ("tt", 27), design, [0.75], 0.27, full=True)
    deck = environment.get_template("accuracy.sp.j2").render(**variables)
    for name, text in dict(files, **{"accuracy.sp": deck}).items():
        (tmp_path / name).write_text(text)
    (tmp_path / "accuracy.log").write_text("RESULT points 1\n")
    with pytest.raises(run.SimulationError, match="supply0"):
        run.run_settled(environment, tmp_path, ("tt", 27), design, files, 0.75, 0.27, reuse=True)


# SEARCH
def test_interpolation_hand_values_in_both_orders():
    assert run.interpolate(SWEEP, 22.0) == pytest.approx((0.708, 0.242))
    assert run.interpolate(list(reversed(SWEEP)), 22.0) == pytest.approx((0.708, 0.242))


def test_target_reached_only_from_a_vanished_pulse():
    assert run.interpolate(SWEEP, 10.0) is None
    assert run.extension(SWEEP, targets=(10.0,), step=0.02, count=3) == pytest.approx([0.665, 0.67, 0.675])


def test_extension_beyond_each_end():
    assert run.extension(SWEEP, targets=(40.0,), step=0.02, count=2) == pytest.approx([0.78, 0.80])
    assert run.extension(SWEEP[1:], targets=(15.0,), step=0.02, count=2) == pytest.approx([0.64, 0.66])
    assert run.extension(SWEEP, targets=(20.0, 25.0, 30.0)) == []


def test_extension_of_one_point_fails():
    with pytest.raises(run.SimulationError, match="two points"):
        run.extension(SWEEP[:1])


def test_sweep_values_cover_the_guesses():
    values = run.sweep_values(("tt", 27))
    assert values[0] == pytest.approx(0.68) and values[-1] == pytest.approx(0.84)
    assert all(b - a == pytest.approx(0.02) for a, b in zip(values, values[1:]))


def test_correction_along_the_slope():
    # Four points short at 0.25 points per mV gives 16 mV more, with F raised along the sense slope
    vctrl, start = run.correction(reading(true=21.0, reported=21.5), 25.0, SWEEP)
    assert vctrl == pytest.approx(0.75 + 0.016)
    assert start == pytest.approx(0.215 * 1.1 + 0.0025 * 1.1 * 16)


# RULES
@pytest.mark.parametrize("error, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_error_just_past_the_limit(error, ok):
    assert run.judge(reading(true=25.0, reported=25.0 + error)) is ok


def test_missing_point_fails():
    assert run.judge(None) is False


def test_score_counts_misses_and_the_worst_error_in_both_orders():
    readings = {(("tt", 27), 20.0): reading(reported=25.5), (("ss", 0), 20.0): reading(reported=23.0),
                (("ff", 85), 20.0): None}
    assert run.score(readings) == (2, 0, pytest.approx(2.0))
    assert run.score(dict(reversed(list(readings.items())))) == (2, 0, pytest.approx(2.0))


@pytest.mark.parametrize("peak, ok", [(1.081, True), (1.079, False)])
def test_swing_just_past_the_limit(peak, ok):
    readings = {(("ss", 0), 25.0): reading(peak=peak), (("ss", 0), 20.0): reading(peak=0.5)}
    assert run.score(readings)[1] == (0 if ok else 1)


def test_swing_of_a_missing_point_fails():
    assert run.score({(("ss", 0), 25.0): None}) == (1, 1, None)


def test_choice_fewest_misses_then_least_worst_error_in_both_orders():
    scores = {"a": (0, 0, 0.9), "b": (1, 0, 0.5)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"
    scores = {"a": (1, 0, 1.4), "b": (1, 0, 1.2)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"


def test_choice_accuracy_misses_before_swing_misses_in_both_orders():
    scores = {"a": (0, 2, 0.5), "b": (1, 0, 0.2)}
    assert run.choose(scores) == "a"
    assert run.choose(dict(reversed(list(scores.items())))) == "a"
    scores = {"a": (0, 2, 0.5), "b": (0, 1, 0.9)}
    assert run.choose(scores) == "b"
    assert run.choose(dict(reversed(list(scores.items())))) == "b"


def test_choice_ranks_no_error_last_and_fails_empty():
    assert run.choose({"a": (3, 0, None), "b": (3, 0, 2.0)}) == "b"
    assert run.choose({"b": (3, 0, 2.0), "a": (3, 0, None)}) == "b"
    with pytest.raises(run.PasizerError, match="no candidate"):
        run.choose({})


# RENDERING
def test_candidate_changes_only_its_keys():
    path = Path(design_file.DEFAULT_PATH)
    before = (RUNNER.parents[2] / path).read_text()
    design = design_file.load()
    changes = {"driver_wn": [1.8, 3.6], "driver_wp": [3.6, 7.2], "sense_wp": [3.6, 1.8], "sense_wn": [2.4, 1.2]}
    changed = run.candidate_design(design, changes)
    assert changed["driver"]["wn_um"] == design["driver"]["wn_um"][:2] + [1.8, 3.6, design["driver"]["wn_um"][4]]
    assert changed["driver"]["wp_um"][4] == design["driver"]["wp_um"][4]
    assert changed["loop"]["sense"]["wp_um"] == [3.6, 1.8]
    assert json.loads(before) == design
    assert (RUNNER.parents[2] / path).read_text() == before
    netlist = run.cell_files(changed)["pa_switch.spice"]
    assert "XMN4 D4 D3 VSS VSS sg13_lv_nmos w=3.6u" in netlist


def test_candidate_that_drops_a_stage_fails():
    with pytest.raises(run.PasizerError):
        run.candidate_design(design_file.load(), {"driver_wn": [1.8], "driver_wp": [3.6]})


def test_meter_is_placed_once():
    text = "XRL VDD VDDL VSS rppd w=8u l=6u b=0\nXCL1 VSS VDDL VSS VSS sg13_lv_nmos\n"
    assert run.metered(text).splitlines()[:2] == ["XRL VDD VDDLM VSS rppd w=8u l=6u b=0", "VMETER VDDLM VDDL 0"]
    with pytest.raises(run.PasizerError, match="found 0"):
        run.metered("XCL1 VSS VDDL VSS VSS sg13_lv_nmos\n")
    with pytest.raises(run.PasizerError, match="found 2"):
        run.metered(text + text)


# SECOND SIMULATION: AN IDEAL 25% G1 AND SENSE PATH THROUGH THE SAME DECK AND CODE
def test_ideal_stand_in_reads_its_duty_and_current(tmp_path):
    read = run.reference_check(spice.environment(RUNNER.parent), design_file.load(), folder=tmp_path / "reference")
    assert read.true == pytest.approx(25.0, abs=0.02)
    assert read.reported == pytest.approx(25.0, abs=0.05)
    assert read.settled
    assert read.current == pytest.approx(500e-6, rel=0.01)
    assert read.vddl == pytest.approx(1.2 - 500e-6 * 200, abs=0.01)
