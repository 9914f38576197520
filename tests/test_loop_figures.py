# ------------------------------------------------------------------------------
# test_loop_figures.py    pump code rule and loop-run figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import loop
from pllbench.waveform import MeasurementError


def test_pump_code_follows_the_trim_rule():
    assert loop.pump_code(400e6, nratio=20, k0=2570) == (8, False)
    assert loop.pump_code(200e6, nratio=16, k0=2570) == (13, False)


def test_pump_code_is_clamped_and_flagged():
    assert loop.pump_code(50e6, nratio=20, k0=2570) == (15, True)
    assert loop.pump_code(10e9, nratio=16, k0=2570) == (1, True)


def test_pump_code_needs_a_positive_gain():
    with pytest.raises(MeasurementError):
        loop.pump_code(-400e6)


def synthetic_run(lags, vdd=1.8, current=5e-3):
    """REF and FB square waves whose FB edges lag REF by the given times, and a constant supply current."""
    period = 1 / loop.FREF
    stop = (len(lags) + 1) * period
    time = np.linspace(0, stop, 200 * (len(lags) + 1) + 1)
    ref_edges = 5e-9 + period * np.arange(len(lags))
    fb_edges = ref_edges + np.array(lags)

    def clock(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * vdd
            value -= np.clip((time - edge - period / 2) / 50e-12 + 0.5, 0, 1) * vdd
        return value

    return {"time": time, "v(ref)": clock(ref_edges), "v(fb)": clock(fb_edges),
            "i(vdd)": np.full_like(time, -current)}


def test_step_figures_of_a_known_run():
    lags = [2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 11
    errors, lock, power = loop.step_figures(synthetic_run(lags), 1.8)
    assert np.allclose(errors, lags, atol=2e-12)
    assert lock == 13
    assert power == pytest.approx(9e-3, rel=1e-6)


def test_leading_feedback_has_negative_error():
    lags = [-1.5e-9] + [-0.1e-9] * 11
    errors, lock, _ = loop.step_figures(synthetic_run(lags), 1.8)
    assert errors[0] == pytest.approx(-1.5e-9, abs=2e-12)
    assert lock == 11


def test_first_feedback_edge_after_reset():
    run = synthetic_run([1e-9] * 3)
    assert loop.first_feedback_edge(run, 1.8, after=10e-9) == pytest.approx(26e-9, abs=2e-12)


def test_missing_feedback_fails():
    run = synthetic_run([1e-9] * 3)
    run["v(fb)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasurementError):
        loop.step_figures(run, 1.8)
