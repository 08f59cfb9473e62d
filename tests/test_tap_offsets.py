"""The band offsets of the trim tap agree between the band controller, its testbench and the channel benches."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402


def rtl_offsets():
    return trim.tap_offsets()


def bench_offsets():
    text = (ROOT / "benches" / "lib" / "tap_code.spi").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param tap_offset"))
    pairs = dict(re.findall(r"band == (\d) \? (\d+)", line))
    default = re.search(r": (\d+)\}", line).group(1)
    return [int(pairs.get(str(band), default)) for band in range(4)]


def offsets_of_testbench():
    text = (ROOT / "rtl" / "tb_band_control.sv").read_text()
    body = text[text.index("function automatic int tap_offset"):]
    body = body[:body.index("endfunction")]
    found = dict(re.findall(r"2'd(\d):\s*return (\d+);", body))
    default = re.search(r"default:\s*return (\d+);", body).group(1)
    return [int(found.get(str(band), default)) for band in range(4)]


def test_offsets_agree():
    assert rtl_offsets() == bench_offsets() == offsets_of_testbench()


def test_tap_is_held_at_the_last_code():
    offsets = [0, 1, 1, 3]
    assert trim.tap(30, 3, offsets) == 31
    assert trim.tap(30, 0, offsets) == 30
    assert trim.tap(16, 2, offsets) == 17
