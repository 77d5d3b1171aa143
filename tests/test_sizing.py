import json
import math
import os
import shutil
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pasizer import PasizerError, cli, sizing, tables
from pasizer import design as design_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
REQUEST = ["size", "--pout", "-5dBm", "--vdd", "1.2", "--freq", "2.44GHz"]
# The chain model misses these three at every taper tried; without them the command says by how much
ALLOWED = ["--allow-miss", "envelope", "--allow-miss", "pout", "--allow-miss", "share"]
COMMAND = REQUEST + ALLOWED


def run(arguments, tmp_path):
    out, plot = tmp_path / "design.json", tmp_path / "plot.png"
    code = cli.main(arguments + ["--out", str(out), "--plot", str(plot)])
    return code, out, plot


# THE COMMITTED DESIGN
def test_committed_design_is_the_tools_answer(tmp_path, capsys):
    """Without --out the answer goes back into the --design file, here a copy dated 1970."""
    out, plot = tmp_path / "design.json", tmp_path / "plot.png"
    shutil.copy(ROOT / "design" / "ook_pa.json", out)
    os.utime(out, (0, 0))
    start, cpu = time.monotonic(), time.process_time()
    code = cli.main(COMMAND + ["--design", str(out), "--plot", str(plot)])
    elapsed, cpu = time.monotonic() - start, time.process_time() - cpu
    printed = capsys.readouterr().out
    assert code == 0
    assert out.stat().st_mtime > 0 and f"wrote {out}" in printed
    written = json.loads(out.read_text())
    assert written == json.loads((ROOT / "design" / "ook_pa.json").read_text())
    assert plot.stat().st_size > 1000
    assert "global efficiency, tt 27 C" in printed and "Vds margin" in printed
    for stage in range(1, len(written["driver"]["wn_um"]) + 1):
        assert f"driver stage {stage} " in printed
    assert sorted(written["sizing"]["missed"]) == ["envelope", "pout", "share"]
    print(f"pasizer size took {elapsed:.1f} s, {cpu:.1f} s of CPU")
    assert cpu < 10


# BAD INPUT
def refused(arguments, tmp_path, capsys, message):
    code, out, plot = run(arguments, tmp_path)
    assert code == 2
    assert message in capsys.readouterr().err
    assert not out.exists() and not plot.exists()


def test_unreachable_pout_names_the_largest(tmp_path, capsys):
    code, out, _ = run(["size", "--pout", "5dBm", "--vdd", "1.2", "--freq", "2.44GHz", "--allow-miss", "share",
                        "--allow-miss", "envelope"], tmp_path)
    error = capsys.readouterr().err
    assert code == 2 and not out.exists()
    assert "cannot be reached" in error
    largest = float(error.split("largest reachable is ")[1].split(" dBm")[0])
    assert -20.0 < largest < 5.0


@pytest.mark.parametrize("change, message", [
    (("--pout", "-5"), "is not a power with a unit"),
    (("--pout", "-5dBV"), "unknown unit 'dBV'"),
    (("--pout", "2.44GHz"), "is a frequency, not a power"),
    (("--freq", "2.44"), "is not a frequency with a unit"),
    (("--freq", "30GHz"), "outside the tables' range"),
    (("--freq", "5MHz"), "outside the tables' range"),
    (("--vdd", "1.5"), "outside the tables' range"),
    (("--vdd", "1.2GHz"), "is a frequency, not a voltage"),
    (("--allow-miss", "swing"), "--allow-miss 'swing' names no rule"),
])
def test_refused_input(change, message, tmp_path, capsys):
    arguments = list(COMMAND)
    index = arguments.index(change[0])
    arguments[index + 1] = change[1]
    refused(arguments, tmp_path, capsys, message)


def test_refused_kit(tmp_path, capsys):
    refused(COMMAND + ["--kit", "nokit"], tmp_path, capsys, "kit 'nokit' is not supported")


def test_refused_design_kit(tmp_path, capsys):
    refused(COMMAND + ["--design", str(CASES / "design_nokit.json")], tmp_path, capsys, "kit 'nokit'")


def test_missing_table(tmp_path, capsys):
    folder = tmp_path / "tables"
    shutil.copytree(tables.TABLES, folder)
    (folder / "sg13_lv_pmos" / "ss_85C.csv").unlink()
    refused(COMMAND + ["--tables", str(folder)], tmp_path, capsys, "ss_85C.csv")


def test_garbled_table(tmp_path, capsys):
    folder = tmp_path / "tables"
    shutil.copytree(tables.TABLES, folder)
    path = folder / "sg13_lv_nmos" / "ff_0C.csv"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(COMMAND + ["--tables", str(folder)], tmp_path, capsys, "ff_0C.csv")


