#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    logic bench: control logic around the loop model
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
TESTBENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
TOP = "tb_logic"

CASES = [
    "lock_n16", "lock_n17", "lock_n18", "lock_n19", "lock_n20",
    "no_band", "gain_low", "timeout", "near_miss",
    "offset_1pct", "offset_3pct", "slip", "slip_held",
    "byte_pairs", "pair_edge",
    "n_in_trim", "n_in_bias", "n_in_locked", "bad_n",
    "auto_recal", "repeat_loss", "start_busy",
    "clamp_edge_low", "clamp_edge_high", "difference_neg",
    "restart_locked", "fb_stop_10us", "fb_stop_60us", "fb_gone", "fb_absent_start", "n_in_fb_wait",
    "lost", "n_in_lost", "open_0p3pct", "open_0p6pct", "pull_in", "icp_zero", "overflow",
    "open_0p1pct", "lost_open_0p15pct", "open_locked_0p05pct", "wide_stuck", "first_lock", "offset_narrow",
]
RESET_CASE = "reset"

# Cases are independent runs of one image, so a few run at once.
WORKERS = 4

# The ring is stepped twice a cycle, as in the model bench's cold starts, where the counts and the
# lock voltage agree with eight steps and the runs take a third of the time.
STEPS_PER_CYCLE = 2

# Cases that fail and cannot be mended now, each with its reason.
MISSES = {}


class LogicBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------
LINE_CASE = re.compile(r"^case (\S+)$")
LINE_CHECK = re.compile(r"^check (\S+) (pass|fail) (\S.*)$")
LINE_NOTE = re.compile(r"^note (\S+) (.*)$")
LINE_END = re.compile(r"^(end|timeout) (\S+) cycles (\d+)$")
LINE_UNKNOWN = re.compile(r"^xoutputs (\d+)$")


@dataclass
class CaseResult:
    name: str
    checks: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    timed_out: bool = False
    cycles: int = 0
    x_outputs: int | None = None

    @property
    def failed(self):
        return [what for ok, what in self.checks if not ok]

    @property
    def failures(self):
        return len(self.failed) + int(self.timed_out)


def parse_case(text, name):
    """One case's simulator output as a CaseResult; anything unexpected raises LogicBenchError."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LogicBenchError(f"case {name}: the simulator printed nothing")
    opening = LINE_CASE.match(lines[0])
    if not opening or opening.group(1) != name:
        raise LogicBenchError(f"case {name}: output does not open with 'case {name}': {lines[0]!r}")

    result = CaseResult(name)
    closed = False
    for line in lines[1:]:
        if closed:
            raise LogicBenchError(f"case {name}: output goes on after its end: {line!r}")
        if match := LINE_CHECK.match(line):
            owner, verdict, what = match.groups()
            if owner != name:
                raise LogicBenchError(f"case {name}: a check of case {owner}: {line!r}")
            result.checks.append((verdict == "pass", what))
        elif match := LINE_NOTE.match(line):
            if match.group(1) != name:
                raise LogicBenchError(f"case {name}: a note of case {match.group(1)}: {line!r}")
            result.notes.append(match.group(2))
        elif match := LINE_UNKNOWN.match(line):
            if result.x_outputs is not None:
                raise LogicBenchError(f"case {name}: two xoutputs lines")
            result.x_outputs = int(match.group(1))
        elif match := LINE_END.match(line):
            kind, owner, cycles = match.groups()
            if owner != name:
                raise LogicBenchError(f"case {name}: the end of case {owner}: {line!r}")
            result.timed_out = kind == "timeout"
            result.cycles = int(cycles)
            closed = True
        else:
            raise LogicBenchError(f"case {name}: unparsed line {line!r}")

    if not closed:
        raise LogicBenchError(f"case {name}: the simulation stopped before the case ended")
    if name == RESET_CASE:
        if result.x_outputs is None and not result.timed_out:
            raise LogicBenchError(f"case {name}: no xoutputs line")
    elif not result.checks and not result.timed_out:
        raise LogicBenchError(f"case {name}: ended without a single check")
    return result


def summary(results, misses):
    """Figures and report lines of a run: failures outside the listed misses, cases run, unknown outputs."""
    failures = 0
    lines = []
    for result in results:
        if result.name == RESET_CASE:
            continue
        for what in result.failed:
            lines.append(f"# {result.name}: failed: {what}")
        if result.timed_out:
            lines.append(f"# {result.name}: time-out at cycle {result.cycles}")
        if result.name in misses:
            if result.failures:
                lines.append(f"# listed miss {result.name}: {misses[result.name]}")
            else:
                lines.append(f"# listed miss {result.name} passes now; it must leave the list")
                failures += 1
        else:
            failures += result.failures

    reset = [result for result in results if result.name == RESET_CASE]
    if len(reset) != 1:
        raise LogicBenchError("the reset test did not run exactly once")
    if reset[0].timed_out:
        raise LogicBenchError("the reset test timed out")
    cases = sum(1 for result in results if result.name != RESET_CASE)
    figures = {"failures": failures, "cases": cases, "x_outputs": reset[0].x_outputs}
    return figures, lines


# ------------------------------------------------------------------------------
# Tuning table of the model's parameter file
# ------------------------------------------------------------------------------
TUNING_ROW = "vco_band_vctrl_v_freq_hz"
BANDS = 8


def tuning_table(text):
    """{band: [(vctrl, hz), ...]} from the parameter file's tuning rows, each band rising in both."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != TUNING_ROW:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            band, volts, hz = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise LogicBenchError(f"line {number} of the parameter file is not a tuning row: {line!r}") from None
        table.setdefault(band, []).append((volts, hz))
    if sorted(table) != list(range(BANDS)):
        raise LogicBenchError(f"the parameter file tunes bands {sorted(table)}, not 0 to {BANDS - 1}")
    for band, points in table.items():
        if len(points) < 2:
            raise LogicBenchError(f"band {band} has {len(points)} tuning point")
        for (v0, f0), (v1, f1) in zip(points, points[1:]):
            if not (v1 > v0 and f1 > f0 > 0):
                raise LogicBenchError(f"band {band} does not rise from {v0} V to {v1} V")
    return table


