import json
import math
from pathlib import Path

from pasizer import PasizerError, check_kit

DEFAULT_PATH = Path("design/ook_pa.json")

# SCHEMA
# Each entry is a dotted key and the kind of value it must hold.
SCHEMA = {
    "kit": "text",
    "vdd_v": "size",
    "freq_hz": "size",
    "switch.w1_um": "size",
    "switch.w2_um": "size",
    "switch.l_um": "size",
    "switch.fingers1": "count",
    "switch.fingers2": "count",
    "driver.wn_um": "stages",
    "driver.wp_um": "stages",
    "driver.l_um": "size",
    "control.wn_um": "size",
    "control.ln_um": "size",
    "control.r_w_um": "size",
    "control.r_l_um": "size",
    "control.mirror_wp_um": "size",
    "control.rise_wp_um": "size",
    "control.mirror_l_um": "size",
    "control.c_w_um": "size",
    "control.c_l_um": "size",
    "nand.wn_um": "size",
    "nand.wp_um": "size",
    "nand.l_um": "size",
    "cascode_bias.r_w_um": "size",
    "cascode_bias.r_l_um": "size",
    "cascode_bias.c_w_um": "size",
    "cascode_bias.c_l_um": "size",
    "loop.bias.load_w_um": "size",
    "loop.bias.load_l_um": "size",
    "loop.bias.diode_w_um": "size",
    "loop.bias.diode_l_um": "size",
    "loop.bias.mirror_w_um": "size",
    "loop.bias.mirror_l_um": "size",
    "loop.sense.wp_um": "inverters",
    "loop.sense.wn_um": "inverters",
    "loop.sense.l_um": "size",
    "loop.filter.r_w_um": "size",
    "loop.filter.r_l_um": "size",
    "loop.filter.c_w_um": "size",
    "loop.filter.c_l_um": "size",
    "loop.reference.w_um": "size",
    "loop.reference.l_um": "size",
    "loop.reference.count": "ladder",
    "loop.clamp_reference.count": "ladder",
    "loop.buffer.tail_w_um": "size",
    "loop.buffer.tail_l_um": "size",
    "loop.buffer.pair_w_um": "size",
    "loop.buffer.pair_l_um": "size",
    "loop.buffer.mirror_w_um": "size",
    "loop.buffer.mirror_l_um": "size",
    "loop.data_inverter.wp_um": "size",
    "loop.data_inverter.wn_um": "size",
    "loop.data_inverter.l_um": "size",
    "loop.hold.vctrl_w_um": "size",
    "loop.hold.filter_w_um": "size",
    "loop.hold.l_um": "size",
    "loop.amplifier.tail_w_um": "size",
    "loop.amplifier.tail_l_um": "size",
    "loop.amplifier.pair_w_um": "size",
    "loop.amplifier.pair_l_um": "size",
    "loop.amplifier.sink_w_um": "size",
    "loop.amplifier.sink_l_um": "size",
    "loop.amplifier.source_w_um": "size",
    "loop.amplifier.source_l_um": "size",
    "loop.vctrl_cap.c_w_um": "size",
    "loop.vctrl_cap.c_l_um": "size",
    "loop.clamp.tail_w_um": "size",
    "loop.clamp.tail_l_um": "size",
    "loop.clamp.pair_w_um": "size",
    "loop.clamp.pair_l_um": "size",
    "loop.clamp.mirror_w_um": "size",
    "loop.clamp.mirror_l_um": "size",
    "loop.clamp.inverter_wp_um": "size",
    "loop.clamp.inverter_wn_um": "size",
    "loop.clamp.inverter_l_um": "size",
    "loop.clamp.switch_w_um": "size",
    "loop.clamp.switch_l_um": "size",
    "loop.clamp.sink_w_um": "size",
    "loop.clamp.sink_l_um": "size",
    "top.vddl.r_w_um": "size",
    "top.vddl.r_l_um": "size",
    "top.vddl.gate_w_um": "size",
    "top.vddl.gate_l_um": "size",
    "top.vddl.gate_count": "units",
    "top.vdd.gate_w_um": "size",
    "top.vdd.gate_l_um": "size",
    "top.vdd.gate_count": "units",
}

