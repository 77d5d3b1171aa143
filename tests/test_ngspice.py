import os
import stat

import pytest

from pasizer import ngspice
from pasizer.ngspice import SimulationError


def test_parse_values_and_failed_meas():
    log = "junk line\nRESULT g1_max 1.19\nRESULT rise1 \nRESULT fall1 1.0e-9\n"
    assert ngspice.parse_results(log) == {"g1_max": 1.19, "rise1": None, "fall1": 1.0e-9}


@pytest.mark.parametrize("text", ["1.2q", "nan", "inf", "-inf"])
def test_parse_garbled(text):
    with pytest.raises(SimulationError, match="g1_max"):
        ngspice.parse_results(f"RESULT g1_max {text}\n")


def test_parse_twice():
    with pytest.raises(SimulationError, match="twice"):
        ngspice.parse_results("RESULT g1_max 1.2\nRESULT g1_max 1.1\n")


def test_require():
    values = {"a": 1.0, "b": None}
    assert ngspice.require(values, ["a"]) == {"a": 1.0}
    with pytest.raises(SimulationError, match="b"):
        ngspice.require(values, ["a", "b"])
    with pytest.raises(SimulationError, match="c"):
        ngspice.require(values, ["c"])


def test_spiceinit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        ngspice.spiceinit()


def test_spiceinit_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="spiceinit"):
        ngspice.spiceinit()


def _fake_kit(tmp_path, monkeypatch, script):
    init = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* stand-in\n")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_run_deck_crash_fails(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, "#!/bin/sh\necho 'RESULT x 1'\nexit 1\n")
    with pytest.raises(SimulationError, match="exit 1"):
        ngspice.run_deck(tmp_path / "run", "deck.sp", "* deck\n")
    assert (tmp_path / "run" / "deck.log").is_file()


def test_run_deck_writes_folder(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, "#!/bin/sh\necho \"RESULT pdk_$PDK 1\"\nls\n")
    out = ngspice.run_deck(tmp_path / "run", "deck.sp", "* deck\n", {"cell.spice": "* cell\n"})
    assert "RESULT pdk_ihp-sg13g2 1" in out
    for name in ("deck.sp", "cell.spice", ".spiceinit"):
        assert (tmp_path / "run" / name).is_file()


def test_ngspice_missing(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, "#!/bin/sh\nexit 0\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="PATH"):
        ngspice.run_deck(tmp_path / "run", "deck.sp", "* deck\n")
