import importlib.util
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from pasizer import PasizerError, bench, ngspice, pulses
from pasizer import design as design_file
from pasizer import devices as device_list
from pasizer.spice import environment

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "studies" / "clamp" / "run.py"
CASES = Path(__file__).resolve().parent / "cases" / "clamp"
spec = importlib.util.spec_from_file_location("clamp_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

T = run.PERIOD
RAMP = 1e-12
START = 30e-12  # first rise of every synthetic train, inside its period

DEVICES = [device_list.Device("x1.xma", "sg13_lv_pmos", "a", "x1.n1"),
           device_list.Device("x1.xmb", "sg13_lv_nmos", "x1.n1", "0")]


def train_wave(widths, start=START, period=T):
    """Trapezoid pulses with 1 ps edges; each width in percent reads exactly at half height."""
    time, values = [0.0], [0.0]
    for k, width in enumerate(widths):
        rise = start + k * period
        if width > 0:
            fall = rise + width / 100 * period
            time += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
            values += [0.0, 1.2, 1.2, 0.0]
    time.append(start + (len(widths) + 1) * period)
    values.append(0.0)
    return time, values


def write_wave(path, time, values):
    path.write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(time, values)))


# PULSES PERIOD BY PERIOD
def test_one_known_long_pulse():
    widths = [25.0] * 100
    widths[37] = 41.5
    train = run.period_pulses(*train_wave(widths))
    assert len(train) == 100  # the trailing empty period is the one left out
    peak = run.largest(train)
    assert peak.width == pytest.approx(41.5, abs=1e-3)
    assert peak.rise == pytest.approx(START + 37 * T, abs=1e-15)


@pytest.mark.parametrize("first, second", [(36.0, 40.0), (40.0, 36.0)])
def test_largest_of_two_unequal_pulses_in_both_orders(first, second):
    widths = [25.0] * 80
    widths[10], widths[50] = first, second
    peak = run.largest(run.period_pulses(*train_wave(widths)))
    assert peak.width == pytest.approx(40.0, abs=1e-3)
    assert peak.rise == pytest.approx(START + (10 if first > second else 50) * T, abs=1e-15)


def test_missing_pulse_counts_as_zero():
    widths = [25.0] * 20
    widths[7] = 0.0
    train = run.period_pulses(*train_wave(widths))
    assert len(train) == 20
    assert train[7].width == 0.0
    assert train[7].rise == pytest.approx(START + 7 * T, abs=1e-15)


def test_no_pulse_at_all():
    assert run.period_pulses([0.0, 1e-9], [0.0, 0.1]) == []
    assert run.largest([]) is None


# SETTLING
def test_settle_time_hand_value():
    # Widths close in on 25%; the last one outside the band is period 40 at 26.2%
    widths = [10.0 + k * 0.5 for k in range(30)] + [25.0] * 10 + [26.2] + [25.0 + 0.99 * (-1) ** k for k in range(50)]
    train = run.period_pulses(*train_wave(widths))
    assert run.settle_time(train, 25.0) == pytest.approx(START + 41 * T, abs=1e-15)
    assert run.settle_time(train, 25.0, start=START) == pytest.approx(41 * T, abs=1e-15)


def test_settle_time_counts_a_missing_pulse():
    widths = [25.0] * 30
    widths[22] = 0.0
    train = run.period_pulses(*train_wave(widths))
    assert run.settle_time(train, 25.0) == pytest.approx(START + 23 * T, abs=1e-15)


def test_never_settled():
    train = [run.Pulse(k * T, 25.0) for k in range(10)] + [run.Pulse(10 * T, 27.0)]
    assert run.settle_time(train, 25.0) is None
    assert run.settle_time([], 25.0) is None


# RULES
ENDS = {"vctrl": 0.8, "vddl": 1.14, "filter": 0.285, "tap": 0.29, "ladder": 0.285}


