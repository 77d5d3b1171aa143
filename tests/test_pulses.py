import pytest

from pasizer import pulses
from pasizer.ngspice import SimulationError

T = 400e-12
STEP = 1e-12
HALF = 0.6


def train(duty, periods=10, edge=50e-12, high=1.2, delay=30e-12, widths=None):
    """Trapezoid pulses whose width at half height is duty times the period.

    widths: duty of each pulse by index, overriding `duty`.
    """
    time, values = [], []
    for k in range(round(periods * T / STEP) + 1):
        t = k * STEP
        index = int((t - delay) // T)
        width = (widths or {}).get(index, duty) / 100 * T - edge
        phase = (t - delay) % T
        if phase < edge:
            level = phase / edge
        elif phase < edge + width:
            level = 1.0
        elif phase < 2 * edge + width:
            level = 1.0 - (phase - edge - width) / edge
        else:
            level = 0.0
        time.append(t)
        values.append(high * level)
    return time, values


def write(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# DUTY
def test_ideal_quarter_pulse_reads_25():
    result = pulses.pulse_train(*train(25.0), HALF, T, 8)
    assert result.duty == pytest.approx(25.0, abs=0.1)
    assert result.widths == pytest.approx([25.0] * 8, abs=0.1)
    assert result.regular and result.settled
    assert result.lowest_peak == pytest.approx(1.2)


def test_duty_is_the_high_share_not_the_low_share():
    assert pulses.pulse_train(*train(75.0), HALF, T, 8).duty == pytest.approx(75.0, abs=0.1)
    assert pulses.pulse_train(*train(25.0), HALF, T, 8).duty == pytest.approx(25.0, abs=0.1)


def test_vanished_pulse_reads_zero():
    time, values = train(25.0, high=0.5)
    result = pulses.pulse_train(time, values, HALF, T, 8)
    assert result.duty == 0.0
    assert result.peaks == ()
    assert result.lowest_peak == pytest.approx(0.5)


def test_gate_always_high_reads_hundred():
    time = [k * STEP for k in range(4000)]
    assert pulses.pulse_train(time, [1.0] * len(time), HALF, T, 8).duty == 100.0


def test_runt_peak_is_reported():
    time, values = train(25.0)
    index = next(k for k, t in enumerate(time) if t > 5 * T + 100e-12)
    values[index] = 1.3
    assert pulses.pulse_train(time, values, HALF, T, 8).peaks[5] == pytest.approx(1.3)
    low = [min(value, 0.9) if 3 * T < t < 4 * T else value for t, value in zip(time, values)]
    assert pulses.pulse_train(time, low, HALF, T, 8).lowest_peak == pytest.approx(0.9)


def test_missing_pulse_is_irregular():
    time, values = train(25.0)
    values = [0.0 if 3 * T < t < 4 * T else value for t, value in zip(time, values)]
    result = pulses.pulse_train(time, values, HALF, T, 8)
    assert not result.regular
    assert result.duty == pytest.approx(25.0 * 7 / 8, abs=0.1)


@pytest.mark.parametrize("stretch, settled", [(0.49, True), (0.51, False)])
def test_settling_spread_limit(stretch, settled):
    result = pulses.pulse_train(*train(25.0, widths={3: 25.0 + stretch}), HALF, T, 8)
    assert result.widths[3] == pytest.approx(25.0 + stretch, abs=0.01)
    assert result.settled == settled


def test_run_too_short_fails():
    with pytest.raises(SimulationError, match="short of 8 periods"):
        pulses.pulse_train(*train(25.0, periods=6), HALF, T, 8)


# FILES
def test_waveform_file_round_trip(tmp_path):
    time, values = train(25.0)
    path = write(tmp_path / "g1.txt", zip(time, values))
    read_time, read_values = pulses.read_waveform(path)
    assert read_time == pytest.approx(time)
    assert pulses.pulse_train(read_time, read_values, HALF, T, 8).duty == pytest.approx(25.0, abs=0.1)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        pulses.read_waveform(tmp_path / "none.txt")


@pytest.mark.parametrize("rows, message", [
    ([(0.0, 0.1), (1e-12, "abc")], "not numeric"),
    ([(0.0, 0.1), (1e-12,)], "expected time and one value"),
    ([(0.0, 0.1, 0.2), (1e-12, 0.1, 0.2)], "expected time and one value"),
    ([(0.0, 0.1), (2e-12, 0.2), (1e-12, 0.3)], "time runs backwards"),
    ([(0.0, 0.1), (1e-12, "nan")], "not finite"),
    ([(0.0, 0.1)], "fewer than two samples"),
])
def test_garbled_waveform_fails(tmp_path, rows, message):
    with pytest.raises(SimulationError, match=message):
        pulses.read_waveform(write(tmp_path / "g1.txt", rows))


def test_rise_a_hair_before_the_window_end_is_not_a_pulse():
    # Rises exactly one period apart; the rise after the window's last period lands 1 fs short of its end
    period = 400e-12
    time, values = [], []
    for k in range(22):
        rise = k * period + 1e-15 * (k == 20) * -1
        time += [rise - 1e-13, rise, rise + 100e-12, rise + 100e-12 + 1e-13]
        values += [0.0, 1.2, 1.2, 0.0]
    train = pulses.pulse_train(time, values, 0.6, period, 20)
    assert train.regular and len(train.widths) == 20
