"""Study runs on the extracted cells next to the schematic ones, and the table of both in extracted.md."""

import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from pasizer import PasizerError, extracted
from pasizer.netlist import CELLS
from pasizer.spice import ROOT

COMMITTED = ROOT / "cells"
# KLU takes about a quarter of the time of SPARSE, ngspice's default, on the flat extracted ook_pa, so both sides
# of a comparison run on it
SOLVER = "klu"
FOLDER_COMMIT = re.compile(r"extracted_([0-9a-fA-F]{7,40})")
TWO_NODE = {"r", "c"}  # wire R and C of the extraction: name, two nets, value


@dataclass(frozen=True)
class Rendered:
    """Schematic cell files on the schematic side of a comparison, keyed by the file names the decks include."""
    files: dict
    solver: str = SOLVER

    def __getitem__(self, name):
        return self.files[name]

    def with_file(self, name, text):
        if name not in self.files:
            raise PasizerError(f"no {name} among the rendered cells")
        return replace(self, files=dict(self.files, **{name: text}))


@dataclass(frozen=True)
class Extracted(Rendered):
    """Flat netlists of `signoff extract`."""
    folder: Path = None
    commit: str = ""  # of the layout that was extracted

    @property
    def name(self):
        return relative(self.folder)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def load(folder, commit=None):
    folder = Path(folder)
    files = extracted.cell_files(folder)
    for cell in CELLS:
        check_netlist(files[f"{cell}.spice"], cell, folder / f"{cell}.spice")
    return Extracted(files, folder=folder, commit=layout_commit(folder, commit))


