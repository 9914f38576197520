# ------------------------------------------------------------------------------
# test_loop_figures.py    pump code rule and loop-run figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import loop
from pllbench.waveform import MeasurementError


def test_pump_code_follows_the_trim_rule():
    assert loop.pump_code(400e6, nratio=20) == (5, False)
    assert loop.pump_code(165e6, nratio=16) == (9, False)
    assert loop.pump_code(480e6, nratio=20) == (4, False)


def test_pump_code_rounds_to_nearest():
    assert loop.pump_code(1536e6 / 5.4, nratio=16) == (5, False)
    assert loop.pump_code(1536e6 / 5.6, nratio=16) == (6, False)


def test_pump_code_is_clamped_and_flagged():
    assert loop.pump_code(1536e6 / 15.4, nratio=16) == (15, False)
    assert loop.pump_code(1536e6 / 15.6, nratio=16) == (15, True)
    assert loop.pump_code(1536e6 / 0.6, nratio=16) == (1, False)
    assert loop.pump_code(1536e6 / 0.4, nratio=16) == (1, True)
    assert loop.pump_code(50e6, nratio=20) == (15, True)


def test_pump_code_needs_a_positive_gain():
    with pytest.raises(MeasurementError):
        loop.pump_code(-400e6)


def synthetic_run(lags, vdd=1.8, current=5e-3):
    """REF and FB square waves whose FB edges lag REF by the given times, and a constant supply current."""
    period = 1 / loop.FREF
    stop = (len(lags) + 1) * period
    time = np.linspace(0, stop, 4000 * (len(lags) + 1) + 1)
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
    settled = [0.01e-9] * 3
    lags = [2e-9, 1e-9, 0.5e-9] + [0.1e-9] * 11
    before, errors, lock, power = loop.step_figures(synthetic_run(settled + lags), 1.8, settled=3)
    assert np.allclose(before, settled, atol=2e-12)
    assert np.allclose(errors, lags, atol=2e-12)
    assert lock == 13
    assert power == pytest.approx(9e-3, rel=1e-6)


def test_leading_feedback_has_negative_error():
    lags = [-1.5e-9] + [-0.1e-9] * 11
    _, errors, lock, _ = loop.step_figures(synthetic_run([0.0] * 2 + lags), 1.8, settled=2)
    assert errors[0] == pytest.approx(-1.5e-9, abs=2e-12)
    assert lock == 11


def test_reference_steps_ahead_after_the_settled_cycles():
    edges = loop.reference_edges(10e-9, settled=2, cycles=3, step=2e-9)
    assert np.allclose(np.diff(edges), [20e-9, 18e-9, 20e-9, 20e-9])


def test_reference_source_rises_at_each_edge():
    text = loop.reference_source([1e-9], 1.8)
    assert text == "pwl(0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.8 1.100000e-08 1.8 1.105000e-08 0)"


def test_first_feedback_edge_after_reset():
    run = synthetic_run([1e-9] * 3)
    assert loop.first_feedback_edge(run, 1.8, after=10e-9) == pytest.approx(26e-9, abs=2e-12)


def test_missing_feedback_fails():
    run = synthetic_run([1e-9] * 3)
    run["v(fb)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasurementError):
        loop.step_figures(run, 1.8, settled=1)
