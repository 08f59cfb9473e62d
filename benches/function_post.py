"""Gain of the whole filter at each band's nominal f0, from the power-up run of benches/function.sp."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import MeasureError, compression, wrdata

# Band, tone and measuring window, each window ending at the next band change. Band 0 keeps its 1.5 us
# window after the power-up. The other bands use the last 1.0 us of their 2.5 us, from 1.3 us after the
# new enables.
WINDOWS = ((0, 4e6, 7.5e-6, 9.0e-6), (1, 6e6, 10.5e-6, 11.5e-6), (2, 8e6, 13.0e-6, 14.0e-6),
           (3, 12e6, 15.5e-6, 16.5e-6))

# The two halves of a window must agree within this, so a window that still holds the power-up or a band
# change fails. At tt band 0 still drifts by about 0.12 dB across its window after the power-up.
DRIFT_DB = 0.2


def main(folder):
    record = wrdata.read(folder / "function.txt")
    for band, tone, start, stop in WINDOWS:
        try:
            gain = compression.settled_gain_db(record["time"], record["vin"], record["vout"], tone, start, stop,
                                               DRIFT_DB)
        except MeasureError as error:
            raise SystemExit(f"function_post: band {band}: {error}")
        print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
