import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pasizer import PasizerError, ngspice, tables
from pasizer.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "tables"
SMALL = CASES / "small"
NMOS = "sg13_lv_nmos"


def small_copy(tmp_path, replace=None, manifest=None):
    folder = tmp_path / "tables"
    shutil.copytree(SMALL, folder)
    if replace:
        shutil.copy(CASES / replace, folder / NMOS / "tt_27C.csv")
    if manifest:
        shutil.copy(CASES / manifest, folder / "manifest.json")
    return folder


def small_id(vgs, vds, scale=1.0):
    return scale * (1e-4 * vgs * vds + 1e-6 * vgs + 2e-6 * vds)


# AGAINST A DIRECT RUN
@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct_op")
    log = ngspice.run_deck(folder, "direct_op.sp", (CASES / "direct_op.sp").read_text())
    return ngspice.require(ngspice.parse_results(log), [
        f"{point}_{quantity}" for point in ("grid", "centre") for quantity in ("id", "gm", "cgg")])


@pytest.mark.parametrize("quantity", ["id", "gm", "cgg"])
def test_grid_point_matches_direct_run(direct, quantity):
    table = tables.load(NMOS, "tt", 27)
    assert table.value(quantity, 0.9, 0.6, l_um=0.13) == pytest.approx(direct[f"grid_{quantity}"], rel=0.01)


@pytest.mark.parametrize("quantity", ["id", "gm", "cgg"])
def test_cell_centre_matches_direct_run(direct, quantity):
    # At the centre of a cell, bilinear interpolation is off by about h^2/8 times the sum of the two
    # second derivatives. The second differences of the table's own nodes bound that (0.26% for id,
    # 0.24% for gm and 0.02% for cgg here), and the tolerance allows 1.5 times the bound.
    table = tables.load(NMOS, "tt", 27)
    vgs, vds = 0.925, 0.625
    curvature = 0.0
    for x in (0.9, 0.95):
        for y in (0.6, 0.65):
            node = table.value(quantity, x, y)
            curvature = max(curvature,
                            abs(table.value(quantity, x - 0.05, y) - 2 * node + table.value(quantity, x + 0.05, y))
                            + abs(table.value(quantity, x, y - 0.05) - 2 * node + table.value(quantity, x, y + 0.05)))
    expected = direct[f"centre_{quantity}"]
    tolerance = 1.5 * curvature / 8 + 1e-4 * abs(expected)
    assert abs(table.value(quantity, vgs, vds) - expected) <= tolerance


# HAND FIGURES AND CORNERS
@pytest.mark.parametrize("device, hand", [(NMOS, 690.0), ("sg13_lv_pmos", 2000.0)])
def test_ron_matches_handbook(device, hand):
    assert tables.load(device, "tt", 27).ron(1.2) == pytest.approx(hand, rel=0.15)


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("vgs", [0.8, 1.2])
def test_ss_above_tt_above_ff(device, vgs):
    slow, typical, fast = (tables.load(device, corner, 27).ron(vgs) for corner in ("ss", "tt", "ff"))
    assert slow > typical > fast


# COMMITTED TABLES
def test_committed_manifest_matches_grids():
    data = tables.manifest()
    assert data["grids"]["l_um"] == list(tables.LENGTHS_UM)
    assert data["grids"]["vgs_v"] == pytest.approx(list(tables.VGS))
    assert data["grids"]["vds_v"] == pytest.approx(list(tables.VDS))
    assert data["grids"]["vsb_v"] == pytest.approx(list(tables.VSB))
    assert data["supply_range_v"] == [0.0, 1.5]
    low, high = data["freq_range_hz"]
    assert low <= 2.44e9 <= high


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", tables.CORNERS)
@pytest.mark.parametrize("temp", tables.TEMPS)
def test_every_committed_table_loads(device, corner, temp):
    table = tables.load(device, corner, temp)
    assert table.lengths == tables.LENGTHS_UM
    assert 0.2 < table.vth(0.0) < table.vth(1.2) < 0.8
    assert table.value("id", 1.2, 1.2, l_um=0.13) > table.value("id", 1.2, 1.2, l_um=1.0)


