"""Plots the AC response of the four bands from an ac bench run folder into a PNG for the datasheet."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import wrdata


def main(folder, target):
    folder = pathlib.Path(folder)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, label in enumerate(("4 MHz", "6 MHz", "8 MHz", "12 MHz")):
        sweep = wrdata.read(folder / f"ac_band{band}.txt")
        axes.semilogx(sweep["frequency"] / 1e6, sweep["gain"], label=label)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-30, 3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center", ncol=4, fontsize=8)
    axes.set_title("Channel filter response, section B as drawn, tt, trim code 16", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
