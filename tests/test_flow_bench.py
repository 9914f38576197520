# ------------------------------------------------------------------------------
# test_flow_bench.py    flow bench report reading
# ------------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# A finished flow's folder with a setup miss at slow and three routing violations left.
WORK = Path(__file__).resolve().parent / "cases" / "flow" / "work"
BASE = ("sky130hd", "caylock_ctrl", "base")


def corner_report(lines):
    return "".join(f"corner {corner} {check}_slack_ns {value}\n" for corner, check, value in lines)


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "work"
    shutil.copytree(WORK, copy)
    return copy


# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------
def test_the_figures_of_a_finished_flow():
    result, notes = bench.figures(WORK)
    assert result["setup_slack_ns"] == pytest.approx(-0.3125)
    assert result["hold_slack_ns"] == pytest.approx(0.0625)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.2)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.41)
    assert result["route_violations"] == 3
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["area_um2"] == pytest.approx(2490)
    assert result["power_mw"] == pytest.approx(2.10)
    assert result["power_slow_mw"] == pytest.approx(1.07)
    assert result["cells"] == 220
    assert notes == ["worst setup at slow, worst hold at fast"]


@pytest.mark.parametrize("name", [
    "reports/{}/{}/{}/6_corners.rpt",
    "reports/{}/{}/{}/6_finish.rpt",
    "logs/{}/{}/{}/5_2_route.log",
    "logs/{}/{}/{}/6_report.log",
    "logs/{}/{}/{}/6_report.json",
    "results/{}/{}/{}/6_final.sdc",
])
def test_a_missing_report_fails(work, name):
    (work / name.format(*BASE)).unlink()
    with pytest.raises(bench.FlowBenchError, match="missing report"):
        bench.figures(work)


def test_corners_that_disagree_with_the_metrics_fail(work):
    path = work.joinpath("reports", *BASE, "6_corners.rpt")
    path.write_text(path.read_text().replace("-0.3125", "-0.2125"))
    with pytest.raises(bench.FlowBenchError, match="final metrics"):
        bench.figures(work)


# ------------------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------------------
def test_the_worse_corner_is_picked_in_either_order():
    lines = [("slow", "setup", "0.50"), ("slow", "hold", "0.30"),
             ("fast", "setup", "2.00"), ("fast", "hold", "0.10")]
    for order in (lines, lines[::-1]):
        slacks = bench.corner_slacks(corner_report(order))
        assert bench.worst(slacks, "setup") == (0.5, "slow")
        assert bench.worst(slacks, "hold") == (0.1, "fast")

    swapped = [("slow", "setup", "2.00"), ("slow", "hold", "0.10"),
               ("fast", "setup", "0.50"), ("fast", "hold", "0.30")]
    for order in (swapped, swapped[::-1]):
        slacks = bench.corner_slacks(corner_report(order))
        assert bench.worst(slacks, "setup") == (0.5, "fast")
        assert bench.worst(slacks, "hold") == (0.1, "slow")


def test_a_negative_slack_keeps_its_sign():
    text = corner_report([("slow", "setup", "-1.2500"), ("slow", "hold", "0.2"),
                          ("fast", "setup", "3.0"), ("fast", "hold", "-0.0400")])
    slacks = bench.corner_slacks(text)
    assert bench.worst(slacks, "setup") == (-1.25, "slow")
    assert bench.worst(slacks, "hold") == (-0.04, "fast")


@pytest.mark.parametrize("text, message", [
    ("corner slow setup_slack_ns 0.5\ncorner slow hold_slack_ns 0.3\ncorner fast setup_slack_ns 2.0\n",
     "no hold slack for corner fast"),
    ("corner slow setup_slack_ns 0.5\ncorner slow hold_slack_ns 0.3\ncorner fast setup_slack_ns 2.0\n"
     "corner fast hold slack 0.1\n", "unparsed line"),
    ("corner slow setup_slack_ns 0.5\ncorner slow hold_slack_ns 0.3\ncorner fast setup_slack_ns 2.0\n"
     "corner fast hold_slack_ns INF\n", "not a number"),
    ("corner typ setup_slack_ns 0.5\n", "unknown corner"),
    ("corner slow setup_slack_ns 0.5\ncorner slow setup_slack_ns 0.4\n", "given twice"),
    ("", "no setup slack for corner slow"),
])
def test_a_garbled_corner_report_fails(text, message):
    with pytest.raises(bench.FlowBenchError, match=message):
        bench.corner_slacks(text)


# ------------------------------------------------------------------------------
# Router, derate, power and cells
# ------------------------------------------------------------------------------
def test_the_last_router_iteration_counts():
    text = ("[INFO DRT-0199]   Number of violations = 0.\n"
            "[INFO DRT-0199]   Number of violations = 7.\n")
    assert bench.route_violations(text) == 7


def test_a_router_log_without_a_count_fails():
    with pytest.raises(bench.FlowBenchError, match="Number of violations"):
        bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_the_smaller_derate_binds():
    text = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
            "set_timing_derate -early -net_delay 0.9700\nset_timing_derate -late -net_delay 1.0800\n")
    assert bench.derate_pct(text) == pytest.approx(3.0)


@pytest.mark.parametrize("text, message", [
    ("set_timing_derate -late 1.0500\n", "no derate for early cell, early net"),
    ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n", "early net"),
    ("set_timing_derate -early 0.95 [get_cells u1]\nset_timing_derate -late 1.05\n", "unknown option"),
    ("set_timing_derate -early five\nset_timing_derate -late 1.05\n", "not a number"),
    ("", "no derate"),
])
def test_a_missing_or_garbled_derate_fails(text, message):
    with pytest.raises(bench.FlowBenchError, match=message):
        bench.derate_pct(text)


def power_section(first, second):
    tables = "".join(f"Corner: {corner}\nTotal                  1.00e-03   6.00e-05   1.20e-05   {watts} 100.0%\n"
                     for corner, watts in (first, second))
    return f"=====\nfinish report_power\n-----\n{tables}"


def test_each_corner_keeps_its_own_power_in_either_order():
    for first, second in ((("slow", "1.00e-03"), ("fast", "3.00e-03")), (("fast", "3.00e-03"), ("slow", "1.00e-03"))):
        power = bench.corner_power(power_section(first, second))
        assert power == pytest.approx({"slow": 1.0, "fast": 3.0})


def test_a_garbled_power_total_fails():
    text = power_section(("slow", "1.00e-03"), ("fast", "3.00e-03")).replace("3.00e-03 100.0%", "n/a")
    with pytest.raises(bench.FlowBenchError, match="power total"):
        bench.corner_power(text)


def test_cell_types_that_miss_their_total_fail(work):
    path = work.joinpath("logs", *BASE, "6_report.log")
    path.write_text(path.read_text().replace("  Total                                   800", "  Total                                   801"))
    with pytest.raises(bench.FlowBenchError, match="add up"):
        bench.figures(work)


def test_a_log_without_the_design_area_fails():
    with pytest.raises(bench.FlowBenchError, match="Design area"):
        bench.design_area("Report metrics stage 6, finish...\n")
