# ------------------------------------------------------------------------------
# test_blocks.py    block measurements behind the model's parameters
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import blocks
from pllbench.waveform import MeasurementError


def admittances(r1, c1, c2, freqs=(1e5, 1e6)):
    return [(f, complex(1 / r1, 2 * np.pi * f * c2), complex(1 / r1, 2 * np.pi * f * c1)) for f in freqs]


def test_filter_fit_of_a_known_network():
    r1, c1, c2 = blocks.fit_filter(admittances(15e3, 36e-12, 1e-12))
    assert r1 == pytest.approx(15e3, rel=1e-9)
    assert c1 == pytest.approx(36e-12, rel=1e-9)
    assert c2 == pytest.approx(1e-12, rel=1e-9)


def test_filter_fit_fails_when_the_frequencies_disagree():
    rows = admittances(15e3, 36e-12, 1e-12)
    rows[1] = admittances(15e3, 18e-12, 1e-12, freqs=(1e6,))[0]
    with pytest.raises(MeasurementError):
        blocks.fit_filter(rows)


def test_filter_fit_needs_a_second_frequency():
    with pytest.raises(MeasurementError):
        blocks.fit_filter(admittances(15e3, 36e-12, 1e-12, freqs=(1e6,)))


def test_filter_fit_refuses_a_negative_capacitance():
    rows = [(f, complex(a.real, -a.imag), b) for f, a, b in admittances(15e3, 36e-12, 1e-12)]
    with pytest.raises(MeasurementError):
        blocks.fit_filter(rows)


def pulses(pairs, vdd=1.8):
    """UP and DN waveforms: each pair is (rise, fall) of UP and of DN."""
    time = np.linspace(0, 70e-9, 70001)

    def wave(edges):
        value = np.zeros_like(time)
        for rise, fall in edges:
            value += vdd * ((time >= rise) & (time < fall))
        return value

    return time, wave([up for up, _ in pairs]), wave([dn for _, dn in pairs])


def test_reset_delay_is_the_later_pulse():
    reset = 200e-12
    pairs = [((10e-9, 10e-9 + reset), (10e-9, 10e-9 + reset)),
             ((30e-9, 31e-9 + reset), (31e-9, 31e-9 + reset)),
             ((51e-9, 51e-9 + reset), (50e-9, 51e-9 + reset))]
    time, up, dn = pulses(pairs)
    assert blocks.reset_delay(time, up, dn, 1.8) == pytest.approx(reset, abs=3e-12)


def test_reset_delay_fails_when_up_and_dn_are_swapped():
    reset = 200e-12
    pairs = [((10e-9, 10e-9 + reset), (10e-9, 10e-9 + reset)),
             ((31e-9, 31e-9 + reset), (30e-9, 31e-9 + reset)),
             ((50e-9, 51e-9 + reset), (51e-9, 51e-9 + reset))]
    time, up, dn = pulses(pairs)
    with pytest.raises(MeasurementError):
        blocks.reset_delay(time, up, dn, 1.8)


def test_reset_delay_needs_every_pulse():
    time, up, dn = pulses([((10e-9, 10.2e-9), (10e-9, 10.2e-9))])
    with pytest.raises(MeasurementError):
        blocks.reset_delay(time, up, dn, 1.8)


def slewed(limit, capacitance, tau, start, stop, begin=0.3, end=1.3):
    """A forced node that ramps at limit / C until the linear region, then settles with tau."""
    time = np.linspace(start - 10e-9, stop, 40001)
    gain = capacitance / tau
    sign = np.sign(end - begin)
    corner = end - sign * limit / gain
    ramp = (corner - begin) / (sign * limit / capacitance)
    after = time - start
    value = np.where(after < 0, begin,
                     np.where(after < ramp, begin + sign * after * limit / capacitance,
                              end - (end - corner) * np.exp(-(after - ramp) / tau)))
    return time, value


def test_slew_current_and_settling_of_a_known_amplifier():
    time, volts = slewed(80e-6, 37e-12, 80e-9, 20e-9, 1.52e-6)
    assert blocks.slew_current(time, volts, 37e-12, 20e-9, 1.52e-6) == pytest.approx(80e-6, rel=0.01)
    assert blocks.settling_tau(time, volts, 20e-9, 1.52e-6) == pytest.approx(80e-9, rel=0.01)


def test_slew_current_of_a_falling_step_is_positive():
    time, volts = slewed(60e-6, 37e-12, 80e-9, 20e-9, 1.52e-6, begin=1.3, end=0.5)
    assert blocks.slew_current(time, volts, 37e-12, 20e-9, 1.52e-6) == pytest.approx(60e-6, rel=0.01)


def test_settling_fails_when_the_node_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        blocks.settling_tau(time, 0.3 + 0.5 * time / 1e-6, 0, 1e-6)