def layout_commit(folder, given=None):
    """The commit the layout came from: given, or read from a folder named like extracted_84ff154."""
    if given is None:
        match = FOLDER_COMMIT.fullmatch(Path(folder).resolve().name)
        if not match:
            raise PasizerError(f"{folder}: the folder name carries no commit; give it with --layout-commit")
        given = match.group(1)
    try:
        found = subprocess.run(["git", "rev-parse", "--verify", "--quiet", "--short", f"{given}^{{commit}}"],
                               cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PasizerError(f"cannot run git: {error}") from None
    if found.returncode != 0 or not found.stdout.strip():
        raise PasizerError(f"{given} is not a commit of this repository")
    return found.stdout.strip()


def check_netlist(text, cell, path="netlist"):
    """Fails on anything but one flat subcircuit of X devices and two-node R and C."""
    lines = [(number, raw.split()) for number, raw in enumerate(text.splitlines(), 1)
             if raw.strip() and not raw.lstrip().startswith("*")]
    if not lines or lines[0][1][:2] != [".subckt", cell]:
        raise PasizerError(f"{path}: does not open with .subckt {cell}")
    if lines[-1][1][0].lower() != ".ends" or lines[-1][1][1:] not in ([], [cell]):
        raise PasizerError(f"{path}: does not close with .ends {cell}")
    for number, words in lines[1:-1]:
        head = words[0][0].lower()
        if head in TWO_NODE and len(words) == 4 and _number(words[3]):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        settings = [word.split("=", 1) for word in words[1:] if "=" in word]
        if head == "x" and len(nodes) >= 3 and all(key and value for key, value in settings):
            continue
        raise PasizerError(f"{path} line {number} is not understood: {' '.join(words)}")
    if not any(words[0][0].lower() == "x" for _, words in lines[1:-1]):
        raise PasizerError(f"{path}: no device in {cell}")


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# DECKS
def prepare(deck, files, instances):
    """A rendered deck and its cell files. On either side of a comparison the deck takes the solver, and on
    extracted cells its hierarchical names move onto the flat ones."""
    if isinstance(files, Extracted):
        deck = extracted.rewrite(deck, instances, extracted.schematic_cells(), files.files)
    if isinstance(files, Rendered):
        title, _, rest = deck.partition("\n")
        return f"{title}\n.options {files.solver}\n{rest}", dict(files.files)
    return deck, files


def with_file(files, name, text):
    """A copy of cell files, plain, rendered or extracted, with one file replaced."""
    if isinstance(files, Rendered):
        return files.with_file(name, text)
    return dict(files, **{name: text})


def committed_differences(files, folder=COMMITTED):
    """Names of the cell files that differ from the committed cells/*.spice, from which the layout was drawn."""
    differ = []
    for cell in CELLS:
        name = f"{cell}.spice"
        path = Path(folder) / name
        if not path.is_file():
            raise PasizerError(f"{path} is missing")
        if files.get(name) != path.read_text():
            differ.append(name)
    return differ


def check_committed(files, folder=COMMITTED):
    differ = committed_differences(files, folder)
    if differ:
        raise PasizerError(f"the rendered {', '.join(differ)} differ from the committed cells; run `pasizer "
                           "netlist` or compare a candidate that renders the committed cells")


def meter_vddl(netlist, source, node):
    """ook_pa with a 0 V source between its VDDL filter resistor and VDDL, schematic or extracted."""
    lines = netlist.splitlines()
    found = [k for k, line in enumerate(lines) if _vddl_resistor(line.split())]
    if len(found) != 1:
        raise PasizerError(f"expected one VDDL resistor (rppd from VDD to VDDL) in ook_pa, found {len(found)}")
    if re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", netlist, re.IGNORECASE):
        raise PasizerError(f"ook_pa already has a net {node}")
    k = found[0]
    words = lines[k].split()
    vddl = words[2]
    words[2] = node
    lines[k] = " ".join(words)
    lines.insert(k + 1, f"{source} {node} {vddl} 0")
    return "\n".join(lines) + "\n"


def _vddl_resistor(words):
    if not words or words[0][0].lower() != "x":
        return False
    nodes = [word for word in words[1:] if "=" not in word]
    nets = [node.split("__")[0].lower() for node in nodes[:2]]
    return len(nodes) >= 4 and nodes[-1].lower() == "rppd" and nets == ["vdd", "vddl"]


# REPORT
@dataclass(frozen=True)
class Figure:
    name: str
    limit: str  # empty for a figure given for information
    schematic: str
    extracted: str
    schematic_ok: object  # True, False, or None for information
    extracted_ok: object

    def __post_init__(self):
        # A rule written with numpy gives numpy booleans, which `is False` would not catch
        for field in ("schematic_ok", "extracted_ok"):
            found = getattr(self, field)
            if found is not None:
                object.__setattr__(self, field, bool(found))


def verdict(ok):
    return {True: "meets", False: "misses", None: "information"}[ok]


def value(number, digits, unit_scale=1.0, sign=False):
    if number is None:
        return "-"
    return f"{number * unit_scale:+.{digits}f}" if sign else f"{number * unit_scale:.{digits}f}"


def misses(figures):
    return [figure for figure in figures if figure.extracted_ok is False]


def write(path, title, command, version, layout, source, method, figures, not_run):
    """extracted.md: header, method, the figure table, the misses and what was not run."""
    lines = [
        f"# {title}",
        "",
        f"Generated by `{command}` with {version}, on the extracted netlists in {layout.name} (layout of commit "
        f"{layout.commit}) and on the schematic cells rendered from design/ook_pa.json at commit {source}. "
        f"Edits are overwritten. Both sides run on ngspice's {layout.solver.upper()} solver."
        + (" With `--reuse` the log of an earlier run is read wherever its folder holds the same deck and cell "
           "files." if "--reuse" in command.split() else ""),
        "",
    ]
    for paragraph in method:
        lines += [paragraph, ""]
    lines += [
        "## Figures at tt 27 C",
        "",
        "| figure | limit | schematic | extracted | schematic verdict | extracted verdict |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {f.name} | {f.limit or 'none, for information'} | {f.schematic} | {f.extracted} "
              f"| {verdict(f.schematic_ok)} | {verdict(f.extracted_ok)} |" for f in figures]
    lines += ["", "## Misses", ""]
    missed = misses(figures)
    if missed:
        for figure in missed:
            also = " The schematic misses it too." if figure.schematic_ok is False else ""
            found = "no value extracted" if figure.extracted == "-" else f"{figure.extracted} extracted"
            lines.append(f"- {figure.name}: {found} against {figure.schematic} on the schematic, limit "
                         f"{figure.limit}.{also}")
    else:
        lines.append("No figure with a limit misses it on the extracted netlists.")
    lines += ["", "## Not run on the extracted netlists", ""]
    lines += [f"- {text}" for text in not_run] if not_run else ["Every tt 27 C case of the study ran."]
    Path(path).write_text("\n".join(lines) + "\n")
