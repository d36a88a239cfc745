# ============================================================================
# extblock.py  --  add EXTBlock over the pump's rppd resistors
# ============================================================================
# Magic's GDS leaves EXTBlock (111/0) off its rppd bodies, and without it the
# kit's LVS sees no resistor.  The layer covers each resistor's poly, heads
# included, grown by 0.18 um as in Magic's own output rules.
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    added = 0
    for cell in layout.each_cell():
        markers = db.Region(cell.shapes(marker))
        if markers.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(markers)
        for body in (heads + markers).merged().each():
            cell.shapes(block).insert(body.bbox().enlarged(grow, grow))
            added += 1
    if added == 0:
        sys.exit(f"extblock: no rppd resistor found in {path}")
    layout.write(path)
    print(f"extblock: {added} resistors covered in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
