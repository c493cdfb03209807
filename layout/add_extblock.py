"""Add EXTBlock over the poly resistors of a GDS that Magic wrote.

Magic's IHP SG13G2 output leaves out EXTBlock (111/0) on rppd, and without it
neither the kit's DRC deck nor a read back into Magic sees a resistor. The
block is grown 0.18 um around the resistor poly, as the kit's own PCell
draws it (Rppd.d), and merged where two blocks come closer than their
minimum space (EXTB.b).
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
MIN_SPACE_UM = 0.31


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    heads = poly.interacting(marker.sized(1))
    resistors = (heads + marker).merged()
    if resistors.is_empty():
        raise SystemExit(f"add_extblock: no poly resistor in {path}")
    grow = int(round(ENCLOSURE_UM / dbu))
    half_space = int(round(MIN_SPACE_UM / 2 / dbu)) + 1
    block = resistors.sized(grow).merged().sized(half_space).sized(-half_space)

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"add_extblock: {resistors.count()} resistor bodies, "
          f"{block.count()} EXTBlock shapes in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py LAYOUT.gds")
    add_extblock(sys.argv[1])
