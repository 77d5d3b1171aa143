import shutil
from pathlib import Path

import pytest

from pasizer import PasizerError, bench
from pasizer import design as design_file
from pasizer import extracted_runs

CASES = Path(__file__).resolve().parent / "cases" / "extracted_runs"
FOLDER = CASES / "extracted_84ff154"


def figure(extracted_ok, schematic_ok=True, limit="at most 1"):
    return extracted_runs.Figure("error (points)", limit, "+0.50", "+1.20", schematic_ok, extracted_ok)


# LOADING
def test_folder_gives_its_three_netlists_and_commit():
    layout = extracted_runs.load(FOLDER)
    assert set(layout.files) == {"pa_switch.spice", "duty_loop.spice", "ook_pa.spice"}
    assert layout.files["duty_loop.spice"] == (FOLDER / "duty_loop.spice").read_text()
    assert layout["ook_pa.spice"].startswith("* ook_pa, a hand-made stand-in")
    assert layout.commit == "84ff154"
    assert layout.name == "tests/cases/extracted_runs/extracted_84ff154"


def test_missing_netlist_fails(tmp_path):
    folder = tmp_path / "extracted_84ff154"
    shutil.copytree(FOLDER, folder)
    (folder / "duty_loop.spice").unlink()
    with pytest.raises(PasizerError, match="duty_loop.spice is missing"):
        extracted_runs.load(folder)


def test_garbled_netlist_fails():
    with pytest.raises(PasizerError, match="line 4 is not understood"):
        extracted_runs.load(CASES / "garbled", "84ff154")


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "does not open"),
    (".subckt ook_pa VDD VSS\nX0 a b c rppd\n", "does not close"),
    (".subckt ook_pa VDD VSS\nX0 a b c rppd\n.ends pa_switch\n", "does not close"),
    (".subckt ook_pa VDD VSS\nRw0 a b 1.5\n.ends\n", "no device"),
    (".subckt ook_pa VDD VSS\nX0 a b c rppd w=\n.ends\n", "line 2"),
    (".subckt ook_pa VDD VSS\nCw0 a b one\n.ends\n", "line 2"),
    (".subckt ook_pa VDD VSS\nL1 a b 1n\n.ends\n", "line 2"),
])
def test_netlist_that_is_not_one_flat_cell_fails(text, message):
    with pytest.raises(PasizerError, match=message):
        extracted_runs.check_netlist(text, "ook_pa")


