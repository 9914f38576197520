#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    random jitter estimate from the ISF and .noise
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from noise import budget, chain, cycle, isf, switching  # noqa: E402
from pllbench import blocks, loop, pump, spice  # noqa: E402
from pllbench.waveform import MeasurementError  # noqa: E402

RATIO    = 20
POINTS   = 24
FREQS    = np.logspace(3, 8, 101)
KELVIN   = 273.15
TABLE    = "phase_noise.txt"


# ------------------------------------------------------------------------------
# Loop at lock
# ------------------------------------------------------------------------------
def lock_point(folder, header, netlist, vdd):
    """Band, pump code, VCTRL and local Kvco at 1.0 GHz, as the band search and the trim set them."""
    settings = pump.trim(folder, header, netlist, vdd, ratios=(RATIO,))
    setting = settings[RATIO]
    volts, kvco = pump.local_gain(folder, header, netlist, vdd, settings)[RATIO]
    return setting["band"], setting["code"], volts, kvco


def loop_at(folder, header, netlist, vdd, band, code, volts, kvco):
    """The model's loop at this corner: Icp at the code, the loaded filter, the ring's lag and
    the detector's sampling delay."""
    # four points around the lock voltage hold the interpolation, at a fifth of the full sweep's time
    table = blocks.pump_table(folder, header, netlist, vdd, np.round(volts + np.array([-0.1, 0.0, 0.1, 0.2]), 4))
    icp = float(blocks.mean_current(table, code, volts))
    r1, _, _ = blocks.filter_values(folder, header, netlist, vdd)
    c1, c2 = blocks.loaded_filter(folder, header, netlist, vdd, r1, band, code, volts)
    lag = blocks.ring_lag(folder, header, netlist, vdd, band, volts)
    return budget.Loop(icp_a=icp, kvco_hz_per_v=kvco, r1_ohm=r1, c1_f=c1, c2_f=c2, ratio=RATIO,
                       fref_hz=loop.FREF, delay_s=0.5 / loop.FREF, lag_s=lag)


def crossover(model, f=FREQS):
    gain = np.abs(budget.open_loop(model, f))
    return float(np.exp(np.interp(0.0, -np.log(gain), np.log(f))))


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def sources(folder, header, netlist, vdd, temp_k, band, code, volts, model):
    figures = {}

    kicked = isf.measure(folder, header, netlist, vdd, band, volts, 1 / (RATIO * loop.FREF), POINTS)
    ring_hz = 1 / kicked["period"]
    figures["isf_mismatch_pct"] = 100 * kicked["mismatch"]
    figures["ring_mhz"] = ring_hz / 1e6
    figures["isf_rms_per_fc"] = float(np.sqrt(np.mean(kicked["isf"] ** 2))) * 1e-15
    figures["isf_fit_residual_fs"] = kicked["residual"] * 1e15

    devices = cycle.measure(folder, header, netlist, vdd, band, volts, kicked["levels"])
    entries = cycle.sources(devices)
    ring = budget.ring_source(model, FREQS, kicked["isf"], [entry[1:] for entry in entries], ring_hz)

    # The starving devices' channels are ring devices, counted through the ISF, so the chain
    # keeps only the noise on their gates.
    total, shares = chain.vctrl_noise(folder, header, netlist, vdd, band, volts, FREQS)
    kept = {name: psd for name, psd in shares.items() if not cycle.RING_DEVICE.match(name)}
    figures["chain_ring_devices_pct"] = 100 * float(np.mean(1 - sum(kept.values()) / total))
    total = sum(kept.values())
    shares = kept
    control = budget.vctrl_source(model, FREQS, total)
    for frequency in (1e5, 1e6, 1e7):
        figures[f"chain_{round(frequency / 1e3)}khz_uv_per_rthz"] = float(np.sqrt(np.interp(frequency, FREQS, total))) * 1e6

    pump_psd, r1_density = switching.at_lock(folder, header, netlist, vdd, code, volts, FREQS)
    reset = blocks.detector_reset(folder, header, netlist, vdd)
    duty = reset * loop.FREF
    pumped = budget.pump_source(model, FREQS, pump_psd, duty)
    r1_kelvin = r1_density / (4 * budget.BOLTZMANN * model.r1_ohm)
    figures["r1_noise_ratio"] = r1_kelvin / temp_k
    for frequency in (1e5, 1e7):
        density = np.exp(np.interp(np.log(frequency), np.log(FREQS), np.log(pump_psd)))
        figures[f"pump_{round(frequency / 1e3)}khz_pa_per_rthz"] = float(np.sqrt(density)) * 1e12
    figures["pump_duty_pct"] = 100 * duty
    resistor = budget.r1_source(model, FREQS, r1_kelvin)

    # detector and divider edges, each referred to the detector's input
    densities, paths = switching.edge_jitter(folder, header, netlist, vdd, FREQS)
    timing = {name: budget.timing_source(model, FREQS, densities[name]) for name in ("detector", "divider")}
    for name in timing:
        figures[f"{name}_switching_nets"] = len(paths[name])

    named = {"chain": control, "ring": ring, "pump": pumped, "r1": resistor, **timing}
    return named, figures, (shares, kicked["isf"], entries, ring_hz)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def report(named, freqs=FREQS):
    """Printed figures of the summed sources: rj, each source's share and jitter, and L(f)."""
    rms, parts = budget.budget(freqs, named, budget.OUTPUT_HZ)
    summed = sum(named.values())
    lines = [f"rj_ps = {rms * 1e12:.3f}"]
    for name, part in parts.items():
        lines.append(f"share_{name}_pct = {100 * part:.2f}")
        lines.append(f"rj_{name}_ps = {budget.jitter_s(freqs, named[name], budget.OUTPUT_HZ) * 1e12:.3f}")
    for frequency in (1e6, 1e7):
        level = np.exp(np.interp(np.log(frequency), np.log(freqs), np.log(summed))) / 2
        lines.append(f"pn_{round(frequency / 1e6)}mhz_dbc = {10 * np.log10(level):.2f}")
    return lines


