import importlib.util
import math
import random
from pathlib import Path

import jinja2
import pytest

from pasizer import PasizerError

MODULE = Path(__file__).resolve().parents[1] / "studies" / "rise_pmos" / "headroom.py"
spec = importlib.util.spec_from_file_location("rise_pmos_headroom", MODULE)
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

SimulationError = headroom.SimulationError

# HAND CURVE
# Output 0.6 V + 0.3 V tanh(x / 10 mV) below zero input and 0.6 V + 0.6 V tanh(x / 20 mV) above it.
# The gain is 30 at zero on both sides and falls as sech^2, so it is half the peak where
# tanh = 1/sqrt(2) and a tenth where tanh = sqrt(0.9).
CENTRE = 0.6
AMPLITUDE = 0.3
SCALE_LOW = 0.01
SCALE_HIGH = 0.02
STEP = 0.1e-3

PEAK = AMPLITUDE / SCALE_LOW
HALF_LOW = CENTRE - AMPLITUDE / math.sqrt(2)  # 0.387868 V
HALF_HIGH = CENTRE + 2 * AMPLITUDE / math.sqrt(2)  # 1.024264 V
HALF_LOW_INPUT = -SCALE_LOW * math.acosh(math.sqrt(2))  # -8.814 mV
HALF_HIGH_INPUT = SCALE_HIGH * math.acosh(math.sqrt(2))  # 17.627 mV
TENTH_LOW = CENTRE - AMPLITUDE * math.sqrt(0.9)  # 0.315395 V
TENTH_HIGH = CENTRE + 2 * AMPLITUDE * math.sqrt(0.9)  # 1.169210 V


def hand_output(x):
    if x < 0:
        return CENTRE + AMPLITUDE * math.tanh(x / SCALE_LOW)
    return CENTRE + AMPLITUDE * SCALE_HIGH / SCALE_LOW * math.tanh(x / SCALE_HIGH)


def hand_curve(span=0.2):
    count = round(span / STEP)
    return [(k * STEP, hand_output(k * STEP)) for k in range(-count, count + 1)]


# HAND SWEEP
# m2 sees |Vds| = out - 0.3 V against Vdsat = 0.15 V + 0.5 (0.6 V - out), so it leaves saturation at
# out = 0.5 V. m4 sees |Vds| = 1.2 V - out against Vdsat = 0.1 V + 0.25 (out - 0.6 V), so it leaves
# at out = 1.0 V. Both margins are linear in the output, so the interpolated edges are exact.
SATURATION_LOW = 0.5
SATURATION_HIGH = 1.0
SATURATION_LOW_INPUT = -SCALE_LOW * math.atanh(1 / 3)  # -3.466 mV
SATURATION_HIGH_INPUT = SCALE_HIGH * math.atanh(2 / 3)  # 16.094 mV


def hand_row(x, nmos_vdsat_sign=1.0, pmos_vdsat_sign=1.0):
    y = hand_output(x)
    return (x, y, y - 0.3, nmos_vdsat_sign * (0.15 + 0.5 * (0.6 - y)),
            1.2 - y, pmos_vdsat_sign * (0.1 + 0.25 * (y - 0.6)))


def hand_rows(span=0.2, **signs):
    return [hand_row(x, **signs) for x, _ in hand_curve(span)]


def transfer_text(rows, columns=headroom.TRANSFER_COLUMNS):
    lines = [" ".join(["v-sweep", *columns])]
    lines += [" ".join(f"{value: .7e}" for value in row) + " " for row in rows]
    return "\n".join(lines) + "\n"


# GAIN EDGES
def test_half_gain_edges_hand_value():
    edges = headroom.gain_edges(hand_curve(), 0.5)
    assert edges.peak_gain == pytest.approx(PEAK, rel=1e-3)
    assert edges.low == pytest.approx(HALF_LOW, abs=1e-4)
    assert edges.high == pytest.approx(HALF_HIGH, abs=1e-4)
    assert edges.low_input == pytest.approx(HALF_LOW_INPUT, abs=2e-5)
    assert edges.high_input == pytest.approx(HALF_HIGH_INPUT, abs=2e-5)


