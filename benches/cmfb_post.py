"""Phase margin of every common-mode loop in every band, from two injections at each opened vcmfb line of benches/cmfb.sp."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import opened_nets  # noqa: E402
from measure import stability  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cmfb.sp"
NAME = "cmfb"
LOOPS = {1: "A band-pass", 2: "A low-pass", 3: "B band-pass", 4: "B low-pass"}
BANDS = range(4)
# The sweep starts at 100 Hz, where every loop's phase still lies within 90 degrees of its start: the
# error amplifier integrates on its compensation capacitor, whose pole falls below 10 kHz at slow_cold.
SWEEP = "ac dec 40 1e2 1e10"


def run_injections(folder):
    circuit, nodesets = opened_nets.prepared(DECK, folder, BANDS, NAME)
    for band in BANDS:
        voltages = opened_nets.operating_point(folder, NAME, circuit, band, nodesets[band])
        control = [line for loop in LOOPS for line in opened_nets.injections(NAME, band, loop, f"fb{loop}", SWEEP)]
        opened_nets.run_from(folder, NAME, circuit, band, voltages, control)


def margins(folder):
    # Each band prints its four loops in the order of LOOPS. No gain margin is printed, because the phase
    # of some of these loops stays above -180 degrees up to 10 GHz.
    for band in BANDS:
        for loop in LOOPS:
            freq, gain = opened_nets.loop_gain(folder, NAME, band, loop, f"fb{loop}")
            margin, crossing = stability.phase_margin(freq, gain)
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true",
                        help="run as a command bench: find the operating points in stages, then inject")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if parser.parse_args().simulate:
        run_injections(folder)
    margins(folder)


if __name__ == "__main__":
    main()
