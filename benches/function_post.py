"""Gain of the whole filter at each band's nominal f0, from the power-up run of benches/function.sp."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import compression, wrdata

# band, tone, measuring window: the last 1.5 us before the next band change
WINDOWS = ((0, 4e6, 7.5e-6, 9.0e-6), (1, 6e6, 12.0e-6, 13.5e-6), (2, 8e6, 16.5e-6, 18.0e-6), (3, 12e6, 20.5e-6, 22.0e-6))


def main(folder):
    record = wrdata.read(folder / "function.txt")
    for band, tone, start, stop in WINDOWS:
        amplitude_in = compression.tone_amplitude(record["time"], record["vin"], tone, start, stop)
        amplitude_out = compression.tone_amplitude(record["time"], record["vout"], tone, start, stop)
        print(f"gain_db = {20 * np.log10(amplitude_out / amplitude_in):.3f}")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
