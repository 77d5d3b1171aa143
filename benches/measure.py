import math
from pathlib import Path

import numpy as np

PERIOD_SLACK = 1e-6  # share of a period that a window may lack and still count it whole


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


# READING
def read_columns(path, columns):
    """Time and `columns` value columns of a wrdata file written with wr_singlescale, as float arrays.

    A repeated time, as ngspice writes at some breakpoints, keeps its first row.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1:
            raise MeasureError(f"{path} line {number}: expected time and {columns} values, got {len(words)} fields")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path} line {number} is not finite: {line.strip()[:80]!r}")
        if rows and row[0] < rows[-1][0]:
            raise MeasureError(f"{path} line {number}: time runs backwards")
        if rows and row[0] == rows[-1][0]:
            continue
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    table = np.array(rows).T
    return table[0], *table[1:]


# WINDOWS
def whole_periods(start, stop, period):
    """The count of whole periods between two times; none is an error."""
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period!r}")
    count = math.floor((stop - start) / period + PERIOD_SLACK)
    if count < 1:
        raise MeasureError(f"the window of {(stop - start) * 1e12:.1f} ps holds no whole period of "
                           f"{period * 1e12:.1f} ps")
    return count


def _inside(time, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.4f} ns to {stop * 1e9:.4f} ns lies outside the waveform "
                           f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)")


def knots(time, values, start, stop):
    """The samples between two times, with the waveform interpolated at both ends."""
    _inside(time, start, stop)
    first, last = np.searchsorted(time, [start, stop], side="right")
    points = np.concatenate(([start], time[first:last], [stop]))
    points = points[np.concatenate(([True], np.diff(points) > 0))]
    return points, np.interp(points, time, values)


# HARMONICS AND POWER
def harmonic(time, values, start, period, periods, order):
    """Peak amplitude phasor of one harmonic over whole periods, by the trapezoid rule on the samples; order 0
    gives the mean."""
    stop = start + periods * period
    points, sampled = knots(time, values, start, stop)
    if order == 0:
        return complex(np.trapezoid(sampled, points) / (stop - start))
    angles = 2 * math.pi * order * (points - start) / period
    return complex(2 * np.trapezoid(sampled * np.exp(-1j * angles), points) / (stop - start))


def load_power(time, voltage, load_ohm, start, period, periods, order=1):
    """Power of one harmonic of the load voltage in the load resistance."""
    if not load_ohm > 0:
        raise MeasureError(f"the load must be a positive resistance, not {load_ohm!r}")
    return abs(harmonic(time, voltage, start, period, periods, order)) ** 2 / (2 * load_ohm)


def mean_power(time, voltage, current, start, period, periods):
    """Mean of voltage times current over whole periods, the two sampled at the same times."""
    stop = start + periods * period
    points, volts = knots(time, voltage, start, stop)
    _, amperes = knots(time, current, start, stop)
    return float(np.trapezoid(volts * amperes, points) / (stop - start))


def global_efficiency(output_w, supply_w):
    """Output power over the power drawn from the supply; a block that draws nothing has none."""
    if not supply_w > 0:
        raise MeasureError(f"the block draws {supply_w * 1e3:.4g} mW from the supply, so it has no efficiency "
                           "(is the supply current's sense reversed?)")
    return output_w / supply_w


def dbm(power_w):
    if not power_w > 0:
        raise MeasureError(f"a power of {power_w!r} W has no level in dBm")
    return 10 * math.log10(power_w / 1e-3)


# DUTY
def time_above(time, values, level, start, stop):
    """Time that the piecewise-linear waveform spends above the level between two times."""
    points, sampled = knots(time, values, start, stop)
    height = sampled - level
    left, right, span = height[:-1], height[1:], np.diff(points)
    crossing = (left > 0) != (right > 0)
    share = np.where(crossing, np.maximum(left, right) / np.where(crossing, np.abs(right - left), 1.0),
                     (left > 0).astype(float))
    return float(np.sum(span * share))


def period_duties(time, values, level, start, period, periods):
    """Duty of each whole period in percent."""
    return [time_above(time, values, level, start + k * period, start + (k + 1) * period) / period * 100
            for k in range(periods)]


def duty(time, values, level, start, period, periods):
    """Duty over whole periods in percent."""
    return time_above(time, values, level, start, start + periods * period) / (periods * period) * 100
