#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py    crossing runs outside the corners, and their table
# ------------------------------------------------------------------------------
import argparse
import datetime
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/crossings"
DOC = Path("doc/crossings.rst")
BENCHES = ("vco", "presc", "model", "pwchk")
READ_PATHS = ("circuits", "benches", "pllbench", "model", "rtl", "signoff", "crossings")


@dataclass(frozen=True)
class Crossing:
    name: str
    devices: str
    vdd: str
    temp: str
    passives: str
    config: str
    options: tuple


CROSSINGS = (
    Crossing("ss_cold_low_vdd", "ss", "1.71", "−40", "high", "signoff/caylock.toml",
             ("--corner", "ss", "--at", "temp=-40", "--at", "vdd=1.71")),
    Crossing("ss_cold_high_vdd", "ss", "1.89", "−40", "high", "signoff/caylock.toml",
             ("--corner", "ss", "--at", "temp=-40", "--at", "vdd=1.89")),
    Crossing("ff_hot_high_vdd", "ff", "1.89", "125", "low", "signoff/caylock.toml",
             ("--corner", "ff", "--at", "temp=125", "--at", "vdd=1.89")),
    Crossing("ss_low_rc", "ss", "1.71", "125", "low", "crossings/passives.toml",
             ("--corner", "ss_low_rc")),
    Crossing("ff_high_rc", "ff", "1.89", "−40", "high", "crossings/passives.toml",
             ("--corner", "ff_high_rc")),
)

COVERS = {
    "vco":   "bias, vco, buf",
    "presc": "presc45, pscnt",
    "model": "pfd, cp, lpf, vforce",
    "pwchk": "pfd, pwchk",
    "loop":  "every block, closed",
}

ROW_LINE = re.compile(r"^row (\w[\w.+-]*), ([^:]+?): (.*)$")
STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?$")
DETAIL = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limits>[^)]*)\) at (?P<where>.+?)"
                    r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+)"
                    r"(?:, (?P<outside>\d+) outside)?)?$")


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def folder_of(crossing, bench, runs=RUNS):
    return Path(runs) / f"{crossing.name}-{bench}"


def command_of(crossing, bench, out):
    return ["signoff", "sim", crossing.config, bench, *crossing.options, "-j", "1", "--out", str(out)]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *READ_PATHS], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def run_one(crossing, bench, target, runs=RUNS):
    folder = folder_of(crossing, bench, runs)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = command_of(crossing, bench, folder / "sim")
    record = folder / "run.txt"
    record.write_text(f"crossing = {crossing.name}\nbench = {bench}\ntarget = {target}\n"
                      f"date = {datetime.date.today().isoformat()}\ncommit = {commit()}\n"
                      f"command = {' '.join(command)}\n")
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(record, "a") as out:
        out.write(f"exit = {done.returncode}\n")
    return done.returncode


