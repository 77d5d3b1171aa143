import json
from pathlib import Path

import pytest
from scipy.optimize import brentq

from pasizer import PasizerError, bench, cli, ngspice, standing, tables
from pasizer import design as design_file
from pasizer.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "standing"

# KIT VALUES
RPPD_SHEET_OHM = 260.0  # res_typ
RPPD_END_OHM_UM = 35.0  # per contact end, over the width


def reading(loop_on, loop_off=20.0, control=50.0):
    return standing.Standing(loop_on, loop_off, control, 0.0, 0.0, 0.0, 0.25, 0.58)


def every_condition(loop_on=30.0):
    return {condition: reading(loop_on + index) for index, condition in enumerate(bench.conditions())}


def rppd_ohm(width_um, length_um, sheet=RPPD_SHEET_OHM):
    return sheet * length_um / width_um + 2 * RPPD_END_OHM_UM / width_um


# LOG READER
def test_log_reads_the_drawn_currents():
    figures = standing.read_log(CASES / "tt_27.log")
    assert figures.loop_on_ua == pytest.approx(31.0769)
    assert figures.loop_off_ua == pytest.approx(31.0641)
    assert figures.control_ua == pytest.approx(50.7983)
    assert figures.amplifier_on_ua == pytest.approx(0.0458273)
    assert figures.control_source_v == pytest.approx(0.254754)


