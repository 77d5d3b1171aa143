import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "studies" / "vddl_filter" / "run.py"
spec = importlib.util.spec_from_file_location("vddl_filter_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

GOOD_LOG = """\
No. of Data Rows : 10605
vddl_pp             =  2.275089e-02 from=  9.400000e-07 to=  1.000000e-06
RESULT drop 0.0618
RESULT vdd_pp 0.0996252
RESULT vddl_pp 0.0227509
RESULT vddl_pp_before 0.0227509
RESULT vddl_mean 1.1379
Note: Simulation executed from .control section
"""


def test_good_log():
    values = run.parse_measures(GOOD_LOG)
    assert values["vddl_pp"] == pytest.approx(0.0227509)
    assert values["drop"] == pytest.approx(0.0618)
    assert set(values) == set(run.MEASURES)


def test_missing_measure():
    log = GOOD_LOG.replace("RESULT vddl_mean 1.1379\n", "")
    with pytest.raises(run.SimulationError, match="vddl_mean"):
        run.parse_measures(log)


# A failed meas in ngspice leaves the echo with no value.
@pytest.mark.parametrize("text", ["2.27q-02", "", "nan", "inf"])
def test_garbled_number(text):
    log = GOOD_LOG.replace("RESULT vddl_pp 0.0227509", f"RESULT vddl_pp {text}")
    with pytest.raises(run.SimulationError, match="vddl_pp"):
        run.parse_measures(log)


def test_measure_printed_twice():
    with pytest.raises(run.SimulationError, match="twice"):
        run.parse_measures(GOOD_LOG + "RESULT drop 0.05\n")
