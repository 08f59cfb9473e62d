"""Opens the follower loops of benches/tied_x.sp at the pair gates, runs two injections at each break and prints every loop's margins.

Runs as a command bench; the nets open as benches/opened_nets.py describes.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import opened_nets  # noqa: E402
from measure import stability  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tied_x.sp"
NAME = "tied_x"
BANDS = range(4)
SWEEP = "ac dec 40 1e4 1e10"

# printed in this order in every band
LOOPS = {"afb": "section A feedback pair X", "ain": "section A input pair X",
         "bfb": "section B feedback pair X", "bin": "section B input pair X", "rep": "replica X port, vbn held"}

# The section loops pass through the sections' own resonance and common-mode loops below a few MHz, where
# their phase turns by up to a turn, so each margin is read at the crossing modulo one turn. The replica's
# loop is measured with vbn held at AC ground (the deck's chold), so it is its follower loop alone and is
# read as a plain loop.


def run_injections(folder, circuit, band, voltages):
    control = []
    for loop in LOOPS:
        if loop == "rep":
            control.append("alter chold = 1")
        control += opened_nets.injections(NAME, band, loop, f"g{loop}", SWEEP)
        if loop == "rep":
            control.append("alter chold = 1e-18")
    opened_nets.run_from(folder, NAME, circuit, band, voltages, control)


def margins(folder):
    for band in range(4):
        for loop in LOOPS:
            freq, gain = opened_nets.loop_gain(folder, NAME, band, loop, f"g{loop}")
            margin, crossing = stability.phase_margin(freq, gain, wrap=loop != "rep")
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.1f}")


def main(folder):
    circuit, nodesets = opened_nets.prepared(DECK, folder, BANDS, NAME)
    for band in BANDS:
        voltages = opened_nets.operating_point(folder, NAME, circuit, band, nodesets[band])
        run_injections(folder, circuit, band, voltages)
    margins(folder)


if __name__ == "__main__":
    main(pathlib.Path(os.environ["SIGNOFF_DIR"]))
