# ------------------------------------------------------------------------------
# test_prescaler.py    modulus schedule, period counts and pscnt lookups
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pllbench import prescaler
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 1.3e9


def divided(moduli, delay=0.27 * PERIOD, extra=6):
    """Clock edges and the output rising edges of a counter that takes the given moduli in turn."""
    clock = np.arange(sum(moduli) + extra) * PERIOD
    starts = np.concatenate([[0], np.cumsum(moduli)])
    return clock, clock[starts] + delay


# ---- schedule -----------------------------------------------------------------

def test_each_swallow_count_puts_its_fives_first():
    assert prescaler.swallow_moduli([2], 1) == [5, 5, 4, 4]
    assert prescaler.swallow_moduli([0, 4], 2) == [4] * 8 + [5] * 8


def test_the_bench_schedule_holds_both_moduli_equally():
    moduli = prescaler.swallow_moduli(range(5), 3)
    assert len(moduli) == 60
    assert moduli.count(5) == 30


@pytest.mark.parametrize("swallows, groups", [([5], 1), ([-1], 1), ([2], 0)])
def test_a_schedule_out_of_range_fails(swallows, groups):
    with pytest.raises(MeasurementError):
        prescaler.swallow_moduli(swallows, groups)


def test_mod_moves_after_the_rising_edges_that_start_a_change():
    moves = prescaler.mod_moves(1e-9, PERIOD, [4, 5, 5, 4, 5])
    starts = 1e-9 + PERIOD * np.array([4, 14, 18])
    assert [rising for _, rising in moves] == [True, False, True, False]
    assert np.allclose([time for time, _ in moves], [1e-9 + 4 * PERIOD, 1e-9 + 14 * PERIOD,
                                                     1e-9 + 18 * PERIOD, 1e-9 + 23 * PERIOD])
    assert np.allclose([time for time, _ in moves[:3]], starts)


def test_mod_stays_low_for_fours():
    assert prescaler.mod_moves(0.0, PERIOD, [4, 4, 4, 4]) == []


def test_mod_moves_refuse_a_six():
    with pytest.raises(MeasurementError):
        prescaler.mod_moves(0.0, PERIOD, [4, 6])


# ---- period counts ------------------------------------------------------------

def test_a_right_counter_has_no_miss_and_its_counts():
    commanded = [4, 5, 5, 4, 4, 5, 4, 4]
    wrong, counts = prescaler.period_misses(*divided(commanded), commanded)
    assert wrong == 0
    assert list(counts) == commanded


def test_a_five_where_four_was_commanded_is_caught():
    clock, output = divided([4, 5, 4, 4])
    wrong, counts = prescaler.period_misses(clock, output, [4, 4, 4, 4])
    assert wrong == 1
    assert list(counts) == [4, 5, 4, 4]


def test_a_four_where_five_was_commanded_is_caught():
    clock, output = divided([5, 5, 4, 4])
    wrong, _ = prescaler.period_misses(clock, output, [5, 5, 5, 4])
    assert wrong == 1


def test_a_clock_counted_on_both_edges_misses_every_period():
    commanded = [5, 4, 4, 4]
    clock, output = divided(commanded)
    both = np.sort(np.concatenate([clock, clock + PERIOD / 2]))
    wrong, counts = prescaler.period_misses(both, output, commanded)
    assert wrong == 4
    assert list(counts) == [10, 8, 8, 8]


def test_only_the_commanded_periods_are_judged():
    clock, output = divided([4, 5, 6, 6])
    wrong, counts = prescaler.period_misses(clock, output, [4, 5])
    assert wrong == 0
    assert counts.size == 2


def test_clock_and_output_swapped_fail():
    clock, output = divided([4, 5, 4, 4])
    with pytest.raises(MeasurementError):
        prescaler.period_misses(output, clock, [4, 5, 4, 4])
    with pytest.raises(MeasurementError, match="no clock edge"):
        prescaler.period_misses(output, clock[1:6], [4, 5, 4, 4])


def test_edges_in_reverse_order_fail():
    clock, output = divided([4, 5, 4, 4])
    with pytest.raises(MeasurementError):
        prescaler.period_misses(clock, output[::-1], [4, 5, 4, 4])
    with pytest.raises(MeasurementError):
        prescaler.period_misses(clock[::-1], output, [4, 5, 4, 4])


def test_a_missing_output_edge_fails():
    clock, output = divided([4, 5, 4, 4])
    with pytest.raises(MeasurementError):
        prescaler.period_misses(clock, output[:-1], [4, 5, 4, 4])


def test_a_clock_that_stops_early_fails():
    clock, output = divided([4, 5, 4, 4])
    with pytest.raises(MeasurementError):
        prescaler.period_misses(clock[:12], output, [4, 5, 4, 4])


@pytest.mark.parametrize("clock, output, commanded", [
    ([], [0.1, 0.5], [4]),
    ([0, 1, 2, 3, 4, 5], [0.5, np.nan], [4]),
    ([0, 1, 2, 3, 4, 5], [0.5, 4.5], []),
    ([0, 1, 2, 3, 4, 5], [0.5, 4.5], [3]),
    ([[0, 1], [2, 3]], [0.5, 2.5], [4]),
])
def test_garbled_input_fails(clock, output, commanded):
    with pytest.raises(MeasurementError):
        prescaler.period_misses(clock, output, commanded)


# ---- pscnt lookups ------------------------------------------------------------

def test_gates_on_a_net_are_found_in_their_own_subcircuit():
    devices, capacitors = prescaler.devices_on((CASES / "counter_load.spice").read_text(),
                                               "counter", "PO", "gate")
    assert [line.split()[0] for line in devices] == ["XPI1", "XNI1", "XPA2", "XNA7"]
    assert [line.split()[0] for line in capacitors] == ["Cw_PO"]


def test_a_driver_is_found_by_its_drain():
    devices, capacitors = prescaler.devices_on((CASES / "counter_load.spice").read_text(),
                                               "counter", "MOD", "drain")
    assert [line.split()[0] for line in devices] == ["XPO1", "XNO1"]
    assert [line.split()[3] for line in capacitors] == ["1.5f"]


def test_a_renamed_device_keeps_its_sizes():
    devices, _ = prescaler.devices_on((CASES / "counter_load.spice").read_text(),
                                      "counter", "PO", "gate")
    line = prescaler.renamed(devices[2], ["vdd", "po", "vdd", "vdd"], "xload2")
    assert line.split()[:5] == ["xload2", "vdd", "po", "vdd", "vdd"]
    assert "w=0.84" in line and "ad=0.2436" in line and "$" not in line


@pytest.mark.parametrize("name, subckt, net, terminal", [
    ("counter_load.spice", "pscnt", "PO", "gate"),
    ("counter_load.spice", "counter", "FB", "gate"),
    ("counter_load.spice", "counter", "PO", "collector"),
    ("counter_garbled.spice", "counter", "PO", "gate"),
])
def test_a_lookup_that_finds_nothing_or_cannot_read_fails(name, subckt, net, terminal):
    with pytest.raises(MeasurementError):
        prescaler.devices_on((CASES / name).read_text(), subckt, net, terminal)
