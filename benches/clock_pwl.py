#!/usr/bin/env python3
"""Print a deck's clock source: bursts of a 20 MHz clock with 1 ns edges, low between bursts.

    python3 benches/clock_pwl.py CYCLES START_NS [START_NS ...]
"""
import sys
import textwrap

PERIOD_NS = 50.0
EDGE_NS = 1.0
HIGH = "{vdd*1}"


def points(cycles, starts):
    out = [(0.0, "0")]
    for start in starts:
        for k in range(cycles):
            t = start + k * PERIOD_NS
            out += [(t, "0"), (t + EDGE_NS, HIGH),
                    (t + PERIOD_NS / 2, HIGH), (t + PERIOD_NS / 2 + EDGE_NS, "0")]
    return out


def source(cycles, starts):
    text = " ".join(f"{t:.3f}n {v}" for t, v in points(cycles, starts))
    lines = textwrap.wrap(f"vclk clk_drv 0 pwl({text})", width=110,
                          subsequent_indent="+ ", break_on_hyphens=False)
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    print(source(int(sys.argv[1]), [float(s) for s in sys.argv[2:]]))
