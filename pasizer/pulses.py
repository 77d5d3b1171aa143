"""Pulse trains read from ngspice waveforms: duty, pulse peaks and regularity."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from pasizer.ngspice import SimulationError

PERIOD_TOLERANCE = 0.01  # rise to rise against the period
SETTLED_SPREAD = 0.5  # points of duty between the pulses of one window


@dataclass(frozen=True)
class PulseTrain:
    duty: float  # percent of the window above the level
    widths: tuple  # percent of a period, one per pulse
    peaks: tuple  # highest value of each pulse
    top: float  # highest value of the window
    regular: bool  # one pulse a period, rises one period apart
    settled: bool  # pulse widths within SETTLED_SPREAD

    @property
    def lowest_peak(self):
        return min(self.peaks) if self.peaks else self.top


def read_waveform(path):
    """Time and value columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"waveform {path} does not exist") from None
    time, values = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError(f"{path} line {number}: expected time and one value, got {line!r}")
        try:
            t, v = float(words[0]), float(words[1])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric: {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise SimulationError(f"{path} line {number} is not finite: {line!r}")
        if time and t < time[-1]:
            raise SimulationError(f"{path} line {number}: time runs backwards")
        if time and t == time[-1]:
            continue
        time.append(t)
        values.append(v)
    if len(time) < 2:
        raise SimulationError(f"{path} holds fewer than two samples")
    return time, values


def crossings(time, values, level):
    """Times at which the signal crosses the level, each with True for a rise."""
    found = []
    for k in range(1, len(time)):
        below, above = values[k - 1] <= level, values[k] > level
        if below == above:
            t = time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])
            found.append((t, above))
    return found


def _time_above(edges, start, stop):
    """Time above the level between a rise at `start` and `stop`, from the crossings."""
    total, since = 0.0, start
    for t, rising in edges:
        if t <= start:
            continue
        if t >= stop:
            break
        if rising:
            since = t
        else:
            total += t - since
            since = None
    return total + (stop - since if since is not None else 0.0)


def pulse_train(time, values, level, period, periods):
    """Duty over `periods` whole periods from the first rise, and each pulse's width and peak.

    A signal that never reaches the level reads 0% and one that never falls below it 100%.
    """
    if period <= 0 or periods < 1:
        raise SimulationError("the period and the count of periods must be positive")
    top, bottom = max(values), min(values)
    if top <= level:
        return PulseTrain(0.0, (), (), top, True, True)
    if bottom > level:
        return PulseTrain(100.0, (), (), top, True, True)

    edges = crossings(time, values, level)
    rises = [t for t, rising in edges if rising]
    if not rises:
        raise SimulationError("the signal crosses the level but never rises through it")
    start = rises[0]
    stop = start + periods * period
    if stop > time[-1]:
        raise SimulationError(
            f"the waveform ends {(stop - time[-1]) * 1e12:.1f} ps short of {periods} periods after the first rise")
    duty = _time_above(edges, start, stop) / (stop - start) * 100

    widths, peaks = [], []
    inside = [t for t in rises if t < stop - PERIOD_TOLERANCE * period]
    for rise in inside:
        fall = next((t for t, rising in edges if not rising and t > rise), None)
        if fall is None:
            raise SimulationError(f"the pulse rising at {rise * 1e9:.4f} ns never falls")
        widths.append((fall - rise) / period * 100)
        first, last = bisect.bisect_left(time, rise), bisect.bisect_right(time, fall)
        peaks.append(max(values[first:last], default=level))
    spacing = [later - earlier for earlier, later in zip(inside, inside[1:])]
    regular = len(inside) == periods and all(abs(gap / period - 1) <= PERIOD_TOLERANCE for gap in spacing)
    settled = max(widths) - min(widths) <= SETTLED_SPREAD
    return PulseTrain(duty, tuple(widths), tuple(peaks), top, regular, settled)