def test_output_range_takes_the_saturation_edges():
    result = headroom.output_range(hand_rows())
    assert result.limits == (result.saturation.low, result.saturation.high)
    assert result.low == pytest.approx(SATURATION_LOW, abs=1e-9)
    assert result.high == pytest.approx(SATURATION_HIGH, abs=1e-9)
    assert result.half.low == pytest.approx(HALF_LOW, abs=1e-4)
    assert result.half.high == pytest.approx(HALF_HIGH, abs=1e-4)
    assert result.tenth.low == pytest.approx(TENTH_LOW, abs=1e-4)
    assert result.tenth.high == pytest.approx(TENTH_HIGH, abs=1e-4)


def test_both_orders_of_the_sweep():
    forward = headroom.gain_edges(hand_curve(), 0.5)
    assert headroom.gain_edges(list(reversed(hand_curve())), 0.5) == forward
    shuffled = hand_curve()
    random.Random(1).shuffle(shuffled)
    assert headroom.gain_edges(shuffled, 0.5) == forward


def test_inverting_curve():
    # Mirrored about the centre: the ends swap, the peak gain turns negative.
    edges = headroom.gain_edges([(x, 2 * CENTRE - y) for x, y in hand_curve()], 0.5)
    assert edges.peak_gain == pytest.approx(-PEAK, rel=1e-3)
    assert edges.low == pytest.approx(2 * CENTRE - HALF_HIGH, abs=1e-4)
    assert edges.high == pytest.approx(2 * CENTRE - HALF_LOW, abs=1e-4)
    assert edges.low_input == pytest.approx(HALF_HIGH_INPUT, abs=2e-5)


@pytest.mark.parametrize("end", ["low", "high"])
def test_curve_just_past_each_limit(end):
    edge_input = HALF_LOW_INPUT if end == "low" else HALF_HIGH_INPUT
    sign = -1 if end == "low" else 1

    def cut(distance):
        return [(x, y) for x, y in hand_curve() if sign * (x - edge_input) <= distance]

    edges = headroom.gain_edges(cut(2 * STEP), 0.5)
    assert getattr(edges, end) == pytest.approx(HALF_LOW if end == "low" else HALF_HIGH, abs=1e-4)
    with pytest.raises(SimulationError, match=f"{end} end of the sweep"):
        headroom.gain_edges(cut(-STEP), 0.5)


def test_gain_never_falls_to_half():
    line = [(k * STEP, 0.6 + 10 * k * STEP) for k in range(-100, 101)]
    with pytest.raises(SimulationError, match="stays at or above 0.5 of its peak"):
        headroom.gain_edges(line, 0.5)


def test_flat_output():
    with pytest.raises(SimulationError, match="does not move"):
        headroom.gain_edges([(k * STEP, 0.6) for k in range(10)], 0.5)


def test_repeated_input_and_short_curve():
    with pytest.raises(SimulationError, match="two points"):
        headroom.gain_edges([(0.0, 0.5), (0.0, 0.6), (0.001, 0.7)], 0.5)
    with pytest.raises(SimulationError, match="three points"):
        headroom.gain_edges([(0.0, 0.5), (0.001, 0.7)], 0.5)


# SATURATION EDGES
def test_saturation_edges_hand_value():
    edges = headroom.saturation_edges(hand_rows())
    assert edges.low == pytest.approx(SATURATION_LOW, abs=1e-9)
    assert edges.high == pytest.approx(SATURATION_HIGH, abs=1e-9)
    assert edges.low_input == pytest.approx(SATURATION_LOW_INPUT, abs=1e-6)
    assert edges.high_input == pytest.approx(SATURATION_HIGH_INPUT, abs=1e-6)


def test_saturation_edges_take_magnitudes():
    forward = headroom.saturation_edges(hand_rows())
    assert headroom.saturation_edges(hand_rows(nmos_vdsat_sign=-1.0, pmos_vdsat_sign=-1.0)) == forward


