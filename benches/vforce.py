#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vforce.py    vforce bench: tap settling, count error and release
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import blocks, force, spice  # noqa: E402
from pllbench.blocks import REF_PERIOD, read_printed, staircase  # noqa: E402

TAPS = range(5)

# sequencer timing in REF cycles
FORCE_ON   = 20e-9
FIRST_WAIT = 295
WAIT       = 64
COUNTED    = 32
CLOSE      = 112
AFTER      = 5
GAP        = 10

# (name, FSEL, cycles): the sequencer's own steps from power-up to the release
SEQUENCE = [("bias", 2, FIRST_WAIT + COUNTED),
            ("trim_low", 1, WAIT + COUNTED),
            ("trim_high", 3, WAIT + COUNTED),
            ("close", 2, CLOSE)]

# then the longest step into each tap, from the far end of the range
WORST = [0, 4, 0, 2, 4, 2, 4, 1, 0, 3]

BAND     = 1e-3
MAX_STEP = 2e-9
MARGIN   = 2 * MAX_STEP
EDGE     = 0.2e-9
NODES    = ("vctrl", "vc1")


# ------------------------------------------------------------------------------
# Schedule and decks
# ------------------------------------------------------------------------------
def schedule():
    """Windows [(name, FSEL, start, wait, end)], the release, the second force-on and the end."""
    windows, time = [], FORCE_ON
    for name, select, cycles in SEQUENCE:
        wait = FIRST_WAIT if name == "bias" else WAIT
        windows.append((name, select, time, wait, time + cycles * REF_PERIOD))
        time += cycles * REF_PERIOD
    release = time
    time = reforce = release + GAP * REF_PERIOD
    for index, select in enumerate(WORST):
        windows.append((f"worst_{index}", select, time, WAIT, time + (WAIT + COUNTED) * REF_PERIOD))
        time += (WAIT + COUNTED) * REF_PERIOD
    return windows, release, reforce, time


def _lines(header, netlist, vdd, title):
    """Bias, force path and the loads on VCTRL and VC1: the filter, the disabled pump with its dummy
    buffer running, and the ring's input.

    The ring is held off. Its input is one gate of about 20 fF against C2's 0.5 pF whether it runs
    or not, and running it at 1 GHz would take 20 ps steps over the whole 33 us run.
    """
    levels = {"vco_en": 0, "cp_en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp0": 1, "icp1": 1, "icp2": 1, "icp3": 1,
              "band0": 0, "band1": 0, "band2": 0}
    return [f"* {title}", f".include {header}", f".include {netlist}", f"vdd vdd 0 {vdd}",
            *[spice.driven(name, level * vdd) for name, level in levels.items()],
            "xbias vdd 0 en nbias pbias npump bias",
            "xvforce vdd 0 force fsel0 fsel1 fsel2 nbias vctrl vc1 vforce",
            "xlpf vctrl vc1 0 lpf",
            "xcp vdd 0 cp_en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
            "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
            "cw_nbias nbias 0 30f", "cw_pbias pbias 0 30f", "cw_npump npump 0 15f",
            "cw_vctrl vctrl 0 30f", "cw_vc1 vc1 0 10f"]


def tap_deck(header, netlist, vdd):
    """Forced VCTRL and VC1 at each tap, operating points with every load."""
    lines = _lines(header, netlist, vdd, "caylock vforce taps")
    lines += [spice.driven(name, vdd) for name in ("en", "force")]
    lines += [spice.driven(f"fsel{bit}", 0) for bit in range(3)]
    commands = []
    for select in TAPS:
        commands += [f"alter vfsel{bit} dc={vdd * level}" for bit, level in enumerate(spice.bits(select, 3))]
        commands += ["op", "let tap_vctrl = v(vctrl)", "let tap_vc1 = v(vc1)", f"print tap_vctrl tap_vc1 > tap_{select}.txt"]
    return "\n".join(lines + blocks._control(*commands))


def step_deck(header, netlist, vdd):
    """EN and FORCE rise together from a discharged filter, the sequencer's steps and the release
    follow, and then the longest step into each tap.

    The pump stays disabled. The sequencer enables it 16 cycles before the release, but its
    wake then moves VCTRL by itself (doc/failures.rst 3.7), and the release step here is the
    force path's own.
    """
    windows, release, reforce, stop = schedule()
    lines = _lines(header, netlist, vdd, "caylock vforce steps")
    lines += [spice.driven("en", staircase([(0.0, 0.0), (FORCE_ON, vdd)], edge=EDGE)),
              spice.driven("force", staircase([(0.0, 0.0), (FORCE_ON, vdd), (release, 0.0), (reforce, vdd)], edge=EDGE))]
    for bit in range(3):
        changes = [(0.0, 0.0)] + [(start, vdd * spice.bits(select, 3)[bit]) for _, select, start, _, _ in windows]
        lines.append(spice.driven(f"fsel{bit}", staircase(changes, edge=EDGE)))
    lines.append(".ic v(vctrl) = 0 v(vc1) = 0")
    commands = [f"tran {MAX_STEP / 2:g} {stop + AFTER * REF_PERIOD:.6e} 0 {MAX_STEP:g}",
                "wrdata vforce.txt v(vctrl) v(vc1) v(xcp.dum)"]
    return "\n".join(lines + blocks._control(*commands))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(data, finals):
    """Settling, count-window error and release step; finals is {node: [forced value by FSEL]}."""
    windows, release, _, _ = schedule()
    time = data["time"]
    settles, starts, errors = [], [], []
    for name, select, start, wait, end in windows:
        end -= MARGIN
        for node in NODES:
            volts, final = data[f"v({node})"], finals[node][select]
            cycles = force.settle_cycles(time, volts, start, end, final, BAND, REF_PERIOD)
            error = force.window_error(time, volts, start + wait * REF_PERIOD, end, final)
            (starts if name == "bias" else settles).append(cycles)
            errors.append(error)
            print(f"# {name}, tap {select} on {node}: {cycles:.1f} cycles, {error * 1e3:.3f} mV while counted",
                  file=sys.stderr)
    steps = {node: force.release_step(time, data[f"v({node})"], release, 5e-9, AFTER * REF_PERIOD) for node in NODES}
    return {"settle_cycles": max(settles), "start_cycles": max(starts), "error_mv": 1e3 * max(errors),
            "release_mv": 1e3 * abs(steps["vctrl"]), "release_vc1_mv": 1e3 * abs(steps["vc1"])}


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    spice.run(tap_deck(header, netlist, supply), folder, "taps")
    finals = {node: [] for node in NODES}
    for select in TAPS:
        vctrl, vc1 = read_printed(folder / f"tap_{select}.txt", ("tap_vctrl", "tap_vc1"))
        finals["vctrl"].append(vctrl)
        finals["vc1"].append(vc1)

    spice.run(step_deck(header, netlist, supply), folder, "vforce")
    found = figures(spice.read_table(folder / "vforce.txt"), finals)

    for select in TAPS:
        print(f"tap{select}_v = {finals['vc1'][select]:.5f}")
    print(f"start_cycles = {found['start_cycles']:.1f}")
    print(f"settle_cycles = {found['settle_cycles']:.1f}")
    print(f"error_mv = {found['error_mv']:.3f}")
    print(f"release_mv = {found['release_mv']:.3f}")
    print(f"release_vc1_mv = {found['release_vc1_mv']:.3f}")


if __name__ == "__main__":
    main()
