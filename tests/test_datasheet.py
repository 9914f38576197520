# ------------------------------------------------------------------------------
# test_datasheet.py    datasheet tables read from a small run folder
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def load(case):
    return datasheet.Run(case / "caylock", case / "signoff" / "caylock.toml")


def cells_of(text, heading):
    """The cells of the list-table row that begins with heading."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip() == f"* - {heading}")
    cells = [heading]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[7:])
    return cells


# ------------------------------------------------------------------------------
# Figures and worst values
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[5.0, 7.0], [7.0, 5.0]])
def test_worst_of_a_maximum_is_the_largest(values):
    assert datasheet.worst(values, {"name": "row", "max": 10}) == 7.0


@pytest.mark.parametrize("values", [[5.0, 7.0], [7.0, 5.0]])
def test_worst_of_a_minimum_is_the_smallest(values):
    assert datasheet.worst(values, {"name": "row", "min": 1}) == 5.0


@pytest.mark.parametrize("values", [[2.5, 1.9, 2.2], [2.2, 2.5, 1.9]])
def test_row_bounded_on_both_sides_gives_its_range(values):
    assert datasheet.worst(values, {"name": "row", "min": 1.5, "max": 3}) == (1.9, 2.5)


def test_numbers_keep_their_printed_digits_and_a_true_minus():
    assert datasheet.number(1359.13) == "1359.13"
    assert datasheet.number(-72.62) == "−72.62"
    assert datasheet.number((1.9878, 2.6105)) == "1.9878 to 2.6105"
    assert datasheet.number(1.1841e-06) == "1.1841×10^−6"


def test_each_corner_reads_its_own_figure(case):
    run = load(case)
    rows = {row["name"]: row for row in run.config["rows"]}
    assert datasheet.row_cells(run, rows["osc_span_lo"]) == ["501.28", "416.88"]
    assert datasheet.row_cells(run, rows["osc_span_hi"]) == ["1359.13", "1073.31"]


def test_corner_outside_the_row_reads_the_bench_log(case):
    run = load(case)
    rows = {row["name"]: row for row in run.config["rows"]}
    assert datasheet.row_cells(run, rows["power"]) == ["5.724", "5.129"]
    assert datasheet.row_cells(run, rows["logic_bench"]) == ["0", "no corner"]


def test_rows_table_gives_status_source_and_pending(case):
    text, pending = datasheet.rows_table(load(case))
    assert cells_of(text, "Oscillator, low end (osc_span_lo)")[1:] == [
        "≤ 800 MHz", "501.28", "416.88", "met", "vco bench, schematic with extracted presc45"]
    assert cells_of(text, "Lock, stretch (lock_stretch)")[-2] == "met (stretch)"
    assert cells_of(text, "Logic after the flow, setup slack (flow_setup)")[1:-1] == [
        "≥ 0 ns", "not measured", "not measured", "pending"]
    assert [row["name"] for row in pending] == ["flow_setup"]


def test_loop_table_reads_each_corner(case):
    text = datasheet.loop_table(load(case))
    assert cells_of(text, "tt")[1:3] == ["2", "5"]
    assert cells_of(text, "ss")[1] == "0"
    assert cells_of(text, "ss")[-1] == "5.129"


def test_power_table_gives_each_block_and_their_sum(case):
    text = datasheet.power_table(load(case))[1]
    assert cells_of(text, "vco")[1:] == ["3", "52.4"]
    assert cells_of(text, "pscnt")[1:] == ["0.224", "3.91"]
    assert cells_of(text, "Sum of the blocks")[1] == "5.724"
    assert cells_of(text, "Control logic")[1] == "not measured (the flow script is not built yet)"


def test_open_items_hold_pending_rows_and_listed_misses(case):
    run = load(case)
    _, pending = datasheet.rows_table(run)
    text = datasheet.open_items(run, pending)
    assert "- flow_setup: the flow script is not built yet" in text
    assert "- logic case slip, a listed miss: the loop wins the edges back" in text


def test_flow_table_reads_the_flow_bench_once_it_runs(case):
    folder = case / "caylock" / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("setup_slack_ns = 2.5\nhold_slack_ns = 0.12\nroute_violations = 0\n"
                                        "derate_pct = 5\narea_um2 = 5100\npower_mw = 0.35\n")
    run = load(case)
    text = datasheet.flow_table(run)
    assert cells_of(text, "Worst hold slack")[1:] == ["ns", "0.12"]
    assert cells_of(text, "Worst setup slack")[2] == "2.5"
    assert cells_of(datasheet.power_table(run)[1], "Control logic (flow estimate, not in the supply)")[1] == "0.35"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------
def test_missing_command_log_fails(case):
    (case / "caylock" / "spec" / "loop" / "ss" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no command log"):
        datasheet.loop_table(load(case))


def test_garbled_line_fails(case):
    log = case / "caylock" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_mw = 5.724", "power_mw = 5.7x24"))
    with pytest.raises(datasheet.DatasheetError, match="power_mw = 5.7x24"):
        datasheet.loop_table(load(case))


def test_missing_figure_fails(case):
    log = case / "caylock" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("model_error_pct = 2.99\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="model_error_pct"):
        datasheet.loop_table(load(case))


def test_missing_block_power_fails(case):
    log = case / "caylock" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_pscnt_mw = 0.224\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="pscnt"):
        datasheet.power_table(load(case))[1]


def test_block_powers_that_miss_the_supply_fail(case):
    log = case / "caylock" / "spec" / "loop" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_vco_mw = 3.0", "power_vco_mw = 2.9"))
    with pytest.raises(datasheet.DatasheetError, match="draw"):
        datasheet.power_table(load(case))[1]


def test_row_without_a_value_at_its_corner_fails(case):
    values = case / "caylock" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("power,")))
    with pytest.raises(datasheet.DatasheetError, match="power"):
        datasheet.rows_table(load(case))


def test_report_figure_that_values_do_not_hold_fails(case):
    report = case / "caylock" / "report.json"
    report.write_text(report.read_text().replace('"spec.power": 5.724', '"spec.power": 6.1'))
    with pytest.raises(datasheet.DatasheetError, match="power"):
        datasheet.rows_table(load(case))


def test_garbled_values_fail(case):
    values = case / "caylock" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.724", "five"))
    with pytest.raises(datasheet.DatasheetError, match="five"):
        load(case)


def test_missing_report_fails(case):
    (case / "caylock" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        load(case)


def test_report_without_a_spec_section_fails(case):
    (case / "caylock" / "report.json").write_text('{"verdict": "OPEN", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="spec section"):
        load(case)


def test_stretch_row_the_report_does_not_judge_fails(case):
    report = case / "caylock" / "report.json"
    report.write_text(report.read_text().replace("stretch row lock_stretch", "stretch row other"))
    with pytest.raises(datasheet.DatasheetError, match="lock_stretch"):
        datasheet.rows_table(load(case))


def test_layout_cell_without_its_extraction_fails(case):
    (case / "caylock" / "netlists" / "presc45.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="presc45"):
        datasheet.rows_table(load(case))


def test_blank_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="blank"):
        datasheet.table("title", ["a", "b"], [["1", " "]])


# ------------------------------------------------------------------------------
# Datasheet text
# ------------------------------------------------------------------------------
def marked(name, body):
    return f"{datasheet.BEGIN.format(name)}\n\n{body}\n\n{datasheet.END.format(name)}"


def test_write_replaces_only_the_marked_sections(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Head\n\n{marked('one', 'old')}\n\nMiddle\n\n{marked('two', 'old')}\n\nTail\n")
    datasheet.write(sheet, {"two": "second", "one": "first"})
    assert sheet.read_text() == f"Head\n\n{marked('one', 'first')}\n\nMiddle\n\n{marked('two', 'second')}\n\nTail\n"


def test_write_without_a_section_marker_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Head\n\n{marked('one', 'old')}\n")
    with pytest.raises(datasheet.DatasheetError, match="two"):
        datasheet.write(sheet, {"one": "first", "two": "second"})


def test_presc45_table_reads_its_own_run(case):
    text = datasheet.presc_table(case / "presc45")
    assert cells_of(text, "LVS")[1:] == ["pass", "35 devices and 5 ports match"]
    assert cells_of(text, "Area")[2] == "710.2 µm²"


def test_presc45_run_without_its_area_fails(case):
    report = case / "presc45" / "report.json"
    report.write_text(report.read_text().replace("presc45.area_um2", "presc45.other"))
    with pytest.raises(datasheet.DatasheetError, match="area"):
        datasheet.presc_table(case / "presc45")


def test_project_folder_comes_from_a_bench_command(case):
    assert load(case).project() == Path("/work/project")


def test_main_fails_with_a_message_on_a_missing_folder(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "none"), "--commit", "abc1234"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_noise_summary_of_a_make_target_run(case):
    figures, row, named = datasheet.summary_run(case / "runs" / "noise-ss.txt")
    assert figures["rj_ps"] == 6.495 and figures["share_ring_pct"] == 53.74
    assert row == "met"
    assert "runs/noise-ss.txt" in named and "not committed" in named


def test_noise_summary_without_rj_fails(case):
    summary = case / "runs" / "noise-ss.txt"
    summary.write_text(summary.read_text().replace("rj_ps=6.495, ", ""))
    with pytest.raises(datasheet.DatasheetError, match="rj_ps"):
        datasheet.summary_run(summary)


def test_garbled_noise_summary_fails(case):
    summary = case / "runs" / "noise-ss.txt"
    summary.write_text(summary.read_text().replace("rj_ps=6.495", "rj_ps=six"))
    with pytest.raises(datasheet.DatasheetError, match="six"):
        datasheet.summary_run(summary)


def test_missing_noise_summary_fails(case):
    with pytest.raises(datasheet.DatasheetError, match="noise-ff_hot"):
        datasheet.summary_run(case / "runs" / "noise-ff_hot.txt")


def test_power_from_a_separate_run_needs_its_commit(case):
    with pytest.raises(datasheet.DatasheetError, match="power-commit"):
        datasheet.power_table(load(case), case / "caylock" / "spec" / "loop" / "tt")


def test_power_from_a_separate_run_is_named(case):
    intro, _ = datasheet.power_table(load(case), case / "caylock" / "spec" / "loop" / "tt", "abc1234")
    assert "separate loop run" in intro and "abc1234" in intro
