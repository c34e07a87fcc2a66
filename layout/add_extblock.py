#!/usr/bin/env python3
"""Add EXTBlock over the rppd resistors of a GDS written by Magic: add_extblock.py IN OUT"""

import sys

import klayout.db as kdb

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d wants 0.18 um of EXTBlock around the whole resistor poly, heads included. Bars of one island
# stand 0.48 um apart, which would leave slots narrower than EXTB.b allows, so the blocks are merged.
ENCLOSURE = 0.18
MERGE = 0.2


def main(source, target):
    layout = kdb.Layout()
    layout.read(source)
    top = layout.top_cell()
    to_dbu = lambda um: int(round(um / layout.dbu))

    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = kdb.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly + marker).merged().interacting(marker)
    if resistors.is_empty():
        sys.exit(f"{source}: no rppd found")

    block = resistors.sized(to_dbu(ENCLOSURE)).sized(to_dbu(MERGE)).sized(-to_dbu(MERGE))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"{target}: EXTBlock over {resistors.count()} resistors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