# STANDING CURRENTS
# Written by `pasizer power`; a design without them is accepted, and one with them must hold all of them
STANDING_CONDITIONS = tuple(f"{corner}_{temp}" for corner in ("tt", "ss", "ff") for temp in (0, 27, 85))
STANDING_KEYS = ("loop_on_ua", "loop_off_ua", "control_ua")
STANDING_NOMINAL = "tt_27"
LOOP_BIAS_TOLERANCE_UA = 1e-6


def _lookup(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise PasizerError(f"design file: key '{key}' is missing")
        node = node[part]
    return node


def _check_size(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PasizerError(f"design file: '{key}' must be a number, not {value!r}")
    if value <= 0:
        raise PasizerError(f"design file: '{key}' must be positive, not {value!r}")


def _check_standing(data):
    power = data.get("power")
    if not isinstance(power, dict) or "standing" not in power:
        return
    standing = power["standing"]
    if not isinstance(standing, dict):
        raise PasizerError(f"design file: 'power.standing' must map conditions to currents, not {standing!r}")
    unknown = sorted(set(standing) - set(STANDING_CONDITIONS))
    if unknown:
        raise PasizerError(f"design file: 'power.standing' has an unknown condition {', '.join(unknown)}")
    for condition in STANDING_CONDITIONS:
        figures = _lookup(data, f"power.standing.{condition}")
        if not isinstance(figures, dict):
            raise PasizerError(f"design file: 'power.standing.{condition}' must hold "
                               f"{', '.join(STANDING_KEYS)}, not {figures!r}")
        unknown = sorted(set(figures) - set(STANDING_KEYS))
        if unknown:
            raise PasizerError(f"design file: 'power.standing.{condition}' has an unknown figure {', '.join(unknown)}")
        for key in STANDING_KEYS:
            _check_size(f"power.standing.{condition}.{key}", _lookup(data, f"power.standing.{condition}.{key}"))
    bias = _lookup(data, "power.loop_bias_ua")
    _check_size("power.loop_bias_ua", bias)
    nominal = standing[STANDING_NOMINAL]["loop_on_ua"]
    if abs(bias - nominal) > LOOP_BIAS_TOLERANCE_UA:
        raise PasizerError(f"design file: 'power.loop_bias_ua' is {bias!r}, not the loop's {STANDING_NOMINAL} "
                           f"figure with DATA high in 'power.standing' ({nominal!r})")


def validate(data):
    if not isinstance(data, dict):
        raise PasizerError("design file: the top level must be an object")
    for key, kind in SCHEMA.items():
        value = _lookup(data, key)
        if kind == "text":
            if not isinstance(value, str) or not value:
                raise PasizerError(f"design file: '{key}' must be a name, not {value!r}")
        elif kind == "size":
            _check_size(key, value)
        elif kind == "count":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise PasizerError(f"design file: '{key}' must be a whole number of fingers, not {value!r}")
        elif kind == "stages":
            # Stage 1 is inverted by the NAND ahead of it, so an odd count keeps G1 in phase with RF_IN
            if not isinstance(value, list) or len(value) < 3 or len(value) % 2 == 0:
                raise PasizerError(f"design file: '{key}' must list an odd number of stage widths, three or more")
            for index, item in enumerate(value):
                _check_size(f"{key}[{index}]", item)
        elif kind == "inverters":
            # An even count keeps the sense output in phase with G1
            if not isinstance(value, list) or len(value) != 2:
                raise PasizerError(f"design file: '{key}' must list the widths of the two sense inverters")
            for index, item in enumerate(value):
                _check_size(f"{key}[{index}]", item)
        elif kind == "units":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise PasizerError(f"design file: '{key}' must be a whole number of devices, one or more, not {value!r}")
        elif kind == "ladder":
            if isinstance(value, bool) or not isinstance(value, int) or value < 2:
                raise PasizerError(f"design file: '{key}' must be a whole number of PMOS, two or more, not {value!r}")
    _check_standing(data)
    if len(data["driver"]["wn_um"]) != len(data["driver"]["wp_um"]):
        raise PasizerError("design file: 'driver.wn_um' and 'driver.wp_um' list different numbers of stages")
    check_kit(data["kit"])
    return data


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PasizerError(f"design file {path} does not exist") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PasizerError(f"design file {path} is not valid JSON: {error}") from None
    return validate(data)
