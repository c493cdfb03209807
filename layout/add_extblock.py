"""EXTBlock for Magic's poly resistors"""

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
    # Magic writes rppd without EXTBlock (111/0). The kit's DRC deck passes it
    # all the same, but LVS reads the GDS back into Magic and finds no
    # resistor. Grow the block 0.18 um around body and heads (Rppd.d), and
    # close gaps under its minimum space (EXTB.b).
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