def test_saturation_edges_both_orders_of_the_sweep():
    forward = headroom.saturation_edges(hand_rows())
    assert headroom.saturation_edges(list(reversed(hand_rows()))) == forward
    shuffled = hand_rows()
    random.Random(1).shuffle(shuffled)
    assert headroom.saturation_edges(shuffled) == forward


def test_saturation_edges_inverting_curve():
    # The same sweep with the input negated: the output falls with the input, the edges stay.
    edges = headroom.saturation_edges([(-x, *rest) for x, *rest in hand_rows()])
    assert edges.low == pytest.approx(SATURATION_LOW, abs=1e-9)
    assert edges.high == pytest.approx(SATURATION_HIGH, abs=1e-9)
    assert edges.low_input == pytest.approx(-SATURATION_LOW_INPUT, abs=1e-6)
    assert edges.high_input == pytest.approx(-SATURATION_HIGH_INPUT, abs=1e-6)


@pytest.mark.parametrize("end", ["low", "high"])
def test_saturation_edge_just_past_each_limit(end):
    edge_input = SATURATION_LOW_INPUT if end == "low" else SATURATION_HIGH_INPUT
    sign = -1 if end == "low" else 1

    def cut(distance):
        return [row for row in hand_rows() if sign * (row[0] - edge_input) <= distance]

    edges = headroom.saturation_edges(cut(STEP))
    assert getattr(edges, end) == pytest.approx(SATURATION_LOW if end == "low" else SATURATION_HIGH, abs=1e-9)
    with pytest.raises(SimulationError, match=f"the {end} saturation edge is not known"):
        headroom.saturation_edges(cut(-STEP / 10))


def test_saturation_edge_never_reached():
    rows = [(x, y, 0.8, 0.1, 0.8, 0.1) for x, y in hand_curve()]
    with pytest.raises(SimulationError, match="m2 stays in saturation up to the end of the sweep at -0.2 V"):
        headroom.saturation_edges(rows)
    rows = [(*hand_row(x)[:4], 0.8, 0.1) for x, _ in hand_curve()]
    with pytest.raises(SimulationError, match="m4 stays in saturation .* the high saturation edge is not known"):
        headroom.saturation_edges(rows)


def test_saturation_edge_out_of_saturation_at_the_peak():
    rows = [(x, y, 0.05, 0.1, 1.2 - y, 0.1) for x, y in hand_curve()]
    with pytest.raises(SimulationError, match="m2 is out of saturation at the peak gain"):
        headroom.saturation_edges(rows)


@pytest.mark.parametrize("column, value, message", [
    (3, None, r"vdss of m2 \(sg13_lv_nmos\) at input .* is not a number"),
    (5, float("nan"), r"vdss of m4 \(sg13_lv_pmos\) at input .* is not a number"),
    (5, "0.1q", r"vdss of m4 \(sg13_lv_pmos\) at input .* is not a number"),
    (3, 0.0, r"vdss of m2 \(sg13_lv_nmos\) reads zero"),
    (2, None, r"\|Vds\| of m2 at input"),
])
def test_saturation_edge_bad_value(column, value, message):
    # One value far out on the flat part, where the walk from the peak never arrives.
    rows = [list(row) for row in hand_rows()]
    rows[5][column] = value
    with pytest.raises(SimulationError, match=message):
        headroom.saturation_edges(rows)


# TRANSFER FILE AND LOG
def test_transfer_file_round_trip():
    rows = hand_rows(0.01)
    parsed = headroom.parse_transfer(transfer_text(rows), len(rows))
    assert parsed[0][0] == pytest.approx(-0.01)
    assert parsed[-1][1] == pytest.approx(hand_output(0.01), rel=1e-7)
    assert parsed[-1][5] == pytest.approx(rows[-1][5], rel=1e-7)


def test_transfer_file_header_of_the_deck():
    variables = headroom.amplifier_variables("tt_27C_1.2V", "tt", 27, 1.2, "typ")
    deck = headroom.render("headroom_amplifier.sp.j2", variables, checks=[])
    written = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert written.split()[2:] == list(headroom.TRANSFER_COLUMNS)


