#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pwchk.py    pwchk bench: width check thresholds on the detector
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice, width  # noqa: E402

DIGITS = {"reset_delay_ps": 1, "toggle_errors": 0, "enable_errors": 0, "narrow_errors": 0}


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    found = width.measure(folder, header, netlist, supply)
    for name in ("narrow_after_wide", "wide_after_narrow"):
        if not found[name]:
            print(f"# toggle check failed: {name}", file=sys.stderr)
    for name, value in width.figures(found).items():
        print(f"{name} = {value:.{DIGITS.get(name, 3)}f}")


if __name__ == "__main__":
    main()
