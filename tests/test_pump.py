# ------------------------------------------------------------------------------
# test_pump.py    static phase error and spur measurements
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from pllbench import pump
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = pump.PERIOD


# ------------------------------------------------------------------------------
# Zero crossing of net charge against offset
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("crossing", [37e-12, -52e-12])
def test_crossing_of_a_known_line(crossing):
    offsets = np.array([-100e-12, 0.0, 100e-12])
    offset, slope = pump.zero_crossing(offsets, 50e-6 * (offsets - crossing))
    assert offset == pytest.approx(crossing, abs=1e-15)
    assert slope == pytest.approx(50e-6, rel=1e-9)


def test_crossing_refuses_a_falling_line():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    with pytest.raises(MeasurementError):
        pump.zero_crossing(offsets, -50e-6 * (offsets - 20e-12))


@pytest.mark.parametrize("crossing, source, sink", [(-30e-12, 38e-6, 53e-6), (30e-12, 38e-6, 53e-6),
                                                     (-30e-12, 53e-6, 38e-6), (30e-12, 53e-6, 38e-6)])
def test_crossing_of_two_currents(crossing, source, sink):
    """Net charge of a pump whose source and sink differ, the kink at zero offset."""
    offsets = np.array([-100e-12, 0.0, 100e-12])
    at_zero = -crossing * (sink if crossing < 0 else source)
    charges = np.where(offsets > 0, at_zero + source * offsets, at_zero + sink * offsets)
    offset, slope = pump.zero_crossing(offsets, charges)
    assert offset == pytest.approx(crossing, abs=1e-15)
    assert slope == pytest.approx(sink if crossing < 0 else source, rel=1e-9)


@pytest.mark.parametrize("shift", [-150e-12, 150e-12])
def test_crossing_beyond_the_offsets(shift):
    offsets = np.array([-100e-12, 0.0, 100e-12])
    source, sink = 40e-6, 60e-6
    at_zero = -shift * (sink if shift < 0 else source)
    charges = np.where(offsets > 0, at_zero + source * offsets, at_zero + sink * offsets)
    offset, _ = pump.zero_crossing(offsets, charges)
    assert offset == pytest.approx(shift, abs=1e-15)


def test_crossing_refuses_a_bent_line():
    offsets = np.array([-100e-12, 0.0, 100e-12])
    with pytest.raises(MeasurementError):
        pump.zero_crossing(offsets, 50e-6 * offsets + np.array([0.0, 3e-15, 0.0]))


def test_crossing_needs_two_offsets():
    with pytest.raises(MeasurementError):
        pump.zero_crossing([10e-12, 10e-12], [1e-15, 2e-15])
    with pytest.raises(MeasurementError):
        pump.zero_crossing([0.0, 10e-12], [1e-15, np.nan])


# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------
def pulse_current(edges, widths, amplitude=50e-6, leak=-10e-9):
    """A leak with a pulse of `amplitude` after each edge, on a 1 ps grid."""
    time = np.arange(0.0, edges[-1] + PERIOD, 1e-12)
    current = np.full_like(time, leak)
    for edge, width in zip(edges, widths):
        current[(time >= edge) & (time < edge + width)] += amplitude
    return time, current


def test_charge_of_known_pulses():
    edges = 15e-9 + np.arange(3) * PERIOD
    time, current = pulse_current(edges, [100e-12, 200e-12, 50e-12])
    charges = pump.cycle_charges(time, current, edges)
    expected = 50e-6 * np.array([100e-12, 200e-12, 50e-12]) - 10e-9 * PERIOD
    # the 1 ps grid blurs each pulse end by half a step
    assert charges == pytest.approx(expected, abs=6e-17)


def test_charge_window_outside_the_run():
    time, current = pulse_current([15e-9], [100e-12])
    with pytest.raises(MeasurementError):
        pump.cycle_charges(time, current, [5e-9])


def test_offset_line_from_pulses_that_follow_fb():
    """UP lasts the reset time plus the offset, DN the reset time, at 40 and 60 uA."""
    crossing = -25e-12
    ref, fb = pump.edge_times()
    time = np.arange(0.0, ref[-1] + PERIOD, 1e-12)
    current = np.zeros_like(time)
    for rise, feedback in zip(ref, fb):
        late = max(rise, feedback)
        current += 60e-6 * ((time >= rise) & (time < late + 200e-12 + crossing))
        current -= 60e-6 * ((time >= feedback) & (time < late + 200e-12))
    result = pump.offset_line(time, current, ref)
    assert result["offset"] == pytest.approx(-crossing, abs=1.5e-12)
    assert result["slope"] == pytest.approx(60e-6, rel=0.02)


