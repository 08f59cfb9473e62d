"""Smallest vds - vdsat of each signal-path device class, from the prints of benches/headroom.sp."""

import os
import pathlib
import re
import sys

CLASSES = {
    "pair": ("xmy", "xmx"),
    "tail": ("xmt",),
    "PMOS mirror": ("xmd1", "xmd2", "xmf2", "xmx1", "xmz1"),
    "PMOS cascode": ("xmdc1", "xmdc2", "xmfc2", "xmxc1", "xmzc1"),
    "NMOS mirror": ("xmn2", "xmx2", "xmz2"),
    "NMOS cascode": ("xmnc2", "xmxc2", "xmzc2"),
    "correction": ("xmcp", "xmcn"),
}
LINE = re.compile(r"^@n\.(\w+)\.(\w+)\.(\w+)\.nsg13_lv_[np]mos\[vsat\] = (\S+)$", re.M)
CASES = 3
DEVICES_PER_CASE = 3 * 2 * 21


def main(log):
    found = LINE.findall(log)
    if len(found) != CASES * DEVICES_PER_CASE:
        sys.exit(f"headroom_post: expected {CASES * DEVICES_PER_CASE} device prints, found {len(found)}")
    worst = {}
    for bank, unit, device, value in found:
        for name, members in CLASSES.items():
            if device in members:
                margin = float(value) * 1e3
                if name not in worst or margin < worst[name][0]:
                    worst[name] = (margin, f"{bank}.{unit}.{device}")
    for name in CLASSES:
        margin, where = worst[name]
        print(f"worst {name} device: {where}")
        print(f"headroom_mv = {margin:.1f}")


if __name__ == "__main__":
    main((pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text())
