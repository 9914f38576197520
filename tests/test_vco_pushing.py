# ------------------------------------------------------------------------------
# test_vco_pushing.py    supply pushing from synthetic edge trains
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import vco
from pllbench.waveform import MeasurementError

SUPPLIES = [1.8, 1.83, 1.8]
STEP_DT = 5e-12


def ring(hz_of_time, stop=vco.START + 3 * vco.PUSH_DWELL, level=0.9):
    """A sine around level whose frequency follows hz_of_time, integrated sample by sample."""
    time = np.arange(0.0, stop, STEP_DT)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(hz_of_time(time[:-1]) * STEP_DT)])
    return time, level + 0.9 * np.sin(phase)


def stepped(base, jump, drift=0.0):
    """base Hz, moved by jump over the second slot, plus drift in Hz/s from the start."""
    first = vco.START + vco.PUSH_DWELL
    return lambda t: base + drift * t + np.where((t >= first) & (t < first + vco.PUSH_DWELL), jump, 0.0)


@pytest.mark.parametrize("jump, supplies, expected", [
    (9e6, SUPPLIES, 300e6),
    (-9e6, SUPPLIES, -300e6),
    (9e6, [1.8, 1.77, 1.8], -300e6),
    (4e6, [1.8, 1.82, 1.8], 200e6)])
def test_pushing_is_the_step_over_the_supply_step(jump, supplies, expected):
    slope, hz = vco.supply_pushing(*ring(stepped(1e9, jump)), 0.9, supplies)
    assert slope == pytest.approx(expected, rel=2e-3)
    assert hz == pytest.approx([1e9, 1e9 + jump, 1e9], rel=1e-5)


def test_a_linear_drift_drops_out():
    slope, hz = vco.supply_pushing(*ring(stepped(1e9, 9e6, drift=10e6 / 100e-9)), 0.9, SUPPLIES)
    assert hz[2] - hz[0] == pytest.approx(10e6, rel=0.01)
    assert slope == pytest.approx(300e6, rel=5e-3)


def test_a_stopped_ring_fails():
    time, value = ring(stepped(1e9, 9e6))
    value[time > vco.START + 1.2 * vco.PUSH_DWELL] = 0.0
    with pytest.raises(MeasurementError, match="rising edges"):
        vco.supply_pushing(time, value, 0.9, SUPPLIES)


@pytest.mark.parametrize("supplies", [[1.8, 1.8, 1.8], [1.8, 1.83], [1.8, float("nan"), 1.8], [1.8, 1.83, 1.86]])
def test_supplies_that_cannot_give_a_slope_fail(supplies):
    stop = vco.START + len(supplies) * vco.PUSH_DWELL
    with pytest.raises(MeasurementError):
        vco.supply_pushing(*ring(stepped(1e9, 9e6), stop=stop), 0.9, supplies)


def test_a_garbled_waveform_fails():
    time, value = ring(stepped(1e9, 9e6))
    value[1000] = np.nan
    with pytest.raises(MeasurementError):
        vco.supply_pushing(time, value, 0.9, SUPPLIES)
    with pytest.raises(MeasurementError):
        vco.supply_pushing(time[:-1], value, 0.9, SUPPLIES)


def test_a_short_run_fails():
    with pytest.raises(MeasurementError):
        vco.supply_pushing(*ring(stepped(1e9, 9e6), stop=vco.START + 2 * vco.PUSH_DWELL), 0.9, SUPPLIES)


def test_the_deck_steps_the_supply_and_the_inputs_with_it():
    deck = vco.sweep_deck("h", "n", [(2, 0.96)] * 3, 1.8, dwell=vco.PUSH_DWELL, supplies=SUPPLIES)
    lines = {line.split()[0]: line for line in deck.splitlines() if line[:1] == "v"}
    stepped_up = "1.1000e-07 1.8 1.1020e-07 1.83 1.6000e-07 1.83 1.6020e-07 1.8)"
    for name in ("vdd", "ven_bias", "ven", "vband1"):
        assert lines[name].endswith(stepped_up), name
    assert lines["ven"].split("pwl(")[1].startswith("0.0000e+00 1.8 ")
    assert lines["vband0"].endswith("pwl(0.0000e+00 0)")
    with pytest.raises(MeasurementError):
        vco.sweep_deck("h", "n", [(2, 0.96)] * 3, 1.8, supplies=SUPPLIES[:2])
