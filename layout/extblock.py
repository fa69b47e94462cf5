# =============================================================================
# extblock.py : EXTBlock over the rppd resistors of a Magic GDS
# =============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock follows the resistor's own pSD (its poly grown by 0.18 um), and
# pieces closer than the 0.31 um EXTB.b space are merged as Magic merges pSD.
GROW_NM = 180
BRIDGE_NM = 155


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if marker.is_empty():
        sys.exit(f"{path}: no PolyRes, so no resistor to mark")
    block = (poly.interacting(marker) + marker).merged().sized(GROW_NM).sized(BRIDGE_NM).sized(-BRIDGE_NM)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)
    print(f"{path}: EXTBlock over {marker.count()} resistor bodies")


if __name__ == "__main__":
    main(sys.argv[1])
