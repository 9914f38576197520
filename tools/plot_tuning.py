#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py    tuning curves plot from a vco bench run
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, output):
    rows = np.loadtxt(Path(folder) / "tuning.csv", delimiter=",", skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    for band in sorted(set(rows[:, 0].astype(int))):
        curve = rows[rows[:, 0] == band]
        axes.plot(curve[:, 1], curve[:, 2] / 1e6, "o-", ms=3, lw=0.9, label=f"BAND {band}")
    axes.axhspan(800, 1000, color="tab:green", alpha=0.1)
    axes.axvspan(0.5, 1.3, color="tab:gray", alpha=0.08)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("caylock ring tuning curves, tt (schematic)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
