import argparse
import sys

from pasizer import PasizerError

POLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2


def add_extblock(source, target):
    """Cover the body and heads of every rppd that Magic wrote with EXTBlock."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise PasizerError(f"cannot read {source}: {error}") from None
    poly = layout.find_layer(*POLY)
    marker = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if poly is None:
            raise PasizerError(f"{cell.name} has no poly")
        body = db.Region(cell.begin_shapes_rec(poly))
        if body.is_empty():
            raise PasizerError(f"{cell.name} has no poly")
        cell.shapes(marker).insert(body.bbox().enlarged(margin, margin))
        marked += 1
    if marked == 0:
        raise PasizerError(f"{source} holds no rppd cell to mark")
    layout.write(str(target))
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description="add EXTBlock to the rppd cells of a Magic GDS")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        count = add_extblock(args.source, args.target)
    except PasizerError as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 2
    print(f"extblock: marked {count} rppd cell(s) in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