def write_tuning(table, path):
    lines = [f"{band} {volts:.6g} {hz:.9e}" for band in sorted(table) for volts, hz in table[band]]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def model_sources(folder):
    """The model's files, packages first, since Icarus needs a package before its use."""
    files = [path for path in sorted(Path(folder).glob("*.sv")) if not path.name.startswith("tb_")]
    if not any(path.name == "caylock_model.sv" for path in files):
        raise LogicBenchError(f"no caylock_model.sv in {folder}")
    package = re.compile(r"(?m)^\s*package\b")
    return sorted(files, key=lambda path: (not package.search(path.read_text()), path.name))


def compile_bench(folder, model_folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"missing tool: {tool}")
    sources = sorted(RTL.glob("*.sv")) + model_sources(model_folder) + [TESTBENCH]
    image = folder / "logic.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise LogicBenchError(f"iverilog failed; see {folder / 'compile.log'}")
    return image


def run_case(folder, image, name, params, tuning):
    done = subprocess.run(["vvp", "-n", str(image), f"+case={name}", f"+params={params}", f"+tuning={tuning}",
                           f"+steps_per_cycle={STEPS_PER_CYCLE}"],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise LogicBenchError(f"case {name}: vvp exited with {done.returncode}; see {folder / (name + '.log')}")
    return parse_case(text, name)


def main():
    parser = argparse.ArgumentParser(description="logic bench around the loop model")
    parser.add_argument("--model", type=Path, default=MODEL, help="folder of the loop model")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    parser.add_argument("--case", action="append", help="run only these cases, for debugging")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = options.params.resolve()
    if not params.is_file():
        raise LogicBenchError(f"no model parameter file {params}")
    first = params.read_text().splitlines()[:1]
    print(f"# model parameters: {params.relative_to(ROOT) if params.is_relative_to(ROOT) else params}")
    print(f"# {first[0] if first else '(empty file)'}")

    tuning = folder / "tuning.txt"
    write_tuning(tuning_table(params.read_text()), tuning)
    image = compile_bench(folder, options.model)
    names = options.case or CASES
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda name: run_case(folder, image, name, params, tuning), [*names, RESET_CASE]))
    for result in results:
        passed = sum(ok for ok, _ in result.checks)
        print(f"# {result.name}: {passed} of {len(result.checks)} checks passed, {result.cycles} cycles"
              + (", timed out" if result.timed_out else ""))

    figures, lines = summary(results, MISSES)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        sys.exit(f"logic bench: {error}")
