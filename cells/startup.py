"""Start-up of the constant-gm loop: device table for cells/startup.sch."""

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
from schematic import Cell

cell = Cell("startup", [("vbn", "inout"), ("vbp", "inout"), ("sense", "in"), ("vdd", "inout"), ("vss", "inout")],
            note="kick is high while the replica's drain-1 copy carries no current, and then pushes vbn up and pulls vbp down.")

# sense diode and release
cell.nmos("MSD", "sense", "sense", "vss", "1u", "4u", note="takes the replica's sense current")
cell.nmos("MKD", "kick", "sense", "vss", "4u", "4u", note="four times the sense current against the pull-up")
cell.pmos("MPU", "kick", "vss", "vdd", "0.3u", "20u", note="weak pull-up, about 0.5 uA")

# kick
cell.nmos("MKN", "vdd", "kick", "vbn", "1u", "0.5u", note="follower, strong enough to beat the amplifier's sink while x lags the tap")
cell.nmos("MKP", "vbp", "kick", "vss", "0.3u", "4u", note="about 1 uA out of vbp, wakes vcm and keeps the amplifier bias low")

cell.wire("CW0", "kick", "1f")

if __name__ == "__main__":
    cell.write(sys.argv[1] if len(sys.argv) > 1 else None)
