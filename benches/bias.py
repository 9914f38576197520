#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bias.py    bias bench: start-up, currents and off current
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice, startup  # noqa: E402
from pllbench.blocks import read_printed  # noqa: E402
from pllbench.waveform import MeasurementError  # noqa: E402

# supply ramp with EN following it, EN low, then EN raised at full supply
RAMP_START = 0.1e-6
RAMP       = 1e-6
EN_FALL    = 10e-6
EN_RISE    = 16e-6
STOP       = 24e-6
OFF_WINDOW = 2e-6
END_WINDOW = 1e-6
MAX_STEP   = 5e-9
MARGIN     = 10 * MAX_STEP
EDGE       = 0.2e-9

# 1 % moves the ring by less than one count of the band search's 64
TOLERANCE  = 0.01

# below this the operating point has not started
LEAST_CURRENT = 1e-6

PROBES = ("nbias", "pbias", "npump")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def ramp(level):
    return f"pwl(0 0 {RAMP_START:.6e} 0 {RAMP_START + RAMP:.6e} {level:g})"


def enable(vdd):
    """EN follows the supply up, falls at EN_FALL and rises again at EN_RISE."""
    return (f"pwl(0 0 {RAMP_START:.6e} 0 {RAMP_START + RAMP:.6e} {vdd:g} {EN_FALL:.6e} {vdd:g} "
            f"{EN_FALL + EDGE:.6e} 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd:g})")


def deck(header, netlist, vdd, transient):
    """Bias with every block that it feeds, as at the sequencer's BIAS state (FORCE with EN at the
    0.9 V tap, ring and pump off), and a probe mirror on each output with its drain at VDD/2.

    The operating-point deck holds every source at its final level, and measures R1 on a copy of
    lpf. The transient ramps the supply and moves EN.
    """
    high = ramp(vdd) if transient else f"{vdd:g}"
    middle = ramp(vdd / 2) if transient else f"{vdd / 2:g}"
    switched = enable(vdd) if transient else f"{vdd:g}"
    levels = {"fsel0": "0", "fsel1": high, "fsel2": "0", "vco_en": "0", "cp_en": "0",
              "up": "0", "upb": high, "dn": "0", "dnb": high,
              **{f"icp{bit}": "0" for bit in range(4)}, **{f"band{bit}": "0" for bit in range(3)}}
    lines = [f"* caylock bias {'start-up' if transient else 'operating point'}",
             f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {high}",
             "vmeter vdd vdd_bias 0",
             spice.driven("en", switched),
             spice.driven("force", switched),
             *[spice.driven(name, level) for name, level in levels.items()],

             # the bias and its loads
             "xbias vdd_bias 0 en nbias pbias npump bias",
             "xvforce vdd 0 force fsel0 fsel1 fsel2 nbias vctrl vc1 vforce",
             "xlpf vctrl vc1 0 lpf",
             "xcp vdd 0 cp_en up upb dn dnb icp0 icp1 icp2 icp3 nbias pbias npump vctrl cp",
             "xvco vdd 0 vco_en vctrl band0 band1 band2 nbias pbias ck vco",
             "cw_nbias nbias 0 30f", "cw_pbias pbias 0 30f", "cw_npump npump 0 15f",
             "cw_vctrl vctrl 0 30f", "cw_vc1 vc1 0 10f",

             # probe mirrors, sized as the diodes of their outputs
             "xprobe_nbias drain_nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xprobe_pbias drain_pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "xprobe_npump drain_npump npump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             *[f"vprobe_{name} drain_{name} 0 {middle}" for name in PROBES]]
    if transient:
        commands = [f"tran {MAX_STEP / 2:g} {STOP:.6e} 0 {MAX_STEP:g}",
                    "wrdata bias.txt i(vprobe_nbias) i(vprobe_pbias) i(vprobe_npump) i(vmeter)"]
    else:
        lines += [f"vr1_top r1_top 0 {vdd / 3:g}", "vr1_bottom r1_bottom 0 0", "xlpf_ref r1_top r1_bottom 0 lpf"]
        commands = ["op", "let i_nbias = -i(vprobe_nbias)", "let i_pbias = i(vprobe_pbias)",
                    "let i_npump = -i(vprobe_npump)", f"let r1 = {vdd / 3:g} / i(vr1_bottom)",
                    "print i_nbias i_pbias i_npump r1 > bias_op.txt"]
    # Trap rings on the stiff nodes that EN leaves behind, and the supply meter then reads
    # microamps flowing back into VDD for microseconds. Nothing here oscillates, so gear serves.
    lines += [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              *commands, ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(data, settled, intended):
    """Settling, final error and off current of the run, against the operating point's currents
    (settled) and the intended ones, both {probe: A}."""
    time = data["time"]
    currents = {"nbias": -data["i(vprobe_nbias)"], "pbias": data["i(vprobe_pbias)"],
                "npump": -data["i(vprobe_npump)"]}
    phases = {"ramp": (RAMP_START, EN_FALL - MARGIN), "enable": (EN_RISE, STOP - MARGIN)}
    found, errors = {}, []
    for phase, (start, stop) in phases.items():
        times = [startup.settle_time(time, currents[name], start, stop, settled[name], TOLERANCE) for name in PROBES]
        found[f"settle_{phase}_us"] = max(times) * 1e6
        for name in PROBES:
            final = startup.window_mean(time, currents[name], stop - END_WINDOW, stop)
            errors.append((final, intended[name]))
            print(f"# {phase}: {name} settles in {times[PROBES.index(name)] * 1e6:.3f} us "
                  f"and ends at {final * 1e6:.4f} uA against {intended[name] * 1e6:.4f} uA", file=sys.stderr)
    found["settle_us"] = max(found["settle_ramp_us"], found["settle_enable_us"])
    found["current_error_pct"] = 100 * startup.worst_error(errors)
    found["off_current_na"] = 1e9 * startup.window_mean(time, data["i(vmeter)"], EN_RISE - OFF_WINDOW, EN_RISE)
    return found


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    spice.run(deck(header, netlist, supply, transient=False), folder, "bias_op")
    values = read_printed(folder / "bias_op.txt", ["i_nbias", "i_pbias", "i_npump", "r1"])
    settled = dict(zip(PROBES, values[:3]))
    r1 = values[3]
    for name, current in settled.items():
        if not current > LEAST_CURRENT:
            raise MeasurementError(f"the operating point gives {current * 1e6:.3f} uA on {name}: the bias has not started")
    intended = {"nbias": settled["nbias"], "pbias": settled["pbias"],
                "npump": startup.replica_current(supply, r1)}

    spice.run(deck(header, netlist, supply, transient=True), folder, "bias")
    found = figures(spice.read_table(folder / "bias.txt"), settled, intended)

    for name in PROBES:
        print(f"i_{name}_ua = {settled[name] * 1e6:.4f}")
    print(f"i_npump_intended_ua = {intended['npump'] * 1e6:.4f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    for name in ("settle_ramp_us", "settle_enable_us", "settle_us"):
        print(f"{name} = {found[name]:.3f}")
    print(f"current_error_pct = {found['current_error_pct']:.3f}")
    print(f"off_current_na = {found['off_current_na']:.2f}")


if __name__ == "__main__":
    main()
