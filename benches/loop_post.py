"""Phase and gain margin of the constant-gm bias loop in every band, from the two injection runs of benches/loop.sp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import stability, wrdata


def probe(folder, name):
    data = wrdata.read(folder / name)
    # ngspice's probe current runs from the tail line back to the amplifier, against the loop
    return data["frequency"], data["v(vbn)"], -data["i(vprobe)"]


def main(folder):
    for band in range(4):
        freq, v_series, i_series = probe(folder, f"loop_{band}_series.txt")
        freq_shunt, v_shunt, i_shunt = probe(folder, f"loop_{band}_shunt.txt")
        if freq.size != freq_shunt.size or not (freq == freq_shunt).all():
            raise SystemExit(f"loop_post: band {band}: the two injection runs have different sweeps")
        gain = stability.loop_gain(v_series, i_series, v_shunt, i_shunt)
        margin, crossing = stability.phase_margin(freq, gain)
        gain_margin, phase_crossing = stability.gain_margin(freq, gain)
        print(f"phase_margin_deg = {margin:.2f}")
        print(f"unity_mhz = {crossing / 1e6:.4f}")
        print(f"gain_margin_db = {gain_margin:.2f}")
        print(f"phase_crossing_mhz = {phase_crossing / 1e6:.3f}")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