@pytest.mark.parametrize("column, message", [
    ("@n.xm2.nsg13_lv_nmos[vdss]", r"no vdss of m2 \(sg13_lv_nmos\)"),
    ("@n.xm4.nsg13_lv_pmos[vdss]", r"no vdss of m4 \(sg13_lv_pmos\)"),
])
def test_transfer_file_without_vdsat(column, message):
    rows = hand_rows(0.01)
    columns = [name for name in headroom.TRANSFER_COLUMNS if name != column]
    text = transfer_text([row[:-1] for row in rows], columns)
    with pytest.raises(SimulationError, match=message):
        headroom.parse_transfer(text, len(rows))


SHORT = ("v(out)",)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("-1.0e-02 4.0e-01\n0.0 6.0e-01\n", "no v\\(out\\)"),
    (" v-sweep v(out) v(tail)\n-1.0e-02 4.0e-01 0.3\n0.0 6.0e-01 0.3\n", "header"),
    (" v-sweep v(out)\n-1.0e-02 4.0e-01\n0.0 6.0q-01\n", "line 3 is not numeric"),
    (" v-sweep v(out)\n-1.0e-02 4.0e-01\n0.0 nan\n", "not finite"),
    (" v-sweep v(out)\n-1.0e-02 4.0e-01 0.3\n0.0 6.0e-01\n", "columns"),
    (" v-sweep v(out)\n-1.0e-02 4.0e-01\n", "1 points"),
])
def test_transfer_file_garbled(text, message):
    with pytest.raises(SimulationError, match=message):
        headroom.parse_transfer(text, 2, SHORT)


def test_transfer_file_garbled_vdsat():
    rows = hand_rows(0.01)
    text = transfer_text(rows).replace(f"{rows[3][3]: .7e}", " 1.2e-0x", 1)
    with pytest.raises(SimulationError, match="line 5 is not numeric"):
        headroom.parse_transfer(text, len(rows))


def sweep_log(points=6001, nmos=6001, pmos=6001):
    counts = {"points": points, "nmos_points": nmos, "pmos_points": pmos}
    return "".join(f"RESULT {name} {'' if value is None else value}\n" for name, value in counts.items())


def test_point_count_from_log():
    assert headroom.sweep_points() == 6001
    assert headroom.points_from_log("No. of Data Rows : 6001\n" + sweep_log()) == 6001
    with pytest.raises(SimulationError, match="points"):
        headroom.points_from_log("No. of Data Rows : 6001\n")
    with pytest.raises(SimulationError, match="points"):
        headroom.points_from_log(sweep_log(points=None))
    with pytest.raises(SimulationError, match="not 6001"):
        headroom.points_from_log(sweep_log(points=3001))


@pytest.mark.parametrize("counts, message", [
    ({"nmos": None}, r"no vdss of m2 \(sg13_lv_nmos\)"),
    ({"pmos": None}, r"no vdss of m4 \(sg13_lv_pmos\)"),
    ({"pmos": 1}, r"vdss of m4 \(sg13_lv_pmos\) at 1 points, not 6001"),
])
def test_point_count_without_vdsat(counts, message):
    with pytest.raises(SimulationError, match=message):
        headroom.points_from_log(sweep_log(**counts))


@pytest.mark.parametrize("log, message", [
    ("Note: Simulation executed from .control section\n", "vth"),
    ("RESULT vth \n", "vth"),
    ("RESULT vth 0.44q\n", "vth"),
    ("RESULT vth 0\n", "outside the sweep"),
    ("RESULT vth 1.3\n", "outside the sweep"),
])
def test_threshold_log_bad(log, message):
    with pytest.raises(SimulationError, match=message):
        headroom.threshold_from_log(log, 1.2)


def test_threshold_log_good():
    assert headroom.threshold_from_log("vth = 4.49e-01\nRESULT vth 0.449207\n", 1.2) == pytest.approx(0.449207)


