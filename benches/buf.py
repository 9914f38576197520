#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# buf.py    buf bench: pad duty cycle and edges at 1.0 GHz
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import blocks, pad, spice, vco, waveform  # noqa: E402
from pllbench.waveform import MeasurementError  # noqa: E402

TARGET    = 1.0e9
OFF_BY    = 0.02
TUNING    = [0.5, 0.7, 0.9, 1.1, 1.3]

# The first sweep only ranks the bands at 0.9 V, 80 MHz or more apart, so it
# runs at twice the usual step, which reads about 0.1 % low.
RANK_STEP = 20e-12

# ring started from its nodes held low, measured over whole periods after WARM
WARM      = 100e-9
PERIODS   = 40
MAX_STEP  = 5e-12
EDGE_LOW  = 0.2
EDGE_HIGH = 0.8


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def pad_deck(header, netlist, vdd, band, volts):
    """The ring at one band and VCTRL drives buf, with presc45 on CK and the top level's wire, and
    buf drives the 0.5 pF pad.

    buf is fed by the ring itself, because the pad's duty cycle is mostly the ring's own passed
    through the output stages, and only the running ring gives it at each corner.
    """
    stop = WARM + (PERIODS + 2) / TARGET
    lines = [
        "* caylock pad driver at 1.0 GHz",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"ven_bias en 0 {vdd}",
        spice.driven("vco_en", f"{vdd}"),
        f"vctrl vctrl_src 0 {volts:.5f}",
        "rctrl vctrl_src vctrl 100",
        *[spice.driven(f"band{bit}", vdd * level) for bit, level in enumerate(spice.bits(band, 3))],
        "xbias vdd 0 en nbias pbias npump bias",
        "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
        "xpresc vdd 0 ck 0 po presc45",
        "xbuf vdd 0 ck pad buf",
        "cw_ck ck 0 8f",
        "cpo po 0 10f",
        "cpad pad 0 0.5p",
        vco.RING_START]
    return "\n".join(lines + blocks._control(f"tran {MAX_STEP / 2:g} {stop:.4e} 0 {MAX_STEP:g}",
                                              "wrdata pad.txt v(ck) v(pad)"))


# ------------------------------------------------------------------------------
# Operating point of the ring
# ------------------------------------------------------------------------------
def ring_setting(folder, header, netlist, vdd):
    """Band and VCTRL of 1.0 GHz: the band nearest it at 0.9 V, then its curve."""
    middle = vco.sweep(folder, header, netlist, [(band, vco.VCTRL_MID) for band in vco.BANDS], vdd, "bands",
                       max_step=RANK_STEP)
    order = sorted(vco.BANDS, key=lambda band: abs(middle[band][vco.VCTRL_MID] - TARGET))
    for band in order[:2]:
        curve = vco.sweep(folder, header, netlist, [(band, volts) for volts in TUNING], vdd, f"band{band}")[band]
        volts = vco.voltage_for(curve, TARGET)
        if volts is not None:
            return band, volts
    raise MeasurementError(f"neither band {order[0]} nor band {order[1]} reaches {TARGET / 1e6:.0f} MHz")


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    band, volts = ring_setting(folder, header, netlist, supply)
    spice.run(pad_deck(header, netlist, supply, band, volts), folder, "pad")
    data = spice.read_table(folder / "pad.txt")
    time, stop = data["time"], data["time"][-1]

    hz = waveform.frequency(time, data["v(ck)"], supply / 2, start=WARM, stop=stop)
    if abs(hz / TARGET - 1) > OFF_BY:
        raise MeasurementError(f"the ring runs at {hz / 1e6:.1f} MHz at band {band} and {volts:.3f} V, "
                               f"not within {100 * OFF_BY:g} % of {TARGET / 1e6:.0f} MHz")
    duty = pad.duty_cycle(time, data["v(pad)"], supply / 2, WARM, stop)
    ring_duty = pad.duty_cycle(time, data["v(ck)"], supply / 2, WARM, stop)
    rise, fall = pad.edge_times(time, data["v(pad)"], EDGE_LOW * supply, EDGE_HIGH * supply, WARM, stop)

    print(f"band = {band}")
    print(f"vctrl_v = {volts:.4f}")
    print(f"f_mhz = {hz / 1e6:.2f}")
    print(f"ck_duty_pct = {100 * ring_duty:.2f}")
    print(f"duty_pct = {100 * duty:.2f}")
    print(f"rise_ps = {rise * 1e12:.1f}")
    print(f"fall_ps = {fall * 1e12:.1f}")
    print(f"edge_ps = {pad.slower(rise, fall) * 1e12:.1f}")


if __name__ == "__main__":
    main()
