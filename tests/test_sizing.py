import json
import math
import os
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from pasizer import PasizerError, cli, sizing, tables
from pasizer import design as design_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
COMMAND = ["size", "--pout", "-5dBm", "--vdd", "1.2", "--freq", "2.44GHz"]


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
    start = time.monotonic()
    code = cli.main(COMMAND + ["--design", str(out), "--plot", str(plot)])
    elapsed = time.monotonic() - start
    printed = capsys.readouterr().out
    assert code == 0
    assert out.stat().st_mtime > 0 and f"wrote {out}" in printed
    assert json.loads(out.read_text()) == json.loads((ROOT / "design" / "ook_pa.json").read_text())
    assert plot.stat().st_size > 1000
    assert "global efficiency, tt 27 C" in printed and "Vds margin" in printed
    print(f"pasizer size took {elapsed:.1f} s")


# BAD INPUT
def refused(arguments, tmp_path, capsys, message):
    code, out, plot = run(arguments, tmp_path)
    assert code == 2
    assert message in capsys.readouterr().err
    assert not out.exists() and not plot.exists()


def test_unreachable_pout_names_the_largest(tmp_path, capsys):
    code, out, _ = run(["size", "--pout", "5dBm", "--vdd", "1.2", "--freq", "2.44GHz"], tmp_path)
    error = capsys.readouterr().err
    assert code == 2 and not out.exists()
    assert "cannot be reached" in error
    largest = float(error.split("largest reachable is ")[1].split(" dBm")[0])
    assert -5.0 < largest < 5.0


@pytest.mark.parametrize("change, message", [
    (("--pout", "-5"), "is not a power with a unit"),
    (("--pout", "-5dBV"), "unknown unit 'dBV'"),
    (("--pout", "2.44GHz"), "is a frequency, not a power"),
    (("--freq", "2.44"), "is not a frequency with a unit"),
    (("--freq", "30GHz"), "outside the tables' range"),
    (("--freq", "5MHz"), "outside the tables' range"),
    (("--vdd", "1.5"), "outside the tables' range"),
    (("--vdd", "1.2GHz"), "is a frequency, not a voltage"),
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
class FixedModel:
    """Stands in for the model with a figure per condition."""

    def __init__(self, powers, peaks, gates):
        self.powers, self.peaks, self.gates = powers, peaks, gates

    def point(self, sizes, corner, temp, vdd, duty, gate=None, passes=None):
        return SimpleNamespace(output_power_w=self.powers.get((corner, temp), 1e-3),
                               vds_peak_v=self.peaks.get((corner, temp), 1.0), global_efficiency=0.3)

    def gate(self, sizes, corner, temp, vdd, duty):
        return None, self.gates.get(temp, 1.2)


@pytest.fixture(scope="module")
def sizer():
    return sizing.Sizer(sizing.units.parse("-5dBm", "power"), 1.2, 2.44e9, design_file.load())


@pytest.mark.parametrize("powers", [{("ss", 0): 2e-4, ("ss", 85): 4e-4}, {("ss", 0): 4e-4, ("ss", 85): 2e-4}])
def test_least_slow_power_is_taken(sizer, powers, monkeypatch):
    monkeypatch.setattr(sizer, "model", FixedModel(powers, {}, {}))
    figures = sizer.evaluate(None)
    assert figures["pout_db"] == pytest.approx(10 * math.log10(2e-4 / sizer.target_w))


@pytest.mark.parametrize("peaks", [{("ff", 0): 1.45, ("tt", 85): 1.2}, {("ff", 0): 1.2, ("tt", 85): 1.45}])
def test_largest_vds_is_taken(sizer, peaks, monkeypatch):
    monkeypatch.setattr(sizer, "model", FixedModel({}, peaks, {}))
    assert sizer.evaluate(None)["vds_margin"] == pytest.approx(0.05)


@pytest.mark.parametrize("peak, sign", [(1.5001, -1), (1.4999, 1)])
def test_vds_just_past_the_bound(sizer, peak, sign, monkeypatch):
    monkeypatch.setattr(sizer, "model", FixedModel({}, {("ss", 0): peak}, {}))
    assert sign * sizer.evaluate(None)["vds_margin"] > 0


@pytest.mark.parametrize("gates", [{0: 1.05, 85: 1.15}, {0: 1.15, 85: 1.05}])
def test_lowest_gate_peak_is_taken(sizer, gates, monkeypatch):
    monkeypatch.setattr(sizer, "model", FixedModel({}, {}, gates))
    assert sizer.evaluate(None)["gate_margin"] == pytest.approx(1.05 / 1.2 - 0.9)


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