# MARGINS
@pytest.mark.parametrize("span, end, sign", [
    ((0.651, 0.9), "low", 1), ((0.649, 0.9), "low", -1),
    ((0.7, 0.949), "high", 1), ((0.7, 0.951), "high", -1),
    ((0.451, 0.9), "threshold", 1), ((0.449, 0.9), "threshold", -1),
])
def test_margin_just_past_each_limit(span, end, sign):
    limits = (0.6, 1.0) if end != "threshold" else (0.3, 1.0)
    margins = headroom.span_margins(span, limits, 0.45)
    assert margins[end] * sign > 0
    assert headroom.span_margins(tuple(reversed(span)), limits, 0.45) == margins


# SELF-CHECK JUDGEMENT
PRESENT = headroom.SIZINGS["present"]


def check_values(result, scale=1.0, sign=1.0, shift=0.0, hand=1.0, edge=0.0):
    values = {}
    for name, _, width, length in PRESENT.devices:
        values[f"{name}_w"], values[f"{name}_l"] = width * 1e-6, length * 1e-6
    points = headroom.amplifier_check_points(result)
    edges = headroom.saturation_check_points(result)
    for name, (_, output, *gain) in {**points, **edges}.items():
        gain = gain[0] if gain else 5.0
        values[f"{name}_output"] = output + shift
        values[f"{name}_gain_real"] = sign * scale * gain
        values[f"{name}_gain_imag"] = -3e-7
        values[f"{name}_gm2"] = 40e-6
        values[f"{name}_gds2"] = 40e-6 / gain / hand
        values[f"{name}_gds4"] = 0.0
        values[f"{name}_nmos_vds"], values[f"{name}_nmos_vdsat"] = output - 0.3, 0.15 + 0.5 * (0.6 - output)
        values[f"{name}_pmos_vsd"], values[f"{name}_pmos_vdsat"] = 1.2 - output, 0.1 + 0.25 * (output - 0.6)
        values[f"{name}_nmos_vgt"], values[f"{name}_pmos_vgt"] = 0.02, 0.14
        values[f"{name}_diode_vds"], values[f"{name}_diode_vdsat"] = 0.2, 0.12
    values["saturation_low_nmos_vds"] += edge
    values["saturation_high_pmos_vsd"] += edge
    assert set(values) == set(headroom.amplifier_check_names({**points, **edges}, PRESENT))
    return values


def test_amplifier_check_passes_on_agreement():
    result = headroom.output_range(hand_rows())
    figures = headroom.judge_amplifier_check(check_values(result), result, PRESENT)
    assert figures["peak_gain"] == pytest.approx(abs(result.half.peak_gain))
    assert figures["hand_gain"] == pytest.approx(abs(result.half.peak_gain))


@pytest.mark.parametrize("change, message", [
    ({"sign": -1.0}, "opposite sign"),
    ({"scale": 2.0}, "from the transfer curve"),
    ({"scale": 0.5}, "from the transfer curve"),
    ({"shift": 2e-3}, "off the transfer curve"),
    ({"hand": 2.0}, "gds2"),
])
def test_amplifier_check_catches(change, message):
    result = headroom.output_range(hand_rows())
    with pytest.raises(SimulationError, match=message):
        headroom.judge_amplifier_check(check_values(result, **change), result, PRESENT)


def test_amplifier_check_wrong_size():
    result = headroom.output_range(hand_rows())
    values = check_values(result)
    values["m3_w"] = 4e-6
    with pytest.raises(SimulationError, match="m3 has W = 4 um"):
        headroom.judge_amplifier_check(values, result, PRESENT)
    strong = headroom.SIZINGS["strong"]
    with pytest.raises(SimulationError, match="m1 has W = 4 um, not 1 um"):
        headroom.judge_amplifier_check(check_values(result), result, strong)


