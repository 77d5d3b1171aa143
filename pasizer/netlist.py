from pathlib import Path

from pasizer import design as design_file
from pasizer.spice import render

CELLS = {
    "pa_switch": "cells/pa_switch.spice.j2",
    "duty_loop": "cells/duty_loop.spice.j2",
    "ook_pa": "cells/ook_pa.spice.j2",
}


def cell_variables(cell, design):
    if cell == "pa_switch":
        return {name: design[name] for name in ("switch", "driver", "nand", "control", "cascode_bias")}
    if cell == "duty_loop":
        return {"cell": design["loop"]}
    return {"top": design["top"]}


def render_cell(cell, design, design_path):
    template = CELLS[cell]
    return render(template, template=f"templates/{template}", design_path=str(design_path),
                  **cell_variables(cell, design))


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
