import importlib.util
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from pasizer import ngspice, pulses

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "studies" / "hold" / "run.py"
CASES = Path(__file__).resolve().parent / "cases" / "hold"
spec = importlib.util.spec_from_file_location("hold_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = run.PERIOD
RAMP = 1e-12
RF_MID = 25e-12  # RF_IN rises through half supply here in every period
LAG = 125e-12  # G1 rises this long after RF_IN
BEFORE = 600  # settled periods before OFF
OFF = 100  # periods of the OFF bit in the synthetic runs


def trapezoids(starts, widths, stop):
    time, values = [0.0], [0.0]
    for rise, width in zip(starts, widths):
        if width > 0:
            fall = rise + width / 100 * T
            time += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
            values += [0.0, 1.2, 1.2, 0.0]
    time.append(stop)
    values.append(0.0)
    return time, values


def synthetic(after, phase, extra=(), lag=LAG):
    """G1 and RF_IN of a run: settled 25% pulses, an OFF bit, then the widths `after`.

    `extra` adds (time after DATA rises, width) pulses such as one cut short by the DATA edge.
    """
    off = BEFORE * T + RF_MID + phase * T
    on = off + OFF * T
    total = BEFORE + OFF + len(after) + 2
    starts = [k * T + RF_MID + lag for k in range(BEFORE)]
    widths = [25.0] * BEFORE
    first = BEFORE + OFF + (1 if phase > 0 else 0)
    starts += [on + delay for delay, _ in extra] + [(first + k) * T + RF_MID + lag for k in range(len(after))]
    widths += [width for _, width in extra] + list(after)
    stop = total * T
    g1 = trapezoids(starts, widths, stop)
    rf = trapezoids([k * T + RF_MID for k in range(total)], [50.0] * total, stop)
    return g1, rf, off, on, first


def measure(after, phase=-0.125, extra=(), lag=LAG):
    g1, rf, off, on, first = synthetic(after, phase, extra, lag)
    train = run.period_pulses(*g1)
    return run.restart(train, run.rf_rises(*rf), off, on), on, first


# DUTY AFTER DATA RISES
def test_restart_before_the_rf_edge_hand_values():
    result, on, first = measure([27.5, 26.2, 25.5, 25.2, 25.0] + [25.0] * 20)
    assert result.settled == pytest.approx(25.0, abs=1e-3)
    assert result.drift == pytest.approx(0.0, abs=1e-3)
    assert result.first == pytest.approx((27.5, 26.2, 25.5), abs=1e-3)
    assert result.error == pytest.approx(2.5, abs=1e-3)
    # The last pulse outside 1 point is the second, so the third starts the settled run
    assert result.recovery == pytest.approx((first + 2) * T + RF_MID + LAG - on, abs=1e-15)
    assert result.lag == pytest.approx(LAG, abs=1e-15)


@pytest.mark.parametrize("phase", [-0.125, 0.125])
def test_lag_near_a_period(phase):
    # At ss 0 C the G1 pulse comes 365 ps after its RF_IN rise, so the empty period of the OFF bit
    # falls just after DATA rises in the early phase and must not be taken for a lost pulse
    lag = 365e-12
    result, on, first = measure([27.5, 26.2, 25.5] + [25.0] * 22, phase=phase, lag=lag)
    expected = (27.5, 26.2, 25.5) if phase < 0 else (0.0, 27.5, 26.2)
    assert result.first == pytest.approx(expected, abs=1e-3)
    assert result.error == pytest.approx(2.5, abs=1e-3)
    assert result.lag == pytest.approx(lag, abs=1e-15)
    assert result.recovery == pytest.approx((first + 2) * T + RF_MID + lag - on, abs=1e-15)


def test_pulse_cut_short_is_listed_but_not_judged():
    # DATA rises an eighth of a period after RF_IN; the pulse of that period starts late and ends early
    result, on, _ = measure([25.4] * 25, phase=0.125, extra=[(80e-12, 12.0)])
    assert result.first == pytest.approx((12.0, 25.4, 25.4), abs=1e-3)
    assert result.error == pytest.approx(0.4, abs=1e-3)
    # The short pulse is outside the band, so the duty is back with the first whole period
    assert result.recovery == pytest.approx(T - 0.125 * T + LAG, abs=1e-15)


@pytest.mark.parametrize("after, error", [([27.2, 22.5], -2.5), ([22.5, 27.2], -2.5),
                                          ([22.8, 27.5], 2.5), ([27.5, 22.8], 2.5)])
def test_largest_error_in_both_orders(after, error):
    result, _, _ = measure(after + [25.0] * 23)
    assert result.error == pytest.approx(error, abs=1e-3)


def test_error_only_over_the_first_whole_periods():
    result, _, _ = measure([25.0] * run.HOLD_PERIODS + [30.0] + [25.0] * 20)
    assert result.error == pytest.approx(0.0, abs=1e-3)
    assert result.recovery > run.HOLD_PERIODS * T


def test_missing_first_pulse_is_an_error_of_the_whole_duty():
    g1, rf, off, on, first = synthetic([25.0] * 25, -0.125)
    lost = first * T + RF_MID + LAG
    kept = [(t, v) for t, v in zip(*g1) if not lost - 2e-12 < t < lost + 0.3 * T]
    time, values = [t for t, _ in kept], [v for _, v in kept]
    result = run.restart(run.period_pulses(time, values), run.rf_rises(*rf), off, on)
    assert result.error == pytest.approx(-25.0, abs=1e-3)


@pytest.mark.parametrize("error, ok", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_hold_error_just_past_the_limit(error, ok):
    result, _, _ = measure([25.0 + error] + [25.0] * 24)
    assert run.judge(result) is ok


def test_too_few_pulses_after_data_rises_fails():
    with pytest.raises(run.SimulationError, match="fewer than 5"):
        measure([25.0] * 3)


def test_no_rf_edge_after_data_rises_fails():
    g1, rf, off, on, _ = synthetic([25.0] * 25, -0.125)
    time, values = rf
    keep = [k for k, t in enumerate(time) if t < on]
    with pytest.raises(run.SimulationError, match="RF_IN does not rise both"):
        run.restart(run.period_pulses(*g1), run.rf_rises([time[k] for k in keep], [values[k] for k in keep]), off, on)


@pytest.mark.parametrize("step, ok", [(0.019, True), (0.021, False), (-0.021, False)])
def test_drift_before_off_just_past_the_limit(step, ok):
    g1, rf, off, on, _ = synthetic([25.0] * 25, -0.125)
    train = [replace(pulse, width=pulse.width + (step if pulse.rise > off - 100e-9 else 0.0))
             for pulse in run.period_pulses(*g1)]
    result = run.restart(train, run.rf_rises(*rf), off, on)
    assert result.drift == pytest.approx(step, abs=1e-6)
    assert run.settled(result) is ok


# HELD NODES
def test_held_change_against_a_known_leak(tmp_path):
    # 100 nA for 1 us on 1 pF: the mean over the last period before DATA rises is 0.1 V/us x (1 us - T/2) lower
    log = ngspice.run_deck(tmp_path, "leak.sp", (CASES / "leak.sp").read_text())
    ngspice.require(ngspice.parse_results(log), ["done"])
    time, values = pulses.read_waveform(tmp_path / "out.txt")
    node = run.held(time, values, 100e-9, 1100e-9)
    assert node.before == pytest.approx(0.9, abs=1e-4)
    assert node.change == pytest.approx(-0.1 * (1 - T / 2 / 1e-6), abs=1e-4)


def test_held_waveform_too_short_fails():
    with pytest.raises(run.SimulationError, match="does not span"):
        run.held([0.0, 1e-6], [0.0, 1.0], 100e-9, 1.1e-6)


# READING A RUN
def write_wave(path, time, values):
    path.write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(time, values)))