@pytest.mark.parametrize("edge", [0.0, 1.9e-3, -1.9e-3])
def test_saturation_check_passes_within_two_millivolts(edge):
    result = headroom.output_range(hand_rows())
    figures = headroom.judge_saturation_check(check_values(result, edge=edge), result)
    assert figures["saturation_low_margin"] == pytest.approx(edge, abs=1e-9)
    assert figures["saturation_high_margin"] == pytest.approx(edge, abs=1e-9)
    assert figures["peak_nmos_vgt"] == 0.02
    assert figures["peak_diode_margin"] == pytest.approx(0.08)


@pytest.mark.parametrize("edge", [2.1e-3, -2.1e-3])
def test_saturation_check_catches_an_edge_off(edge):
    result = headroom.output_range(hand_rows())
    with pytest.raises(SimulationError, match=r"saturation_low: m2 has \|Vds\| - \|Vdsat\|"):
        headroom.judge_saturation_check(check_values(result, edge=edge), result)


def test_saturation_check_catches_an_output_off():
    result = headroom.output_range(hand_rows())
    with pytest.raises(SimulationError, match="saturation_low: the operating point is .* off the transfer curve"):
        headroom.judge_saturation_check(check_values(result, shift=2e-3), result)


@pytest.mark.parametrize("name, value, message", [
    ("saturation_low_nmos_vdsat", None, r"saturation_low: the operating point gives no vdss of m2 \(sg13_lv_nmos\)"),
    ("saturation_high_pmos_vdsat", None, r"saturation_high: the operating point gives no vdss of m4"),
    ("saturation_high_pmos_vdsat", 0.0, r"saturation_high: vdss of m4 \(sg13_lv_pmos\) reads zero"),
    ("saturation_low_diode_vdsat", None, r"no vdss of m1 \(sg13_lv_nmos\)"),
])
def test_saturation_check_without_vdsat(name, value, message):
    result = headroom.output_range(hand_rows())
    values = check_values(result)
    values[name] = value
    with pytest.raises(SimulationError, match=message):
        headroom.judge_saturation_check(values, result)


def test_saturation_check_reads_the_log():
    log = "RESULT saturation_low_nmos_vdsat \nRESULT saturation_low_pmos_vdsat 0.16\n"
    with pytest.raises(SimulationError, match=r"no vdss of m2 \(sg13_lv_nmos\)"):
        headroom.read_saturation(headroom.ngspice.parse_results(log), ["saturation_low"])


def threshold_values(current=None, vsd=0.05):
    target = 100e-9 * 1 / 0.13
    return {"current": target if current is None else current, "vsg": 0.449207, "vsd": vsd,
            "hold_w": 1e-6, "hold_l": 0.13e-6}


def test_threshold_check():
    assert headroom.judge_threshold_check(threshold_values(), 0.449207) == pytest.approx(1.0)
    for current in (2 * 769.23e-9, 0.5 * 769.23e-9, -769.23e-9):
        with pytest.raises(SimulationError, match="drain current"):
            headroom.judge_threshold_check(threshold_values(current), 0.449207)
    with pytest.raises(SimulationError, match="vsd"):
        headroom.judge_threshold_check(threshold_values(vsd=-0.05), 0.449207)
    with pytest.raises(SimulationError, match="vsg"):
        headroom.judge_threshold_check(threshold_values(), 0.45)


# CONDITIONS AND DECKS
def test_conditions():
    rows = headroom.conditions()
    assert len(rows) == len(set(rows)) == 18
    assert {(corner, passives) for corner, _, _, passives in rows} == {("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")}
    assert headroom.case_name("ss", 0, 1.1) == "ss_0C_1.1V"


def test_condition_names_refused():
    with pytest.raises(PasizerError, match="corner"):
        headroom.condition_variables("case", "mos_tt", 27, 1.2, "typ")
    with pytest.raises(PasizerError, match="passives"):
        headroom.condition_variables("case", "tt", 27, 1.2, "nom")
    with pytest.raises(PasizerError, match="worker"):
        headroom.headroom_tables(workers=0)
    with pytest.raises(PasizerError, match="sizing wide is not one of"):
        headroom.headroom_tables(sizings=("present", "wide"))


