"""Settling after every band change of benches/switching.sp, timed from the band pins, and the enables of each new band."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import compression, settling, wrdata
from power_post import ENABLE_CODES, band_at, enables_at

# pin changes as the deck applies them; the tone moves to the new band's nominal f0 at the same moment
CHANGES = (7.0e-6, 8.7e-6, 10.4e-6, 12.1e-6, 13.8e-6, 15.5e-6, 17.2e-6)
TONES = {0: 4e6, 1: 6e6, 2: 8e6, 3: 12e6}

# Each record is 1.7 us long, so a settling later than about 0.88 us falls inside the final window and
# fails the bench as a record too short, before the 2 us limit could be read as met. Each change lies a
# whole number of 0.5 us from its place in the former 3.2 us schedule, so it falls at the same phase of
# every tone, because the settle times depend on that phase.
FINAL_WINDOW = 0.8e-6

# The passband gain at f0 is 0 dB within 1 dB, so a record whose output ends more than 3 dB from its input
# tone never reached the new band. A band left in place passes the new tone at least 9.4 dB down (ideal
# response at two thirds of its f0, the nearest case here).
EXPECTED_TOLERANCE_DB = 3.0


def pin_changes(record):
    """Times at which the band pins, read at half the supply, take a new code after the supply is up."""
    time, supply = record["time"], record["v(vdd)"]
    code = 2 * (record["v(band1)"] > supply / 2) + (record["v(band0)"] > supply / 2)
    moves = np.flatnonzero((code[1:] != code[:-1]) & (time[1:] > 1.5e-6)) + 1
    # both pins of one change cross within a few ns; keep the first crossing of each change
    changes = []
    for index in moves:
        if not changes or time[index] - changes[-1] > 50e-9:
            changes.append(time[index])
    return changes


def enable_arrival(record, start, stop, wanted):
    """First time after start from which the enables, read at half the supply, hold wanted up to stop."""
    time, supply = record["time"], record["v(vdd)"]
    keep = (time >= start) & (time <= stop)
    bits = [record[f"v(xdut.{name})"][keep] > supply[keep] / 2 for name in ("en2", "en1", "en0")]
    match = np.all([bit == (digit == "1") for bit, digit in zip(bits, wanted)], axis=0)
    if not match[-1]:
        return None
    wrong = np.flatnonzero(~match)
    return time[keep][wrong[-1] + 1] if wrong.size else start


def main(folder):
    record = wrdata.read(folder / "switching.txt")
    time, output, source = record["time"], record["vout"], record["vin"]
    changes = pin_changes(record)
    if len(changes) != len(CHANGES) or not np.allclose(changes, CHANGES, atol=20e-9):
        raise SystemExit(f"switching_post: band pins changed at {np.round(np.array(changes) * 1e6, 3)} us, "
                         f"expected {np.array(CHANGES) * 1e6} us")

    failures = []
    # each record ends 20 ns before the next pin change, clear of its edges
    ends = [change - 20e-9 for change in changes[1:]] + [time[-1]]
    for start, end in zip(changes, ends):
        last = int(np.searchsorted(time, end, side="right")) - 1
        band = band_at(record, last)
        wanted = ENABLE_CODES[band]
        arrival = enable_arrival(record, start, end, wanted)
        if arrival is None:
            failures.append(f"change at {start * 1e6:.2f} us: the pins ask for band {band} (en = {wanted}) "
                            f"but the enables end the record at {enables_at(record, last)}")
            continue
        print(f"enable_latency_us = {(arrival - start) * 1e6:.3f}")

        tone = TONES[band]
        keep = (time >= start - 0.2e-6) & (time <= end)
        expected = compression.tone_amplitude(time, source, tone, end - FINAL_WINDOW, end)
        settle = settling.envelope_settle_time(time[keep], output[keep], tone, start, expected, tolerance_db=1.0,
                                               final_window=FINAL_WINDOW,
                                               expected_tolerance_db=EXPECTED_TOLERANCE_DB)
        print(f"settle_us = {settle * 1e6:.3f}")

    if failures:
        raise SystemExit("switching_post: " + "; ".join(failures))


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
