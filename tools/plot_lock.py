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


def phase_errors(path):
    """Phase errors of a saved series and the number of cycles before its step."""
    if not path.is_file():
        sys.exit(f"no phase-error series at {path}")
    settled = re.search(r"step after (\d+) cycles", path.read_text())
    if not settled:
        sys.exit(f"{path.name} does not say where the step is")
    return np.loadtxt(path, ndmin=1), int(settled.group(1))


def main(folder, output):
    folder = Path(folder)
    corner = folder.name
    data = spice.read_table(folder / "loop.txt")
    errors, settled = phase_errors(folder / "phase_error.txt")
    model_errors, model_settled = phase_errors(folder / "model_phase_error.txt")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90)
    top.plot(data["time"] * 1e6, data["v(vctrl)"], lw=0.8)
    top.set_ylabel("VCTRL (V)")
    top.set_xlabel("time (us)")

    bottom.plot(np.arange(errors.size) - settled + 1, errors * 1e12, "o-", ms=3, lw=0.8,
                label="transistors")
    bottom.plot(np.arange(model_errors.size) - model_settled + 1, model_errors * 1e12, "s--", ms=2.5,
                lw=0.8, label="model")
    bottom.axhspan(-250, 250, color="tab:green", alpha=0.15, label="250 ps window")
    bottom.set_xlabel("REF cycle after the 2 ns step")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(loc="upper right")
    top.set_title(f"caylock 2 ns step, {corner}, N = 20: schematic and model")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
