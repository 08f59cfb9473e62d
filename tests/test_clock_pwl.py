import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clock_pwl  # noqa: E402


def deck_clock(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("vclk clk_drv"))
    body = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    return " ".join(body).split()


@pytest.mark.parametrize("deck", ["function.sp", "switching.sp", "power.sp"])
def test_deck_clock_matches_its_generator(deck):
    text = (ROOT / "benches" / deck).read_text()
    comment = " ".join(line[1:] for line in text.splitlines() if line.startswith("*"))
    args = re.search(r"benches/clock_pwl\.py ([0-9 ]+)\)", comment).group(1).split()
    generated = clock_pwl.source(int(args[0]), [float(a) for a in args[1:]])
    assert deck_clock(text) == deck_clock(generated)


def test_burst_shape():
    pts = clock_pwl.points(2, [100.0])
    assert pts[0] == (0.0, "0")
    assert [t for t, _ in pts[1:]] == [100, 101, 125, 126, 150, 151, 175, 176]
