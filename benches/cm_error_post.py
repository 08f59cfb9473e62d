"""Largest common-mode error of every node pair and band over the imbalance sweeps of benches/cm_error.sp."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import opened_nets
import staging
from measure import wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cm_error.sp"
NAME = "cm_error"
BANDS = range(4)

# node pair: the biquad that holds it, its node, its name in the deck's nz parameters, and its nets in the deck
PAIRS = {"abp": ("biquad_a", "bp", "A band-pass", "abp"), "alp": ("biquad_a", "lp", "A low-pass", "alp"),
         "bbp": ("biquad_b", "bp", "B band-pass", "out"), "blp": ("biquad_b", "lp", "B low-pass", "blp")}
SECTIONS = ("cells/section_a.spice", "cells/section_b.spice")
SWEEPS = ("push", "pull")


# a split bank's zratio is that of its 2- and 4-unit slices
BANKS = ("cccii_bank", "cccii_bank_split")


def z_ratios():
    """Sum of the Z ratios of the slice banks whose Z port is on each node, from the section netlists."""
    totals = {}
    for path in SECTIONS:
        subckt = None
        for line in staging.logical_lines((ROOT / path).read_text()):
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                subckt = words[1].lower()
            elif words[0].lower() == ".ends":
                subckt = None
            elif subckt and any(word.lower() in BANKS for word in words):
                nodes = words[1:words.index(next(w for w in words if w.lower() in BANKS))]
                ratio = re.search(r"zratio\s*=\s*([\d.]+)", line, re.I)
                key = (subckt, nodes[2].lower())
                totals[key] = totals.get(key, 0.0) + (float(ratio.group(1)) if ratio else 1.0)
    return totals


def check_z_ratios(deck_text):
    """The deck's nz parameters must be the sections' own Z ratios, on both nodes of each pair."""
    given = {name.lower(): float(value) for name, value in re.findall(r"\bnz_(\w+)\s*=\s*([\d.]+)", deck_text)}
    totals = z_ratios()
    for pair, (subckt, node, label, _) in PAIRS.items():
        sides = {totals.get((subckt, f"{node}_{side}")) for side in "pn"}
        if len(sides) != 1 or None in sides:
            raise staging.StageError(f"cm_error: {label}: the sections give Z ratios {sides} on its two nodes")
        if pair not in given or abs(given[pair] - sides.pop()) > 1e-9:
            raise staging.StageError(f"cm_error: {label}: nz_{pair} = {given.get(pair)} in the deck, "
                                     f"{totals[(subckt, node + '_p')]:g} in the sections")


def run_sweeps(folder):
    check_z_ratios(DECK.read_text())
    circuit, nodesets = opened_nets.prepared(DECK, folder, BANDS, NAME)
    saved = " ".join(f"v({PAIRS[pair][3]}_{side})" for pair in PAIRS for side in "pn") + " v(vcm)"
    for band in BANDS:
        voltages = opened_nets.operating_point(folder, NAME, circuit, band, nodesets[band])
        # both sweeps start from the balanced operating point
        control = ["dc vimbalance 0 1 0.25", f"wrdata cm_error_{band}_push.txt {saved}",
                   "dc vimbalance 0 -1 -0.25", f"wrdata cm_error_{band}_pull.txt {saved}"]
        opened_nets.run_from(folder, NAME, circuit, band, voltages, control)


def errors_mv(folder, band, pair):
    values = []
    for sweep in SWEEPS:
        data = wrdata.read(folder / f"cm_error_{band}_{sweep}.txt")
        imbalance = data[next(iter(data))]
        if imbalance.size != 5 or abs(abs(imbalance[-1]) - 1) > 1e-9:
            raise SystemExit(f"cm_error_post: band {band}: the {sweep} sweep does not reach 20 % of the Z bias")
        nets = PAIRS[pair][3]
        values.append(1e3 * ((data[f"v({nets}_p)"] + data[f"v({nets}_n)"]) / 2 - data["v(vcm)"]))
    values = np.concatenate(values)
    if not np.isfinite(values).all():
        raise SystemExit(f"cm_error_post: band {band}, {PAIRS[pair][2]}: the sweep holds values that are not numbers")
    return values


def report(folder):
    # each band prints its four pairs in the order of PAIRS
    for band in BANDS:
        for pair in PAIRS:
            print(f"cm_error_mv = {np.abs(errors_mv(folder, band, pair)).max():.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--simulate", action="store_true",
                        help="run as a command bench: find the operating points in stages, then sweep")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if parser.parse_args().simulate:
        run_sweeps(folder)
    report(folder)


if __name__ == "__main__":
    main()
