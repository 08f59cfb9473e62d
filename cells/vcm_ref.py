"""Common-mode reference of the filter: device table for cells/vcm_ref.sch."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from schematic import Cell

cell = Cell("vcm_ref", [("vcm", "out"), ("vbp", "in"), ("vdd", "inout"), ("vss", "inout")],
            note="vcm is an NMOS gate-source voltage at the pair's current density times (1 + R1/R2), so the drop above it holds within a few tens of mV from -40 to 85 C.")

cell.pmos("MP", "vcm", "vbp", "vdd", "4u", "1u", note="one unit tail from vbp, the trim current adds 0.6 of one")
cell.nmos("MN", "vcm", "g", "vss", "2.8u", "0.5u", ng="2", note="about 12 uA, twice the pair current density")
cell.resistor("R1", "vcm", "g", "0.5u", "36u", model="rhigh", note="R1/R2 0.5 sets the drop, one material so the ratio holds")
cell.resistor("R2", "g", "vss", "0.5u", "73u", model="rhigh", note="about 200 kOhm, 2 uA")
cell.capacitor("CV", "vcm", "vss", "26u", "26u", note="about 1 pF")

cell.wire("CW0", "g", "1f")

if __name__ == "__main__":
    cell.write(sys.argv[1] if len(sys.argv) > 1 else None)
