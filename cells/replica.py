"""Replica CCCII of the constant-gm loop with its reference-current mirror: device table for cells/replica.sch."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from schematic import Cell

cell = Cell("replica", [("y", "in"), ("x", "inout"), ("vbn", "in"), ("vbp", "out"), ("iref", "out"),
                        ("sense", "out"), ("vdd", "inout"), ("vss", "inout")],
            note="One unit tail of current at the unit slice's W/L, every matched device scaled up in area for offset. "
                 "iref sources 0.6 of the tail into the trim string, x takes an equal copy, sense is half of drain 1.")


def unit_tails(name, drain, bottom, note):
    """One unit tail's W/L from 16 unit tail devices, four strings of four, so every device keeps the slices' L."""
    for string in range(4):
        upper = drain
        for level in range(4):
            lower = bottom if level == 3 else f"{name.lower()}{string}{level}"
            cell.nmos(f"{name}{string}{level}", upper, "vbn", lower, "1u", "2u", note=note if string == level == 0 else "")
            upper = lower


# pair, W/L 4 as in the unit slice
cell.nmos("MY", "d1", "y", "src", "32u", "8u", ng="8", note="W*L 256 um2, 0.33 mV pair offset")
cell.nmos("MX", "d2", "x", "src", "32u", "8u", ng="8")

# tail
unit_tails("MT", "src", "tsw", "16 unit tail devices: unit W/L at a quarter of its mismatch against the slices")
cell.nmos("MTS", "tsw", "vdd", "vss", "2u", "0.13u", note="always-on copy of the slice's tail switch")

# PMOS diodes on the pair drains
cell.pmos("MD1", "d1", "d1", "sd1", "64u", "4u", ng="16", note="W/L 16, so d2 stays high at 0.8 of the tail and at 85 C")
cell.resistor("RD1", "vdd", "sd1", "8u", "160u", note="about 5 kOhm")
cell.pmos("MD2", "d2", "d2", "sd2", "64u", "4u", ng="16")
cell.resistor("RD2", "vdd", "sd2", "8u", "160u")

# folded copy of drain 2
cell.pmos("MF2", "n2", "d2", "sf2", "64u", "4u", ng="16")
cell.resistor("RF2", "vdd", "sf2", "8u", "160u")
cell.nmos("MN2", "n2", "n2", "sn2", "8u", "4u", ng="2", note="small so that n2 stays fast, the degeneration does the matching")
cell.resistor("RN2", "sn2", "vss", "1u", "160u", note="about 40 kOhm, 0.2 V")

# X port halves
cell.pmos("MX1", "x", "d1", "sx1", "64u", "4u", ng="16")
cell.resistor("RX1", "vdd", "sx1", "8u", "160u")
cell.nmos("MX2", "x", "n2", "sx2", "8u", "4u", ng="2")
cell.resistor("RX2", "sx2", "vss", "1u", "160u")

# X-port damping: the port is a local loop through the mirrors and rings without it
cell.resistor("RXS", "x", "xs", "1u", "38.6u", note="10 kOhm")
cell.capacitor("CXS", "xs", "y", "58u", "58u", note="5 pF to y, so x follows vcm while the loop starts")

# guard against the high-current state, in which MX is in triode and x rises above the tap
cell.pmos("MG", "vss", "d2", "x", "128u", "0.5u", ng="32", b="x",
          note="own n-well, off while x - d2 < 0.1 V, sinks x below the tap once MX is in triode")

# start-up sense
cell.pmos("MSN", "sense", "d1", "ssn", "32u", "4u", ng="8", note="half of drain 1, about 0.1 of the tail in operation")
cell.resistor("RSN", "vdd", "ssn", "4u", "160u")

# reference current, 0.6 of the tail
unit_tails("MR", "ir", "trs", "one unit tail, built as the replica's own")
cell.nmos("MRS", "trs", "vdd", "vss", "2u", "0.13u")
cell.pmos("MRD", "ir", "ir", "srd", "20u", "8u", ng="5", note="five fingers against three in each copy")
cell.resistor("RRD", "vdd", "srd", "3u", "90u", note="about 50 mV")
cell.pmos("MR1", "iref", "ir", "sr1", "12u", "8u", ng="3", note="trim string copy, W*L 96 um2 for 0.2 % match")
cell.resistor("RR1", "vdd", "sr1", "1.8u", "90u")
cell.pmos("MR2", "x", "ir", "sr2", "12u", "8u", ng="3", note="X port copy")
cell.resistor("RR2", "vdd", "sr2", "1.8u", "90u")

# vbp, gate of a PMOS carrying one unit tail at the correction sources' L
cell.nmos("MB", "vbp", "vbn", "tbs", "1u", "2u", note="unit tail")
cell.nmos("MBS", "tbs", "vdd", "vss", "2u", "0.13u")
cell.pmos("MBP", "vbp", "vbp", "vdd", "4u", "1u", note="W/L 4 at L 1u, the correction source per unit is 0.05 of it")

inner = [f"{name}{string}{level}" for name in ("mt", "mr") for string in range(4) for level in range(3)]
for index, net in enumerate(["d1", "d2", "n2", "src", "tsw", "sd1", "sd2", "sf2", "sn2", "sx1", "sx2", "xs", "ssn", "ir",
                             "trs", "srd", "sr1", "sr2", "tbs"] + inner):
    cell.wire(f"CW{index}", net, "1f")

if __name__ == "__main__":
    cell.write(sys.argv[1] if len(sys.argv) > 1 else None)