def startup(width=30.0, vds=1.2, drift=0.0, settle=300e-9):
    peak = None if width is None else run.Pulse(1e-9, width)
    return run.Startup(peak, peak, (0, None, None), 25.0, drift, settle, vds, "x1.xma", vds, "x1.xma", ENDS, ())


@pytest.mark.parametrize("width, ok", [(34.99, True), (35.01, False), (None, False)])
def test_duty_just_past_the_limit(width, ok):
    assert run.judge(startup(width=width))["duty"] is ok


@pytest.mark.parametrize("vds, ok", [(1.499, True), (1.501, False)])
def test_vds_just_past_the_limit(vds, ok):
    assert run.judge(startup(vds=vds))["vds"] is ok
    assert run.judge(startup(vds=vds))["late_vds"] is ok


def test_late_figures_judged_apart():
    early = run.Startup(run.Pulse(2e-9, 339.0), run.Pulse(450e-9, 28.4), (0, None, None), 25.0, 0.0, 500e-9, 1.55, "x1.xma",
                        1.28, "x1.xmb", ENDS, ())
    verdicts = run.judge(early)
    assert (verdicts["duty"], verdicts["late_duty"]) == (False, True)
    assert (verdicts["vds"], verdicts["late_vds"]) == (False, True)


@pytest.mark.parametrize("drift, settle, ok", [(0.019, 300e-9, True), (-0.021, 300e-9, False), (0.0, None, False)])
def test_settled_verdict(drift, settle, ok):
    assert run.judge(startup(drift=drift, settle=settle))["settled"] is ok


def test_worst_vds_in_both_orders():
    assert run.worst_vds([1.31, 1.52], DEVICES) == (1.52, "x1.xmb")
    assert run.worst_vds([1.52, 1.31], DEVICES) == (1.52, "x1.xma")


def test_worst_vds_count_mismatch_fails():
    with pytest.raises(run.SimulationError, match="3 Vds figures for 2 devices"):
        run.worst_vds([1.0, 1.1, 1.2], DEVICES)


# READING A RUN
@pytest.fixture
def folder(tmp_path):
    # A pulse 2.5 periods long at power-up, then nothing until the loop brings the duty up
    widths = [0.0] * 5 + [250.0, 0.0, 0.0] + [0.0] * 192 + [20.01 + 0.05 * k for k in range(100)] + [25.0] * 3400
    # Two pulses past the limit once VDDL is up, the wider one second
    widths[1000], widths[1002] = 36.0, 40.0
    time, values = train_wave(widths)
    write_wave(tmp_path / "g1.txt", time, values)
    # VCTRL ramps to 0.81 V at 1 us and stays; VDDL is flat
    write_wave(tmp_path / "vctrl.txt", [0.0, 1e-6, time[-1]], [0.0, 0.81, 0.81])
    write_wave(tmp_path / "vddl.txt", [0.0, time[-1]], [1.14, 1.14])
    write_wave(tmp_path / "filter.txt", [0.0, time[-1]], [0.0, 0.3])
    write_wave(tmp_path / "tap.txt", [0.0, time[-1]], [0.29, 0.29])
    write_wave(tmp_path / "ladder.txt", [0.0, time[-1]], [0.28, 0.28])
    shutil.copy(CASES / "powerup_log.txt", tmp_path / "powerup.log")
    return tmp_path