def test_folder_without_a_commit_needs_one_given(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(FOLDER, folder)
    with pytest.raises(PasizerError, match="--layout-commit"):
        extracted_runs.load(folder)
    assert extracted_runs.load(folder, "84ff154").commit == "84ff154"
    with pytest.raises(PasizerError, match="not a commit"):
        extracted_runs.load(folder, "0000000")


# DECKS
def test_deck_on_rendered_cells_is_left_alone():
    files = {"ook_pa.spice": "* cell\n"}
    deck = ".ic v(xblock.xloop.f)=0.275\n"
    assert extracted_runs.prepare(deck, files, {"xblock": "ook_pa"}) == (deck, files)


def test_deck_on_extracted_cells_moves_to_the_flat_names():
    layout = extracted_runs.load(FOLDER)
    deck = "title\n.ic v(xblock.xloop.f)=0.275\nwrdata g1.txt v(xblock.g1)\nmeas tran x avg i(v.xblock.vmeter)\n"
    moved, files = extracted_runs.prepare(deck, layout, {"xblock": "ook_pa"})
    assert moved == ("title\n.options klu\n.ic v(xblock.xloop_f)=0.275\nwrdata g1.txt v(xblock.g1)\n"
                     "meas tran x avg i(v.xblock.vmeter)\n")
    assert files == layout.files and type(files) is dict


def test_schematic_side_of_a_comparison_takes_the_solver_alone():
    rendered = extracted_runs.Rendered({"ook_pa.spice": "* cell\n"})
    moved, files = extracted_runs.prepare("title\n.ic v(xblock.xloop.f)=0.275\n", rendered, {"xblock": "ook_pa"})
    assert moved == "title\n.options klu\n.ic v(xblock.xloop.f)=0.275\n"
    assert files == {"ook_pa.spice": "* cell\n"} and type(files) is dict


def test_device_probe_on_extracted_cells_is_refused():
    with pytest.raises(PasizerError, match="renumbered"):
        extracted_runs.prepare("let x = @m.xblock.xpa.xm1[gm]\n", extracted_runs.load(FOLDER), {"xblock": "ook_pa"})


def test_replaced_file_keeps_the_kind():
    layout = extracted_runs.load(FOLDER)
    changed = extracted_runs.with_file(layout, "ook_pa.spice", "* new\n")
    assert isinstance(changed, extracted_runs.Extracted) and changed["ook_pa.spice"] == "* new\n"
    assert (changed.commit, changed.folder, changed.solver) == (layout.commit, layout.folder, "klu")
    assert layout["ook_pa.spice"] != "* new\n"
    assert extracted_runs.with_file({"a": "1"}, "a", "2") == {"a": "2"}
    with pytest.raises(PasizerError, match="no other.spice"):
        layout.with_file("other.spice", "")


def test_committed_cells_are_the_rendered_design():
    files = bench.cell_files(design_file.load())
    assert extracted_runs.committed_differences(files) == []
    files["duty_loop.spice"] += "* changed\n"
    assert extracted_runs.committed_differences(files) == ["duty_loop.spice"]
    with pytest.raises(PasizerError, match="duty_loop.spice"):
        extracted_runs.check_committed(files)


# VDDL METER
def test_meter_on_the_schematic_resistor():
    text = "XRL VDD VDDL VSS rppd w=8u l=6u b=0\nXCL1 VSS VDDL VSS VSS sg13_lv_nmos\n"
    assert extracted_runs.meter_vddl(text, "VMETER", "VDDLM").splitlines()[:2] == [
        "XRL VDD VDDLM VSS rppd w=8u l=6u b=0", "VMETER VDDLM VDDL 0"]


def test_meter_on_the_extracted_resistor_keeps_its_piece():
    lines = extracted_runs.meter_vddl(extracted_runs.load(FOLDER)["ook_pa.spice"], "VMETER", "VDDLM").splitlines()
    k = lines.index("X0 VDD__label5xt3 VDDLM VSS__label6xt155 rppd l=6u w=8u postsim=1")
    assert lines[k + 1] == "VMETER VDDLM vddl__label1xt98 0"


@pytest.mark.parametrize("text, found", [
    ("XRL VDDL VDD VSS rppd w=8u l=6u b=0\n", 0),
    ("XRL VDD VDDX VSS rppd w=8u l=6u b=0\n", 0),
    ("XRL VDD VDDL VSS rppd w=8u l=6u b=0\nXRL2 VDD__a vddl__b VSS rppd w=8u l=6u\n", 2),
])
def test_meter_needs_one_resistor_from_vdd_to_vddl(text, found):
    with pytest.raises(PasizerError, match=f"found {found}"):
        extracted_runs.meter_vddl(text, "VMETER", "VDDLM")


def test_meter_node_already_in_use_fails():
    with pytest.raises(PasizerError, match="already"):
        extracted_runs.meter_vddl("XRL VDD VDDL VSS rppd\nXC VDDLM VSS cap_cmim\n", "VMETER", "VDDLM")


# REPORT
@pytest.mark.parametrize("ok, word", [(True, "meets"), (False, "misses"), (None, "information")])
def test_verdict_words(ok, word):
    assert extracted_runs.verdict(ok) == word


def test_values_of_a_missing_reading_and_signs():
    assert extracted_runs.value(None, 2) == "-"
    assert extracted_runs.value(0.0123, 1, 1e3, sign=True) == "+12.3"
    assert extracted_runs.value(-0.5, 2) == "-0.50"


def test_written_table_lists_each_miss_with_both_values(tmp_path):
    layout = extracted_runs.load(FOLDER)
    missing = extracted_runs.Figure("peak (V)", "at least 1.08 V", "1.142", "-", True, False)
    figures = [figure(False), figure(True), figure(None, None, ""), figure(False, schematic_ok=False), missing]
    path = tmp_path / "extracted.md"
    extracted_runs.write(path, "A study on the extracted cells", "python3 run.py --extracted x", "ngspice-45",
                         layout, "abc1234", ["A method."], figures, ["Something."])
    text = path.read_text()
    lines = text.splitlines()
    assert lines[0] == "# A study on the extracted cells"
    assert "`python3 run.py --extracted x` with ngspice-45" in lines[2]
    assert "tests/cases/extracted_runs/extracted_84ff154 (layout of commit 84ff154)" in lines[2]
    assert "Edits are overwritten." in lines[2]
    rows = [line for line in lines if line.startswith("| error")]
    assert [row.split(" | ")[-1] for row in rows] == ["misses |", "meets |", "information |", "misses |"]
    assert "| none, for information |" in rows[2]
    misses = [line for line in lines if line.startswith("- error")]
    assert misses == ["- error (points): +1.20 extracted against +0.50 on the schematic, limit at most 1.",
                      "- error (points): +1.20 extracted against +0.50 on the schematic, limit at most 1. "
                      "The schematic misses it too."]
    assert "- peak (V): no value extracted against 1.142 on the schematic, limit at least 1.08 V." in lines
    assert "- Something." in lines


def test_written_table_without_a_miss_says_so(tmp_path):
    path = tmp_path / "extracted.md"
    extracted_runs.write(path, "T", "c", "ngspice-45", extracted_runs.load(FOLDER), "abc1234", [],
                         [figure(True), figure(None)], [])
    text = path.read_text()
    assert "No figure with a limit misses it on the extracted netlists." in text
    assert "Every tt 27 C case of the study ran." in text


def test_numpy_verdicts_count_as_misses():
    import numpy as np

    from pasizer import extracted_runs

    figures = [extracted_runs.Figure("a", "at most 1", "0.5", "1.5", np.True_, np.False_),
               extracted_runs.Figure("b", "at most 1", "0.5", "0.7", np.True_, np.True_)]
    assert [figure.name for figure in extracted_runs.misses(figures)] == ["a"]
