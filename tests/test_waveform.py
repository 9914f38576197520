# ------------------------------------------------------------------------------
# test_waveform.py    edge, phase, lock and power measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import waveform
from pllbench.waveform import MeasurementError


def square(frequency, stop, delay=0.0, points=200001):
    time = np.linspace(0, stop, points)
    return time, 0.9 + 0.9 * np.tanh(40 * np.sin(2 * np.pi * frequency * (time - delay)))


# edges
def test_rising_and_falling_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 100001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.3)
    rising = waveform.crossings(time, value, 0.0, "rise")
    falling = waveform.crossings(time, value, 0.0, "fall")
    phase = 0.3 / (2 * np.pi) * 1e-9
    assert np.allclose(rising, np.arange(1, 11) * 1e-9 - phase, atol=1e-14)
    assert np.allclose(falling, np.arange(0, 10) * 1e-9 + 0.5e-9 - phase, atol=1e-14)


def test_edge_kind_must_be_named():
    with pytest.raises(MeasurementError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_a_known_clock():
    time, value = square(1.25e9, 40e-9)
    assert waveform.frequency(time, value, 0.9, start=2e-9) == pytest.approx(1.25e9, rel=1e-5)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        waveform.frequency(time, np.zeros_like(time), 0.9)


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, np.nan], [0, 1, 0]),
    ([0, 2, 1], [0, 1, 0]),
    ([0], [1]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        waveform.crossings(time, value, 0.5)


# phase error
def test_phase_error_sign_and_size():
    period = 20e-9
    reference = np.arange(5) * period + 1e-9
    lag = np.array([2e-9, 1e-9, -0.5e-9, 0.1e-9, 0.0])
    errors = waveform.phase_errors(reference, reference + lag, period)
    assert np.allclose(errors, lag)


def test_phase_error_stops_at_a_slip():
    period = 20e-9
    reference = np.arange(6) * period
    feedback = np.concatenate([reference[:3] + 1e-9, reference[4:] + 1e-9])
    assert waveform.phase_errors(reference, feedback, period).size == 3


def test_phase_error_needs_edges():
    with pytest.raises(MeasurementError):
        waveform.phase_errors([], [1e-9], 20e-9)


# lock count
def test_lock_count_is_the_tenth_good_cycle():
    errors = [2e-9, 1e-9, 400e-12] + [100e-12] * 12
    assert waveform.lock_cycles(errors, 15) == 13


def test_lock_count_restarts_after_a_bad_cycle():
    errors = [100e-12] * 9 + [-300e-12] + [-200e-12] * 10
    assert waveform.lock_cycles(errors, 20) == 20


def test_lock_window_is_symmetric_and_inclusive():
    assert waveform.lock_cycles([-250e-12] * 10, 10) == 10
    assert waveform.lock_cycles([251e-12] * 10, 10) == 11


def test_a_run_that_never_locks_counts_one_more():
    assert waveform.lock_cycles([1e-9] * 30, 50) == 51


def test_lock_count_rejects_more_errors_than_cycles():
    with pytest.raises(MeasurementError):
        waveform.lock_cycles([0.0] * 12, 10)


# power
def test_power_of_a_constant_and_a_pulsed_current():
    time = np.linspace(0, 100e-9, 1001)
    assert waveform.average_power(time, np.full_like(time, 1e-3), 1.8, 10e-9, 90e-9) == pytest.approx(1.8e-3)
    pulsed = np.where((time % 20e-9) < 5e-9, 4e-3, 0.0)
    assert waveform.average_power(time, pulsed, 1.8, 0, 80e-9) == pytest.approx(1.8e-3, rel=0.02)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        waveform.average_power(time, np.ones_like(time), 1.8, 5e-9, 20e-9)


def test_window_keeps_the_samples_inside():
    time = np.linspace(0.0, 1e-6, 101)
    kept, value = waveform.window(time, 2 * time, 0.2e-6, 0.4e-6)
    assert kept[0] == pytest.approx(0.2e-6) and kept[-1] == pytest.approx(0.4e-6)
    assert kept.size == 21 and np.allclose(value, 2 * kept)


@pytest.mark.parametrize("start, stop", [(0.4e-6, 0.2e-6), (-1e-9, 0.2e-6), (0.9e-6, 1.1e-6), (0.5e-6, 0.55e-6)])
def test_window_outside_reversed_or_short_fails(start, stop):
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        waveform.window(time, time, start, stop)
