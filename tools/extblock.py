#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic, which leaves it out."""

import sys
from pathlib import Path

import klayout.db as db

GATPOLY, POLYRES, SALBLOCK, PSD, EXTBLOCK = (5, 0), (128, 0), (28, 0), (14, 0), (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d
CLOSE_UM = 0.2       # joins neighbouring segments, whose blocks would stand 0.34 um apart


def add_extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    poly = (region(GATPOLY) + region(POLYRES)).merged()
    bodies = region(POLYRES) & region(PSD) & region(SALBLOCK)
    resistors = poly.interacting(bodies)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    block = resistors.sized(grow).sized(close).sized(-close).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(str(path))
    return bodies.count(), block.count()


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"extblock.py: no GDS {path}", file=sys.stderr)
        return 1
    bodies, blocks = add_extblock(path)
    print(f"{path}: EXTBlock over {bodies} rppd bodies in {blocks} shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
