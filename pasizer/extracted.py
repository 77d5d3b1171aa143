"""The extracted cells in the project's own study decks, which are written for the schematic."""

import re
import subprocess
from pathlib import Path

from pasizer import PasizerError
from pasizer.netlist import CELLS
from pasizer.spice import ROOT, parse_subckt, value_um

EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells"
CAPACITOR = "cap_cmim"


def cell_files(folder=EXTRACTED):
    """Netlists of `signoff extract`, keyed by the file names that the study decks include."""
    files = {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.exists():
            raise PasizerError(f"{path} is missing; run `signoff extract signoff/ook_pa.toml {cell}`")
        files[f"{cell}.spice"] = path.read_text()
    return files


def committed_cells(commit):
    """The cells/*.spice of a commit, those a layout of that commit was drawn from, keyed by file name."""
    files = {}
    for cell in CELLS:
        shown = subprocess.run(["git", "show", f"{commit}:cells/{cell}.spice"], cwd=ROOT, capture_output=True,
                               text=True)
        if shown.returncode != 0:
            raise PasizerError(f"no cells/{cell}.spice at commit {commit}")
        files[f"{cell}.spice"] = shown.stdout
    return files


def schematic_cells(folder=SCHEMATIC):
    return {cell: parse_subckt((Path(folder) / f"{cell}.spice").read_text(), cell) for cell in CELLS}


# NAMES
def flat_net(cells, cell, path):
    """Name in the flat extracted cell of a schematic net below it: xloop.f is xloop_f, xloop.vctrl is vctrl."""
    parts = path.lower().split(".")
    if len(parts) == 1:
        return parts[0]
    device = _device(cells, cell, parts[0])
    if device["model"] not in cells:
        raise PasizerError(f"{path}: {parts[0]} in {cell} is a {device['model']}, not a cell of the project")
    inner = flat_net(cells, device["model"], ".".join(parts[1:]))
    ports = [port.lower() for port in cells[device["model"]]["ports"]]
    if inner in ports:
        return device["nodes"][ports.index(inner)].lower()
    return f"{parts[0]}_{inner}"


def _device(cells, cell, name):
    for device in cells[cell]["devices"]:
        if device["name"].lower() == name:
            return device
    raise PasizerError(f"no instance {name} in {cell}")


def capacitors(text):
    """(instance, top-plate net, w, l) of every cap_cmim in an extracted netlist, rc pieces joined to their net."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][:1].lower() == "x" and words[3] == CAPACITOR:
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            found.append((words[0].lower(), words[1].split("__")[0].lower(), sizes.get("w"), sizes.get("l")))
    return found


def capacitor_node(cells, extracted, cell, path):
    """Extracted inner node of a schematic MIM, given as xloop.xcv1 below the cell: the units on the
    same top-plate net are taken in netlist order on both sides."""
    parts = path.lower().split(".")
    parent = cell
    for part in parts[:-1]:
        parent = _device(cells, parent, part)["model"]
    device = _device(cells, parent, parts[-1])
    if device["model"] != CAPACITOR:
        raise PasizerError(f"{path} in {cell} is not a {CAPACITOR}")
    prefix = ".".join(parts[:-1])
    top = device["nodes"][0]
    net = flat_net(cells, cell, f"{prefix}.{top}" if prefix else top)
    ours = [item for item in cells[parent]["devices"] if item["model"] == CAPACITOR and item["nodes"][0] == top]
    theirs = [item for item in capacitors(extracted[f"{cell}.spice"]) if item[1] == net]
    if len(ours) != len(theirs):
        raise PasizerError(f"{len(ours)} MIM units on {net} in the schematic of {cell}, {len(theirs)} extracted")
    index = ours.index(device)
    drawn = (value_um(theirs[index][2]), value_um(theirs[index][3]))
    if any(abs(a - b) > 1e-6 for a, b in zip(drawn, (value_um(device["params"]["w"]), value_um(device["params"]["l"])))):
        raise PasizerError(f"{path}: the extracted MIM {theirs[index][0]} is {drawn[0]:g} by {drawn[1]:g} um")
    return theirs[index][0]


def rewrite(deck, instances, cells, extracted):
    """A study deck with its hierarchical probes and starts moved onto the flat extracted cells.

    instances maps the deck's instance names to the cells they hold (xblock: ook_pa). A name like
    xblock.xloop.f becomes xblock.xloop_f, and a MIM's inner node xblock.xloop.xcv1.1 becomes that of its
    extracted unit. Device probes such as @m.xblock... are refused, because extraction renumbers devices.
    """
    names = "|".join(re.escape(name) for name in instances)
    if re.search(rf"@\w*\.?(?:{names})\.", deck, re.IGNORECASE):
        raise PasizerError("the deck probes a device inside an extracted cell, whose devices are renumbered")

    def moved(match):
        instance, path = match.group(1), match.group(2)
        cell = instances[instance.lower()]
        parts = path.lower().split(".")
        if len(parts) == 1:
            return match.group(0)
        if parts[-1] == "1" and len(parts) >= 2 and _is_capacitor(cells, cell, parts[:-1]):
            return f"{instance}.{capacitor_node(cells, extracted, cell, '.'.join(parts[:-1]))}.1"
        return f"{instance}.{flat_net(cells, cell, path)}"

    pattern = rf"\b({names})\.([A-Za-z0-9_.]*[A-Za-z0-9_])"
    rewritten = re.sub(pattern, moved, deck, flags=re.IGNORECASE)
    # ngspice passes over an .ic on a node it does not have, so a start the layout lacks would be 0 V unnoticed
    known = {instance.lower(): _names(extracted[f"{cell}.spice"]) for instance, cell in instances.items()}
    starts = "\n".join(line for line in rewritten.splitlines() if line.lower().startswith((".ic", ".nodeset")))
    missing = sorted({f"{instance}.{path}" for instance, path in re.findall(pattern, starts, re.IGNORECASE)
                      if path.lower().removesuffix(".1") not in known[instance.lower()]})
    if missing:
        raise PasizerError(f"the deck starts nodes that are not in the extracted netlist: {', '.join(missing)}")
    return rewritten


def _names(text):
    """Every node and instance name of a netlist, in lower case."""
    return {word.lower() for line in text.splitlines() if not line.lstrip().startswith("*")
            for word in line.split() if "=" not in word}


def _is_capacitor(cells, cell, parts):
    parent = cell
    try:
        for part in parts[:-1]:
            parent = _device(cells, parent, part)["model"]
            if parent not in cells:
                return False
        return _device(cells, parent, parts[-1])["model"] == CAPACITOR
    except PasizerError:
        return False
