#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py    electrical tables of the datasheet from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "caylock.toml"
DATASHEET = ROOT / "doc" / "datasheet.rst"
RUNS = ROOT / "runs"

BEGIN = ".. begin generated {}"
END = ".. end generated {}"

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (met|missed)\b[^:]*: (.*)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")
LISTED_MISS = re.compile(r"^# listed miss (\w+): (.*)$")
CD = re.compile(r"^cd (\S+) &&")

RATIOS = range(16, 21)
SPUR_RATIOS = (16, 20)
BANDS = range(8)
SUPPLY_BLOCKS = ("bias", "pfd", "pwchk", "cp", "vforce", "vco", "presc45", "pscnt", "buf")
NOISE_SOURCES = (
    ("ring", "Ring devices, through their ISF"),
    ("pump", "Pump output noise, weighted by its on-time"),
    ("chain", "Control chain, referred to VCTRL"),
    ("r1", "R1, through the filter to VCTRL"),
    ("divider", "Divider edges"),
    ("detector", "Detector edges"),
)
FLOW_FIGURES = (
    ("setup_slack_ns", "Worst setup slack", "ns"),
    ("hold_slack_ns", "Worst hold slack", "ns"),
    ("route_violations", "Router violations", ""),
    ("derate_pct", "On-chip variation derate applied", "%"),
    ("area_um2", "Cell area", "µm²"),
    ("power_mw", "Power", "mW"),
)
UNITS = {"us": "µs", "deg": "°", "nV/rtHz": "nV/√Hz"}


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def read_figures(path):
    """Every 'name = number' line of a command log, in order. Comment lines start with '#';
    any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no command log at {path}")
    figures = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise DatasheetError(f"{path}:{number} is not a 'name = number' line: {line}")
        figures.append((match.group(1), float(match.group(2))))
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def listed_misses(path):
    return [LISTED_MISS.match(line).groups() for line in Path(path).read_text().splitlines()
            if LISTED_MISS.match(line)]


class Log:
    """The figures of one bench at one corner."""

    def __init__(self, path):
        self.path = Path(path)
        self.figures = read_figures(path)

    def all(self, name):
        values = [value for key, value in self.figures if key == name]
        if not values:
            raise DatasheetError(f"{self.path} has no figure {name}")
        return values

    def one(self, name):
        values = self.all(name)
        if len(values) != 1:
            raise DatasheetError(f"{self.path} has {len(values)} figures {name}, not one")
        return values[0]

    def has(self, name):
        return any(key == name for key, _ in self.figures)


class Run:
    """A finished signoff run folder of the caylock configuration."""

    def __init__(self, folder, config=CONFIG):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"no run folder at {self.folder}")
        self.config = load_config(config)
        self.report = self._report()
        self.values = self._values()
        self.netlists = self.folder / "netlists"
        if not self.netlists.is_dir():
            raise DatasheetError(f"{self.folder} has no netlists folder")

    def _report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            raise DatasheetError(f"no report.json in {self.folder}")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as garbled:
            raise DatasheetError(f"{path} is not JSON: {garbled}") from None
        try:
            report["checks"]["spec"]["items"], report["checks"]["spec"]["notes"], report["verdict"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{path} has no spec section with items and notes, or no verdict") from None
        return report

    def _values(self):
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"no values.csv at {path}")
        values = {}
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} lacks the columns row, where and value")
            for number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number} holds no number: {line['value']}") from None
                corner = line["where"].split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
        return values

    def log(self, bench, corner):
        return Log(self.folder / "spec" / bench / corner / "command.log")

    def ran(self, bench, corner):
        return (self.folder / "spec" / bench / corner / "command.log").is_file()

    def item(self, name):
        for item in self.report["checks"]["spec"]["items"]:
            if item.get("name") == name:
                return item
        return None

    def extracted(self, cell):
        return (self.netlists / f"{cell}.spice").is_file()

    def date(self):
        stamp = (self.folder / "report.json").stat().st_mtime
        return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    def project(self):
        """The project folder that the benches ran in, from a bench's command line."""
        for cmd in sorted((self.folder / "spec").glob("*/*/command.log.cmd")):
            match = CD.match(cmd.read_text().strip())
            if match:
                return Path(match.group(1))
        raise DatasheetError(f"no bench command in {self.folder / 'spec'} names its project folder")


