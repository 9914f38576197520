#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# presc.py    presc bench: prescaler and counters at 1.3 GHz, S = 0..4
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import divider, spice, waveform  # noqa: E402

CLOCK = 1.3e9
RESET_RELEASE = 2e-9
SKIPPED = 2
JUDGED = 10


def deck(header, netlist, vdd, swallow):
    period = 1 / CLOCK
    stop = RESET_RELEASE + (SKIPPED + JUDGED + 1.5) * (16 + swallow) * period
    return "\n".join([
        f"* caylock divider at S = {swallow}",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {vdd} 0 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        "rclk clk_src clk_in 200",
        "* driver like the ring's output stage",
        "xd1p d1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xd1n d1 clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xd2p ck d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xd2n ck d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cck ck 0 6f",
        spice.driven("rstb", f"pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.3e} {vdd})"),
        *[spice.driven(f"s{bit}", level * vdd) for bit, level in enumerate(spice.bits(swallow, 3))],
        "xpresc vdd 0 ck mod po presc45",
        "xcount vdd 0 po rstb s0 s1 s2 mod fb pscnt",
        "* detector input",
        "cfb fb 0 10f",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 100:.3e} {stop:.4e} 0 {period / 50:.3e}",
        "wrdata presc.txt v(ck) v(po) v(fb)",
        ".endc",
        ".end",
        ""])


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    wrong = judged = 0
    for swallow in range(5):
        spice.run(deck(header, netlist, supply, swallow), folder, f"presc_s{swallow}")
        data = spice.read_table(folder / "presc.txt")
        edges = {name: waveform.crossings(data["time"], data[f"v({name})"], supply / 2, "rise")
                 for name in ("ck", "po", "fb")}
        feedback = edges["fb"][SKIPPED:SKIPPED + JUDGED + 1]
        if feedback.size < JUDGED + 1:
            sys.exit(f"S = {swallow}: only {edges['fb'].size} FB edges, the divider does not count")
        prescaler = edges["po"][(edges["po"] >= feedback[0]) & (edges["po"] <= feedback[-1])]
        missed, periods, per_feedback = divider.miscounts(edges["ck"], prescaler, feedback, swallow)
        print(f"# S = {swallow}: FB periods of {sorted(set(per_feedback.tolist()))} CK cycles, "
              f"{missed} miscounts in {periods} prescaler periods", file=sys.stderr)
        wrong += missed
        judged += periods
    print(f"miscounts = {wrong}")
    print(f"periods = {judged}")


if __name__ == "__main__":
    main()
