"""Add the EXTBlock layer that Magic leaves out around rppd resistors.

The kit's rule Rppd.d wants EXTBlock (111/0) to enclose the whole resistor
poly, heads included, by 0.18 um. Neighbouring segments of one array are
covered by a single block, since EXTB.b allows no gap under 0.31 um.
"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
MIN_SPACE = 0.31


def extblock(layout, cell):
    """EXTBlock for every resistor of cell, in database units."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly.interacting(bodies) + bodies).merged()
    grow = round(ENCLOSURE / layout.dbu)
    close = round(MIN_SPACE / 2 / layout.dbu) + 1
    return resistors.sized(grow).sized(close).sized(-close).merged(), bodies.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", help="default: rewrite the input")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise SystemExit(f"{args.gds}: {error}")
    if not layout.has_cell(args.cell):
        raise SystemExit(f"{args.gds}: no cell {args.cell}")
    cell = layout.cell(args.cell)
    blocks, bodies = extblock(layout, cell)
    if not bodies:
        raise SystemExit(f"{args.gds}: {args.cell} holds no rppd body (128/0)")
    cell.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(args.out or args.gds)
    print(f"{args.cell}: EXTBlock over {bodies} resistor bodies in {blocks.count()} blocks")


if __name__ == "__main__":
    sys.exit(main())
