"""Duty against VCTRL over a sweep of open-loop points, each with .vctrl and .duty in percent."""

from pasizer.ngspice import SimulationError

LOCK_DUTY = 25.0  # %


def ordered(points):
    if len(points) < 2:
        raise SimulationError("fewer than two points in the sweep")
    return sorted(points, key=lambda point: point.vctrl)


def bracket(points, target):
    """The two neighbouring points between which the duty first rises through the target, or None."""
    sweep = ordered(points)
    for low, high in zip(sweep, sweep[1:]):
        if low.duty < target <= high.duty:
            return low, high
    return None


def pulse_bracket(points, target):
    """The target's bracket when it starts from a pulse, else None, because the duty jumps from a vanished one."""
    pair = bracket(points, target)
    if pair is None or pair[0].duty <= 0:
        return None
    return pair


def value_at(points, target, field):
    """A field of the points interpolated linearly to the target duty, or None if the target is not reached."""
    pair = pulse_bracket(points, target)
    if pair is None:
        return None
    low, high = pair
    share = (target - low.duty) / (high.duty - low.duty)
    return getattr(low, field) + share * (getattr(high, field) - getattr(low, field))


def crossing(points, target):
    """VCTRL at the target duty, by linear interpolation between two pulses; None if not reached."""
    return value_at(points, target, "vctrl")


def gain_at(points, target=LOCK_DUTY):
    """Duty points per 10 mV of VCTRL across the bracket of the target."""
    pair = pulse_bracket(points, target)
    if pair is None:
        return None
    low, high = pair
    return (high.duty - low.duty) / (high.vctrl - low.vctrl) * 0.01
