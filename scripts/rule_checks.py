#!/usr/bin/env python3
"""Measures the SG13G2 latch-up tie distance (LU.b) and the wide-metal spacing rules on a GDS."""

import argparse
import math
import pathlib
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0

# metal, GDS layer, rule, line width that must be exceeded, parallel run that must be exceeded, space
WIDE_SPACING = [
    ("Metal1", (8, 0), "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), "M1.f", 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), "Mn.f", 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), "Mn.f", 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), "Mn.f", 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), "Mn.e", 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), "Mn.f", 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), "TM2.bR", 5.0, 50.0, 5.0),
]

# Without NWell every PMOS diffusion would pass for a substrate tie, so a layout without it is refused.
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Metal1": (8, 0)}

DETAILS = 10


class CheckError(Exception):
    pass


class Design:
    def __init__(self, path, top):
        path = pathlib.Path(path)
        if not path.is_file():
            raise CheckError(f"{path} is not a readable file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path} cannot be read as a layout: {error}") from None
        self.top = self.layout.cell(top)
        if self.top is None:
            names = ", ".join(sorted(cell.name for cell in self.layout.top_cells())) or "none"
            raise CheckError(f"{path} has no cell {top} (top cells: {names})")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        region = kdb.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, length):
        return int(round(length / self.dbu))

    def microns(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def missing_layers(design, names):
    return [f"{name} ({REQUIRED[name][0]}/{REQUIRED[name][1]})"
            for name in names if design.region(REQUIRED[name]).is_empty()]


def reach_shape(radius, points=256):
    # Vertices lie on the circle, so the reach falls short of the radius by under 2 nm between them.
    # The check errs towards a violation there.
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                  round(radius * math.sin(2 * math.pi * k / points)))
                        for k in range(points)])


def lu_b(design):
    missing = missing_layers(design, ["Activ", "pSD", "NWell"])
    if missing:
        raise CheckError("layer " + ", ".join(missing) + " is not drawn")

    # substrate is every place outside NWell and PWell block
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    outside = design.region(NWELL) + design.region(PWELL_BLOCK)
    nplus = (activ - psd - design.region(NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    if nplus.is_empty():
        raise CheckError("no N+ active outside NWell, nothing to check")

    # parts of N+ beyond reach of every tie
    reach = ties.minkowski_sum(reach_shape(design.units(TIE_REACH))).merged()
    beyond = nplus - reach
    areas = sorted(nplus.overlapping(beyond).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))

    summary = f"{nplus.merged().count()} N+ areas in the substrate, {ties.merged().count()} substrate ties"
    details = []
    for polygon in areas[:DETAILS]:
        far = kdb.Region(polygon) & beyond
        area = far.area() * design.dbu ** 2
        details.append(f"N+ area {design.microns(polygon.bbox())} has {area:.3f} um2 farther than "
                       f"{TIE_REACH:g} um from a substrate tie, within {design.microns(far.bbox())}")
    return len(areas), summary, details


def metal_spacing(design):
    missing = missing_layers(design, ["Metal1"])
    if missing:
        raise CheckError("layer " + ", ".join(missing) + " is not drawn")

    drawn, absent = [], []
    count = 0
    details = []
    for metal in dict.fromkeys(name for name, *_ in WIDE_SPACING):
        rules = [rule for rule in WIDE_SPACING if rule[0] == metal]
        region = design.region(rules[0][1])
        if region.is_empty():
            absent.append(metal)
            continue
        drawn.append(metal)

        # Shielding is off because a wide neighbour's own wide part lies on its edge and would hide
        # the gap. A gap shows up once for each wide side and each rule it breaks, so the pairs
        # are merged into one marker per gap before counting.
        found = []
        for _, _, rule, width, run, space in rules:
            half = int(math.floor(width / 2 / design.dbu))
            wide = region.sized(-half).sized(half)
            if wide.is_empty():
                continue
            pairs = region.separation_check(wide, design.units(space), metrics=kdb.Region.Projection,
                                            min_projection=design.units(run) + 1, shielded=False)
            found += [(pair, rule, width, space) for pair in pairs.each()]
        markers = kdb.Region([pair.polygon(1) for pair, *_ in found])
        markers.merge()
        count += markers.count()

        for marker in sorted(markers.each(), key=lambda marker: (marker.bbox().left, marker.bbox().bottom)):
            if len(details) >= DETAILS:
                break
            near = [entry for entry in found if entry[0].bbox().touches(marker.bbox())]
            pair, rule, width, space = min(near, key=lambda entry: entry[0].distance() * design.dbu - entry[3])
            box = kdb.Box()
            for entry in near:
                box += entry[0].bbox()
            details.append(f"{metal} {rule}: {pair.distance() * design.dbu:.3f} um beside a line wider than "
                           f"{width:g} um (limit {space:g} um), {design.microns(box)}")

    summary = "checked " + " ".join(drawn)
    if absent:
        summary += ", not drawn " + " ".join(absent)
    return count, summary, details


def report(name, check, design):
    try:
        count, summary, details = check(design)
    except CheckError as error:
        print(f"{name}: cannot run: {error}", file=sys.stderr)
        return None
    print(f"{name} = {count}")
    for line in [summary] + details:
        print(f"  {line}")
    if count > len(details):
        print(f"  and {count - len(details)} more")
    return count


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Own measurement of the SG13G2 rules LU.b and wide-metal spacing.")
    parser.add_argument("gds", help="layout to check, for example build/layout/section_b.gds")
    parser.add_argument("top", help="top cell")
    options = parser.parse_args(arguments)

    try:
        design = Design(options.gds, options.top)
    except CheckError as error:
        print(f"rule checks cannot run: {error}", file=sys.stderr)
        return 2

    counts = [report("lu_b_violations", lu_b, design),
              report("metal_spacing_violations", metal_spacing, design)]
    if None in counts:
        return 2
    return 1 if any(counts) else 0


if __name__ == "__main__":
    sys.exit(main())
