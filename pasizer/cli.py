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
    from pasizer.layout import cell, loop, top

    cells = LAYOUT_CELLS if args.cell == "all" else (args.cell,)
    if args.netlist and len(cells) > 1:
        raise PasizerError("--netlist names the netlist of one cell; give --cell too")
    for name in cells:
        netlist = args.netlist or args.netlists / f"{name}.spice"
        if name == "pa_switch":
            paths = cell.write_layout_script(args.design, netlist, args.out)
        elif name == "duty_loop":
            paths = loop.write_layout_script(netlist, args.out)
        else:
            paths = top.write_layout_script(netlist, args.out)
        for path in paths:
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


def command_size(args):
    import shlex

    from pasizer import check_kit, sizing, units

    target = units.parse(args.pout, "power")
    vdd = units.parse(args.vdd, "voltage", bare_unit="V")
    freq = units.parse(args.freq, "frequency")
    design = design_file.load(args.design)
    check_kit(args.kit or design["kit"])
    sizing.check_ranges(vdd, freq, args.tables)
    allowed = sizing.check_allowed(args.allow_miss)

    words = ["--pout", args.pout, "--vdd", args.vdd, "--freq", args.freq] + (["--kit", args.kit] if args.kit else [])
    words += [word for rule in sorted(allowed) for word in ("--allow-miss", rule)]
    command = "pasizer size " + " ".join(shlex.quote(word) for word in words)
    result = sizing.Sizer(target, vdd, freq, design, args.tables, allowed).size()
    data = sizing.updated_design(design, result, target, vdd, freq, command, allowed)
    design_file.validate(data)

    for line in sizing.table_lines(result, target, allowed):
        print(line)
    out = args.out or args.design
    sizing.write_design(data, out)
    print(f"wrote {out}")
    print(f"wrote {sizing.plot(result, args.plot)}")


def command_power(args):
    from pasizer import ngspice, standing

    command = standing.COMMAND
    if args.design.resolve() != design_file.DEFAULT_PATH.resolve():
        command += f" --design {args.design}"
    if args.start.resolve() != standing.START_TABLE:
        command += f" --start {args.start}"
    if args.out:
        command += f" --out {args.out}"
    start = time.monotonic()
    design = design_file.load(args.design)
    version = ngspice.version()

    def report(corner, temp, reading):
        print(f"{corner} {temp} C: loop {reading.loop_on_ua:.3f} uA with DATA high, {reading.loop_off_ua:.3f} uA "
              f"with DATA low, control stage {reading.control_ua:.3f} uA")

    print("G1 is held low, so the sense inverters draw no crowbar current in these operating points")
    readings = standing.run(design, build=args.build, start_table=args.start, report=report)
    data = standing.updated_design(design, readings, command, version)
    for line in standing.table_lines(readings):
        print(line)
    out = args.out or args.design
    standing.write_design(data, out)
    print(f"wrote {out}")
    print(f"{len(readings)} operating-point runs under {args.build}, {time.monotonic() - start:.1f} s, "
          "one ngspice process at a time")


def command_check_guard(args):
    from pasizer import guard

    return guard.main([str(args.gds), "--cell", args.cell])


def joined_values(arguments):
    """`--pout -5dBm` as `--pout=-5dBm`, because argparse takes a leading minus for an option."""
    joined = []
    for word in arguments:
        if joined and joined[-1] in VALUE_OPTIONS and word.startswith("-"):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


VALUE_OPTIONS = ("--pout", "--vdd", "--freq")
LAYOUT_CELLS = ("pa_switch", "duty_loop", "ook_pa")  # the top cell reads the other two's abstracts
TABLES_FOLDER = Path(__file__).resolve().parent.parent / "tables"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pasizer", description="OOK PA sizing, netlists and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the cells' schematic netlists")
    netlist.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH)
    netlist.add_argument("--out", type=Path, default=Path("cells"))
    netlist.set_defaults(run=command_netlist)

    layout = commands.add_parser("layout", help="write the Magic Tcl that draws the cells")
    layout.add_argument("--cell", choices=LAYOUT_CELLS + ("all",), default="all",
                        help="one cell, or all three in order")
    layout.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH)
    layout.add_argument("--netlists", type=Path, default=Path("cells"), help="folder of the cells' netlists")
    layout.add_argument("--netlist", type=Path, help="the netlist of the one cell that --cell names")
    layout.add_argument("--out", type=Path, default=Path("build/layout"))
    layout.set_defaults(run=command_layout)

    tables = commands.add_parser("tables", help="sweep the lv MOS devices into the sizing tables")
    tables.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    tables.add_argument("--out", type=Path, default=Path("tables"))
    tables.set_defaults(run=command_tables)

    size = commands.add_parser("size", help="size the switch pair, the driver taper and the drain network")
    size.add_argument("--pout", required=True, help="output power at the slow corner, e.g. -5dBm or 0.3mW")
    size.add_argument("--vdd", required=True, help="supply, e.g. 1.2 or 1.2V")
    size.add_argument("--freq", required=True, help="carrier, e.g. 2.44GHz or 2440MHz")
    size.add_argument("--kit", help="process kit; the design file's when left out")
    size.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH,
                      help="design file read for the kit, the driver and the power figures")
    size.add_argument("--out", type=Path, help="where the sized design is written; the --design file when left out")
    size.add_argument("--plot", type=Path, default=Path("build/sizing/efficiency_vs_duty.png"))
    size.add_argument("--allow-miss", action="append", default=[], metavar="RULE",
                      help="write the best answer found although this rule (pout, share, envelope or range) "
                           "is missed; the miss is printed and kept in the design file; repeatable")
    size.add_argument("--tables", type=Path, default=TABLES_FOLDER, help="device tables of `pasizer tables`")
    size.set_defaults(run=command_size)

    power = commands.add_parser("power", help="read the standing VDDL current of the loop and the control stage")
    power.add_argument("--design", type=Path, default=design_file.DEFAULT_PATH,
                       help="design file whose cells are run; it must render the committed cells")
    power.add_argument("--out", type=Path, help="where the design is written; the --design file when left out")
    power.add_argument("--start", type=Path, default=Path("design/loop_start.csv"),
                       help="settled loop values per corner and temperature")
    power.add_argument("--build", type=Path, default=Path("build/power"), help="one folder per run under it")
    power.set_defaults(run=command_power)

    check_guard = commands.add_parser("check-guard", help="check the VSS guard ring around the duty loop in a GDS")
    check_guard.add_argument("gds", type=Path)
    check_guard.add_argument("--cell", default="duty_loop", help="cell the ring must enclose")
    check_guard.set_defaults(run=command_check_guard)

    arguments = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(joined_values(arguments))
    try:
        status = args.run(args)
    except PasizerError as error:
        print(f"pasizer: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