@pytest.fixture
def folder(tmp_path):
    g1, rf, off, on, _ = synthetic([26.0] * 300, -0.125)
    stop = g1[0][-1]
    write_wave(tmp_path / "g1.txt", *g1)
    write_wave(tmp_path / "rf.txt", *rf)
    # VCTRL falls 40 mV linearly over the OFF bit; VDDL steps up 30 mV
    write_wave(tmp_path / "vctrl.txt", [0.0, off, on, stop], [0.8, 0.8, 0.76, 0.76])
    write_wave(tmp_path / "vddl.txt", [0.0, off, off + 1e-9, stop], [1.14, 1.14, 1.17, 1.17])
    write_wave(tmp_path / "filter.txt", [0.0, stop], [0.28, 0.28])
    write_wave(tmp_path / "tap.txt", [0.0, stop], [0.285, 0.285])
    return tmp_path, off, on, stop


def test_read_a_run(folder):
    path, off, on, stop = folder
    case = run.read_case(path, off, on, stop)
    assert case.restart.error == pytest.approx(1.0, abs=1e-3)
    assert case.vctrl.before == pytest.approx(0.8, abs=1e-9)
    slope = 0.04 / (on - off)
    assert case.vctrl.change == pytest.approx(-0.04 + slope * T / 2, abs=1e-9)
    assert case.vddl.change == pytest.approx(0.03, abs=1e-9)
    assert case.tap.end - case.filter.end == pytest.approx(0.005, abs=1e-9)


@pytest.mark.parametrize("name", ["g1", "rf", "vctrl", "vddl", "filter", "tap"])
def test_missing_waveform_fails(folder, name):
    path, off, on, stop = folder
    (path / f"{name}.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_case(path, off, on, stop)


def test_garbled_waveform_fails(folder):
    path, off, on, stop = folder
    shutil.copy(CASES / "garbled.txt", path / "vctrl.txt")
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_case(path, off, on, stop)


def test_waveform_ending_early_fails(folder):
    path, off, on, stop = folder
    write_wave(path / "tap.txt", [0.0, stop * 0.9], [0.285, 0.285])
    with pytest.raises(run.SimulationError, match="tap ends"):
        run.read_case(path, off, on, stop)


# TIMING OF THE DECK
@pytest.mark.parametrize("phase", list(run.PHASES))
def test_data_edges_sit_at_the_phase_of_rf(phase):
    off, on, stop = run.timing(phase)
    rf_mid = run.RF_EDGE / 2
    for edge in (off, on):
        assert (edge - rf_mid) / T - round((edge - rf_mid) / T) == pytest.approx(run.PHASES[phase], abs=1e-6)
    assert on - off == pytest.approx(run.OFF, rel=1e-3)
    fall, rise = run.edge_times(off, on)
    assert off - fall == pytest.approx(run.DATA_EDGE / 2)
