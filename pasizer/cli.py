import argparse
import sys
import time
from pathlib import Path

from pasizer import PasizerError
from pasizer import design as design_file


def command_netlist(args):
    from pasizer.netlist import write_cells

    for path in write_cells(args.design, args.out):
        print(f"wrote {path}")


def command_layout(args):
    from pasizer.layout.cell import write_layout_script

    for path in write_layout_script(args.design, args.netlist, args.out):
        print(f"wrote {path}")


def command_tables(args):
    from pasizer import tables

    command = f"pasizer tables --workers {args.workers}"
    if args.out.resolve() != tables.TABLES:
        command += f" --out {args.out}"
    start = time.monotonic()
    paths = tables.build(out=args.out, workers=args.workers, command=command)
    size = sum(path.stat().st_size for path in paths)
    for path in paths:
        print(f"wrote {path}")
    print(f"{len(paths)} files, {size / 1e6:.2f} MB, {time.monotonic() - start:.1f} s on {args.workers} workers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pasizer", description="OOK PA sizing, netlists and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the cells' schematic netlists")
    netlist.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH)
    netlist.add_argument("--out", type=Path, default=Path("cells"))
    netlist.set_defaults(run=command_netlist)

    layout = commands.add_parser("layout", help="write the Magic Tcl that draws pa_switch")
    layout.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH)
    layout.add_argument("--netlist", type=Path, default=Path("cells/pa_switch.spice"))
    layout.add_argument("--out", type=Path, default=Path("build/layout"))
    layout.set_defaults(run=command_layout)

    tables = commands.add_parser("tables", help="sweep the lv MOS devices into the sizing tables")
    tables.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    tables.add_argument("--out", type=Path, default=Path("tables"))
    tables.set_defaults(run=command_tables)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except PasizerError as error:
        print(f"pasizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
