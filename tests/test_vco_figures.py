# ------------------------------------------------------------------------------
# test_vco_figures.py    span, overlap and band choice from tuning tables
# ------------------------------------------------------------------------------
import pytest

from pllbench import vco
from pllbench.waveform import MeasurementError


def linear_band(mid_mhz, gain_mhz_per_v):
    return {v: (mid_mhz + gain_mhz_per_v * (v - 0.9)) * 1e6 for v in (0.4, 0.5, 0.7, 0.9, 1.1, 1.3, 1.4)}


def table_of(mids, gain=400):
    return {band: linear_band(mid, gain) for band, mid in enumerate(mids)}


def test_range_uses_the_ends_of_the_control_range():
    low, high = vco.band_range(linear_band(1000, 400))
    assert low == pytest.approx(840e6)
    assert high == pytest.approx(1160e6)


def test_span_is_the_merged_range_that_holds_900_mhz():
    # two overlapping bands around 900 MHz and a detached slow band
    table = {0: linear_band(1000, 200), 1: linear_band(860, 200), 2: linear_band(500, 100)}
    low, high = vco.covered_span(table)
    assert low == pytest.approx(780e6)
    assert high == pytest.approx(1080e6)


def test_span_is_the_same_in_either_band_order():
    forward = {0: linear_band(1000, 200), 1: linear_band(860, 200)}
    backward = {0: linear_band(860, 200), 1: linear_band(1000, 200)}
    assert vco.covered_span(forward) == pytest.approx(vco.covered_span(backward))


def test_span_collapses_when_no_band_holds_900_mhz():
    table = {0: linear_band(1200, 100), 1: linear_band(600, 100)}
    assert vco.covered_span(table) == (900e6, 900e6)


def test_overlap_is_the_shared_span_over_the_step():
    # ranges 840..1160 and 760..1080 MHz share 240 MHz over an 80 MHz step
    overlap = vco.overlaps({0: linear_band(1000, 400), 1: linear_band(920, 400)})
    assert overlap == {(0, 1): pytest.approx(300.0)}


def test_overlap_is_zero_for_a_gap():
    overlap = vco.overlaps({0: linear_band(1000, 50), 1: linear_band(800, 50)})
    assert overlap[(0, 1)] == 0.0


def test_each_adjacent_pair_gets_its_own_overlap():
    overlap = vco.overlaps(table_of([1100, 1000, 700], gain=200))
    assert overlap[(0, 1)] == pytest.approx(100 * 60 / 100)
    assert overlap[(1, 2)] == 0.0


def test_band_choice_is_the_nearest_at_mid_range():
    # 1 GHz at 0.9 V in band 1, at 0.4 V (outside the range) in band 0
    table = {0: linear_band(1200, 400), 1: linear_band(1000, 400)}
    assert vco.pick_band(table, 1e9) == 1
    swapped = {0: linear_band(1000, 400), 1: linear_band(1200, 400)}
    assert vco.pick_band(swapped, 1e9) == 0


def test_band_choice_between_two_reaching_bands():
    table = {0: linear_band(1060, 400), 1: linear_band(970, 400)}
    assert vco.pick_band(table, 1e9) == 1
    table = {0: linear_band(1020, 400), 1: linear_band(930, 400)}
    assert vco.pick_band(table, 1e9) == 0


def test_trim_gain_is_the_secant():
    curve = {0.5: 8.0e8, 0.7: 9.0e8, 0.9: 1.0e9, 1.1: 1.06e9, 1.3: 1.1e9}
    assert vco.trim_gain(curve) == pytest.approx(4.0e8)


def test_voltage_for_a_frequency():
    assert vco.voltage_for(linear_band(1000, 400), 1.08e9) == pytest.approx(1.1)
    assert vco.voltage_for(linear_band(1000, 400), 2e9) is None


def test_no_band_reaching_the_target_fails():
    with pytest.raises(MeasurementError):
        vco.pick_band(table_of([600, 500]), 1e9)


def test_a_falling_curve_fails():
    falling = {v: 1e9 - 1e8 * v for v in (0.5, 0.9, 1.3)}
    with pytest.raises(MeasurementError):
        vco.voltage_for(falling, 9.5e8)


def test_a_sweep_that_misses_the_range_fails():
    short = {0.7: 9e8, 0.9: 1e9, 1.1: 1.1e9}
    with pytest.raises(MeasurementError):
        vco.band_range(short)


def test_empty_table_fails():
    with pytest.raises(MeasurementError):
        vco.covered_span({})


def test_staircase_holds_each_level_over_its_slot():
    text = vco.staircase([0.5, 0.5, 0.9], start=10e-9, dwell=5e-9, edge=1e-10)
    assert text == "pwl(0.0000e+00 0.5 2.0000e-08 0.5 2.0100e-08 0.9)"


def test_serpentine_alternates_the_voltage_order():
    assert vco.serpentine([0, 1], [0.5, 0.9]) == [(0, 0.5), (0, 0.9), (1, 0.9), (1, 0.5)]
