#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    loop bench: preset, 2 ns phase step, lock and power
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import loop, spice, vco, waveform  # noqa: E402

TARGET = loop.NRATIO * loop.FREF
REFINE_STEPS = 3
STEP_TOLERANCE = 50e-12
SETTLED_TOLERANCE = 100e-12


def find_preset(folder, header, netlist, supply):
    """The band that the search picks, the trim's gain in it, and the VCTRL that gives N*fref."""
    coarse = vco.serpentine(vco.BANDS, [0.5, 0.7, 0.9, 1.1, 1.3])
    table = vco.sweep(folder, header, netlist, coarse, supply, "coarse")
    band = vco.pick_band(table, TARGET)
    curve = dict(table[band])
    kvco = vco.trim_gain(curve)

    # secant refinement of the preset, a fixed number of points
    volts = vco.voltage_for(curve, TARGET)
    for step in range(REFINE_STEPS):
        curve |= vco.sweep(folder, header, netlist, [(band, volts)], supply, f"refine{step}")[band]
        below = max((v for v in curve if curve[v] <= TARGET), default=min(curve))
        above = min((v for v in curve if curve[v] > TARGET), default=max(curve))
        if above == below:
            break
        volts = below + (TARGET - curve[below]) * (above - below) / (curve[above] - curve[below])
    return band, volts, kvco


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    band, preset, kvco = find_preset(folder, header, netlist, supply)
    code, clamped = loop.pump_code(kvco)

    # open loop: first FB edge and preset error
    period = 1 / loop.FREF
    probe_stop = loop.RESET_RELEASE + 3.2 * period
    spice.run(loop.deck(header, netlist, supply, band, code, preset, [], probe_stop, False), folder, "open")
    opened = spice.read_table(folder / "loop.txt")
    first_fb = loop.first_feedback_edge(opened, supply)
    hz = waveform.frequency(opened["time"], opened["v(ck)"], supply / 2, start=first_fb)
    preset_error = 100 * (hz / TARGET - 1)

    # closed loop in phase, then a 2 ns step with REF leading
    edges = loop.reference_edges(first_fb - loop.EDGE / 2)
    stop = edges[-1] + 0.5 * period
    spice.run(loop.deck(header, netlist, supply, band, code, preset, edges, stop, True), folder, "closed")
    closed = spice.read_table(folder / "loop.txt")
    before, errors, lock, power = loop.step_figures(closed, supply)
    np.savetxt(folder / "phase_error.txt", np.concatenate([before, errors]),
               header=f"phase error per REF cycle, s (FB lagging is positive); step after {before.size} cycles")
    if np.max(np.abs(before)) > SETTLED_TOLERANCE:
        sys.exit(f"the loop was {np.max(np.abs(before)) * 1e12:.1f} ps out of phase before the step")
    if abs(errors[0] - before[-1] - loop.STEP) > STEP_TOLERANCE:
        sys.exit(f"the step moved the phase error by {(errors[0] - before[-1]) * 1e12:.1f} ps, not 2 ns")

    print(f"lock_cycles = {lock}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"preset_error_pct = {preset_error:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {preset:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_code = {code}")
    print(f"icp_clamped = {int(clamped)}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"largest_late_error_ps = {np.max(np.abs(errors[10:])) * 1e12:.1f}")


if __name__ == "__main__":
    main()
