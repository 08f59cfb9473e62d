"""Add the resistor marker layers that Magic leaves out of the kit's GDS.

Magic writes rppd and rhigh bodies without EXTBlock (111/0), and rhigh without nSD (7/0).
Usage: finish_gds.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_NM = 180  # Rppd.d and Rhi.e
CLOSE_NM = 160  # fills gaps under the EXTBlock space of 0.31 um between neighbours


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"finish_gds: {source} has {len(tops)} top cells")
    top = tops[0]

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    bodies = region(POLYRES)
    if bodies.is_empty():
        sys.exit(f"finish_gds: {source} holds no poly resistor")
    poly = region(GATPOLY).interacting(bodies) + bodies
    block = poly.sized(ENCLOSURE_NM + CLOSE_NM).merged().sized(-CLOSE_NM)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
