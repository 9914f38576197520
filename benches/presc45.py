#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# presc45.py    presc45 bench: the prescaler alone, MOD switching
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pllbench import blocks, prescaler, spice, waveform  # noqa: E402
from pllbench.spice import SimulationError  # noqa: E402
from pllbench.waveform import MeasurementError  # noqa: E402

CLOCKS = {"miscounts": 1.3e9, "miscounts_2g0": 2.0e9}
WARMUP = 24
SETTLED = 16
GROUPS = 3
TAIL = 8
RAMP = 150e-12

# pscnt's delay from the PO rising edge to R1_N (rising, falling), the input of
# its MOD inverter, read on the pscnt schematic in the presc bench's deck at
# S = 2 and 1.3 GHz. MOD follows through a copy of that inverter. A 150 ps ramp
# on R1_N gives MOD edges of 70 and 51 ps at tt against pscnt's own 75 and 52.
LATCH_DELAY = {
    "tt": (113e-12, 66e-12),
    "ss": (148e-12, 94e-12),
    "ff": (90e-12, 47e-12),
}


def pscnt_parts():
    text = (ROOT / "circuits" / "pscnt.spice").read_text()
    load, wires = prescaler.devices_on(text, "pscnt", "PO", "gate")
    driver, driver_wires = prescaler.devices_on(text, "pscnt", "MOD", "drain")
    return load, wires, driver, driver_wires


def rail(line):
    return "vdd" if "pfet" in line.split()[5].lower() else "0"


def deck(header, netlist, vdd, clock, stop, latch, name):
    period = 1 / clock
    load, wires, driver, driver_wires = pscnt_parts()
    lines = [
        f"* presc45 alone at {clock / 1e9:.1f} GHz, MOD switching",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "",
        "* CK through a driver like the ring's output stage",
        f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        "rclk clk_src clk_in 200",
        "xd1p d1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xd1n d1 clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xd2p ck d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xd2n ck d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cck ck 0 6f",
        "",
        "* MOD through a copy of pscnt's output inverter and its wire",
        "vlatch latch_src 0 pwl(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in latch) + ")",
        "rlatch latch_src latch 1k",
        *[prescaler.renamed(line, ["mod", "latch", rail(line), rail(line)], f"xmod{index}")
          for index, line in enumerate(driver)],
        *[f"cmod{index} mod 0 {line.split()[3]}" for index, line in enumerate(driver_wires)],
        "",
        "xpresc vdd 0 ck mod po presc45",
        "",
        "* PO into the gates that it drives in pscnt, with pscnt's PO wire",
        *[prescaler.renamed(line, [rail(line), "po", rail(line), rail(line)], f"xload{index}")
          for index, line in enumerate(load)],
        *[f"cpo{index} po 0 {line.split()[3]}" for index, line in enumerate(wires)],
        ""]
    return "\n".join(lines + blocks._control(f"tran {period / 100:.3e} {stop:.4e} 0 {period / 50:.3e}",
                                              f"wrdata {name}.txt v(ck) v(po) v(mod)"))


def latch_wave(vdd, start, period, commanded, delays):
    """PWL points of R1_N, which is high while MOD is low."""
    points = [(0.0, vdd)]
    for rise, rising in prescaler.mod_moves(start, period, commanded):
        delay = delays[1] if rising else delays[0]
        old, new = (vdd, 0.0) if rising else (0.0, vdd)
        points += [(rise + delay - RAMP / 2, old), (rise + delay + RAMP / 2, new)]
    return points


def edges(table, name, supply, kind="rise"):
    return waveform.crossings(table["time"], table[f"v({name})"], supply / 2, kind)


def measure(header, netlist, folder, supply, delays, clock):
    period = 1 / clock
    tag = f"{clock / 1e9:.1f}".replace(".", "g")

    # The prescaler starts in whatever state the operating point leaves, so a
    # probe run with MOD low finds PO's phase. The switching deck is the same
    # up to the first MOD move, and must keep that phase.
    name = f"probe_{tag}"
    spice.run(deck(header, netlist, supply, clock, WARMUP * period, [(0.0, supply)], name),
              folder, name)
    probe = spice.read_table(folder / f"{name}.txt")
    settled = edges(probe, "po", supply)
    settled = settled[settled > SETTLED * period]
    if settled.size == 0:
        raise MeasurementError(f"no PO rising edge after {SETTLED} CK cycles with MOD low at {tag}")
    start = settled[0]

    # MOD switching, S = 0 to 4
    commanded = prescaler.swallow_moduli(range(5), GROUPS)
    stop = start + period * (sum(commanded) + 4 * TAIL)
    name = f"presc45_{tag}"
    latch = latch_wave(supply, start, period, commanded, delays)
    spice.run(deck(header, netlist, supply, clock, stop, latch, name), folder, name)
    table = spice.read_table(folder / f"{name}.txt")
    output = edges(table, "po", supply)
    output = output[output > start - period / 4]
    if output.size == 0 or abs(output[0] - start) > period / 4:
        raise MeasurementError(f"PO lost the probe run's phase at {tag}")
    wrong, counts = prescaler.period_misses(edges(table, "ck", supply), output, commanded)

    # MOD timing, for the log
    for kind in ("rise", "fall"):
        moves = edges(table, "mod", supply, kind)
        after = [move - output[output < move][-1] for move in moves if np.any(output < move)]
        if after:
            print(f"# {tag}: MOD {kind} {np.median(after) * 1e12:.0f} ps after PO rises", file=sys.stderr)
    fives = int(np.sum(np.asarray(commanded) == 5))
    print(f"# {tag}: {wrong} miscounts in {counts.size} periods ({counts.size - fives} of 4, {fives} of 5), "
          f"counts seen {sorted(set(counts.tolist()))}", file=sys.stderr)
    return wrong, counts.size


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    process = os.environ["SIGNOFF_PROCESS"]
    if process not in LATCH_DELAY:
        sys.exit(f"no pscnt MOD delay for process {process}")
    failed = []
    for figure, clock in CLOCKS.items():
        try:
            wrong, judged = measure(header, netlist, folder, supply, LATCH_DELAY[process], clock)
        except (MeasurementError, SimulationError) as error:
            failed.append(f"{clock / 1e9:.1f} GHz: {error}")
            continue
        print(f"{figure} = {wrong}")
        if figure == "miscounts":
            print(f"periods = {judged}")
    if failed:
        sys.exit("presc45 bench failed at " + "; ".join(failed))


if __name__ == "__main__":
    main()
