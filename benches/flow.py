#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    flow bench: control logic through the stock flow
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "caylock_ctrl"
CORNERS = ("slow", "fast")


class FlowBenchError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    # OpenSTA prints INF for a check with no constrained path, which is no figure.
    if not math.isfinite(value):
        raise FlowBenchError(f"{where}: {text!r} is not a number")
    return value


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------
CORNER_LINE = re.compile(r"^corner (\S+) (setup|hold)_slack_ns (\S+)$")


def corner_slacks(text, corners=CORNERS):
    """{(corner, check): ns} from the per-corner report, with every corner and check exactly once."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowBenchError(f"corner report: unparsed line {line!r}")
        corner, check, value = match.groups()
        if corner not in corners:
            raise FlowBenchError(f"corner report: unknown corner {corner!r}")
        if (corner, check) in slacks:
            raise FlowBenchError(f"corner report: {check} slack of {corner} given twice")
        slacks[corner, check] = number(value, f"corner report, {check} slack of {corner}")
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowBenchError(f"corner report: no {check} slack for corner {corner}")
    return slacks


def worst(slacks, check):
    """The lower slack of a check over the corners, and the corner that gives it."""
    corner = min((corner for corner, kind in slacks if kind == check), key=lambda corner: slacks[corner, check])
    return slacks[corner, check], corner


# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------
def section(text, title):
    """Body of one titled section of an ORFS report, up to the next ruled title."""
    pattern = re.compile(rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowBenchError(f"final report: {len(found)} sections titled {title!r}")
    return found[0]


def final_metrics(text):
    """Worst setup and hold slack in ns from the final stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"final metrics: not JSON ({error})") from None
    found = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        if not isinstance(metrics, dict) or not isinstance(metrics.get(key), (int, float)) \
                or not math.isfinite(metrics[key]):
            raise FlowBenchError(f"final metrics: no number under {key}")
        found[check] = float(metrics[key])
    return found


TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")


def corner_power(text, corners=CORNERS):
    """{corner: mW} from the final report's report_power section, one table for each corner."""
    body = section(text, "finish report_power")
    power = {}
    corner = None
    for line in body.splitlines():
        line = line.strip()
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner not in corners or corner in power:
                raise FlowBenchError(f"final report: unexpected power table for corner {corner!r}")
        elif line.startswith("Total"):
            match = TOTAL_LINE.match(line)
            if not match or corner is None:
                raise FlowBenchError(f"final report: unparsed power total {line!r}")
            power[corner] = number(match.group(4), "final report, total power") * 1e3
            corner = None
    for corner in corners:
        if corner not in power:
            raise FlowBenchError(f"final report: no power total for corner {corner}")
    return power


# ------------------------------------------------------------------------------
# Detailed router, final log and SDC
# ------------------------------------------------------------------------------
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    found = VIOLATIONS.findall(text)
    if not found:
        raise FlowBenchError("route log: no 'Number of violations' line")
    if "Design has unrouted nets" in text:
        raise FlowBenchError("route log: the design has unrouted nets")
    return int(found[-1])


AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", re.M)
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)$")
PHYSICAL = ("Fill cell", "Tap cell", "Decap cell", "Endcap cell")


def design_area(text):
    """(cell area in um2, utilisation in %) from the final report's log."""
    found = AREA.findall(text)
    if not found:
        raise FlowBenchError("final log: no 'Design area' line")
    area, utilisation = found[-1]
    return number(area, "final log, design area"), number(utilisation, "final log, utilisation")


def cell_count(text):
    """Instances of the final cell usage report, fill and tap cells left out."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not heads:
        raise FlowBenchError("final log: no cell type report")
    rows = {}
    for line in lines[heads[-1] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowBenchError("final log: the cell type report has no total")
    counted = sum(count for name, count in rows.items() if name != "Total")
    if counted != rows["Total"]:
        raise FlowBenchError(f"final log: cell types add up to {counted}, not the total {rows['Total']}")
    return rows["Total"] - sum(rows.get(name, 0) for name in PHYSICAL)


DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\S+)\s*$")
DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                "-rise", "-fall"}


def derate_pct(text):
    """The smallest early or late derate on cell and net delays, in %, as the written SDC holds it."""
    applied = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise FlowBenchError(f"final SDC: unparsed derate {line!r}")
        flags = match.group(1).split()
        if any(flag not in DERATE_FLAGS for flag in flags):
            raise FlowBenchError(f"final SDC: derate on an object or with an unknown option: {line!r}")
        if "-cell_check" in flags:
            continue
        factor = number(match.group(2), "final SDC, derate")
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        for side in sides:
            pct = (1 - factor if side == "early" else factor - 1) * 100
            for kind in kinds:
                applied[kind, side] = pct
    missing = [f"{side} {kind}" for kind in ("cell", "net") for side in ("early", "late")
               if (kind, side) not in applied]
    if missing:
        raise FlowBenchError(f"final SDC: no derate for {', '.join(missing)} delays")
    # 1.05 - 1 is a hair off 0.05 in binary, so the figure is rounded.
    return round(min(applied.values()), 6)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def figures(work):
    """Every figure of a finished flow in its work folder."""
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    final = read(reports / "6_finish.rpt")
    overall = final_metrics(read(logs / "6_report.json"))
    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")

    # The corner report and the stock metrics come from one session.
    for check, value in (("setup", setup), ("hold", hold)):
        if abs(overall[check] - value) > 0.001:
            raise FlowBenchError(f"{check} slack {value:.4f} ns over the corners against {overall[check]:.4f} ns "
                                 "in the final metrics")

    power = corner_power(final)
    log = read(logs / "6_report.log")
    area, utilisation = design_area(log)

    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(read(logs / "5_2_route.log")),
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "area_um2": area,
        "power_mw": max(power.values()),
        "utilisation_pct": utilisation,
        "cells": cell_count(log),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "hold"]
        result[f"power_{corner}_mw"] = power[corner]
    notes = [f"worst setup at {setup_corner}, worst hold at {hold_corner}"]
    return result, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    work = folder / "orfs"
    done = subprocess.run(["bash", str(RUN), str(work)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowBenchError(f"flow/run.sh exited with {done.returncode}: {done.stderr.strip()[-2000:]}")

    result, notes = figures(work)
    print(f"# work folder: {work}")
    for note in notes:
        print(f"# {note}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowBenchError as error:
        sys.exit(f"flow bench: {error}")
