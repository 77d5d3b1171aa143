"""Batch ngspice runs, one folder and one thread a run, with the kit's .spiceinit.

Decks print their figures as lines `RESULT name value`; a meas that fails leaves
the value empty, which `parse_results` keeps as None for the caller to judge.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from pasizer import PasizerError

KIT = "ihp-sg13g2"
RESULT_LINE = re.compile(r"^RESULT\s+(\S+)(?:\s+(.*))?$")


class SimulationError(PasizerError):
    """A run that did not give a figure: a crash, a failed meas or a garbled line."""


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"no .spiceinit in the kit: {path}")
    return path


def version():
    try:
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise SimulationError("cannot read the ngspice version")
    return match.group(0)


def run_deck(folder, deck_name, deck_text, files=None):
    """Write the deck and its side files into a fresh folder, run ngspice there, return stdout."""
    init = spiceinit()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / deck_name).write_text(deck_text)
    shutil.copy(init, folder / ".spiceinit")

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck_name], cwd=folder, env=env,
            capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    (folder / (Path(deck_name).stem + ".log")).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {completed.returncode})")
    return completed.stdout


def parse_results(log):
    """RESULT lines to a dict; a line with no value maps to None."""
    values = {}
    for line in log.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), (match.group(2) or "").strip()
        if name in values:
            raise SimulationError(f"measure {name} printed twice")
        if not text:
            values[name] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"measure {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"measure {name} is not finite: {text!r}")
        values[name] = value
    return values


def require(values, names):
    """The named figures, each a number; a missing or empty one fails."""
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise SimulationError("measures missing from the log: " + ", ".join(missing))
    return {name: values[name] for name in names}


def earlier_log(folder, deck_name, deck_text, files=None, finished=None):
    """The log of an earlier run in the folder whose deck and side files equal these, or None.

    finished: a text the log must hold, for a caller that tells a finished run from a stopped one.
    """
    folder = Path(folder)
    log = folder / (Path(deck_name).stem + ".log")
    expected = dict(files or {}, **{deck_name: deck_text})
    if not log.is_file():
        return None
    for name, text in expected.items():
        path = folder / name
        if not path.is_file() or path.read_text() != text:
            return None
    text = log.read_text()
    if finished is not None and finished not in text:
        return None
    return text