def test_wake_delay_of_an_exponential_is_its_time_constant():
    time = np.linspace(0, 2e-6, 200001)
    start, tau = 20e-9, 100e-9
    current = np.where(time < start, 0.0, 50e-6 * (1 - np.exp(-(time - start) / tau)))
    assert blocks.wake_delay(time, current, start) == pytest.approx(tau, rel=0.01)


def test_wake_delay_of_a_late_step():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where(time < 300e-9, 0.0, 40e-6)
    assert blocks.wake_delay(time, current, 20e-9) == pytest.approx(280e-9, rel=0.001)


def test_wake_delay_fails_for_a_current_still_rising():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        blocks.wake_delay(time, 50e-6 * time / 1e-6, 0.0)


def test_single_pole_from_magnitude_and_phase():
    tau = 2.2e-6
    freqs = (2e4, 7e4, 2e5)
    ratios = [1 / (1 + 2j * np.pi * f * tau) for f in freqs]
    assert blocks.single_pole_tau(freqs, ratios) == pytest.approx(tau, rel=1e-9)


def test_single_pole_fails_for_two_poles():
    freqs = (2e4, 7e4, 2e5)
    ratios = [1 / (1 + 2j * np.pi * f * 1e-6) ** 2 for f in freqs]
    with pytest.raises(MeasurementError):
        blocks.single_pole_tau(freqs, ratios)


def test_release_step_is_taken_back_to_the_release():
    tau, window = 2e-6, (40e-9, 100e-9)
    step = -0.01
    cold = 1e9 * (1 + step * np.exp(-70e-9 / tau))
    assert blocks.release_step(cold, 1e9, window, tau) == pytest.approx(step, rel=1e-9)
    assert blocks.release_step(1e9, cold, window, tau) > 0


def test_pump_rows_refuse_a_reversed_current():
    volts = np.array([0.5, 0.9, 1.3])
    with pytest.raises(MeasurementError):
        blocks.pump_rows((volts, np.full(3, 5e-6)), (volts, np.full(3, -5e-6)))


def test_pump_rows_need_the_same_voltages():
    with pytest.raises(MeasurementError):
        blocks.pump_rows((np.array([0.5, 0.9, 1.3]), np.ones(3)), (np.array([0.5, 0.9, 1.2]), np.ones(3)))


def test_mean_current_interpolates_both_sides():
    table = {3: (np.array([0.5, 1.3]), np.array([10e-6, 14e-6]), np.array([12e-6, 16e-6]))}
    assert blocks.mean_current(table, 3, 0.9) == pytest.approx(13e-6)


def test_printed_values_are_read_by_name(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("tap_vc1 = 5.000e-01\ntap_vctrl = 5.001e-01\n")
    assert blocks.read_printed(path, ("tap_vctrl", "tap_vc1")) == [0.5001, 0.5]
    with pytest.raises(MeasurementError):
        blocks.read_printed(path, ("tap_vc1", "tap_other"))
    with pytest.raises(MeasurementError):
        blocks.read_printed(tmp_path / "missing.txt", ("tap_vc1",))


def ring_edges(tau, step=100e-9, f_old=1.0e9, f_new=1.04e9, stop=220e-9):
    """Rising edges of a ring whose frequency moves from f_old to f_new with a first-order lag."""
    time = np.linspace(0, stop, 2200001)
    rise = np.clip(time - step, 0, None)
    hz = np.where(time < step, f_old, f_new + (f_old - f_new) * np.exp(-rise / tau))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (hz[1:] + hz[:-1]) * np.diff(time))))
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


@pytest.mark.parametrize("f_new", [1.04e9, 0.96e9])
def test_step_lag_of_a_first_order_ring(f_new):
    edges = ring_edges(6e-9, f_new=f_new)
    assert blocks.step_lag(edges, 100e-9, 110e-9) == pytest.approx(6e-9, rel=0.05)


def test_step_lag_fails_without_a_step():
    edges = ring_edges(6e-9, f_new=1.0e9)
    with pytest.raises(MeasurementError):
        blocks.step_lag(edges, 100e-9, 110e-9)


def test_loaded_capacitances_of_a_known_network():
    rows = admittances(15e3, 36.5e-12, 1.25e-12, freqs=(1e5, 1e6))
    c1, c2 = blocks.loaded_capacitances(rows, 15e3)
    assert c1 == pytest.approx(36.5e-12, rel=1e-9)
    assert c2 == pytest.approx(1.25e-12, rel=1e-9)


def test_loaded_capacitances_need_lpf_r1_from_vc1():
    with pytest.raises(MeasurementError):
        blocks.loaded_capacitances(admittances(15e3, 36.5e-12, 1.25e-12), 7.5e3)


def test_loaded_capacitances_fail_when_the_frequencies_disagree():
    rows = admittances(15e3, 36.5e-12, 1.25e-12)
    rows[0] = admittances(15e3, 36.5e-12, 1.5e-12, freqs=(1e5,))[0]
    with pytest.raises(MeasurementError):
        blocks.loaded_capacitances(rows, 15e3)
