import json
from pathlib import Path

import pytest

from pasizer import PasizerError, check_kit
from pasizer import design

CASES = Path(__file__).parent / "cases"


def test_committed_design_loads():
    data = design.load()
    switch = data["switch"]
    for width, count in ((switch["w1_um"], switch["fingers1"]), (switch["w2_um"], switch["fingers2"])):
        assert 1.0 <= width / count <= 2.0


@pytest.mark.parametrize("case, message", [
    ("design_missing_w2.json", "'switch.w2_um' is missing"),
    ("design_negative_w1.json", "'switch.w1_um' must be positive"),
    ("design_zero_stage.json", "'driver.wn_um[1]' must be positive"),
    ("design_four_stages.json", "'driver.wn_um' must list an odd number of stage widths"),
    ("design_unequal_stages.json", "list different numbers of stages"),
    ("design_half_finger.json", "'switch.fingers1' must be a whole number of fingers"),
    ("design_missing_control.json", "'control.r_l_um' is missing"),
    ("design_text_size.json", "'cascode_bias.r_l_um' must be a number"),
    ("design_garbled.json", "is not valid JSON"),
    ("design_nokit.json", "kit 'nokit' is not supported"),
])
def test_bad_design_is_refused(case, message):
    with pytest.raises(PasizerError, match=message.replace("[", r"\[").replace("]", r"\]")):
        design.load(CASES / case)


def test_missing_design_file():
    with pytest.raises(PasizerError, match="does not exist"):
        design.load(CASES / "no_such_design.json")


def test_smallest_positive_size_passes(tmp_path):
    data = json.loads(design.DEFAULT_PATH.read_text())
    data["nand"]["wn_um"] = 1e-3
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    assert design.load(path)["nand"]["wn_um"] == 1e-3


@pytest.mark.parametrize("fingers, accepted", [(1, True), (0, False), (True, False)])
def test_finger_count_limit(tmp_path, fingers, accepted):
    data = json.loads(design.DEFAULT_PATH.read_text())
    data["switch"]["fingers2"] = fingers
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    if accepted:
        assert design.load(path)["switch"]["fingers2"] == fingers
    else:
        with pytest.raises(PasizerError, match="whole number of fingers"):
            design.load(path)


@pytest.mark.parametrize("stages, accepted", [(3, True), (7, True), (1, False), (6, False)])
def test_stage_count_keeps_g1_in_phase(tmp_path, stages, accepted):
    data = json.loads(design.DEFAULT_PATH.read_text())
    data["driver"]["wn_um"] = [1.0] * stages
    data["driver"]["wp_um"] = [2.0] * stages
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    if accepted:
        assert len(design.load(path)["driver"]["wn_um"]) == stages
    else:
        with pytest.raises(PasizerError, match="odd number"):
            design.load(path)


def test_unknown_kit_is_named():
    with pytest.raises(PasizerError, match="kit 'nokit' is not supported; this tool knows ihp-sg13g2"):
        check_kit("nokit")
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"


# STANDING CURRENTS
def with_standing(loop_on=31.0):
    data = json.loads(design.DEFAULT_PATH.read_text())
    data["power"]["standing"] = {condition: {"loop_on_ua": loop_on, "loop_off_ua": 30.0, "control_ua": 50.0}
                                 for condition in design.STANDING_CONDITIONS}
    data["power"]["loop_bias_ua"] = loop_on
    return data


def load_data(tmp_path, data):
    path = tmp_path / "design.json"
    path.write_text(json.dumps(data))
    return design.load(path)


def test_standing_currents_are_accepted(tmp_path):
    assert load_data(tmp_path, with_standing())["power"]["standing"]["ss_0"]["control_ua"] == 50.0


def test_design_without_standing_currents_is_accepted(tmp_path):
    data = json.loads(design.DEFAULT_PATH.read_text())
    data["power"].pop("standing", None)
    assert "standing" not in load_data(tmp_path, data)["power"]


def _drop_condition(data):
    del data["power"]["standing"]["ff_0"]


def _drop_figure(data):
    del data["power"]["standing"]["ss_85"]["loop_off_ua"]


def _text_figure(data):
    data["power"]["standing"]["tt_0"]["control_ua"] = "50 uA"


def _zero_figure(data):
    data["power"]["standing"]["tt_85"]["loop_on_ua"] = 0.0


def _unknown_condition(data):
    data["power"]["standing"]["tt_125"] = dict(data["power"]["standing"]["tt_27"])


def _unknown_figure(data):
    data["power"]["standing"]["ff_27"]["vdd_ua"] = 0.1


def _list_section(data):
    data["power"]["standing"] = [1, 2, 3]


def _list_condition(data):
    data["power"]["standing"]["ss_27"] = [31.0, 30.0, 50.0]


def _missing_bias(data):
    del data["power"]["loop_bias_ua"]


@pytest.mark.parametrize("change, message", [
    (_drop_condition, "'power.standing.ff_0' is missing"),
    (_drop_figure, "'power.standing.ss_85.loop_off_ua' is missing"),
    (_text_figure, "'power.standing.tt_0.control_ua' must be a number"),
    (_zero_figure, "'power.standing.tt_85.loop_on_ua' must be positive"),
    (_unknown_condition, "unknown condition tt_125"),
    (_unknown_figure, "'power.standing.ff_27' has an unknown figure vdd_ua"),
    (_list_section, "'power.standing' must map conditions to currents"),
    (_list_condition, "'power.standing.ss_27' must hold loop_on_ua"),
    (_missing_bias, "'power.loop_bias_ua' is missing"),
])
def test_bad_standing_currents_are_refused(tmp_path, change, message):
    data = with_standing()
    change(data)
    with pytest.raises(PasizerError, match=message.replace("[", r"\[")):
        load_data(tmp_path, data)


@pytest.mark.parametrize("offset, accepted", [(0.5e-6, True), (-0.5e-6, True), (2e-6, False), (-2e-6, False)])
def test_loop_bias_is_the_nominal_on_figure(tmp_path, offset, accepted):
    data = with_standing(31.0)
    data["power"]["loop_bias_ua"] = 31.0 + offset
    if accepted:
        assert load_data(tmp_path, data)["power"]["loop_bias_ua"] == 31.0 + offset
    else:
        with pytest.raises(PasizerError, match="not the loop's tt_27 figure with DATA high"):
            load_data(tmp_path, data)
