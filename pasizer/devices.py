import re
from dataclasses import dataclass
from pathlib import Path

from pasizer import PasizerError
from pasizer.spice import parse_subckt

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("rppd", "cap_cmim")
GROUND_NETS = ("0", "vss", "gnd")
TOP_CELL = "ook_pa"


@dataclass(frozen=True)
class Device:
    path: str  # ngspice instance path, e.g. xblock.xpa.xm1
    model: str
    drain: str
    source: str

    @property
    def vds(self):
        """ngspice expression for |Vds| over a transient."""
        if self.drain == self.source:
            return "0"
        if self.source == "0":
            return f"abs(v({self.drain}))"
        if self.drain == "0":
            return f"abs(v({self.source}))"
        return f"abs(v({self.drain})-v({self.source}))"


def subcircuits(files):
    """Parsed subcircuits keyed by name; each file name is its cell's name."""
    return {Path(name).stem: parse_subckt(text, Path(name).stem) for name, text in files.items()}


def _net(name, prefix, mapping):
    if name in mapping:
        return mapping[name]
    if name.lower() in GROUND_NETS:
        return "0"
    return f"{prefix}.{name}".lower()


def _flatten(cells, cell, prefix, mapping):
    found = []
    for instance in cells[cell]["devices"]:
        model, nodes = instance["model"], instance["nodes"]
        path = f"{prefix}.{instance['name']}".lower()
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise PasizerError(f"{path}: a MOS device needs four nodes, has {len(nodes)}")
            drain, _, source, _ = (_net(node, prefix, mapping) for node in nodes)
            found.append(Device(path, model, drain, source))
        elif model in PASSIVE_MODELS:
            continue
        elif model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(nodes):
                raise PasizerError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = {port: _net(node, prefix, mapping) for port, node in zip(ports, nodes)}
            found += _flatten(cells, model, path, inner)
        else:
            raise PasizerError(f"{path}: no subcircuit or known model {model}")
    return found


def schematic_count(files, top=TOP_CELL):
    """MOS count read from the netlist text line by line, each cell weighted by its instances under the top."""
    pattern = re.compile(r"^\s*x\S*\s.*\s(" + "|".join(MOS_MODELS) + r")(\s|$)", re.IGNORECASE)
    own = {Path(name).stem: sum(bool(pattern.match(line)) for line in text.splitlines())
           for name, text in files.items()}
    usage = {}
    for line in files[f"{top}.spice"].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] in own:
            usage[words[-1]] = usage.get(words[-1], 0) + 1
    return own[top] + sum(own[cell] * count for cell, count in usage.items())


def mos_devices(files, instance, nets, top=TOP_CELL):
    """Every MOS device under `instance` of the top cell, whose ports connect to `nets` in order."""
    cells = subcircuits(files)
    if top not in cells:
        raise PasizerError(f"no subcircuit {top} among {', '.join(sorted(cells))}")
    ports = cells[top]["ports"]
    if len(ports) != len(nets):
        raise PasizerError(f"{len(nets)} nets for the {len(ports)} ports of {top}")
    mapping = {port: "0" if str(net).lower() in GROUND_NETS else str(net).lower() for port, net in zip(ports, nets)}
    devices = _flatten(cells, top, instance.lower(), mapping)
    expected = schematic_count(files, top)
    if len(devices) != expected:
        raise PasizerError(f"flattened {len(devices)} MOS devices, the netlists hold {expected}")
    return devices


def saved_nets(devices):
    """Drain and source nets to save for the Vds figures, ground left out."""
    return sorted({net for device in devices for net in (device.drain, device.source)} - {"0"})