def test_read_a_run(folder):
    read = run.read_startup(folder, DEVICES)
    assert read.settled == pytest.approx(25.0, abs=1e-3)
    assert read.drift == pytest.approx(0.0, abs=1e-3)
    assert read.peak.width == pytest.approx(250.0, abs=1e-3)
    assert read.peak.rise == pytest.approx(START + 5 * T, abs=1e-15)
    assert read.late_peak.width == pytest.approx(40.0, abs=1e-3)
    assert read.late_peak.rise == pytest.approx(START + 1002 * T, abs=1e-15)
    count, first, last = read.over
    assert count == 2
    assert (first, last) == (pytest.approx(START + 1000 * T, abs=1e-15), pytest.approx(START + 1002 * T, abs=1e-15))
    # The last pulse outside the band is the 40% one
    assert read.settle == pytest.approx(START + 1003 * T, abs=1e-15)
    assert (read.vds, read.device) == (1.523, "x1.xma")
    assert (read.late_vds, read.late_device) == (1.187, "x1.xmb")
    assert read.ends["vctrl"] == pytest.approx(0.81)
    # F rises linearly, so its mean is its value at the middle of the settled window
    end = START + 3700 * T  # a period after the last rise counted
    assert read.ends["filter"] == pytest.approx(0.3 * (end - 50e-9) / (START + 3701 * T), rel=1e-6)


def test_missing_log_fails(folder):
    (folder / "powerup.log").unlink()
    with pytest.raises(run.SimulationError, match="no ngspice log"):
        run.read_startup(folder, DEVICES)


@pytest.mark.parametrize("case, message", [("powerup_missing_log.txt", "vds_late1"),
                                           ("powerup_garbled_log.txt", "not a number"),
                                           ("powerup_count_log.txt", "measured 3 devices")])
def test_bad_log_fails(folder, case, message):
    shutil.copy(CASES / case, folder / "powerup.log")
    with pytest.raises(run.SimulationError, match=message):
        run.read_startup(folder, DEVICES)


def test_garbled_waveform_fails(folder):
    text = (folder / "g1.txt").read_text().splitlines()
    text[500] = "1.0e-9 nan?"
    (folder / "g1.txt").write_text("\n".join(text))
    with pytest.raises(run.SimulationError, match="not numeric"):
        run.read_startup(folder, DEVICES)


def test_short_waveform_fails(folder):
    time, values = pulses.read_waveform(folder / "g1.txt")
    cut = next(k for k, t in enumerate(time) if t > 1.0e-6)
    write_wave(folder / "g1.txt", time[:cut], values[:cut])
    with pytest.raises(run.SimulationError, match="G1 ends"):
        run.read_startup(folder, DEVICES)


@pytest.mark.parametrize("name", ["g1", "vctrl", "vddl", "filter", "tap", "ladder"])
def test_missing_waveform_fails(folder, name):
    (folder / f"{name}.txt").unlink()
    with pytest.raises(run.SimulationError, match="does not exist"):
        run.read_startup(folder, DEVICES)


# THE DECK'S |VDS| AGAINST ITS OWN WAVEFORMS
def test_deck_vds_against_the_node_waveforms(tmp_path, monkeypatch):
    # 10 ns of the filter-high start, long enough for the supply step to ring through the drain network
    monkeypatch.setattr(run, "TSTOP", 10e-9)
    monkeypatch.setattr(run, "LATE", 5e-9)
    design = design_file.load()
    files = bench.cell_files(design)
    devices = device_list.mos_devices(files, "xblock", run.BLOCK_NETS)
    chosen = {device.path: device for device in devices}
    probed = [chosen["xblock.xpa.xm2"], chosen["xblock.xpa.xm1"], chosen["xblock.xloop.xmhv"]]
    probes = [net for device in probed for net in (device.drain, device.source) if net != "0"]
    deck = run.deck_for(environment(run.STUDY), design, ("ss", 0), "filter_high", devices, probes)
    figures = ngspice.parse_results(ngspice.run_deck(tmp_path, "powerup.sp", deck, files))
    waves = {net: pulses.read_waveform(tmp_path / f"probe{k}.txt") for k, net in enumerate(probes)}

    def node(net, time):
        return [0.0] * len(time) if net == "0" else waves[net][1]

    for device in probed:
        index = devices.index(device)
        time = waves[device.drain if device.drain != "0" else device.source][0]
        vds = [abs(d - s) for d, s in zip(node(device.drain, time), node(device.source, time))]
        late = [value for t, value in zip(time, vds) if t >= 5e-9]
        assert figures[f"vds_run{index}"] == pytest.approx(max(vds), abs=1e-4)
        assert figures[f"vds_late{index}"] == pytest.approx(max(late), abs=1e-4)
    assert figures[f"vds_run{devices.index(chosen['xblock.xpa.xm2'])}"] > 0.5


