#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py    lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    data = spice.read_table(folder / "loop.txt")
    errors = np.loadtxt(folder / "phase_error.txt", ndmin=1)
    settled = re.search(r"step after (\d+) cycles", (folder / "phase_error.txt").read_text())
    if not settled:
        sys.exit("phase_error.txt does not say where the step is")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90)
    top.plot(data["time"] * 1e6, data["v(vctrl)"], lw=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_xlabel("time (us)")
    cycles = np.arange(errors.size) - int(settled.group(1)) + 1
    bottom.plot(cycles, errors * 1e12, "o-", ms=3, lw=0.8)
    bottom.axhspan(-250, 250, color="tab:green", alpha=0.15, label="250 ps window")
    bottom.set_xlabel("REF cycle after the 2 ns step")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(loc="upper right")
    top.set_title("caylock transistor loop, tt, N = 20 (schematic)")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
