# =============================================================================
# flatten.py : flat copy of a GDS for extraction
# =============================================================================

# Magic extracts no resistor from the rppd and rhigh cells of its own GDS when
# it reads them back as subcells, so the layout is flattened first. The device
# cells' own terminal labels (D, G, S and the like) are removed before, because
# flat they would join every net that carries the same name.

import sys

import klayout.db as db


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    top.flatten(-1, True)
    layout.write(target)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: flatten.py SOURCE.gds TARGET.gds")
    sys.exit(main(sys.argv[1], sys.argv[2]))
