"""Error amplifier of the constant-gm loop: device table for cells/bias_amp.sch."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from schematic import Cell

cell = Cell("bias_amp", [("inp", "in"), ("inn", "in"), ("out", "out"), ("vbp", "in"), ("vdd", "inout"),
                         ("vss", "inout")],
            note="Two-stage Miller amplifier, out rises with inp - inn.")

# bias from vbp
cell.pmos("MPB", "nb", "vbp", "vdd", "2u", "1u", note="about half a unit tail")
cell.nmos("MNB", "nb", "nb", "vss", "2u", "2u", note="bias diode, slice tail L")

# input pair, weak inversion
cell.nmos("M1", "da", "inn", "tail", "64u", "8u", ng="16", note="W*L 512 um2, 0.25 mV pair offset")
cell.nmos("M2", "o1", "inp", "tail", "64u", "8u", ng="16")
cell.nmos("MTA", "tail", "nb", "vss", "1u", "2u", note="about 2 uA, low gm1 keeps Cc small")

# active load, long and narrow so it adds little offset
cell.pmos("M3", "da", "da", "vdd", "16u", "8u", ng="4", note="weak inversion keeps o1 high enough for the pair at ss, W*L 128 um2")
cell.pmos("M4", "o1", "da", "vdd", "16u", "8u", ng="4")

# output stage
cell.pmos("M5", "out", "o1", "vdd", "32u", "4u", ng="8", note="four times the load's W/L at four times its current")
cell.nmos("M6", "out", "nb", "vss", "2u", "2u", note="sink, about 4.5 uA")

# Miller compensation with nulling resistor
cell.capacitor("CC", "out", "cz", "50u", "50u", note="about 3.7 pF")
cell.resistor("RZ", "cz", "o1", "1u", "100u", note="about 26 kOhm, zero near the output pole")

for index, net in enumerate(["nb", "da", "tail", "o1", "cz"]):
    cell.wire(f"CW{index}", net, "1f")

if __name__ == "__main__":
    cell.write(sys.argv[1] if len(sys.argv) > 1 else None)