def load_config(path):
    """The configuration's benches, cells and rows, with its included limits file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    config = tomllib.loads(path.read_text())
    rows, corners = [], []
    for include in [config["include"]] if "include" in config else []:
        limits = path.parent.parent / include
        if not limits.is_file():
            raise DatasheetError(f"no limits file {include} beside {path}")
        included = tomllib.loads(limits.read_text())
        rows += included.get("spec", [])
        corners += [corner["name"] for corner in included.get("corner", [])]
    rows += config.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    if not rows or not corners:
        raise DatasheetError(f"{path} with its limits holds no rows or no corners")
    layouts = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return {"rows": rows, "corners": corners, "benches": {bench["name"]: bench for bench in config.get("bench", [])},
            "layouts": layouts}


def committed(path):
    """The short commit and date of a file's last commit, or None if the file is not committed as
    it stands."""
    path = Path(path)
    done = [subprocess.run(["git", "-C", str(path.parent), *args, "--", path.name], capture_output=True, text=True)
            for args in (["log", "-1", "--format=%h %cs"], ["status", "--porcelain"])]
    if any(step.returncode for step in done) or not done[0].stdout.strip() or done[1].stdout.strip():
        return None
    return tuple(done[0].stdout.split())


def git(folder, *args):
    try:
        done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as failed:
        raise DatasheetError(f"git {' '.join(args)} failed in {folder}: {failed}") from None
    return done.stdout.strip()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst(values, row):
    """The value nearest the row's limit: the largest for a maximum, the smallest for a minimum,
    and the range for a row bounded on both sides."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    if "min" in row and "max" in row:
        return (min(values), max(values))
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise DatasheetError(f"row {row['name']} has neither a minimum nor a maximum")


def number(value, digits=6):
    if isinstance(value, tuple):
        low, high = (number(part, digits) for part in value)
        return low if low == high else f"{low} to {high}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}×10^{int(exponent)}"
    return text.replace("-", "−")


def limit_text(row):
    unit = UNITS.get(row.get("unit", ""), row.get("unit", ""))
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"≤ {number(row['max'])}"
    else:
        text = f"≥ {number(row['min'])}"
    text = f"{text} {unit}".strip()
    return text + " (stretch)" if row.get("stretch") else text


def source(run, bench_name, figure=""):
    """Whether a bench's figure comes from the model, the schematic or an extracted layout."""
    bench = run.config["benches"].get(bench_name)
    if bench is None:
        raise DatasheetError(f"no bench {bench_name} in the configuration")
    cells = bench.get("cell", [])
    if not cells:
        return "rtl/ around the model"
    extracted = [cell for cell in cells if cell in run.config["layouts"]]
    for cell in extracted:
        if not run.extracted(cell):
            raise DatasheetError(f"{cell} has a layout in the configuration, but the run holds no extracted netlist of it")
    if not extracted:
        netlist = "schematic"
    elif len(extracted) == len(cells):
        netlist = f"extracted {', '.join(extracted)}"
    else:
        netlist = f"schematic with extracted {', '.join(extracted)}"
    if bench_name == "model":
        return f"model, parameters from the {netlist}"
    if figure == "model_error_pct":
        return f"model against the {netlist}"
    return netlist


def row_status(run, row):
    name = row["name"]
    if row.get("stretch"):
        for note in run.report["checks"]["spec"]["notes"]:
            match = STRETCH_NOTE.match(note)
            if match and match.group(1) == name:
                return f"{match.group(2)} (stretch)"
        raise DatasheetError(f"the report says nothing of the stretch row {name}")
    item = run.item(name)
    if item is None:
        raise DatasheetError(f"the report has no item for row {name}")
    if item.get("pending"):
        return "pending"
    statuses = {"pass": "met", "fail": "missed"}
    if item.get("status") not in statuses:
        raise DatasheetError(f"row {name} has the status {item.get('status')!r} in the report")
    return statuses[item["status"]]


