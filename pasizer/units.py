import math
import re

from pasizer import PasizerError

QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*$")

# Each unit with its kind and how it maps to the SI value
UNITS = {
    "dBm": ("power", lambda value: 1e-3 * 10 ** (value / 10)),
    "W": ("power", lambda value: value),
    "mW": ("power", lambda value: value * 1e-3),
    "uW": ("power", lambda value: value * 1e-6),
    "V": ("voltage", lambda value: value),
    "mV": ("voltage", lambda value: value * 1e-3),
    "Hz": ("frequency", lambda value: value),
    "kHz": ("frequency", lambda value: value * 1e3),
    "MHz": ("frequency", lambda value: value * 1e6),
    "GHz": ("frequency", lambda value: value * 1e9),
}


BARE = re.compile(r"^\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*$")


def parse(text, kind, bare_unit=None):
    """A number with its unit, as the SI value of the given kind (power in W).

    A bare number is read in `bare_unit` where one is given, and refused otherwise.
    """
    if bare_unit is not None and BARE.match(str(text)):
        text = f"{str(text).strip()}{bare_unit}"
    match = QUANTITY.match(str(text))
    if not match:
        expected = ", ".join(unit for unit, (unit_kind, _) in UNITS.items() if unit_kind == kind)
        raise PasizerError(f"'{text}' is not a {kind} with a unit ({expected})")
    number, unit = float(match.group(1)), match.group(2)
    if unit not in UNITS:
        raise PasizerError(f"'{text}': unknown unit '{unit}'")
    unit_kind, convert = UNITS[unit]
    if unit_kind != kind:
        raise PasizerError(f"'{text}' is a {unit_kind}, not a {kind}")
    value = convert(number)
    if not math.isfinite(value) or value <= 0:
        raise PasizerError(f"'{text}' must be a positive {kind}")
    return value


def dbm(power_w):
    return 10 * math.log10(power_w / 1e-3)
