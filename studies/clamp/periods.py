import math
from dataclasses import dataclass

from pasizer import pulses
from pasizer.ngspice import SimulationError

VDD = 1.2
LEVEL = VDD / 2
PERIOD = 1 / 2.44e9
SETTLE_BAND = 1.0  # points either side of the settled duty


@dataclass(frozen=True)
class Pulse:
    rise: float  # s
    width: float  # percent of a period; 0 for a period with no pulse


def period_pulses(time, values, level=LEVEL, period=PERIOD):
    """Every RF period from the first rise to the last whole period but one, one pulse each.

    A period skipped by the pulse train is entered with width 0 so that it counts against the settled band.
    """
    rises = [t for t, rising in pulses.crossings(time, values, level) if rising]
    if not rises:
        return []
    # One period is left at the end, so the last pulse counted has fallen before the waveform ends
    periods = math.floor((time[-1] - rises[0]) / period) - 1
    if periods < 1:
        return []
    train = pulses.pulse_train(time, values, level, period, periods)
    inside = [t for t in rises if t < rises[0] + periods * period - pulses.PERIOD_TOLERANCE * period]
    if len(inside) != len(train.widths):
        raise SimulationError(f"{len(inside)} rises against {len(train.widths)} pulse widths")
    found = []
    for rise, width in zip(inside, train.widths):
        if found:
            missing = round((rise - found[-1].rise) / period) - 1
            found += [Pulse(found[-1].rise + k * period, 0.0) for k in range(1, missing + 1)]
        found.append(Pulse(rise, width))
    return found


def window_duty(train, start, stop):
    widths = [pulse.width for pulse in train if start <= pulse.rise < stop]
    if not widths:
        raise SimulationError(f"no G1 pulse between {start * 1e9:.1f} ns and {stop * 1e9:.1f} ns")
    return sum(widths) / len(widths)


def largest(train):
    """The widest single pulse, or None for a run with no pulse."""
    return max(train, key=lambda pulse: pulse.width, default=None)


def settle_time(train, settled, band=SETTLE_BAND, start=0.0):
    """Time from `start` to the rise after which every pulse stays within the band, or None if the last is outside."""
    if not train:
        return None
    outside = [k for k, pulse in enumerate(train) if abs(pulse.width - settled) > band]
    if not outside:
        return train[0].rise - start
    if outside[-1] == len(train) - 1:
        return None
    return train[outside[-1] + 1].rise - start