def test_missing_power_section():
    data = design_file.load()
    del data["power"]["loop_bias_ua"]
    with pytest.raises(PasizerError, match="power.loop_bias_ua"):
        sizing.budget_from(data)


def test_missing_sizing_section():
    data = design_file.load()
    del data["sizing"]["network"]["dc_block_pf"]
    with pytest.raises(PasizerError, match="'sizing' section is incomplete"):
        sizing.sized(data)


# WORST CASES
def condition(corner, temp, **figures):
    return SimpleNamespace(corner=corner, temp=temp, **figures)


@pytest.mark.parametrize("powers", [(2e-4, 4e-4), (4e-4, 2e-4)])
def test_least_slow_power_is_taken(powers):
    points = [condition("ss", temp, output_power_w=power) for temp, power in zip((0, 85), powers)]
    assert sizing.least_output(points).output_power_w == 2e-4


@pytest.mark.parametrize("peaks", [(1.45, 1.2), (1.2, 1.45)])
def test_largest_vds_is_taken(peaks):
    points = [condition(corner, temp, vds_peak_v=peak) for (corner, temp), peak in zip((("ff", 0), ("tt", 85)), peaks)]
    worst = sizing.largest_vds(points)
    assert worst.vds_peak_v == 1.45
    assert (worst.corner, worst.temp) == (("ff", 0), ("tt", 85))[peaks.index(1.45)]


@pytest.mark.parametrize("order", [(0.70, 0.60), (0.60, 0.70)])
def test_lowest_share_is_taken(order):
    shares = {("ss", 0): {0.2: order[0], 0.3: 0.8}, ("ff", 85): {0.2: order[1], 0.3: 0.8}}
    share, corner, temp, duty = sizing.lowest_share(shares)
    assert share == 0.60 and duty == 0.2
    assert (corner, temp) == (("ss", 0) if order[0] < order[1] else ("ff", 85))


def test_missing_pulse_counts_as_no_share():
    shares = {("ss", 0): {0.2: None, 0.3: 0.8}, ("tt", 27): {0.2: 0.7, 0.3: 0.8}}
    assert sizing.lowest_share(shares) == (0.0, "ss", 0, 0.2)
    assert "never stays above 90%" in sizing.share_miss(sizing.lowest_share(shares))


@pytest.mark.parametrize("order", [(0.012, 0.020), (0.020, 0.012)])
def test_largest_envelope_is_taken(order):
    envelopes = {("ss", 0): order[0], ("ss", 85): order[1], ("tt", 27): 0.001}
    change, corner, temp = sizing.largest_envelope(envelopes)
    assert change == 0.020 and (corner, temp) == (("ss", 0) if order[0] > order[1] else ("ss", 85))


def test_envelope_not_taken_is_a_miss():
    found = sizing.largest_envelope({("ss", 0): None, ("tt", 27): 0.001})
    assert math.isinf(found[0]) and "cannot be taken at ss 0 C" in sizing.envelope_miss(found)


@pytest.mark.parametrize("empty", [sizing.lowest_share, sizing.largest_envelope])
def test_no_condition_is_refused(empty):
    with pytest.raises(PasizerError, match="no condition holds"):
        empty({})


# RULES JUST PAST THEIR LIMITS
def test_share_at_two_thirds_holds():
    assert sizing.share_miss((2 / 3, "ss", 0, 0.2)) is None


def test_share_just_under_two_thirds_misses():
    text = sizing.share_miss((2 / 3 - 1e-6, "ss", 0, 0.2))
    assert "ss 0 C and 20% duty" in text and "0.0 points short of two thirds" in text


def test_envelope_by_hand():
    # 0.600 V at the loaded VDDL, 0.609 V at 10 mV more and 0.594 V at 10 mV less: the larger step is 9 mV
    assert sizing.envelope_change((0.594, 0.600, 0.609)) == pytest.approx(0.015, rel=1e-12)
    assert sizing.envelope_change((0.609, 0.600, 0.594)) == pytest.approx(0.015, rel=1e-12)


def test_envelope_at_its_limit_holds():
    assert sizing.envelope_miss((0.015, "ss", 0)) is None


def test_envelope_just_over_its_limit_misses():
    assert "over the 1.5% limit" in sizing.envelope_miss((0.015 + 1e-6, "ss", 0))


def test_envelope_without_swing_refused():
    with pytest.raises(PasizerError, match="drain swing at the loaded VDDL is 0"):
        sizing.envelope_change((0.1, 0.0, 0.1))


