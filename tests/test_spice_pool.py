# ------------------------------------------------------------------------------
# test_spice_pool.py    ngspice runs side by side in one bench, and no more than the machine's cores
# ------------------------------------------------------------------------------
import fcntl
import os
import threading
import time

import pytest

from pllbench import spice

# stand-in for ngspice: counts the runs alive beside it, then sleeps or fails as its deck says
FAKE = """#!/bin/sh
mkdir -p "$POOL_COUNT/alive"
touch "$POOL_COUNT/alive/$$"
ls "$POOL_COUNT/alive" | wc -l >> "$POOL_COUNT/counts"
sleep "$(sed -n 's/^\\* sleep //p' "$2")" &
child=$!
trap 'kill $child; exit 143' TERM
wait $child
rm -f "$POOL_COUNT/alive/$$"
if grep -q '^\\* fail' "$2"; then exit 1; fi
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("POOL_COUNT", str(tmp_path))
    monkeypatch.setattr(spice, "POOL", tmp_path / "cores")
    monkeypatch.setattr(spice, "CORES", 8)
    return tmp_path


def deck(seconds, data, fail=False):
    lines = [f"* sleep {seconds}", *(["* fail"] if fail else []), ".control", f"wrdata {data} v(a)", ".endc", ".end"]
    return "\n".join(lines)


def test_outputs_name_deck_log_and_data():
    text = "* t\n.control\nwrdata lag.txt v(ck)\nprint a b > tap_3.txt\nprint a\n.endc\n"
    assert spice.outputs(text, "lag") == ["lag.sp", "lag.log", "lag.txt", "tap_3.txt"]


def test_results_come_back_in_order():
    def later(value, seconds):
        return lambda: time.sleep(seconds) or value
    assert spice.side_by_side(later("a", 0.2), later("b", 0.0), later("c", 0.1)) == ["a", "b", "c"]


@pytest.mark.parametrize("failing", [0, 1])
def test_a_failing_task_fails_the_call(failing):
    def good():
        return 1

    def bad():
        raise spice.SimulationError("the lag run failed")
    tasks = [good, good]
    tasks[failing] = bad
    with pytest.raises(spice.SimulationError, match="the lag run failed"):
        spice.side_by_side(*tasks)


def test_no_more_runs_at_once_than_the_bench_allows(fake_ngspice):
    folder = fake_ngspice / "runs"
    tasks = [lambda index=index: spice.run(deck(0.4, f"d{index}.txt"), folder, f"d{index}") for index in range(6)]
    spice.side_by_side(*tasks)
    counts = [int(line) for line in (fake_ngspice / "counts").read_text().split()]
    assert len(counts) == 6
    assert max(counts) == spice.RUNS


def test_no_more_runs_than_cores_over_every_bench(fake_ngspice, monkeypatch):
    monkeypatch.setattr(spice, "CORES", 2)
    folder = fake_ngspice / "runs"
    tasks = [lambda index=index: spice.run(deck(0.4, f"d{index}.txt"), folder, f"d{index}") for index in range(5)]
    spice.side_by_side(*tasks)
    counts = [int(line) for line in (fake_ngspice / "counts").read_text().split()]
    assert len(counts) == 5
    assert max(counts) == 2


def test_a_core_held_elsewhere_keeps_a_run_waiting(fake_ngspice, monkeypatch):
    monkeypatch.setattr(spice, "CORES", 1)
    spice.POOL.mkdir(parents=True)
    with open(spice.POOL / "core0", "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        begin = time.monotonic()
        release = threading.Timer(0.5, held.close)
        release.start()
        spice.run(deck(0, "a.txt"), fake_ngspice / "runs", "a")
        assert time.monotonic() - begin >= 0.5


def test_two_runs_must_not_share_a_file(fake_ngspice):
    folder = fake_ngspice / "runs"
    with pytest.raises(spice.SimulationError, match="two runs at once would write .*sweep.txt"):
        spice.side_by_side(lambda: spice.run(deck(0.5, "sweep.txt"), folder, "tuning"),
                           lambda: spice.run(deck(0.5, "sweep.txt"), folder, "coarse"))


def test_one_after_another_may_share_a_file(fake_ngspice):
    folder = fake_ngspice / "runs"
    spice.run(deck(0, "loop.txt"), folder, "open")
    spice.run(deck(0, "loop.txt"), folder, "closed")


def test_a_failing_run_stops_the_others_with_its_own_message(fake_ngspice):
    folder = fake_ngspice / "runs"
    begin = time.monotonic()
    with pytest.raises(spice.SimulationError, match=r"exited with 1 on .*bad\.sp") as raised:
        spice.side_by_side(lambda: spice.run(deck(30, "long.txt"), folder, "long"),
                           lambda: spice.run(deck(0.2, "bad.txt", fail=True), folder, "bad"),
                           lambda: spice.run(deck(30, "queued.txt"), folder, "queued"))
    assert not isinstance(raised.value, spice.Stopped)
    assert time.monotonic() - begin < 10

    # the bench can run again after the failure
    spice.run(deck(0, "again.txt"), folder, "again")
