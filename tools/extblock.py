#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd in the top cell of a GDS that Magic wrote, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)      # each rppd body, which Magic writes apart from GatPoly
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    dbu = layout.dbu
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly.interacting(bodies) + bodies).merged()

    # grown 0.18 um past the whole resistor, as Magic's own rule for the layer, then gaps under
    # 0.31 um closed so that neighbouring segments share one shape
    grow = round(0.18 / dbu)
    close = round(0.155 / dbu)
    block = resistors.sized(grow).sized(close).sized(-close).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(argv[1])
    print(f"{argv[1]}: EXTBlock over {bodies.count()} rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