def test_arrays_are_fast_and_keep_their_shape():
    table = tables.load(NMOS, "ss", 85)
    vgs = np.linspace(0.0, 1.5, 300)
    vds = np.linspace(0.0, 1.5, 300)
    assert table.value("gm", vgs, vds, l_um=0.5).shape == (300,)
    assert table.value("cgg", vgs.reshape(20, 15), 0.6).shape == (20, 15)
    assert isinstance(table.value("id", 0.9, 0.6), float)


# READER ON A SMALL TABLE
def test_small_table_is_bilinear(tmp_path):
    table = tables.load(NMOS, "tt", 27, small_copy(tmp_path))
    assert table.value("id", 0.3, 0.3) == pytest.approx(small_id(0.3, 0.3), rel=1e-4)
    assert table.value("id", 0.9, 0.5, l_um=0.5) == pytest.approx(small_id(0.9, 0.5, 0.25), rel=1e-4)
    points = table.value("gm", np.array([0.0, 0.3, 1.2]), 0.1)
    assert points == pytest.approx([1e-5, 7e-5, 2.5e-4], rel=1e-4)
    assert table.ron(1.2, vds=0.025) == pytest.approx(0.025 / small_id(1.2, 0.025), rel=1e-4)
    assert table.vth(0.3) == pytest.approx(0.43)
    assert table.vth(np.array([0.0, 1.2])) == pytest.approx([0.4, 0.52])


def test_load_is_cached(tmp_path):
    folder = small_copy(tmp_path)
    assert tables.load(NMOS, "tt", 27, folder) is tables.load(NMOS, "tt", 27, folder)


def test_missing_file_named(tmp_path):
    with pytest.raises(PasizerError, match=re.escape("ss_27C.csv")):
        tables.load(NMOS, "ss", 27, small_copy(tmp_path))


def test_missing_manifest_named(tmp_path):
    with pytest.raises(PasizerError, match="manifest.json"):
        tables.load(NMOS, "tt", 27, tmp_path)


@pytest.mark.parametrize("case, message", [
    ("missing_column.csv", "no column cdb_f"),
    ("garbled.csv", "line 7 is not a row of numbers"),
    ("short.csv", "has 17 rows, the manifest's grid needs 18"),
])
def test_bad_table_names_file(tmp_path, case, message):
    folder = small_copy(tmp_path, replace=case)
    with pytest.raises(PasizerError, match=re.escape(message)) as error:
        tables.load(NMOS, "tt", 27, folder)
    assert str(folder / NMOS / "tt_27C.csv") in str(error.value)


def test_manifest_grid_differs(tmp_path):
    folder = small_copy(tmp_path, manifest="manifest_other_grid.json")
    with pytest.raises(PasizerError, match="manifest's grid") as error:
        tables.load(NMOS, "tt", 27, folder)
    assert str(folder / NMOS / "tt_27C.csv") in str(error.value)


@pytest.mark.parametrize("vgs, vds", [(1.3, 0.3), (-0.1, 0.3), (0.6, 0.7), (np.array([0.1, np.nan]), 0.3)])
def test_outside_grid_fails(tmp_path, vgs, vds):
    table = tables.load(NMOS, "tt", 27, small_copy(tmp_path))
    with pytest.raises(PasizerError, match="outside"):
        table.value("id", vgs, vds)


def test_length_not_in_table(tmp_path):
    table = tables.load(NMOS, "tt", 27, small_copy(tmp_path))
    with pytest.raises(PasizerError, match="L = 0.2 um"):
        table.value("id", 0.6, 0.3, l_um=0.2)


