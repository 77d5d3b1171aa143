import pytest

from pasizer import PasizerError, units


@pytest.mark.parametrize("text, kind, value", [
    ("-5dBm", "power", 3.16228e-4),
    ("0.3mW", "power", 3e-4),
    ("300uW", "power", 3e-4),
    ("1.2V", "voltage", 1.2),
    ("1200mV", "voltage", 1.2),
    ("2.44GHz", "frequency", 2.44e9),
    ("2440MHz", "frequency", 2.44e9),
    (" 2.44 GHz ", "frequency", 2.44e9),
])
def test_parse(text, kind, value):
    assert units.parse(text, kind) == pytest.approx(value, rel=1e-5)


def test_bare_supply_in_volts():
    assert units.parse("1.2", "voltage", bare_unit="V") == pytest.approx(1.2)


@pytest.mark.parametrize("text, kind, message", [
    ("-5", "power", "is not a power with a unit"),
    ("2.44", "frequency", "is not a frequency with a unit"),
    ("2.44GHz", "voltage", "is a frequency, not a voltage"),
    ("-5dBV", "power", "unknown unit 'dBV'"),
    ("-1mW", "power", "must be a positive power"),
    ("0V", "voltage", "must be a positive voltage"),
    ("five dBm", "power", "is not a power"),
    ("", "power", "is not a power"),
])
def test_refused(text, kind, message):
    with pytest.raises(PasizerError, match=message):
        units.parse(text, kind)


def test_dbm_round_trip():
    assert units.dbm(units.parse("-5dBm", "power")) == pytest.approx(-5.0)
