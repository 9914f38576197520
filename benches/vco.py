#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py    vco bench: tuning curves, span and band overlap
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice, vco  # noqa: E402
from pllbench.waveform import MeasurementError  # noqa: E402

LOCK_HZ = 1.0e9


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

    # pushing at the lock point, or at band 2 and mid-range where no band reaches it
    try:
        band = vco.pick_band(table, LOCK_HZ)
        volts = vco.voltage_for(table[band], LOCK_HZ)
        where = "lock point of the sweep"
        if volts is None:
            raise MeasurementError(f"band {band} does not reach {LOCK_HZ / 1e6:.0f} MHz")
    except MeasurementError:
        band, volts, where = 2, vco.VCTRL_MID, "no lock point in the sweep, band 2 at mid-range"
    slope, hz = vco.pushing(folder, header, netlist, band, volts, supply)
    print(f"pushing_mhz_per_v = {slope / 1e6:.1f}")
    print(f"# pushing at the {where}: band {band}, VCTRL {volts:.3f} V, VDD {supply:.3f} V stepped by"
          f" {vco.PUSH_STEP * 1e3:.0f} mV and back; slots at {', '.join(f'{f / 1e6:.2f}' for f in hz)} MHz",
          file=sys.stderr)


if __name__ == "__main__":
    main()
