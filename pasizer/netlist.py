from pathlib import Path

from pasizer import design as design_file
from pasizer.spice import render

CELLS = {"pa_switch": "cells/pa_switch.spice.j2"}


def render_cell(cell, design, design_path):
    template = CELLS[cell]
    return render(
        template,
        template=f"templates/{template}",
        design_path=str(design_path),
        switch=design["switch"],
        driver=design["driver"],
        nand=design["nand"],
        control=design["control"],
        cascode_bias=design["cascode_bias"],
    )


def write_cells(design_path=design_file.DEFAULT_PATH, out_dir=Path("cells")):
    design = design_file.load(design_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = out_dir / f"{cell}.spice"
        path.write_text(render_cell(cell, design, design_path))
        written.append(path)
    return written