def row_cells(run, row):
    """The row's figure at each corner: from values.csv where the row is held, from the bench's
    command log at its other corners, and the text of a corner that was not run."""
    bench, figure = row["figure"].split(".", 1)
    held = row.get("corners", run.config["corners"])
    recorded = run.values.get(row["name"], {})
    cells = []
    for corner in run.config["corners"]:
        if corner in held:
            if corner not in recorded:
                raise DatasheetError(f"row {row['name']} has no value at {corner} in values.csv")
            cells.append(number(worst(recorded[corner], row)))
        elif run.ran(bench, corner) and run.log(bench, corner).has(figure):
            cells.append(number(worst(run.log(bench, corner).all(figure), row)))
        elif run.ran(bench, corner):
            cells.append("not measured")
        elif "no_corners" in run.config["benches"].get(bench, {}):
            cells.append("no corner")
        else:
            cells.append("not run")
    reported = run.report.get("figures", {}).get(f"spec.{row['name']}")
    everything = [value for values in recorded.values() for value in values]
    if reported is not None and not any(abs(reported - value) <= 1e-9 * max(1, abs(value)) for value in everything):
        raise DatasheetError(f"row {row['name']}: the report's figure {reported} is none of values.csv's")
    return cells


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def table(title, header, rows, widths=None):
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table {title!r}: a row of {len(row)} cells under {len(header)} headings")
        for cell in row:
            if str(cell).strip() == "":
                raise DatasheetError(f"table {title!r}: a blank cell in {row}")
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def rows_table(run):
    corners = run.config["corners"]
    body = []
    pending = []
    for row in run.config["rows"]:
        bench, figure = row["figure"].split(".", 1)
        status = row_status(run, row)
        if status == "pending":
            pending.append(row)
            cells = ["not measured"] * len(corners)
        else:
            cells = row_cells(run, row)
        held = row.get("corners")
        where = source(run, bench, figure) if bench in run.config["benches"] else "not built"
        if held:
            where += f" (row at {', '.join(held)})"
        body.append([f"{row['about']} ({row['name']})", limit_text(row), *cells, status, f"{bench} bench, {where}"])
    return table("Sign-off rows at each corner", ["Row", "Limit", *corners, "Status", "Run, source"], body), pending


def model_table(run):
    body = []
    for corner in run.config["corners"]:
        log = run.log("model", corner)
        per_n = {name: log.all(name) for name in ("bw_mhz", "pm_deg", "f3db_mhz", "peaking_db")}
        for name, values in per_n.items():
            if len(values) != len(RATIOS):
                raise DatasheetError(f"{log.path} has {len(values)} figures {name}, not one for each N")
        for index, ratio in enumerate(RATIOS):
            clamped = "yes" if log.one(f"icp_clamped_n{ratio}") else "no"
            body.append([corner, ratio, number(log.one(f"band_n{ratio}")), number(log.one(f"icp_code_n{ratio}")),
                         clamped, number(log.one(f"vlock_n{ratio}_v")), number(log.one(f"kvco_n{ratio}_mhz_per_v")),
                         number(log.one(f"icp_n{ratio}_ua")), number(per_n["bw_mhz"][index]),
                         number(per_n["pm_deg"][index]), number(per_n["f3db_mhz"][index]),
                         number(per_n["peaking_db"][index])])
    header = ["Corner", "N", "Band", "Code", "Clamped", "Lock VCTRL (V)", "Kvco at lock (MHz/V)", "Icp (µA)",
              "Bandwidth (MHz)", "Phase margin (°)", "−3 dB (MHz)", "Peaking (dB)"]
    return table("Loop after band search and trim at each N", header, body)


def cold_table(run):
    body = []
    for corner in run.config["corners"]:
        log = run.log("model", corner)
        body.append([corner, number(max(log.all("cold_start_us"))), number(log.one("lock_cycles_lead")),
                     number(log.one("lock_cycles_lag")), number(log.one("pump_wake_max_ns")),
                     number(log.one("ring_lag_ns"))])
    header = ["Corner", "Cold start, worst N (µs)", "Lock after 2 ns lead (cycles)", "Lock after 2 ns lag (cycles)",
              "Slowest pump wake (ns)", "Ring control lag (ns)"]
    return table("Cold start and phase steps of the model", header, body)


def loop_table(run):
    body = []
    for corner in run.config["corners"]:
        log = run.log("loop", corner)
        body.append([corner, number(log.one("preset_band")), number(log.one("icp_code")),
                     number(log.one("preset_vctrl")), number(log.one("kvco_mhz_per_v")),
                     number(log.one("preset_error_pct"), 3), number(log.one("lock_cycles")),
                     number(log.one("model_lock_cycles")), number(log.one("model_error_pct")),
                     number(log.one("power_mw"))])
    header = ["Corner", "Band", "Code", "Preset VCTRL (V)", "Trim gain (MHz/V)", "Preset error (%)",
              "Lock (cycles)", "Model lock (cycles)", "Model against transistors (%)", "Power (mW)"]
    return table("Transistor loop at N = 20 after a 2 ns step", header, body)