def test_unsettled_charge_fails():
    changes = np.array([0.0, 3e-12 * 50e-6, 0.0])
    with pytest.raises(MeasurementError):
        pump.settled_charge(changes, 50e-6)
    assert pump.settled_charge(changes / 3, 50e-6) == pytest.approx(1e-12)


def test_groups_of_cycles():
    charges, changes = pump.last_of_each([1.0, 2.0, 3.0, 4.0, 5.0, 7.0], each=3)
    assert list(charges) == [2.5, 6.0]
    assert list(changes) == [1.0, 2.0]
    with pytest.raises(MeasurementError):
        pump.last_of_each([1.0, 2.0, 3.0, 4.0], each=3)


def test_pairs_of_cycles():
    charges, changes = pump.last_of_each([1.0, 2.0, 4.0, 7.0, -3.0, -1.0])
    assert pump.CYCLES_EACH == 2
    assert list(charges) == [1.5, 5.5, -2.0]
    assert list(changes) == [1.0, 3.0, 2.0]
    with pytest.raises(MeasurementError):
        pump.last_of_each([1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        pump.last_of_each([1.0, 2.0], each=1)


# ------------------------------------------------------------------------------
# Tables of the spe deck
# ------------------------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pump.read_offsets(tmp_path, 1)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "spe_garbled.txt", tmp_path / "spe_0.txt")
    with pytest.raises(MeasurementError):
        pump.read_offsets(tmp_path, 1)


def test_table_without_a_hold_fails(tmp_path):
    (tmp_path / "spe_0.txt").write_text("time i(vhold)\n0 0\n1e-9 0\n")
    with pytest.raises(MeasurementError):
        pump.read_offsets(tmp_path, 1)


def test_equal_conditions_share_a_run():
    distinct, where = pump.shared_runs([(5, 0.5), (5, 0.9), (5, 0.5), (5, 0.9)])
    assert distinct == [(5, 0.5), (5, 0.9)]
    assert where == [0, 1, 0, 1]


@pytest.mark.parametrize("codes", [(3, 4), (4, 3)])
def test_unequal_codes_keep_their_own_runs(codes):
    conditions = [(code, volts) for code in codes for volts in (0.5, 0.9)]
    distinct, where = pump.shared_runs(conditions)
    assert distinct == conditions
    assert where == [0, 1, 2, 3]


def test_no_condition_fails():
    with pytest.raises(MeasurementError):
        pump.shared_runs([])


def test_shared_run_results_reach_each_ratio(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(pump, "read_offsets", lambda folder, count, offsets: [{"run": index} for index in range(count)])
    conditions = [(5, 0.5), (5, 1.3), (4, 0.5), (5, 0.5)]
    results = pump.static_phase_errors(tmp_path, "header", "netlist", 1.8, conditions)
    assert [result["run"] for result in results] == [0, 1, 2, 0]
    assert decks[0].count("\ntran ") == 3


# ------------------------------------------------------------------------------
# Ripple fundamental, drift and spur
# ------------------------------------------------------------------------------
def ripple(amplitude, cycles=6, harmonic=1, drift=0.0, phase=0.7):
    time = np.linspace(0.0, cycles * PERIOD, cycles * 2000 + 1)
    value = (0.9 + amplitude * np.cos(2 * np.pi * harmonic * time / PERIOD + phase)
             + 40e-6 * np.cos(4 * np.pi * time / PERIOD) + drift * time / PERIOD)
    return time, value


def test_fundamental_of_a_known_ripple():
    time, value = ripple(100e-6)
    means, phasors = pump.cycle_fundamentals(time, value, 0.0, PERIOD)
    assert means.size == 6
    assert np.abs(phasors) == pytest.approx(100e-6, rel=1e-3)
    assert means == pytest.approx(0.9, abs=1e-9)


def test_ripple_at_twice_the_reference_has_no_fundamental():
    time, value = ripple(100e-6, harmonic=2)
    _, phasors = pump.cycle_fundamentals(time, value, 0.0, PERIOD)
    assert np.max(np.abs(phasors)) < 1e-7


def test_settled_ripple_takes_the_drift_out():
    time, value = ripple(100e-6, drift=2e-6)
    means, phasors = pump.cycle_fundamentals(time, value, 0.0, PERIOD)
    phasor, drift, first = pump.settled_ripple(means, phasors)
    assert abs(phasor) == pytest.approx(100e-6, rel=2e-3)
    assert drift == pytest.approx(2e-6, rel=1e-3)
    assert first == 3


def test_node_still_settling_fails():
    means = 1e-3 * (1 - np.exp(-np.arange(6) / 3.0))
    phasors = np.full(6, 50e-6 + 0j)
    with pytest.raises(MeasurementError):
        pump.settled_ripple(means, phasors)


def test_first_settled_cycle():
    means = np.array([0.0, 100e-6, 150e-6, 152e-6, 153e-6, 154e-6])
    phasors = np.full(6, 50e-6 + 0j)
    assert pump.settled_ripple(means, phasors)[2] == 5


def test_ripple_that_still_grows_fails():
    means = np.zeros(5)
    phasors = np.array([10e-6, 20e-6, 40e-6, 80e-6, 160e-6], complex)
    with pytest.raises(MeasurementError):
        pump.settled_ripple(means, phasors)


@pytest.mark.parametrize("zero", [-4e-12, 13e-12, 27e-12])
def test_offset_of_no_drift(zero):
    """Drift of 2 uV/ps and a fundamental that moves 3 uV/ps, both linear in the offset."""
    runs = [(offset, 2e6 * (offset - zero), (80e-6 + 10e-6j) + 3e6 * (offset - zero)) for offset in (0.0, 10e-12)]
    offset, phasor = pump.zero_drift(*runs)
    assert offset == pytest.approx(zero, abs=1e-16)
    assert phasor == pytest.approx(80e-6 + 10e-6j, abs=1e-12)
    offset, _ = pump.zero_drift(*reversed(runs))
    assert offset == pytest.approx(zero, abs=1e-16)


def test_no_drift_refused_when_falling_or_far():
    with pytest.raises(MeasurementError):
        pump.zero_drift((0.0, 5e-6, 1e-4), (10e-12, -5e-6, 1e-4))
    with pytest.raises(MeasurementError):
        pump.zero_drift((0.0, 100e-6, 1e-4), (10e-12, 101e-6, 1e-4))


def test_spur_against_a_hand_value():
    # 500 MHz/V * 200 uV / (2 * 50 MHz) = 1e-3
    assert pump.spur_dbc(500e6, 200e-6) == pytest.approx(-60.0, abs=1e-9)
    assert pump.spur_dbc(500e6, 400e-6) == pytest.approx(-53.98, abs=0.01)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(-500e6, 200e-6)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(500e6, 0.0)


# ------------------------------------------------------------------------------
# Mismatch switch of the corner header
# ------------------------------------------------------------------------------
HEADER = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"


def test_mismatch_read_from_the_header():
    assert pump.mismatch_on(HEADER)
    assert not pump.mismatch_on(HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))


@pytest.mark.parametrize("header", ["* tt\n.param MC_PR_SWITCH=0\n",
                                    HEADER + ".param MC_MM_SWITCH=0\n",
                                    "* tt\n.param MC_MM_SWITCH=on\n"])
def test_header_without_one_readable_switch_fails(header):
    with pytest.raises(MeasurementError):
        pump.mismatch_on(header)


# ------------------------------------------------------------------------------
# Band search and lock voltage
# ------------------------------------------------------------------------------
def test_nearest_band_in_either_order():
    readings = {0: 1300e6, 1: 1150e6, 2: 1010e6, 3: 905e6, 4: 820e6}
    assert pump.nearest_band(readings, 1000e6) == 2
    assert pump.nearest_band(dict(reversed(list(readings.items()))), 1000e6) == 2
    assert pump.nearest_band(readings, 800e6) == 4
    with pytest.raises(MeasurementError):
        pump.nearest_band({}, 800e6)


def test_nearest_band_tie_keeps_the_faster():
    assert pump.nearest_band({3: 1010e6, 2: 1030e6}, 1020e6) == 2


def test_lock_estimate_inside_and_beyond():
    curve = {0.7: 800e6, 0.9: 900e6, 1.1: 1000e6}
    assert pump.lock_estimate(curve, 850e6) == pytest.approx(0.8)
    assert pump.lock_estimate(curve, 1020e6) == pytest.approx(1.14)
    with pytest.raises(MeasurementError):
        pump.lock_estimate({0.7: 900e6, 1.1: 800e6}, 850e6)


def test_top_level_wire_loads():
    assert pump.top_wires({"vctrl", "up"}) == ["cw_vctrl vctrl 0 30f", "cw_up up 0 3f"]
    with pytest.raises(MeasurementError):
        pump.top_wires({"nokit"})