def run_all(benches, jobs, target, runs=RUNS):
    plan = [(crossing, bench) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = list(pool.map(lambda pair: run_one(*pair, target, runs), plan))
    for (crossing, bench), code in zip(plan, codes):
        print(f"{crossing.name} {bench}: signoff sim exited with {code}")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
@dataclass
class Row:
    name: str
    status: str
    detail: str
    value: str = ""
    unit: str = ""
    limits: str = ""
    spread: str = ""
    stretch: bool = False

    @property
    def verdict(self):
        word = self.status.split()[0] if self.status != "not measured" else "failed"
        return f"{word} (stretch)" if self.stretch and word == "missed" else word


@dataclass
class Run:
    crossing: str
    bench: str
    date: str = ""
    commit: str = ""
    target: str = ""
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.faults or any(row.verdict == "failed" for row in self.rows):
            return "failed"
        if any(row.verdict == "missed" for row in self.rows):
            return "missed"
        return "met"


def read_record(text):
    record = {}
    for line in text.splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or not key.strip():
            raise RunError(f"run record line not understood: {line!r}")
        record[key.strip()] = value.strip()
    for key in ("crossing", "bench", "date", "commit", "target"):
        if key not in record:
            raise RunError(f"run record has no {key}")
    return record


def spec_rows(config, root=ROOT):
    """The [[spec]] rows of a configuration and the files that it includes, by name."""
    rows, pending = {}, [Path(config)]
    while pending:
        path = root / pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise RunError(f"cannot read {path}: {problem}") from None
        for entry in data.get("spec", []):
            rows[entry["name"]] = entry
        included = data.get("include", [])
        pending += [Path(one) for one in ([included] if isinstance(included, str) else included)]
    return rows


def parse_row(line):
    match = ROW_LINE.match(line)
    if not match:
        raise RunError(f"row line not understood: {line!r}")
    name, status, detail = match.groups()
    if not STATUS.match(status):
        raise RunError(f"row {name} has an unknown status {status!r}")
    row = Row(name, status, detail)
    if status == "not measured":
        return row
    found = DETAIL.match(detail)
    if not found:
        raise RunError(f"row {name}: figure not understood: {detail!r}")
    try:
        float(found["value"])
    except ValueError:
        raise RunError(f"row {name}: value {found['value']!r} is not a number") from None
    row.value, row.unit, row.limits = found["value"], (found["unit"] or "").strip(), found["limits"]
    if found["count"]:
        row.spread = f"worst of {found['count']}, {found['least']} to {found['greatest']}"
    return row


def table_statuses(text):
    """Status column of signoff's spec/table.md, one entry a row."""
    statuses = []
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise RunError(f"table.md line not understood: {line!r}")
        statuses.append(cells[-1])
    return statuses


def read_run(folder, crossing, bench, root=ROOT):
    """A run folder's rows and faults. Anything missing or not understood is a fault of the run."""
    run = Run(crossing.name, bench)
    folder = Path(folder)
    try:
        record = read_record((folder / "run.txt").read_text())
    except OSError:
        run.faults.append("no run record; the run was never made")
        return run
    except RunError as problem:
        run.faults.append(str(problem))
        return run
    run.date, run.commit, run.target = record["date"], record["commit"], record["target"]
    if (record["crossing"], record["bench"]) != (crossing.name, bench):
        run.faults.append(f"the folder holds {record['crossing']} {record['bench']}")
        return run
    if "exit" not in record:
        run.faults.append("signoff sim did not finish")

    try:
        expected = {name: entry for name, entry in spec_rows(crossing.config, root).items()
                    if entry.get("figure", "").split(".")[0] == bench}
        log = (folder / "signoff.log").read_text(errors="replace")
        rows = [parse_row(line) for line in log.splitlines() if line.startswith("row ")]
        statuses = table_statuses((folder / "sim" / "spec" / "table.md").read_text())
    except OSError as missing:
        run.faults.append(f"missing {Path(missing.filename).relative_to(folder) if missing.filename else 'file'}")
        return run
    except RunError as problem:
        run.faults.append(str(problem))
        return run

    for row in rows:
        if row.name not in expected:
            run.faults.append(f"row {row.name} is not a row of the {bench} bench")
        else:
            row.stretch = bool(expected[row.name].get("stretch"))
    names = [row.name for row in rows]
    for name in expected:
        if names.count(name) != 1:
            run.faults.append(f"row {name} was printed {names.count(name)} times")
    if [status.removesuffix(" (stretch)") for status in statuses] != [row.status for row in rows]:
        run.faults.append("the log's rows and spec/table.md disagree")
    run.rows = [row for row in rows if row.name in expected]

    if any(row.verdict == "failed" for row in run.rows):
        run.faults.append(bench_failure(folder, bench, run.rows))

    code = record.get("exit")
    gating = [row for row in run.rows if not row.stretch]
    if code is not None and code != "0" and all(row.verdict == "met" for row in gating):
        run.faults.append(f"signoff sim exited with {code} " + crash_reason(log))
    if code == "0" and any(row.verdict != "met" for row in gating):
        run.faults.append("signoff sim exited with 0 although a row was not met")
    return run


def bench_failure(folder, bench, rows):
    """The last line of the bench's own log, else what signoff said of the first unmeasured row."""
    for log in sorted((folder / "sim" / "spec" / bench).glob("*/command.log")):
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return without_module(lines[-1])
    detail = next(row.detail for row in rows if row.verdict == "failed")
    return without_module(re.sub(r"; see \S+$", "", re.sub(r"^.*? exited with \d+: ", "", detail)))


def without_module(line):
    return re.sub(r"^[\w.]*?(\w+Error): ", r"\1: ", line)


def crash_reason(log):
    for line in log.splitlines():
        if ": the command of bench" in line or "Error" in line:
            return f"({line.strip()})"
    return "with every row met"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def figure_text(row):
    if row.verdict == "failed":
        return f"{row.name}: not measured"
    value = f"{row.value} {row.unit}".strip()
    spread = f" ({row.spread})" if row.spread else ""
    return f"{row.name} = {value}{spread}, {row.limits}: {row.verdict}"


def shorten(text, width=240):
    text = re.sub(r"\s+", " ", text)
    text = re.sub(r"/\S*?/(build/crossings/)", r"\1", text)
    return text if len(text) <= width else text[:width - 3] + "..."


def verdict_text(run):
    if run.faults:
        return "failed: " + "; ".join(shorten(fault) for fault in run.faults)
    if run.verdict == "missed":
        return "missed: " + ", ".join(row.name for row in run.rows if row.verdict == "missed")
    return run.verdict


def run_text(run):
    if not run.date:
        return "none"
    return f"make {run.target}, {run.date}, {run.commit}" if run.target else f"{run.date}, {run.commit}"


def cell(lines, indent):
    pad = " " * indent
    return ("\n" + pad).join(lines)


def results_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 8 52 12 12", "",
             "   * - Crossing", "     - Bench", "     - Figures judged, worst value and limit", "     - Verdict",
             "     - Run"]
    for run in runs:
        figures = [f"- {figure_text(row)}" for row in run.rows] or ["none"]
        lines += [f"   * - {run.crossing}", f"     - {run.bench}", "     - " + cell(figures, 7),
                  f"     - {verdict_text(run)}", f"     - {run_text(run)}"]
    return "\n".join(lines)