def spur_table(run):
    body = []
    for corner in run.config["corners"]:
        log = run.log("spur", corner)
        for ratio in SPUR_RATIOS:
            body.append([corner, ratio, number(log.one(f"band_n{ratio}")), number(log.one(f"icp_code_n{ratio}")),
                         number(log.one(f"vlock_n{ratio}_v")), number(log.one(f"kvco_n{ratio}_mhz_per_v")),
                         number(log.one(f"ripple_n{ratio}_uv")), number(log.one(f"offset_n{ratio}_ps")),
                         number(log.one(f"spur_n{ratio}_dbc"))])
    header = ["Corner", "N", "Band", "Code", "Lock VCTRL (V)", "Local Kvco (MHz/V)", "Ripple at fref (µV)",
              "Offset of no drift (ps)", "Spur (dBc)"]
    return table("Lock point, ripple and reference spur on the pump's cells", header, body)


def band_table(run):
    corners = run.config["corners"]
    logs = {corner: run.log("vco", corner) for corner in corners}
    body = []
    for band in BANDS:
        body.append([band, *(f"{number(logs[c].one(f'f_band{band}_mid_mhz'))}, "
                             f"{number(logs[c].one(f'kvco_band{band}_mhz_per_v'))}" for c in corners)])
    body.append(["Pushing (MHz/V)", *(number(logs[c].one("pushing_mhz_per_v")) for c in corners)])
    return table("Frequency at VCTRL 0.9 V (MHz) and trim gain from 0.7 to 1.1 V (MHz/V) of each band, "
                 "and supply pushing",
                 ["Band", *corners], body)


def noise_table(run, corner="tt"):
    log = run.log("noise", corner)
    shares = {name: log.one(f"share_{name}_pct") for name, _ in NOISE_SOURCES}
    total = sum(shares.values())
    if abs(total - 100) > 0.5:
        raise DatasheetError(f"{log.path}: the source shares add up to {total:.2f} %, not 100 %")
    body = [[text, number(shares[name], 3), number(log.one(f"rj_{name}_ps"), 3)] for name, text in NOISE_SOURCES]
    body.append(["All sources in power", number(total, 4), number(log.one("rj_ps"), 4)])
    sources = table(f"Random jitter estimate from ISF and .noise at {corner} by source, 10 kHz to 25 MHz",
                    ["Source", "Share of the jitter power (%)", "Alone (ps rms)"], body)
    loop_body = [[f"{corner}", number(log.one("band")), number(log.one("icp_code")), number(log.one("vlock_v")),
                  number(log.one("kvco_mhz_per_v")), number(log.one("bw_mhz")), number(log.one("pn_1mhz_dbc")),
                  number(log.one("pn_10mhz_dbc")), number(log.one("isf_mismatch_pct"), 3)]]
    point = table("Operating point of the noise estimate",
                  ["Corner", "Band", "Code", "Lock VCTRL (V)", "Kvco (MHz/V)", "Bandwidth (MHz)",
                   "L(1 MHz) (dBc/Hz)", "L(10 MHz) (dBc/Hz)", "ISF, 1 and 2 fC apart (% rms)"], loop_body)
    return sources, point


