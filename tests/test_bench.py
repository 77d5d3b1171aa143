import pytest

from pasizer import bench, design


# TIME AVERAGE
def test_time_average_of_a_ramp_and_a_flat_part():
    assert bench.time_average([0, 1, 2], [0, 2, 2], 0.5, 2) == pytest.approx(2.75 / 1.5)


def test_time_average_weights_by_time_not_by_sample():
    # Many samples crowd the first nanosecond; the mean of the samples would read near 1
    time = [k * 1e-12 for k in range(1000)] + [1e-9, 10e-9]
    values = [1.0] * 1000 + [0.0, 0.0]
    assert bench.time_average(time, values, 0, 10e-9) == pytest.approx(0.1, abs=1e-3)


def test_window_outside_the_waveform_fails():
    with pytest.raises(ValueError, match="outside"):
        bench.time_average([0, 1], [0, 1], 0.5, 1.5)


# BOARD
def test_board_aggressor_spans_the_specification():
    text = bench.board(design.load(), aggressor=True)
    assert "PULSE(1.15 1.25" in text and "20000.0000p" in text
    assert "RSUP sup vdd 5" in text


def test_board_network_losses_follow_the_q():
    network = bench.board_variables(design.load())["network"]
    section = design.load()["sizing"]["network"]
    omega = 2 * 3.141592653589793 * design.load()["freq_hz"]
    assert float(network["ld_loss"]) == pytest.approx(omega * section["feed_inductor_nh"] * 1e-9 / 40, rel=1e-4)
    assert float(network["cp_loss"]) == pytest.approx(1 / (omega * section["shunt_capacitor_pf"] * 1e-12 * 200), rel=1e-4)


def test_conditions_cover_every_corner_and_temperature():
    assert len(bench.conditions()) == 9
    assert bench.corner_variables("ss", 0) == {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 0}


# DESIGN VERSION
def test_design_file_outside_the_project_is_named(tmp_path):
    path = tmp_path / "other.json"
    path.write_text("{}")
    assert bench.design_version(path).endswith(f"read from {path}")


def test_named_conditions_are_picked_and_an_unknown_one_stops():
    conditions = (("ss", 0), ("ff", 85))
    assert bench.selected_conditions(None, conditions) == [("ss", 0), ("ff", 85)]
    assert bench.selected_conditions(["ff_85C"], conditions) == [("ff", 85)]
    with pytest.raises(SystemExit, match="tt_5C"):
        bench.selected_conditions(["ff_85C", "tt_5C"], conditions)