def conditions_table():
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 10 10 14 14 34", "",
             "   * - Crossing", "     - Devices", "     - Supply (V)", "     - Temperature (°C)",
             "     - Resistors and capacitors", "     - Configuration and corner"]
    for crossing in CROSSINGS:
        settings = crossing.options[3::2]
        where = f"corner {crossing.options[1]}" + (f" at {', '.join(settings)}" if settings else "")
        lines += [f"   * - {crossing.name}", f"     - {crossing.devices}", f"     - {crossing.vdd}",
                  f"     - {crossing.temp}", f"     - {crossing.passives}", f"     - {crossing.config}, {where}"]
    return "\n".join(lines)


def sources(benches):
    lines = []
    plain = [bench for bench in benches if bench in ("vco", "presc")]
    if plain:
        lines.append(f"The {' and '.join(plain)} figures come from the schematics, with junction areas and"
                     " estimated wire loads.")
    if "model" in benches:
        lines.append("The model figures come from the loop model, whose block parameters are measured on the"
                     " same schematics at each crossing.")
    if "loop" in benches:
        lines.append("The loop figures come from the whole loop on the schematics, with the loop model run"
                     " beside it for model_agreement.")
    return lines


def benches_table(benches, root=ROOT):
    rows = spec_rows(CROSSINGS[0].config, root)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 12 28 60", "",
             "   * - Bench", "     - Blocks run on it", "     - Rows judged"]
    for bench in benches:
        judged = [name + " (stretch)" * bool(entry.get("stretch")) for name, entry in rows.items()
                  if entry.get("figure", "").split(".")[0] == bench]
        lines += [f"   * - {bench}", f"     - {COVERS.get(bench, '')}", f"     - {', '.join(judged)}"]
    return "\n".join(lines)


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100) + "\n"


def document(runs, root=ROOT):
    title = "caylock crossings outside the sign-off corners"
    benches = list(dict.fromkeys(run.bench for run in runs))
    return "\n".join([
        "..",
        "   Generated by tools/crossings.py (make crossings) from the run folders in build/crossings.",
        "   Edit the generator, not this file.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        "1. Crossings",
        "============",
        "",
        paragraph("caylock is signed off at the tt, ss, ff and ff_hot corners, each of which ties a process",
                  "to one supply, one temperature and one passive corner. The specification allows 1.71 to",
                  "1.89 V and −40 to 125 °C at every process, with resistors and capacitors at either corner.",
                  "The crossings below are the combinations that the corners miss, apart from fast devices",
                  "hot at low supply, which is the ff_hot corner. Fast devices hot at high supply are among",
                  "them because the ring runs fastest there, so its slowest band's low end is highest. Each",
                  "is run once outside CI before the corners count as closed. The crossings are listed in",
                  "the table below."),
        conditions_table(),
        "",
        paragraph("The two passive crossings are corners of crossings/passives.toml, which holds the benches",
                  "of signoff/caylock.toml and includes its locked limits, and every row is judged against",
                  "its sign-off limit. A row that names fewer corners at sign-off (the presc rows name ss",
                  "alone) is judged at each crossing, because `--corner` replaces the row's own corners."),
        paragraph("Every block is run on the shortest bench that covers it, and the loop bench is added by",
                  "`make crossings CROSSING_BENCHES=loop`. The benches are given in the table below."),
        benches_table(benches, root),
        "",
        "2. Results",
        "==========",
        "",
        paragraph(*sources(benches), "No figure comes from an extracted layout. Each row is judged by",
                  "`signoff sim`, and a run that crashed or left a row unmeasured is listed as failed. The",
                  "results of the last `make crossings` are given in the table below."),
        results_table(runs),
        ""])


def collect(benches, runs=RUNS, root=ROOT):
    """Runs of the given benches at every crossing, and of any other bench that has a run folder."""
    present = {path.name.split("-", 1)[1] for path in Path(runs).glob("*-*") if path.is_dir()}
    order = [*BENCHES, "loop"]
    chosen = sorted(set(benches) | present, key=lambda name: (order.index(name) if name in order else len(order), name))
    return [read_run(folder_of(crossing, bench, runs), crossing, bench, root)
            for bench in chosen for crossing in CROSSINGS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="crossing runs and their table")
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--target", default="", help="make target named in the run record")
    args = parser.parse_args(argv)

    if args.action == "run":
        run_all(args.benches, args.jobs, args.target)
        return 0
    runs = collect(args.benches)
    (ROOT / DOC).write_text(document(runs))
    for run in runs:
        print(f"{run.crossing:<18} {run.bench:<6} {verdict_text(run)}")
    print(f"table: {DOC}")
    return 0 if all(run.verdict == "met" for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