def summary_run(path):
    """Figures and the rj row of a `signoff sim` summary in runs/, and the commit that holds it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no run summary at {path}")
    figures, row = {}, None
    for line in path.read_text().splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == "noise":
            for pair in match.group(3).split(", "):
                name, equals, value = pair.partition("=")
                if not equals:
                    continue
                try:
                    figures[name] = float(value.split()[0])
                except ValueError:
                    raise DatasheetError(f"{path}: {pair} is not a 'name=number' pair") from None
        match = ROW_LINE.match(line)
        if match and match.group(1) == "rj":
            row = match.group(2)
    if "rj_ps" not in figures or row is None:
        raise DatasheetError(f"{path} holds no rj_ps and rj row")
    commit = committed(path)
    if commit:
        named = f"`make noise-corners`, {path.parent.name}/{path.name} as committed at {commit[0]} ({commit[1]})"
    else:
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        named = f"`make noise-corners`, {path.parent.name}/{path.name} written {stamp:%Y-%m-%d} and not committed"
    return figures, row, named


def rj_table(run, runs=RUNS):
    body = []
    corners = [corner for corner in run.config["corners"] if corner in ("tt", "ss", "ff_hot")]
    for corner in corners:
        if run.ran("noise", corner):
            log = run.log("noise", corner)
            body.append([corner, number(log.one("rj_ps"), 4), number(log.one("share_ring_pct"), 3),
                         number(log.one("share_pump_pct"), 3), number(log.one("share_chain_pct"), 3),
                         "noise bench of this run, schematic with extracted presc45"])
        else:
            figures, _, named = summary_run(Path(runs) / f"noise-{corner}.txt")
            shares = [number(figures[f"share_{name}_pct"], 3) if f"share_{name}_pct" in figures
                      else "not in the summary" for name in ("ring", "pump", "chain")]
            body.append([corner, number(figures["rj_ps"], 4), *shares, f"{named}, schematic with extracted presc45"])
    return table("Random jitter estimate from ISF and .noise, 10 kHz to 25 MHz, at 1.0 GHz",
                 ["Corner", "Estimate (ps rms)", "Ring (%)", "Pump (%)", "Chain (%)", "Run, source"], body)


def power_table(run, power_folder=None, power_commit=None):
    """Power of each block from the loop bench at tt, and the run that it comes from."""
    if power_folder is None:
        log, named = run.log("loop", "tt"), "the loop bench of this run at tt"
    else:
        log = Log(Path(power_folder) / "command.log")
        stamp = datetime.datetime.fromtimestamp(log.path.stat().st_mtime, datetime.timezone.utc)
        if power_commit is None:
            raise DatasheetError("a loop run given with --power needs its commit (--power-commit)")
        named = (f"a separate loop run, `signoff sim signoff/caylock.toml loop --corner tt` at commit "
                 f"{power_commit}, finished {stamp:%Y-%m-%d %H:%M} UTC")
    missing = [block for block in SUPPLY_BLOCKS if not log.has(f"power_{block}_mw")]
    if missing:
        raise DatasheetError(f"{log.path} has no power of {', '.join(missing)}; "
                             "give a loop run that reads the block supplies with --power")
    total = log.one("power_mw")
    blocks = {block: log.one(f"power_{block}_mw") for block in SUPPLY_BLOCKS}
    if abs(sum(blocks.values()) - total) > 0.01 * total:
        raise DatasheetError(f"{log.path}: the blocks draw {sum(blocks.values()):.4f} mW, not {total:.4f} mW")
    body = [[block, number(value), number(100 * value / total, 3)] for block, value in blocks.items()]
    body.append(["Sum of the blocks", number(sum(blocks.values()), 5), number(100 * sum(blocks.values()) / total, 4)])
    body.append(["Supply (power_mw)", number(total), "100"])
    if run.ran("flow", "tt"):
        flow = run.log("flow", "tt")
        body.append(["Control logic (flow estimate, not in the supply)", number(flow.one("power_mw")),
                     number(100 * flow.one("power_mw") / total, 3)])
    else:
        body.append(["Control logic", f"not measured ({flow_pending(run)})", "not measured"])
    intro = (f"The power of each block at 1.0 GHz in lock at tt, from {named}, on the schematic with the "
             "extracted presc45, is given in the table below.")
    return intro, table("Power by block", ["Block", "Power (mW)", "Share of the supply (%)"], body)


def flow_pending(run):
    reasons = {item.get("pending") for item in run.report["checks"]["spec"]["items"]
               if item.get("name", "").startswith("flow_") and item.get("pending")}
    if not reasons:
        raise DatasheetError("the run has no flow bench and the report lists no flow row as pending")
    return "; ".join(sorted(reasons))


def flow_table(run):
    if run.ran("flow", "tt"):
        log = run.log("flow", "tt")
        body = [[text, unit or "count", number(log.one(name))] for name, text, unit in FLOW_FIGURES]
    else:
        reason = flow_pending(run)
        body = [[text, unit or "count", f"not measured, {reason}"] for _, text, unit in FLOW_FIGURES]
    return table("Control logic after the stock OpenROAD flow (sky130hd)", ["Figure", "Unit", "Value"], body)


def open_items(run, pending):
    lines = []
    for row in pending:
        lines.append(f"- {row['name']}: {run.item(row['name'])['pending']}")
    if run.ran("logic", "tt"):
        for name, reason in listed_misses(run.folder / "spec" / "logic" / "tt" / "command.log"):
            lines.append(f"- logic case {name}, a listed miss: {reason}")
    return "\n".join(lines) + "\n" if lines else "No row is pending and no logic case is a listed miss.\n"


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
def presc_table(folder):
    """Checks and rows of the drawn prescaler's own sign-off run."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report.json in {folder}")
    try:
        report = json.loads(path.read_text())
        checks, figures, verdict = report["checks"], report["figures"], report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path} is not a report with checks, figures and a verdict") from None
    body = []
    for name, text in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        items = checks.get(name, {}).get("items", [])
        if not items:
            raise DatasheetError(f"{path} has no {name} check")
        body += [[text, item["status"], item["text"]] for item in items]
    for name, text, unit in (("area_um2", "Area", "µm²"), ("wiring_fF", "Extracted wiring", "fF")):
        key = f"presc45.{name}"
        if key not in figures:
            raise DatasheetError(f"{path} has no figure {key}")
        body.append([text, "figure", f"{number(figures[key], 4)} {unit}"])
    items = checks.get("spec", {}).get("items", [])
    if not items:
        raise DatasheetError(f"{path} has no spec rows")
    body += [[item["name"], item["status"], item["text"]] for item in items]
    title = f"Sign-off of the drawn prescaler alone (SIGNOFF {verdict}), on its extracted layout"
    return table(title, ["Check", "Status", "Result"], body)