# EXTRACTED CELLS
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted" / "extracted_84ff154"


def test_extracted_case_takes_the_extracted_cells(tmp_path, monkeypatch):
    from pasizer import extracted_runs

    runs = []

    def run_deck(folder, name, deck, files=None):
        runs.append((Path(folder), deck, files))
        raise RuntimeError("captured")

    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    design = design_file.load()
    files = bench.cell_files(design)
    devices = device_list.mos_devices(files, "xblock", run.BLOCK_NETS)
    layout = extracted_runs.load(EXTRACTED)
    with pytest.raises(RuntimeError, match="captured"):
        run.run_case(environment(run.STUDY), design, layout, devices, ("tt", 27), "control_high", False,
                     build=tmp_path)
    folder, deck, used = runs[0]
    assert folder == tmp_path / "tt_27C_control_high"
    assert used == {name: (EXTRACTED / name).read_text() for name in ("pa_switch.spice", "duty_loop.spice",
                                                                       "ook_pa.spice")}
    assert deck.splitlines()[1] == ".options klu"
    assert "v(xblock.x6.1)=1.2" in deck and "abs(v(pa_out)-v(xblock.xpa_x))" in deck
    assert "xblock.xloop." not in deck and "xblock.xpa." not in deck


def test_extracted_case_without_an_earlier_run_fails_when_read_only(tmp_path):
    from pasizer import extracted_runs

    design = design_file.load()
    devices = device_list.mos_devices(bench.cell_files(design), "xblock", run.BLOCK_NETS)
    with pytest.raises(run.SimulationError, match="no earlier run"):
        run.run_case(environment(run.STUDY), design, extracted_runs.load(EXTRACTED), devices, ("tt", 27), "zero",
                     False, read_only=True, build=tmp_path)


@pytest.mark.parametrize("garble, message", [(False, "pa_switch.spice is missing"), (True, "line 3 is not understood")])
def test_missing_or_garbled_extracted_netlist_fails(tmp_path, garble, message):
    folder = tmp_path / "extracted_84ff154"
    shutil.copytree(EXTRACTED, folder)
    if garble:
        text = (folder / "pa_switch.spice").read_text().splitlines()
        text[2] = "X0 cs"
        (folder / "pa_switch.spice").write_text("\n".join(text) + "\n")
    else:
        (folder / "pa_switch.spice").unlink()
    with pytest.raises(PasizerError, match=message):
        run.main(["--extracted", str(folder)])


def test_run_whose_g1_stops_pulsing(folder):
    time, values = pulses.read_waveform(folder / "g1.txt")
    cut = next(k for k, t in enumerate(time) if t > 500e-9)
    write_wave(folder / "g1.txt", time[:cut] + [1.5e-6], values[:cut] + [0.0])
    with pytest.raises(run.SimulationError, match="G1 stops pulsing"):
        run.read_startup(folder, DEVICES)
    read = run.read_startup(folder, DEVICES, pulsing=False)
    assert (read.settled, read.drift, read.settle, read.late_peak.width) == (None, None, None, pytest.approx(40.0))
    assert read.ends["vctrl"] == pytest.approx(0.81)
    assert run.judge(read)["settled"] is False


def _startups(**changes):
    by_device = tuple((1.0, 1.0) for _ in DEVICES)
    base = dict(peak=run.Pulse(1e-9, 30.0), late_peak=run.Pulse(20e-9, 28.0), over=(0, None, None), settled=24.3,
                drift=0.0, settle=400e-9, vds=1.2, device="x1.xma", late_vds=1.1, late_device="x1.xmb", ends=ENDS,
                by_device=by_device)
    return {name: run.Startup(**dict(base, **changes)) for name in ("tt_27C_zero", "tt_27C_filter_high",
                                                                    "tt_27C_control_high")}