def write_table(path, named, freqs=FREQS):
    names = list(named)
    rows = [" ".join(["frequency", *names])]
    rows += [" ".join(f"{value:.6e}" for value in [frequency, *[named[name][index] for name in names]])
             for index, frequency in enumerate(freqs)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """The sources' S_phi by name and their frequency grid, from write_table's file."""
    table = spice.read_table(path)
    freqs = table.pop("frequency", None)
    if freqs is None or not table:
        raise MeasurementError(f"{path} lacks the frequency or the sources")
    return freqs, table


def largest(model, shares, isf_table, entries, ring_hz, count=6):
    """Lines naming the devices with the largest jitter power within the chain and the ring."""
    lines = []
    chain_power = {name: budget.jitter_s(FREQS, budget.vctrl_source(model, FREQS, psd), budget.OUTPUT_HZ) ** 2
                   for name, psd in shares.items()}
    ring_power = {}
    for device, node, white, flicker in entries:
        psd = budget.ring_source(model, FREQS, isf_table, [(node, white, flicker)], ring_hz)
        ring_power[device] = ring_power.get(device, 0.0) + budget.jitter_s(FREQS, psd, budget.OUTPUT_HZ) ** 2
    for title, powers in (("chain", chain_power), ("ring", ring_power)):
        total = sum(powers.values())
        for name, power in sorted(powers.items(), key=lambda item: -item[1])[:count]:
            lines.append(f"# {title} {name}: {100 * power / total:.1f} % of the {title}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="random jitter estimate from the ISF and .noise")
    parser.add_argument("--plot", type=Path, help="draw L(f) by source into this PNG")
    parser.add_argument("--table", type=Path, help="plot from this earlier run folder instead of simulating")
    options = parser.parse_args()

    if options.table:
        if not options.plot:
            parser.error("--table needs --plot")
        freqs, named = read_table(options.table / TABLE)
        budget.plot(options.plot, freqs, named, budget.OUTPUT_HZ)
        return

    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + KELVIN

    band, code, volts, kvco = lock_point(folder, header, netlist, vdd)
    model = loop_at(folder, header, netlist, vdd, band, code, volts, kvco)
    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"vlock_v = {volts:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {model.icp_a * 1e6:.3f}")
    print(f"r1_kohm = {model.r1_ohm / 1e3:.4f}")
    print(f"loop_c1_pf = {model.c1_f * 1e12:.4f}")
    print(f"loop_c2_pf = {model.c2_f * 1e12:.4f}")
    print(f"ring_lag_ns = {model.lag_s * 1e9:.4f}")
    print(f"bw_mhz = {crossover(model) / 1e6:.4f}", flush=True)

    named, figures, details = sources(folder, header, netlist, vdd, temp_k, band, code, volts, model)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    write_table(folder / TABLE, named)
    print("\n".join(report(named)))
    print("\n".join(largest(model, *details)), file=sys.stderr)
    if options.plot:
        budget.plot(options.plot, FREQS, named, budget.OUTPUT_HZ)


if __name__ == "__main__":
    main()
