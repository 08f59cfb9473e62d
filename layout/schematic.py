"""Write the netlist that the layout of section B is compared with.

It is the schematic netlists of the section and its cells less their estimated wire
loads, which the extraction replaces, and a wrapper for each part that is checked as a
cell of its own.
Usage: schematic.py OUT.spice SCHEMATIC.spice...
"""

import re
import sys

# Parts checked on their own, as instances of the schematic's subcircuits
SLICE_PORTS = "y x z vbn vbp vcasn vcasp vcmfb en vdd vss"
BANK_PORTS = "y x z vbn vbp vcasn vcasp vcmfb en2 en1 en0 vdd vss"
CHECKED = [f".subckt cccii_u{units}z{zratio} {SLICE_PORTS}\nx1 {SLICE_PORTS} cccii units={units} zratio={zratio}\n.ends"
           for units, zratio in [(1, 1)]]
CHECKED += [f".subckt cccii_bank_z{zratio} {BANK_PORTS}\nx1 {BANK_PORTS} cccii_bank zratio={zratio}\n.ends" for zratio in (1, 2)]

WIRE_LOAD = re.compile(r"(?i)^c\S*\s+\S+\s+\S+\s+[\d.]+[a-z]*(\s+m=1)?\s*$")


def main(target, sources):
    lines = []
    for source in sources:
        text = open(source).read().replace("\n+", " ")
        kept = [line for line in text.split("\n") if not WIRE_LOAD.match(line)]
        ideal = [line for line in kept if re.match(r"(?i)^[clrvie]\S*\s", line) and not re.search(r"\b(cap_cmim|rppd|rhigh)\b", line)]
        if ideal:
            sys.exit(f"schematic: {source} holds an element that no layout can match: {ideal[0]}")
        lines += [f"* from {source}", *kept]
    open(target, "w").write("\n".join(["* Section B as drawn", *lines, *CHECKED, ""]))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