@pytest.mark.parametrize("case, message", [
    ("missing_current.log", "on_vddl_a"),
    ("empty_current.log", "control_vddl_a"),
    ("garbled.log", "off_vddl_a is not a number"),
    ("reversed_current.log", "DATA low reads -31.0641 uA"),
    ("no_such.log", "no ngspice log"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        standing.read_log(CASES / case)


# START TABLE
def test_committed_start_table_reads_every_condition():
    starts = standing.read_start()
    assert set(starts) == set(bench.conditions())
    assert starts[("tt", 27)] == standing.Start(vddl=1.1183, tap=0.2797, filter=0.2775, vctrl=0.7619)


@pytest.mark.parametrize("case, message", [
    ("start_missing_row.csv", "no row for ss 27 C"),
    ("start_twice.csv", "ss 27 C is given twice"),
    ("start_garbled.csv", "line 5 is not understood"),
    ("no_such.csv", "does not exist"),
])
def test_bad_start_table_fails(case, message):
    with pytest.raises(PasizerError, match=message):
        standing.read_start(CASES / case)


def test_start_table_with_another_header_fails(tmp_path):
    path = tmp_path / "start.csv"
    path.write_text(standing.START_TABLE.read_text().replace("vctrl_v", "vcontrol_v"))
    with pytest.raises(PasizerError, match="header"):
        standing.read_start(path)


# NETLISTS
def test_control_stage_is_copied_from_pa_switch():
    text = standing.control_stage(Path("cells/pa_switch.spice").read_text())
    assert ".subckt control_stage VDDL VSS VCTRL" in text
    assert "XMC PG VCTRL CS VSS sg13_lv_nmos w=4.0u l=0.5u ng=1" in text
    assert "XMPM PG PG VDDL VDDL sg13_lv_pmos w=8.0u l=0.13u ng=2" in text
    assert "XMPR" not in text


@pytest.mark.parametrize("case, message", [
    ("pa_switch_no_source.spice", "no XMC"),
    ("pa_switch_loaded_gate.spice", "XRL of pa_switch draws DC current"),
    ("pa_switch_vdd_mirror.spice", "reaches VDD"),
])
def test_bad_control_stage_fails(case, message):
    with pytest.raises(PasizerError, match=message):
        standing.control_stage((CASES / case).read_text())


def test_deck_holds_g1_low_and_turns_data_off_second():
    start = standing.Start(1.1, 0.28, 0.27, 0.76)
    deck = standing.deck("ss", 0, start, 1.2)
    assert deck.startswith("Standing current")
    for line in ("VG1 g1 0 0", "VDATA data 0 1.2", "VFILTER xloop.f 0 0.27", "VTAP xloop.t 0 0.28",
                 "VVCTRL vctrl 0 0.76", ".lib cornerRES.lib res_wcs", ".temp 0"):
        assert line in deck.splitlines()
    assert deck.index("RESULT on_vddl_a") < deck.index("alter @vdata[dc]=0") < deck.index("RESULT off_vddl_a")


# REPORT
@pytest.mark.parametrize("first, second", [(31.0, 33.0), (33.0, 31.0)])
def test_extremes_in_both_orders(first, second):
    readings = {("tt", 27): reading(first), ("ss", 0): reading(second)}
    least, greatest = standing.extremes(readings, "loop_on_ua")
    low, high = sorted([(first, ("tt", 27)), (second, ("ss", 0))])
    assert (least, greatest) == (low[1], high[1])


def test_extremes_of_nothing_fail():
    with pytest.raises(PasizerError, match="no readings"):
        standing.extremes({}, "control_ua")


# DESIGN FILE
def test_design_round_trip(tmp_path):
    design = design_file.load()
    readings = every_condition()
    data = standing.updated_design(design, readings, "pasizer power", "ngspice-45")
    path = tmp_path / "design.json"
    standing.write_design(data, path)
    loaded = design_file.load(path)
    power = loaded["power"]
    assert power["loop_bias_ua"] == readings[("tt", 27)].loop_on_ua
    assert power["standing"]["ff_85"] == {"loop_on_ua": readings[("ff", 85)].loop_on_ua, "loop_off_ua": 20.0,
                                          "control_ua": 50.0}
    assert list(power["standing"]) == list(design_file.STANDING_CONDITIONS)
    assert power["front_end_ua"] == design["power"]["front_end_ua"]
    assert power["origin"].startswith(design["power"]["origin"].split("; loop bias:")[0] + "; loop bias:")
    assert "`pasizer power`" in power["origin"] and "G1 held low" in power["origin"]
    assert loaded["switch"] == design["switch"]


def test_design_round_trip_twice_keeps_one_front_end():
    design = design_file.load()
    once = standing.updated_design(design, every_condition(), "pasizer power", "ngspice-45")
    twice = standing.updated_design(once, every_condition(), "pasizer power", "ngspice-45")
    assert twice["power"]["origin"] == once["power"]["origin"]


def test_missing_condition_is_not_written():
    readings = every_condition()
    del readings[("ss", 85)]
    with pytest.raises(PasizerError, match="ss 85 C"):
        standing.updated_design(design_file.load(), readings, "pasizer power", "ngspice-45")


def test_conditions_agree_with_the_benches():
    assert design_file.STANDING_CONDITIONS == tuple(standing.condition_key(*c) for c in bench.conditions())


# SIMULATION AGAINST HAND
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    design = design_file.load()
    files = standing.cell_files(design)
    start = standing.read_start()[("tt", 27)]
    folder = tmp_path_factory.mktemp("standing") / "tt_27C"
    figures = standing.run_condition(folder, files, "tt", 27, start, design["vdd_v"])
    values = ngspice.parse_results((folder / "standing.log").read_text())
    return design, start, figures, values


def test_control_current_against_its_source_resistor(nominal):
    design, _, figures, _ = nominal
    control = design["control"]
    hand = figures.control_source_v / rppd_ohm(control["r_w_um"], control["r_l_um"]) * 1e6
    assert figures.control_ua == pytest.approx(hand, rel=0.05)


def test_control_current_against_the_tables(nominal):
    """Solved from the NMOS and PMOS tables: Vs = I R, with the body effect from the threshold table."""
    design, start, figures, _ = nominal
    control = design["control"]
    nmos = tables.load("sg13_lv_nmos", "tt", 27)
    pmos = tables.load("sg13_lv_pmos", "tt", 27)
    resistance = rppd_ohm(control["r_w_um"], control["r_l_um"])

    def mirror_vgs(current):
        return brentq(lambda v: control["mirror_wp_um"] * pmos.value("id", v, v, control["mirror_l_um"]) - current,
                      0.05, 1.2)

    def error(source):
        current = source / resistance
        body = nmos.vth(source) - nmos.vth(0.0)
        gate = max(start.vctrl - source - body, 0.0)
        drain = start.vddl - mirror_vgs(current) - source
        return control["wn_um"] * nmos.value("id", gate, drain, control["ln_um"]) - current

    source = brentq(error, 0.01, 0.5)
    assert figures.control_ua == pytest.approx(source / resistance * 1e6, rel=0.1)
    assert figures.control_gate_v == pytest.approx(start.vddl - mirror_vgs(source / resistance), abs=0.02)


def test_data_high_closes_the_filter_hold_switch(nominal):
    """With DATA high the held filter node feeds the filter resistor into the idle sense output; low, it is open."""
    design, start, _, values = nominal
    loop = design["loop"]["filter"]
    hand = start.filter / rppd_ohm(loop["r_w_um"], loop["r_l_um"])
    assert -values["on_filter_a"] == pytest.approx(hand, rel=0.15)
    assert abs(values["off_filter_a"]) < 1e-9



# COMMAND
def test_power_command_writes_a_valid_design(tmp_path, capsys, nominal):
    _, _, figures, _ = nominal
    out = tmp_path / "design.json"
    committed = design_file.DEFAULT_PATH.read_text()
    assert cli.main(["power", "--out", str(out), "--build", str(tmp_path / "runs")]) == 0
    printed = capsys.readouterr().out
    assert "G1 is held low" in printed and f"wrote {out}" in printed
    power = design_file.load(out)["power"]
    assert power["loop_bias_ua"] == pytest.approx(figures.loop_on_ua, abs=1e-3)
    assert f"`pasizer power --out {out}`" in power["origin"]
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == sorted(
        f"{corner}_{temp}C" for corner, temp in bench.conditions())
    assert design_file.DEFAULT_PATH.read_text() == committed


def test_power_command_without_a_start_table_fails(tmp_path, capsys):
    out = tmp_path / "design.json"
    code = cli.main(["power", "--out", str(out), "--start", str(CASES / "no_such.csv"),
                     "--build", str(tmp_path / "runs")])
    assert code == 2
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "runs").exists()
