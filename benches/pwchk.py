#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pwchk.py    pwchk bench: width check thresholds on the detector
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pllbench import spice, width  # noqa: E402


def main():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    found = width.measure(folder, header, netlist, supply)
    leads = (found["ref_lead_s"], found["fb_lead_s"])
    failed = [name for name in ("narrow_after_wide", "wide_after_narrow") if not found[name]]
    for name in failed:
        print(f"# toggle check failed: {name}", file=sys.stderr)

    print(f"ref_lead_ns = {found['ref_lead_s'] * 1e9:.3f}")
    print(f"fb_lead_ns = {found['fb_lead_s'] * 1e9:.3f}")
    print(f"lead_min_ns = {min(leads) * 1e9:.3f}")
    print(f"lead_max_ns = {max(leads) * 1e9:.3f}")
    print(f"act_threshold_ns = {found['act_threshold_s'] * 1e9:.3f}")
    print(f"act_ref_lead_ns = {found['act_ref_lead_s'] * 1e9:.3f}")
    print(f"act_fb_lead_ns = {found['act_fb_lead_s'] * 1e9:.3f}")
    print(f"reset_delay_ps = {found['reset_delay_s'] * 1e12:.1f}")
    print(f"toggle_errors = {len(failed)}")
    print(f"enable_errors = {0 if found['enabled_wide'] else 1}")


if __name__ == "__main__":
    main()
