#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain.py    chain bench: ring control chain noise at VCTRL
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from noise import chain  # noqa: E402
from pllbench import spice, vco  # noqa: E402

TARGET = 1.0e9
REPORTED = (1e5, 1e6, 1e7)
FREQS = np.unique(np.concatenate([np.logspace(4, np.log10(25e6), 41), REPORTED]))


def operating_point(folder, header, netlist, supply):
    """The band nearest TARGET at the middle voltage, and the VCTRL at which it runs there."""
    table = vco.sweep(folder, header, netlist, [(band, vco.VCTRL_MID) for band in vco.BANDS], supply,
                      name="bands")
    band = chain.nearest_band(table, TARGET, vco.VCTRL_MID)
    slope = chain.ring_sensitivity(folder / "secant", header, netlist, supply, band, vco.VCTRL_MID)
    return band, chain.secant_volts(slope, vco.VCTRL_MID, TARGET, vco.VCTRL_LOW, vco.VCTRL_HIGH)


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    band, volts = operating_point(folder, header, netlist, supply)
    total, shares = chain.vctrl_noise(folder / "noise", header, netlist, supply, band, volts, FREQS)
    ring = dict(spice.figures((folder / "noise" / "sensitivity_figures.txt").read_text()))

    print(f"band = {band}")
    print(f"vctrl_v = {volts:.4f}")
    print(f"f_mhz = {ring['f0'] / 1e6:.1f}")
    print(f"kvco_mhz_per_v = {ring['kvco'] / 1e6:.1f}")
    for hz, label in zip(REPORTED, ("100khz", "1mhz", "10mhz")):
        index = int(np.argmin(np.abs(FREQS - hz)))
        print(f"chain_nv_{label} = {np.sqrt(total[index]) * 1e9:.1f}")
        top = sorted(shares, key=lambda name: -shares[name][index])[:4]
        listed = ", ".join(f"{name} {100 * shares[name][index] / total[index]:.0f} %" for name in top)
        print(f"# {label}: {listed}", file=sys.stderr)


if __name__ == "__main__":
    main()