@pytest.mark.parametrize("low, high, message", [
    (0.15, 0.45, None),
    (0.1501, 0.45, "lowest duty is 15.0%"),
    (0.15, 0.4499, "highest is 45.0%"),
    (None, None, "no clean pulse at tt 27 C"),
])
def test_forced_range_limits(low, high, message):
    text = sizing.range_miss(low, high)
    assert text is None if message is None else message in text
    missed = sizing.shortfalls(forced=(low, high))["range"]
    assert (missed == 0) == (message is None)


@pytest.mark.parametrize("power, missed", [(1e-3 * 10 ** -0.5, False), (1e-3 * 10 ** -0.5 * (1 - 1e-6), True)])
def test_pout_at_and_just_under_the_target(power, missed):
    target = sizing.units.parse("-5dBm", "power")
    assert (sizing.pout_miss(power, target) is not None) == missed


def test_unknown_rule_refused():
    with pytest.raises(PasizerError, match="names no rule"):
        sizing.check_allowed(["share", "pout", "swing"])


# DUTY SEARCH ON A STAND-IN CHAIN
class LineChain:
    """Duty rising linearly from `appears` V, with an optional step, and no pulse below `appears`."""

    corner, temp, vdd = "tt", 27, 1.2

    def __init__(self, appears=0.5, slope=0.5, step=None):
        self.appears, self.slope, self.step = appears, slope, step
        self.calls = 0

    def duty(self, vctrl):
        if vctrl < self.appears:
            return 0.0
        duty = 0.10 + self.slope * (vctrl - self.appears)
        if self.step and vctrl >= self.step[0]:
            duty += self.step[1]
        return duty

    def integrate(self, controls):
        self.calls += 1
        runs = []
        for vctrl in controls:
            duty = self.duty(float(vctrl))
            runs.append(SimpleNamespace(vctrl=float(vctrl), duty=duty,
                                        g1=SimpleNamespace(pulses=[None] if duty > 0 else [])))
        return runs


def test_search_finds_each_duty():
    found = sizing.search(LineChain(), [0.2, 0.25, 0.3])
    for duty, run in found.items():
        assert abs(run.duty - duty) <= sizing.DUTY_TARGET
        assert run.vctrl == pytest.approx(0.5 + (duty - 0.10) / 0.5, abs=0.01)


def test_search_from_a_hint_skips_the_sweep():
    line = LineChain()
    found = sizing.search(line, [0.25], hint={0.25: 0.79})
    assert abs(found[0.25].duty - 0.25) <= sizing.DUTY_TARGET
    assert line.calls <= 3


@pytest.mark.parametrize("step, reached", [((0.79, 0.0095), True), ((0.76, 0.05), False)])
def test_search_across_a_step_of_the_duty(step, reached):
    # From 24.5% to 25.45% the step lands inside the 1-point tolerance; from 23% to 28% it leaves 25% unmade
    found = sizing.search(LineChain(step=step), [0.25])
    assert (found[0.25] is not None) == reached
    if reached:
        assert abs(found[0.25].duty - 0.25) <= sizing.DUTY_TOLERANCE


def test_search_out_of_reach():
    assert sizing.search(LineChain(), [0.5])[0.5] is None


def test_forced_range_on_a_line():
    low, high, runs = sizing.forced_range(LineChain(appears=0.45))
    assert high == pytest.approx(0.10 + 0.5 * (1.2 - 0.45))
    # The first pulse is found inside the 0.1 V step where it appears, to a step of 12.5 mV
    assert 0.10 <= low <= 0.10 + 0.5 * 0.1 / (sizing.RANGE_REFINE + 1) + 1e-12


# SIZES ON THE LAYOUT GRID
@pytest.mark.parametrize("width", [0.6, 3.99, 4.01, 9.87, 16.0, 23.33])
def test_driver_width_in_fingers_of_at_most_four(width):
    rounded = sizing.driver_width(width)
    count = sizing.finger_count(rounded, sizing.DRIVER_FINGER_MAX_UM)
    finger = rounded / count
    assert finger <= 4.0 + 1e-9 and abs(finger - round(finger, 2)) < 1e-9
    assert rounded == pytest.approx(width, abs=0.005 * sizing.finger_count(width, 4.0) + 1e-9)
    assert sizing.driver_width(rounded) == rounded


@pytest.mark.parametrize("ratio", sizing.RATIOS)
def test_switch_fingers_keep_the_ratio(ratio):
    w1, fingers1, fingers2 = sizing.switch_fingers(14.22, ratio)
    assert fingers2 == fingers1 * ratio
    assert round(w1 / fingers1, 2) == pytest.approx(w1 / fingers1, abs=1e-9)
    assert sizing.switch_fingers(w1, ratio) == (w1, fingers1, fingers2)


