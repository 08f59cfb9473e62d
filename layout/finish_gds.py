"""Add the resistor marker layers that Magic leaves out of the kit's GDS.

Magic writes rppd and rhigh bodies without EXTBlock (111/0), and rhigh without nSD (7/0). The
rhigh bodies come from a list written beside the GDS, one rectangle in um per line.
Usage: finish_gds.py IN.gds RHIGH_LIST OUT.gds
"""

import sys

import klayout.db as db

GATPOLY, ACTIV, PSD, NSD, POLYRES, EXTBLOCK = (5, 0), (1, 0), (14, 0), (7, 0), (128, 0), (111, 0)
ENCLOSURE_NM = 180  # Rppd.d and Rhi.e
CLOSE_NM = 160  # fills gaps under the EXTBlock space of 0.31 um between neighbours


def main(source, rhigh_list, target):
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
    top.shapes(layout.layer(*EXTBLOCK)).insert(poly.sized(ENCLOSURE_NM + CLOSE_NM).merged().sized(-CLOSE_NM))

    # rhigh: its pSD gets an identical nSD, so that pSD must hold rhigh bodies and nothing else
    rhigh = db.Region()
    for line in open(rhigh_list).read().split("\n"):
        if line.strip():
            x1, y1, x2, y2 = (round(float(value) * 1000) for value in line.split())
            rhigh.insert(db.Box(x1, y1, x2, y2))
    if rhigh.is_empty():
        layout.write(target)
        return
    implant = region(PSD).merged().interacting(rhigh)
    others = (bodies - rhigh).merged()
    if not implant.interacting(others).is_empty() or not implant.interacting(region(ACTIV)).is_empty():
        sys.exit(f"finish_gds: in {source} an rhigh shares its pSD with another device")
    if not (bodies.interacting(implant) - rhigh).is_empty():
        sys.exit(f"finish_gds: in {source} a poly resistor under an rhigh's pSD is not in {rhigh_list}")
    top.shapes(layout.layer(*NSD)).insert(implant)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
