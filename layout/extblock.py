# =============================================================================
# extblock.py : resistor marker layers that Magic leaves out of its GDS
# =============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# EXTBlock follows the resistor's own pSD (its poly grown by 0.18 um), and
# pieces closer than the 0.31 um EXTB.b space are merged as Magic merges pSD.
GROW_NM = 180
BRIDGE_NM = 155

# Magic writes rhigh exactly as rppd, so an rhigh is known only by the name
# of the generator's cell, and gets an nSD equal to its pSD (Rhi.b).
RHIGH_PREFIX = "rhigh_"


def flat(layout, top, layer, cell_prefix=""):
    region = db.Region()
    shapes = top.begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        if shapes.cell().name.startswith(cell_prefix):
            region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return region.merged()


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    marker = flat(layout, top, POLYRES)
    if marker.is_empty():
        sys.exit(f"{path}: no PolyRes, so no resistor to mark")
    poly = flat(layout, top, GATPOLY)
    block = (poly.interacting(marker) + marker).merged()
    block = block.sized(GROW_NM).sized(BRIDGE_NM).sized(-BRIDGE_NM)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())

    high = flat(layout, top, PSD, RHIGH_PREFIX)
    if not high.is_empty():
        top.shapes(layout.layer(*NSD)).insert(high)

    layout.write(path)
    print(f"{path}: EXTBlock over {marker.count()} resistor bodies, "
          f"nSD over {high.count()} rhigh")


if __name__ == "__main__":
    main(sys.argv[1])