def sections(run, commit, command, runs=RUNS, power_folder=None, presc_folder=None, power_commit=None):
    """The text of every generated section of the datasheet, by name."""
    rows, pending = rows_table(run)
    sources, point = noise_table(run)
    power_intro, power = power_table(run, power_folder, power_commit)
    seconds = sum(check.get("seconds", 0) for check in run.report["checks"].values() if isinstance(check, dict))
    named = (f"The figures of this datasheet come from `{command}` at commit {commit}, finished {run.date()} "
             f"(signoff {run.report.get('version', 'of unknown version')}, verdict SIGNOFF "
             f"{run.report['verdict']}, {seconds / 60:.1f} minutes of checks), unless a table names another "
             "run. A value at a corner where its row is not held is read from the bench's own log at that "
             "corner, and is information only.")

    def joined(*parts):
        return "\n".join(parts)

    return {
        "run": textwrap.fill(named, 100) + "\n",
        "rows": joined("Every sign-off row is given at each corner in the table below.", "", rows),
        "loop": joined(
            "The loop at each N, as the model sets it after band search and trim, is given in the table below.",
            "", model_table(run),
            "The model's cold start and phase steps are given in the table below.", "", cold_table(run),
            "The transistor loop at each corner is given in the table below.", "", loop_table(run),
            "The lock point, ripple and reference spur of the pump's cells are given in the table below.", "",
            spur_table(run)),
        "tuning": joined("The frequency and gain of each band, and the supply pushing, are given in the table "
                         "below.",
                         "", band_table(run)),
        "noise": joined("The sources of the estimate at tt are given in the table below.", "", sources,
                        "The operating point of that estimate is given in the table below.", "", point,
                        "The estimate at each corner where it was run is given in the table below.", "",
                        rj_table(run, runs)),
        "power": joined(textwrap.fill(power_intro, 100), "", power),
        "presc45": joined("The checks of the drawn prescaler are given in the table below.", "",
                          presc_table(presc_folder or run.folder.parent / "presc45")),
        "flow": joined("The control logic's figures after the flow are given in the table below.", "",
                       flow_table(run)),
        "open": joined("The open items of the run are listed below.", "", open_items(run, pending)),
    }


def write(datasheet, parts):
    """Replace the text between each section's markers; every marker must stand exactly once."""
    datasheet = Path(datasheet)
    if not datasheet.is_file():
        raise DatasheetError(f"no datasheet at {datasheet}")
    text = datasheet.read_text()
    for name, body in parts.items():
        begin, end = BEGIN.format(name), END.format(name)
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{datasheet} must hold '{begin}' once, and '{end}' once after it")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n\n{body.rstrip()}\n\n{end}{tail}"
    datasheet.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical tables from a sign-off run.")
    parser.add_argument("folder", type=Path, help="finished signoff run folder (build/signoff/caylock)")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--commit", help="commit of the run, by default the HEAD of the folder the benches ran in")
    parser.add_argument("--command", default="make test", help="command that made the run")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the make-target run summaries")
    parser.add_argument("--power", type=Path, help="loop run folder at tt with the block powers, if not the run's")
    parser.add_argument("--power-commit", help="commit of the loop run given with --power")
    parser.add_argument("--presc45", type=Path, help="the drawn prescaler's run folder, by default beside the run")
    args = parser.parse_args(argv)
    try:
        run = Run(args.folder, args.config)
        commit = args.commit or git(run.project(), "rev-parse", "--short", "HEAD")
        write(args.datasheet, sections(run, commit, args.command, args.runs, args.power, args.presc45,
                                             args.power_commit))
    except DatasheetError as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    print(f"datasheet: {args.datasheet} written from {args.folder} at {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