def test_sizings():
    assert headroom.SIZINGS["present"] == headroom.Amplifier(4.0, 1.0, 2.0, 1.0, 4e-6)
    assert headroom.SIZINGS["strong"] == headroom.Amplifier(1.0, 1.0, 2.0, 1.0, 10e-6)
    assert headroom.SIZINGS["strong_long"] == headroom.Amplifier(2.0, 2.0, 4.0, 2.0, 10e-6)
    with pytest.raises(PasizerError, match="tail_current must be positive"):
        headroom.Amplifier(tail_current=0)
    with pytest.raises(PasizerError, match="pair_l_um must be positive"):
        headroom.Amplifier(pair_l_um=-1.0)


def test_amplifier_deck():
    variables = headroom.amplifier_variables("tt_27C_1.2V", "tt", 27, 1.2, "typ")
    deck = headroom.render("headroom_amplifier.sp.j2", variables, checks=[])
    assert deck.splitlines()[0].startswith("Rise-time PMOS headroom")
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".lib cornerCAP.lib cap_typ" in deck
    assert "VCM cm 0 0.9\n" in deck
    assert "XM2 out inn tail 0 sg13_lv_nmos w=4u l=1u" in deck
    assert "XM4 out mirror vddl vddl sg13_lv_pmos w=2u l=1u" in deck
    assert "ITAIL tail 0 4u" in deck
    assert "dc VDIFF -0.3 0.3 0.1m" in deck
    assert "set num_threads=1" in deck and "set rndseed=1" in deck
    assert "save v(out) v(tail) v(vddl) @n.xm2.nsg13_lv_nmos[vdss] @n.xm4.nsg13_lv_pmos[vdss]\n" in deck
    assert "let nmos_points = length(@n.xm2.nsg13_lv_nmos[vdss])" in deck

    checks = [{"name": "peak", "input": "0.0116"}, {"name": "saturation_low", "input": "-0.0014"}]
    deck = headroom.render("headroom_amplifier.sp.j2", variables, checks=checks)
    assert "alter VDIFF dc=0.0116" in deck and "dc VDIFF" not in deck
    assert "let saturation_low_nmos_vdsat = @n.xm2.nsg13_lv_nmos[vdss]" in deck
    assert "let saturation_low_diode_vdsat = @n.xm1.nsg13_lv_nmos[vdss]" in deck
    printed = {line.split()[2] for line in deck.splitlines() if line.startswith('echo "RESULT')}
    names = headroom.amplifier_check_names(["peak", "saturation_low"], PRESENT)
    assert printed == set(names)


def test_amplifier_deck_sizing():
    variables = headroom.amplifier_variables("ss_0C_1.1V", "ss", 0, 1.1, "wcs", headroom.SIZINGS["strong_long"])
    deck = headroom.render("headroom_amplifier.sp.j2", variables, checks=[])
    assert "XM1 mirror inp tail 0 sg13_lv_nmos w=2u l=2u" in deck
    assert "XM3 mirror mirror vddl vddl sg13_lv_pmos w=4u l=2u" in deck
    assert "ITAIL tail 0 10u" in deck
    assert "VCM cm 0 0.825\n" in deck

    del variables["common_mode"]
    with pytest.raises(jinja2.UndefinedError):
        headroom.render("headroom_amplifier.sp.j2", variables, checks=[])


def test_threshold_deck():
    variables = headroom.condition_variables("ss_0C_1.1V", "ss", 0, 1.1, "wcs")
    variables.update(drain="1.05", width="1", length="0.13", target="7.692308e-07", step="1m")
    deck = headroom.render("headroom_threshold.sp.j2", variables, check=False)
    assert "XHOLD d g s s sg13_lv_pmos w=1u l=0.13u" in deck
    assert ".lib cornerRES.lib res_wcs" in deck and ".temp 0" in deck
    assert "meas dc vth when current=7.692308e-07 cross=1" in deck
    with pytest.raises(jinja2.UndefinedError):
        headroom.render("headroom_threshold.sp.j2", variables, check=True)
