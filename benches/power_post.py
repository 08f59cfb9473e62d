"""Fails unless the enables at the end of benches/power.sp carry the code that the band pins ask for."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import wrdata

# band pins to en2 en1 en0 (units 4, 2, 1), as the architecture's band table gives them
ENABLE_CODES = {0: "010", 1: "011", 2: "100", 3: "110"}


def level(value, supply, name):
    """Logic level of one sample; a sample between 20 and 80 % of the supply is neither."""
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise ValueError(f"{name} is at {value:.3f} V against a {supply:.3f} V supply, neither low nor high")


def band_at(record, index):
    supply = record["v(vdd)"][index]
    return 2 * level(record["v(band1)"][index], supply, "band1") + level(record["v(band0)"][index], supply, "band0")


def enables_at(record, index, prefix="v(xdut."):
    supply = record["v(vdd)"][index]
    return "".join(str(level(record[f"{prefix}{name})"][index], supply, name)) for name in ("en2", "en1", "en0"))


def main(folder):
    record = wrdata.read(folder / "power_logic.txt")
    end = int(np.argmax(record["time"]))
    try:
        band = band_at(record, end)
        enables = enables_at(record, end)
    except ValueError as error:
        raise SystemExit(f"power_post: at {record['time'][end] * 1e6:.2f} us {error}")
    wanted = ENABLE_CODES[band]
    if enables != wanted:
        raise SystemExit(f"power_post: the band pins ask for band {band} (en = {wanted}) but the enables "
                         f"read {enables} at {record['time'][end] * 1e6:.2f} us, so the power is not that of the band")
    print(f"power_post: band {band}, enables {enables} at the end of the run")


if __name__ == "__main__":
    main(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))
