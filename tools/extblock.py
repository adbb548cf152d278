#!/usr/bin/env python3
"""Adds the EXTBlock layer over every rppd of a GDS that Magic wrote, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18  # Magic's own rule for EXTBlock, which its GDS output leaves empty
SPACE_UM = 0.31  # EXTB.b: gaps under this between resistors on a tight pitch are filled


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY))) + body
    resistors = poly.merged().interacting(body)
    close = round(SPACE_UM / 2 / layout.dbu)
    block = resistors.sized(round(GROW_UM / layout.dbu)).sized(close).sized(-close).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(argv[1])
    print(f"{argv[1]}: EXTBlock over {resistors.count()} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
