# ------------------------------------------------------------------------------
# test_logic_bench.py    logic bench output parsing and figures
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GOOD = """case lock_n20
note lock_n20 C07 240, C11 279
check lock_n20 pass LOCKED at N = 20
check lock_n20 fail band 3, the model's tuning gives 2
check lock_n20 pass code 10 from counts 240 and 279
end lock_n20 cycles 1618
"""

RESET = """case reset
xoutputs 2
end reset cycles 620
"""


def test_a_case_gives_its_checks_in_order():
    result = bench.parse_case(GOOD, "lock_n20")
    assert [ok for ok, _ in result.checks] == [True, False, True]
    assert result.failed == ["band 3, the model's tuning gives 2"]
    assert result.failures == 1
    assert result.cycles == 1618
    assert result.notes == ["C07 240, C11 279"]


def test_a_time_out_is_a_failure():
    text = "case slip\ncheck slip pass LOCKED at N = 20\ntimeout slip cycles 9000\n"
    result = bench.parse_case(text, "slip")
    assert result.timed_out
    assert result.failures == 1


def test_the_reset_test_gives_its_unknown_bits():
    assert bench.parse_case(RESET, "reset").x_outputs == 2


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("end lock_n20 cycles 1618\n", ""),
    GOOD.replace("check lock_n20 pass code", "chek lock_n20 pass code"),
    GOOD.replace("pass LOCKED", "passed LOCKED"),
    GOOD + "VVP ERROR: operand width mismatch\n",
    GOOD.replace("case lock_n20\n", ""),
    GOOD.replace("check lock_n20 fail", "check lock_n19 fail"),
    GOOD.replace("cycles 1618", "cycles many"),
    "case lock_n20\nend lock_n20 cycles 10\n",
    "caylock_model: the parameter file lacks pfd_reset_delay_s\n",
    "case lock_n20\nFATAL: caylock_model: model_tt.params lacks pfd_width_threshold_s\n",
])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(bench.LogicBenchError):
        bench.parse_case(text, "lock_n20")


def test_a_reset_test_without_its_count_fails():
    with pytest.raises(bench.LogicBenchError):
        bench.parse_case("case reset\nend reset cycles 620\n", "reset")


def test_output_of_another_case_fails():
    with pytest.raises(bench.LogicBenchError):
        bench.parse_case(GOOD, "lock_n19")


def results(*texts):
    return [bench.parse_case(text, text.split()[1]) for text in texts]


def test_figures_count_failed_checks_and_cases():
    slip = "case slip\ncheck slip fail no loss\ncheck slip fail no relock\nend slip cycles 9\n"
    figures, _ = bench.summary(results(GOOD, slip, RESET), {})
    assert figures == {"failures": 3, "cases": 2, "x_outputs": 2}


def test_a_listed_miss_is_reported_and_not_counted():
    slip = "case slip\ncheck slip fail no loss\nend slip cycles 9\n"
    figures, lines = bench.summary(results(GOOD, slip, RESET), {"slip": "the model recovers the slip"})
    assert figures["failures"] == 1
    assert "# listed miss slip: the model recovers the slip" in lines


def test_a_listed_miss_that_passes_is_a_failure():
    slip = "case slip\ncheck slip pass loss flagged\nend slip cycles 9\n"
    figures, _ = bench.summary(results(slip, RESET), {"slip": "the model recovers the slip"})
    assert figures["failures"] == 1


def test_figures_without_the_reset_test_fail():
    with pytest.raises(bench.LogicBenchError):
        bench.summary(results(GOOD), {})


def test_a_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None)
    with pytest.raises(bench.LogicBenchError, match="missing tool"):
        bench.compile_bench(tmp_path, tmp_path)


def test_a_model_folder_without_the_model_fails(tmp_path):
    (tmp_path / "other.sv").write_text("module other; endmodule\n")
    with pytest.raises(bench.LogicBenchError):
        bench.model_sources(tmp_path)


def test_packages_compile_first(tmp_path):
    (tmp_path / "caylock_model.sv").write_text("module caylock_model; endmodule\n")
    (tmp_path / "zz_params.sv").write_text("// reader\npackage zz_params;\nendpackage\n")
    assert [path.name for path in bench.model_sources(tmp_path)] == ["zz_params.sv", "caylock_model.sv"]


def test_a_case_runs_with_the_bench_step_count(monkeypatch, tmp_path):
    seen = {}

    def fake_run(command, **options):
        seen["command"] = command
        return bench.subprocess.CompletedProcess(command, 0, GOOD, "")

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    result = bench.run_case(tmp_path, tmp_path / "logic.vvp", "lock_n20", "model.params", "tuning.txt")
    assert result.cycles == 1618
    assert "+case=lock_n20" in seen["command"]
    assert f"+steps_per_cycle={bench.STEPS_PER_CYCLE}" in seen["command"]
    assert bench.STEPS_PER_CYCLE == 2


def test_a_case_whose_simulator_fails_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.subprocess, "run",
                        lambda command, **options: bench.subprocess.CompletedProcess(command, 1, GOOD, ""))
    with pytest.raises(bench.LogicBenchError, match="vvp exited"):
        bench.run_case(tmp_path, tmp_path / "logic.vvp", "lock_n20", "model.params", "tuning.txt")


def test_the_width_check_cases_are_run_and_none_is_a_miss():
    for name in ("open_0p1pct", "lost_open_0p15pct", "open_locked_0p05pct", "wide_stuck", "first_lock",
                 "offset_narrow", "slip"):
        assert bench.CASES.count(name) == 1
    assert bench.MISSES == {}


def test_a_parameter_file_without_the_width_threshold_fails(tmp_path):
    lines = bench.PARAMS.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("pfd_width_threshold_s")]
    assert len(kept) == len(lines) - 1
    params = tmp_path / "model.params"
    params.write_text("".join(kept))
    image = bench.compile_bench(tmp_path, bench.MODEL)
    with pytest.raises(bench.LogicBenchError, match="vvp exited"):
        bench.run_case(tmp_path, image, "first_lock", params, tmp_path / "tuning.txt")
