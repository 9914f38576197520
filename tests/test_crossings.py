# ------------------------------------------------------------------------------
# test_crossings.py    crossing run folders and their table
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from tools import crossings

CASES = Path(__file__).parent / "cases" / "crossings"
RECORDED = CASES / "rows"
COLD = crossings.CROSSINGS[0]


def copy(case, tmp_path):
    folder = tmp_path / f"{COLD.name}-{case.split('_')[0]}"
    shutil.copytree(CASES / case, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def read(folder, bench, root=RECORDED):
    return crossings.read_run(folder, COLD, bench, root)


# known runs
def test_a_met_run_gives_every_row_with_its_worst_value(tmp_path):
    run = read(copy("vco_met", tmp_path), "vco")
    assert run.verdict == "met"
    assert run.faults == []
    assert [row.name for row in run.rows] == ["osc_span_lo", "osc_span_hi", "osc_overlap"]
    low, high, overlap = run.rows
    assert (low.value, low.unit, low.limits) == ("346.92", "MHz", "at most 800")
    assert (high.value, high.limits) == ("1198.34", "at least 1000")
    assert (overlap.value, overlap.unit) == ("142.7", "%")
    assert overlap.spread == "worst of 7, 142.7 to 487.2"
    assert (run.date, run.commit, run.target) == ("2026-12-22", "62cd942589", "crossings")


def test_a_recorded_run_is_failed_under_rows_its_bench_never_printed(tmp_path):
    run = read(copy("vco_met", tmp_path), "vco", crossings.ROOT)
    assert run.verdict == "failed"
    assert [row.verdict for row in run.rows] == ["met"] * 3
    text = crossings.verdict_text(run)
    for name in ("osc_pushing_1m", "osc_pushing_10m", "osc_wake"):
        assert f"row {name} was printed 0 times" in text


def test_a_crashed_run_is_failed_with_its_reason(tmp_path):
    run = read(copy("presc_crashed", tmp_path), "presc")
    assert run.verdict == "failed"
    assert [row.verdict for row in run.rows] == ["failed", "failed"]
    assert crossings.figure_text(run.rows[0]) == "presc_1g3: not measured"
    assert crossings.verdict_text(run).startswith("failed: SimulationError: ngspice exited with 1 on build/crossings/")


def test_a_crashed_run_without_the_bench_log_takes_the_reason_from_signoff(tmp_path):
    folder = copy("presc_crashed", tmp_path)
    shutil.rmtree(folder / "sim" / "spec" / "presc")
    run = read(folder, "presc")
    assert run.verdict == "failed"
    assert crossings.verdict_text(run).startswith("failed: SimulationError: ngspice exited with 1 on build/crossings/")


@pytest.mark.parametrize("row, first", [("osc_span_lo", True), ("osc_overlap", False)])
def test_one_missed_row_misses_the_run_wherever_it_stands(tmp_path, row, first):
    folder = copy("vco_met", tmp_path)
    line = {"osc_span_lo": "row osc_span_lo, met", "osc_overlap": "row osc_overlap, met"}[row]
    edit(folder / "signoff.log", line, line.replace("met", "missed"))
    table = folder / "sim" / "spec" / "table.md"
    lines = table.read_text().splitlines()
    index = 2 if first else 4
    lines[index] = lines[index].replace("| met on", "| missed on")
    table.write_text("\n".join(lines) + "\n")
    edit(folder / "run.txt", "exit = 0", "exit = 1")
    run = read(folder, "vco")
    assert run.faults == []
    assert run.verdict == "missed"
    assert crossings.verdict_text(run) == f"missed: {row}"


def test_a_missed_stretch_row_does_not_miss_the_run():
    row = crossings.parse_row("row cold_start, missed on the schematic: 52.1 us (at most 40) at ss; "
                              "5 values from 30.2 to 52.1, 1 outside")
    row.stretch = True
    assert row.verdict == "missed (stretch)"
    assert row.spread == "worst of 5, 30.2 to 52.1"
    assert crossings.Run("ss_low_rc", "model", rows=[row]).verdict == "met"


# missing or garbled runs
def test_a_run_never_made_is_failed(tmp_path):
    run = read(tmp_path / "absent", "vco")
    assert run.verdict == "failed"
    assert "never made" in crossings.verdict_text(run)
    assert crossings.run_text(run) == "none"


@pytest.mark.parametrize("path, old, new", [
    ("signoff.log", "met on the schematic: 346.92", "met on the schematik: 346.92"),
    ("signoff.log", "346.92 MHz (at most", "34x6.92 MHz (at most"),
    ("signoff.log", "row osc_overlap, met on the schematic: 142.7 % (at least 20)", "row osc_overlap, met"),
    ("signoff.log", "row osc_span_hi,", "# osc_span_hi,"),
    ("signoff.log", "row osc_span_hi, met", "row osc_span_hi, missed"),
    ("sim/spec/table.md", "| 142.7 | % |", "| 142.7 |"),
    ("run.txt", "exit = 0\n", ""),
    ("run.txt", "bench = vco", "bench = presc"),
    ("run.txt", "date = ", "date: "),
])
def test_a_garbled_run_is_failed_never_met(tmp_path, path, old, new):
    folder = copy("vco_met", tmp_path)
    edit(folder / path, old, new)
    run = read(folder, "vco")
    assert run.verdict == "failed"
    assert crossings.verdict_text(run).startswith("failed: ")


def test_a_row_left_out_of_log_and_table_alike_is_failed(tmp_path):
    folder = copy("vco_met", tmp_path)
    for path in (folder / "signoff.log", folder / "sim" / "spec" / "table.md"):
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "1198.3" not in line))
    run = read(folder, "vco")
    assert run.verdict == "failed"
    assert "osc_span_hi was printed 0 times" in crossings.verdict_text(run)


def test_a_missing_log_or_table_is_failed(tmp_path):
    folder = copy("vco_met", tmp_path)
    (folder / "sim" / "spec" / "table.md").unlink()
    assert read(folder, "vco").verdict == "failed"
    (folder / "signoff.log").unlink()
    assert read(folder, "vco").verdict == "failed"


def test_a_nonzero_exit_with_every_row_met_is_failed(tmp_path):
    folder = copy("vco_met", tmp_path)
    edit(folder / "run.txt", "exit = 0", "exit = 2")
    run = read(folder, "vco")
    assert run.verdict == "failed"
    assert "exited with 2" in crossings.verdict_text(run)


# table
def test_the_document_lists_every_crossing_and_never_calls_a_missing_run_met(tmp_path):
    copy("vco_met", tmp_path)
    runs = crossings.collect(["vco"], tmp_path, RECORDED)
    assert [run.crossing for run in runs] == [crossing.name for crossing in crossings.CROSSINGS]
    text = crossings.document(runs, RECORDED)
    assert text.count("     - met\n") == 1
    assert text.count("     - failed: no run record") == len(crossings.CROSSINGS) - 1
    assert "make crossings, 2026-12-22, 62cd942589" in text
