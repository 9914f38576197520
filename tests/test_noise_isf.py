# ------------------------------------------------------------------------------
# test_noise_isf.py    ring ISF from kicked edge trains
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from noise import isf
from pllbench.waveform import MeasurementError

PERIOD = 1.0e-9
POINTS = 24


# ------------------------------------------------------------------------------
# Synthetic ring
# ------------------------------------------------------------------------------
def known_isf(node, phase):
    """rad/C, one period of a skewed wave, a third of a period apart from node to node."""
    shifted = 2 * np.pi * (np.asarray(phase) - node / 3)
    return 2.4e13 * (np.sin(shifted) + 0.3 * np.sin(2 * shifted))


def ring_edges(plan, response=lambda gamma, charge: gamma * charge, drift=3e-5, count=800):
    """Rising and falling edges of a ring whose phase steps by response(ISF, charge) at each kick,
    with a slow period drift and a prescaler's offset on one edge in four."""
    index = np.arange(count)
    rises = index * PERIOD * (1 + drift * np.sin(index / 250)) + 0.7e-12 * (index % 4 == 1)
    falls = rises + 0.45 * PERIOD
    for time, node, charge in plan:
        phase = (time - rises[rises < time][-1]) / PERIOD
        shift = -response(known_isf(node, phase), charge) / (2 * np.pi) * PERIOD
        rises[rises > time] += shift
        falls[falls > time] += shift
    return rises, falls


def measured(plan, **options):
    rises, falls = ring_edges(plan, **options)
    times = np.array([time for time, _, _ in plan])
    steps, residual = isf.phase_steps([rises, falls], times)
    phases = isf.kick_phases(times, rises, PERIOD)
    nodes = np.array([node for _, node, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    return steps, residual, phases, nodes, charges


# ------------------------------------------------------------------------------
# Known shape
# ------------------------------------------------------------------------------
def test_known_isf_is_recovered_with_its_sign_and_scale():
    plan = isf.schedule(PERIOD, warm=20e-9)
    steps, residual, phases, nodes, charges = measured(plan)
    large, small, mismatch = isf.tables(phases, steps, nodes, charges, PERIOD, POINTS)
    grid = np.arange(POINTS) / POINTS
    expected = np.array([known_isf(node, grid) for node in range(3)])
    scale = np.sqrt(np.mean(expected ** 2))
    assert residual < 1e-15
    assert np.sqrt(np.mean((large - expected) ** 2)) < 0.08 * scale
    assert mismatch < 0.03
    assert np.allclose(small, large, rtol=0, atol=0.05 * scale)


def test_a_later_edge_is_a_negative_sensitivity():
    assert isf.sensitivity([1e-12], [1e-15], PERIOD)[0] == pytest.approx(-2 * np.pi * 1e-3 / 1e-15)
    assert isf.sensitivity([1e-12], [-1e-15], PERIOD)[0] > 0


def test_steps_follow_each_kick_in_both_orders():
    kicks = np.array([30.3e-9, 36.7e-9])
    for first, second in ((2e-12, -1e-12), (-1e-12, 2e-12)):
        edges = np.arange(60) * PERIOD
        edges[edges > kicks[0]] += first
        edges[edges > kicks[1]] += second
        steps, _ = isf.phase_steps([edges], kicks)
        assert np.allclose(steps, [first, second], atol=1e-16)


# ------------------------------------------------------------------------------
# Two kick sizes
# ------------------------------------------------------------------------------
def test_a_nonlinear_ring_fails_the_two_size_check():
    plan = isf.schedule(PERIOD, warm=20e-9)
    saturating = lambda gamma, charge: gamma * charge / (1 + abs(charge) / 1.5e-15)  # noqa: E731
    steps, _, phases, nodes, charges = measured(plan, response=saturating)
    with pytest.raises(MeasurementError):
        isf.tables(phases, steps, nodes, charges, PERIOD, POINTS)


def test_agreement_is_relative_to_the_second():
    base = np.ones((3, 4))
    assert isf.agreement(base * 1.1, base) == pytest.approx(0.1)
    assert isf.agreement(base, base * 1.1) == pytest.approx(0.1 / 1.1)
    with pytest.raises(MeasurementError):
        isf.agreement(base, np.zeros((3, 4)))
    with pytest.raises(MeasurementError):
        isf.agreement(base, np.ones((3, 5)))


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_kicks_too_close_or_out_of_order_fail():
    edges = np.arange(60) * PERIOD
    with pytest.raises(MeasurementError):
        isf.phase_steps([edges], [30.3e-9, 31.2e-9])
    with pytest.raises(MeasurementError):
        isf.phase_steps([edges], [36.3e-9, 30.3e-9])
    with pytest.raises(MeasurementError):
        isf.phase_steps([edges], [70.3e-9])
    with pytest.raises(MeasurementError):
        isf.phase_steps([edges[::-1]], [30.3e-9])


def test_too_few_samples_or_a_kick_before_the_first_edge_fail():
    with pytest.raises(MeasurementError):
        isf.on_grid([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], POINTS)
    with pytest.raises(MeasurementError):
        isf.on_grid([0.1, 0.3, 0.5, 0.9], [1.0, np.nan, 3.0, 4.0], POINTS)
    with pytest.raises(MeasurementError):
        isf.kick_phases([0.5e-9], [1e-9, 2e-9], PERIOD)


def test_even_order_answer_cancels_in_the_sign_pairs():
    plan = isf.schedule(PERIOD, warm=20e-9)
    lopsided = lambda gamma, charge: gamma * charge + 0.3 * abs(gamma) * charge ** 2 / 1e-15  # noqa: E731
    steps, _, phases, nodes, charges = measured(plan, response=lopsided)
    large, small, mismatch = isf.tables(phases, steps, nodes, charges, PERIOD, POINTS)
    assert mismatch < 0.03


def test_unpaired_kicks_fail():
    plan = isf.schedule(PERIOD, warm=20e-9)
    steps, _, phases, nodes, charges = measured(plan)
    with pytest.raises(MeasurementError):
        isf.tables(phases[1:], steps[1:], nodes[1:], charges[1:], PERIOD, POINTS)
