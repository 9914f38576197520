#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py    vco bench: tuning curves, span and band overlap
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice, vco  # noqa: E402


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    points = vco.serpentine(vco.BANDS, [0.5, 0.7, 0.9, 1.1, 1.3])
    table = vco.sweep(folder, header, netlist, points, supply)

    with open(folder / "tuning.csv", "w") as out:
        out.write("band,vctrl_v,f_hz\n")
        for band, curve in sorted(table.items()):
            for volts, hz in sorted(curve.items()):
                out.write(f"{band},{volts},{hz:.6e}\n")

    low, high = vco.covered_span(table)
    print(f"span_lo_mhz = {low / 1e6:.2f}")
    print(f"span_hi_mhz = {high / 1e6:.2f}")
    for (fast, slow), share in vco.overlaps(table).items():
        print(f"overlap_pct = {share:.1f}")
        print(f"# bands {fast} and {slow}: {share:.1f} % of their step", file=sys.stderr)
    for band, curve in sorted(table.items()):
        print(f"kvco_band{band}_mhz_per_v = {vco.trim_gain(curve) / 1e6:.1f}")
        print(f"f_band{band}_mid_mhz = {vco.at_voltage(curve, vco.VCTRL_MID) / 1e6:.1f}")


if __name__ == "__main__":
    main()