def test_unknown_quantity_and_vsb(tmp_path):
    table = tables.load(NMOS, "tt", 27, small_copy(tmp_path))
    with pytest.raises(PasizerError, match="ron_ohm"):
        table.value("ron_ohm", 0.6, 0.3)
    with pytest.raises(PasizerError, match="Vsb"):
        table.vth(1.3)


# SWEEP OUTPUT THAT CANNOT BE READ
def sweep_folder(tmp_path, data="gm.txt"):
    shutil.copy(CASES / data, tmp_path / "gm.txt")
    return tmp_path


def sweep_values(log="sweep_log.txt"):
    return ngspice.parse_results((CASES / log).read_text())


def test_readable_sweep(tmp_path):
    rows, _ = tables.read_raw(sweep_folder(tmp_path), sweep_values(), NMOS, "tt", 27, "gm", 3)
    assert rows.shape == (3, 6)


@pytest.mark.parametrize("log, data, name, message", [
    ("sweep_log_empty_gm.txt", "gm.txt", "gm", "@n.xm1.nsg13_lv_nmos[gm]: the vector is empty or missing"),
    ("sweep_log.txt", "gm.txt", "cgsol", "cannot read cgsol (for cgg)"),
    ("sweep_log.txt", "gm_nan.txt", "gm", "gm at L = 0.5 um is not finite on line 3"),
    ("sweep_log.txt", "gm_short_line.txt", "gm", "line 4 has 5 values, not 6"),
])
def test_unreadable_value_names_device_and_quantity(tmp_path, log, data, name, message):
    with pytest.raises(SimulationError, match=re.escape(message)) as error:
        tables.read_raw(sweep_folder(tmp_path, data), sweep_values(log), NMOS, "tt", 27, name, 3)
    assert NMOS in str(error.value)
    assert name in str(error.value)


def test_missing_wrdata_file(tmp_path):
    values = {"gds_0_points": 3.0, "gds_1_points": 3.0, "gds_2_points": 3.0}
    with pytest.raises(SimulationError, match=r"sg13_lv_nmos at tt 27 C: cannot read gds \(for gds\): no "):
        tables.read_raw(tmp_path, values, NMOS, "tt", 27, "gds", 3)


# THRESHOLD AND FREQUENCY RANGE
def test_threshold_from_rows():
    vgs, vsb = np.meshgrid(tables.VTH_VGS, tables.VSB)
    vth = 0.4 + 0.1 * vsb
    current = tables.threshold_current() * np.exp((vgs - vth) / 0.04)
    rows = np.column_stack([vgs.ravel(), vgs.ravel(), -vsb.ravel(), current.ravel()])
    assert tables.threshold_from_rows(rows, NMOS) == pytest.approx(0.4 + 0.1 * tables.VSB, abs=2e-5)


def test_threshold_never_reached():
    vgs, vsb = np.meshgrid(tables.VTH_VGS, tables.VSB)
    rows = np.column_stack([vgs.ravel(), vgs.ravel(), vsb.ravel(), np.full(vgs.size, 1e-9)])
    with pytest.raises(SimulationError, match="stays below"):
        tables.threshold_from_rows(rows, NMOS)


def ac_check(deviation):
    frequency = np.array([1e7, 1e8, 1e9, 1e10])
    return {"frequency": frequency, "tables": {"cgg": 1e-15},
            "measured": {"cgg": 1e-15 * (1 + np.array(deviation))}}


def test_frequency_range():
    assert tables.frequency_range([ac_check([0, 0.001, 0.01, -0.015])]) == (1e7, 1e10)
    assert tables.frequency_range([ac_check([0, 0, 0, 0]), ac_check([0, 0.001, 0.03, 0])]) == (1e7, 1e8)
    with pytest.raises(SimulationError, match="differ by 5.0%"):
        tables.frequency_range([ac_check([0.05, 0, 0, 0])])


def test_workers_must_be_positive():
    with pytest.raises(PasizerError, match="workers"):
        tables.build(workers=0)