def test_taper_widths():
    candidate = sizing.Candidate(w1_um=16.0, second_wn_um=1.2, last_wn_um=9.6, skew=2.5)
    wn, wp = candidate.widths(1.8, 2.4, 5)
    assert wn == (1.8, 1.2, 2.4, 4.8, 9.6)
    assert wp == (2.4, 1.2, 6.0, 9.6, 19.2)
    assert candidate.moved("skew", 1, 4) is None and candidate.moved("last_wn_um", 1, 8) is None


def test_taper_written_and_read_back(tmp_path):
    data = design_file.load()
    model, sizes, network = sizing.committed(data)
    wn, wp = sizing.Candidate(16.0, 1.2, 9.6, 2.5).widths(1.8, 2.4, 5)
    point = SimpleNamespace(output_power_w=3e-4, global_efficiency=0.3, drain_efficiency=0.4, swing_v=0.7,
                            vds_peak_v=1.49, corner="tt", temp=0)
    result = SimpleNamespace(
        sizes=sizes, taper=(wn, wp), network=network, typical=point, slow=[point], worst_vds=point,
        optimum_duty=0.4, share=(0.5, "ss", 0, 0.2), envelope=(0.02, "ss", 85), forced=(0.1, 0.48),
        control_a=(40e-6, 60e-6), vctrl={("tt", 27): 0.8, ("ss", 0): 0.95}, vddl_typical_v=1.11,
        misses={"share": "short", "envelope": "over"})
    updated = sizing.updated_design(data, result, 3e-4, 1.2, 2.44e9, "pasizer size", allowed={"share"})
    path = tmp_path / "design.json"
    sizing.write_design(updated, path)
    back = design_file.load(path)
    driver = sizing.chain.driver_from(back)
    assert driver.stages_wn == wn and driver.stages_wp == wp
    assert back["sizing"]["missed"] == {"share": "short"}
    assert back["sizing"]["predicted"]["g1_high_share_worst_at"] == "ss 0 C, 20%"
    assert back["sizing"]["predicted"]["vctrl_v_at_25"] == [0.8, 0.95]
    assert sizing.sized(back)[0].last_wn_um == wn[-1]


def test_committed_model_runs_the_chain():
    model, _, _ = sizing.committed(design_file.load())
    assert model.driver is not None
    assert model.driver.stages_wn == tuple(design_file.load()["driver"]["wn_um"])


# OPTIMUM DUTY
def sweep(values):
    return [(duty, SimpleNamespace(global_efficiency=value)) for duty, value in values]


def test_optimum_from_a_parabola():
    points = sweep([(duty, 0.4 - (duty - 0.27) ** 2) for duty in (0.20, 0.25, 0.30, 0.35)])
    assert sizing.optimum_duty(points) == pytest.approx(0.27, abs=1e-9)


@pytest.mark.parametrize("values, best", [((0.3, 0.2, 0.1), 0.1), ((0.1, 0.2, 0.3), 0.3)])
def test_optimum_at_the_sweep_end(values, best):
    points = sweep(zip((0.1, 0.2, 0.3), values))
    assert sizing.optimum_duty(points) == pytest.approx(best)


def test_optimum_needs_three_points():
    with pytest.raises(PasizerError, match="fewer than three"):
        sizing.optimum_duty(sweep([(0.2, 0.3), (0.3, 0.35)]))


# SETTLED PERIOD OF A LONG CHAIN
# Seven stages at ss 0 C delay G1 by more than the first settle, which the sizing's chain runs must not keep
LONG_CHAIN = dict(stages_wn=(1.8, 1.2, 2.11, 3.7, 6.49, 11.39, 20.0),
                  stages_wp=(2.4, 1.2, 4.22, 7.4, 12.98, 22.78, 40.0), rise_wp=16.0, w1=14.22, w2=42.56)


@pytest.fixture(scope="module")
def long_chain():
    driver = replace(sizing.chain.driver_from(design_file.load()), **LONG_CHAIN)
    return sizing.chain.Chain(driver, "ss", 0, 1.2, 2.44e9)


def test_long_chain_keeps_a_repeating_period(long_chain):
    run = long_chain.integrate([0.68])[0]
    start = math.ceil(sizing.chain.SETTLE * sizing.chain.STEPS)
    gate = run.nodes["G1"]
    steps = np.abs(np.diff(np.append(gate, gate[0])))
    # Where the kept period wraps, G1 moves no more than a sample's step on its edges
    assert steps[start - 1] < 0.2 * steps.max()
    [pulse] = run.g1.pulses
    assert pulse.fall_edge_s > 20e-12


def test_long_chain_without_more_periods_refused(long_chain, monkeypatch):
    monkeypatch.setattr(sizing.chain, "EXTRA_PERIODS", 0)
    with pytest.raises(PasizerError, match="has not settled after 1 periods at VCTRL = 0.680 V"):
        long_chain.integrate([0.68])
