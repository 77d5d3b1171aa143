import math
import re
from pathlib import Path

import jinja2

from pasizer import PasizerError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
FINGER_MAX_UM = 10.0  # wider MOS devices are drawn, and so simulated, in equal fingers
# The driver's nodes switch at 2.4 GHz, so its devices are kept short and their wiring with them
DRIVER_FINGER_MAX_UM = 4.0
MIM_MAX_UM = 30.0     # the kit's generator draws no larger MIM plate
GRID_UM = 0.005


def finger_count(width_um, limit_um=FINGER_MAX_UM):
    """Fingers of a MOS device of this total width, none wider than the limit."""
    return max(1, math.ceil(width_um / limit_um - 1e-9))


def mim_units(width_um, length_um):
    """Equal MIM units, each within MIM_MAX_UM, whose plates add up to the width and length asked."""
    across = max(1, math.ceil(width_um / MIM_MAX_UM - 1e-9))
    along = max(1, math.ceil(length_um / MIM_MAX_UM - 1e-9))
    unit = (_on_grid(width_um / across), _on_grid(length_um / along))
    return [unit] * (across * along)


def _on_grid(size_um):
    return round(round(size_um / GRID_UM) * GRID_UM, 3)


def environment(folder):
    """A Jinja2 environment over one folder with the project's settings: StrictUndefined, trimmed blocks."""
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    env.filters["fingers"] = finger_count
    env.globals["mim_units"] = mim_units
    env.globals["driver_finger_um"] = DRIVER_FINGER_MAX_UM
    return env


# One environment for every template, so a missing variable always stops the render
ENVIRONMENT = environment(TEMPLATES)


def render(name, **variables):
    try:
        return ENVIRONMENT.get_template(name).render(**variables)
    except jinja2.UndefinedError as error:
        raise PasizerError(f"template {name}: undefined variable: {error}") from None


# NETLIST READING
# Only the subset the templates write: one .subckt, X instances with key=value sizes.
def parse_subckt(text, name):
    ports = None
    devices = []
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if words[1] == name:
                ports = words[2:]
                inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            return {"name": name, "ports": ports, "devices": devices}
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            devices.append({"name": words[0], "model": nodes[-1], "nodes": nodes[:-1], "params": params})
            continue
        raise PasizerError(f"netlist line {number} is not understood: {raw}")
    if ports is None:
        raise PasizerError(f"netlist has no subcircuit {name}")
    raise PasizerError(f"subcircuit {name} has no .ends")


def value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise PasizerError(f"size '{text}' is not in microns")
    return float(match.group(1))