@pytest.mark.parametrize("changes, label, ok", [
    ({"peak": run.Pulse(1e-9, 34.99)}, "largest duty (%)", True),
    ({"peak": run.Pulse(1e-9, 35.01)}, "largest duty (%)", False),
    ({"peak": None}, "largest duty (%)", False),
    ({"late_peak": run.Pulse(20e-9, 35.01)}, "largest duty from 10 ns (%)", False),
    ({"drift": -0.02}, "drift (points)", True),
    ({"drift": 0.021}, "drift (points)", False),
    ({"settle": None}, "settling time (ns)", False),
    ({"vds": 1.499}, "largest \\|Vds\\| (V)", True),
    ({"vds": 1.501}, "largest \\|Vds\\| (V)", False),
    ({"late_vds": 1.501}, "largest \\|Vds\\| from 100 ns (V)", False),
])
def test_extracted_rules_just_past_each_limit(changes, label, ok):
    figures = run.extracted_figures(_startups(), _startups(**changes), DEVICES)
    verdicts = {figure.name: figure.extracted_ok for figure in figures}
    assert all(verdicts[f"{name}: {label}"] is ok for name in _startups())


@pytest.mark.parametrize("first, second", [(1.52, 1.31), (1.31, 1.52)])
def test_worst_device_over_the_runs_in_both_orders(first, second):
    runs = _startups()
    runs["tt_27C_zero"] = replace(runs["tt_27C_zero"], by_device=((first, 1.0), (1.0, 1.0)))
    runs["tt_27C_control_high"] = replace(runs["tt_27C_control_high"], by_device=((second, 1.0), (1.0, 1.0)))
    expected = "tt_27C_zero" if first > second else "tt_27C_control_high"
    assert run.worst_device(runs, 0) == (1.52, expected)
    figures = run.extracted_figures(_startups(), runs, DEVICES)
    row = [figure for figure in figures if figure.name.startswith("\\|Vds\\| of x1.xma")]
    assert [(figure.schematic, figure.extracted, figure.extracted_ok) for figure in row] == [
        ("1.000 (tt_27C_zero)", f"1.520 ({expected})", False)]


def test_extracted_md_lists_a_miss_with_both_values(tmp_path):
    from pasizer import extracted_runs

    figures = run.extracted_figures(_startups(vds=1.45), _startups(vds=1.53), DEVICES)
    path = tmp_path / "extracted.md"
    run.write_extracted(figures, DEVICES, extracted_runs.load(EXTRACTED), "ngspice-45",
                        "python3 studies/clamp/run.py --extracted x", "c4e1b8c", path=path)
    lines = path.read_text().splitlines()
    assert lines[0] == "# Duty clamp on the extracted cells"
    assert lines[2].startswith("Generated by `python3 studies/clamp/run.py --extracted x` with ngspice-45, on the "
                               "extracted netlists in tests/cases/extracted/extracted_84ff154 "
                               "(layout of commit 84ff154)")
    assert "Edits are overwritten." in lines[2]
    assert ("- tt_27C_zero: largest \\|Vds\\| (V): 1.530 (x1.xma) extracted against 1.450 (x1.xma) on the schematic, "
            "limit at most 1.5.") in lines


def test_cells_the_design_moved_on_from_are_named():
    assert run.drawn_from([]) == ""
    assert run.drawn_from(["pa_switch.spice"]).startswith("The design has moved on since: it now renders "
                                                          "pa_switch.spice otherwise")


def test_numpy_figure_past_its_limit_is_listed_as_a_miss():
    from pasizer import extracted_runs

    import numpy as np

    figure = run.compared("largest duty (%)", "at most 35", lambda value: value <= 35, ".2f",
                          [np.float64(34.9), np.float64(35.1)])
    assert extracted_runs.misses([figure]) == [figure]
