"""Phase and gain margin of every common-mode loop in every band, from the two injection runs of benches/cmfb.sp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import stability, wrdata

LOOPS = {1: "A band-pass", 2: "A low-pass", 3: "B band-pass", 4: "B low-pass"}


def probe(folder, name, loop):
    data = wrdata.read(folder / name)
    # ngspice's probe current runs from the loaded side to the driver, against the loop
    return data["frequency"], data[f"v(fb{loop})"], -data[f"i(vp{loop})"]


def main(folder):
    # each band prints its four loops in the order of LOOPS
    for band in range(4):
        for loop in LOOPS:
            freq, v_series, i_series = probe(folder, f"cmfb_{band}_{loop}_series.txt", loop)
            freq_shunt, v_shunt, i_shunt = probe(folder, f"cmfb_{band}_{loop}_shunt.txt", loop)
            if freq.size != freq_shunt.size or not (freq == freq_shunt).all():
                raise SystemExit(f"cmfb_post: band {band}, {LOOPS[loop]}: the two injection runs have different sweeps")
            gain = stability.loop_gain(v_series, i_series, v_shunt, i_shunt)
            margin, crossing = stability.phase_margin(freq, gain)
            gain_margin, phase_crossing = stability.gain_margin(freq, gain)
            print(f"phase_margin_deg = {margin:.1f}")
            print(f"unity_mhz = {crossing / 1e6:.3f}")
            print(f"gain_margin_db = {gain_margin:.1f}")
            print(f"phase_crossing_mhz = {phase_crossing / 1e6:.1f}")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
