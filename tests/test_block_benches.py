# ------------------------------------------------------------------------------
# test_block_benches.py    bias, vforce and buf bench measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from pllbench import force, pad, spice, startup
from pllbench.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias  # noqa: E402
import vforce  # noqa: E402


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------
def rising_current(final=10e-6, start=1e-6, tau=0.5e-6, stop=10e-6):
    time = np.linspace(0, stop, 10001)
    return time, np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settle_time_of_an_exponential():
    time, current = rising_current()
    # 1 % is reached after ln(100) time constants
    assert startup.settle_time(time, current, 1e-6, 10e-6, 10e-6, 0.01) == pytest.approx(0.5e-6 * np.log(100), rel=0.01)


def test_settle_time_doubles_with_the_time_constant():
    time, current = rising_current(tau=1e-6)
    assert startup.settle_time(time, current, 1e-6, 10e-6, 10e-6, 0.01) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_settle_time_of_a_current_that_never_arrives_is_the_window():
    time, current = rising_current(final=9e-6)
    assert startup.settle_time(time, current, 1e-6, 10e-6, 10e-6, 0.01) == pytest.approx(9e-6)


def test_settle_time_is_zero_when_already_settled():
    time = np.linspace(0, 1e-6, 101)
    assert startup.settle_time(time, np.full_like(time, 10e-6), 0, 1e-6, 10e-6, 0.01) == 0.0


def test_settle_time_refuses_a_window_outside_the_run():
    time, current = rising_current()
    with pytest.raises(MeasurementError):
        startup.settle_time(time, current, 1e-6, 20e-6, 10e-6, 0.01)


def test_window_mean_of_a_known_current():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, 4e-9, 8e-9)
    assert startup.window_mean(time, current, 1e-6, 2e-6) == pytest.approx(8e-9, rel=1e-3)
    assert startup.window_mean(time, current, 0, 2e-6) == pytest.approx(6e-9, rel=1e-3)


@pytest.mark.parametrize("pairs", [[(10.3e-6, 10e-6), (9.4e-6, 10e-6)], [(9.4e-6, 10e-6), (10.3e-6, 10e-6)]])
def test_worst_error_in_both_orders(pairs):
    assert startup.worst_error(pairs) == pytest.approx(0.06)


def test_worst_error_needs_currents():
    with pytest.raises(MeasurementError):
        startup.worst_error([])
    with pytest.raises(MeasurementError):
        startup.worst_error([(10e-6, 0.0)])


def test_replica_current_of_the_pump_reference():
    # VDD/3 over sixteen segments, four times R1 of 15 kohm
    assert startup.replica_current(1.8, 15e3) == pytest.approx(10e-6)
    with pytest.raises(MeasurementError):
        startup.replica_current(1.8, 0.0)


def bias_run(on=10e-6, off=-2e-9, tau=0.3e-6):
    """Probe and supply currents of the bias bench's transient for a cell that settles with tau."""
    time = np.linspace(0, bias.STOP, 48001)
    current = np.zeros_like(time)
    for start, stop in ((bias.RAMP_START, bias.EN_FALL), (bias.EN_RISE, bias.STOP)):
        inside = (time >= start) & (time < stop)
        current[inside] = on * (1 - np.exp(-(time[inside] - start) / tau))
    supply = np.where(current > 0, 6 * current, off)
    return {"time": time, "i(vprobe_nbias)": -current, "i(vprobe_pbias)": current,
            "i(vprobe_npump)": -1.02 * current, "i(vmeter)": supply}


def test_bias_figures_of_a_known_cell():
    settled = {"nbias": 10e-6, "pbias": 10e-6, "npump": 10.2e-6}
    intended = {"nbias": 10e-6, "pbias": 10e-6, "npump": 10e-6}
    found = bias.figures(bias_run(off=2e-9), settled, intended)
    assert found["settle_ramp_us"] == pytest.approx(0.3 * np.log(100), rel=0.02)
    assert found["settle_us"] == pytest.approx(0.3 * np.log(100), rel=0.02)
    assert found["current_error_pct"] == pytest.approx(2.0, rel=0.01)
    assert found["off_current_na"] == pytest.approx(2.0, rel=0.01)


def test_bias_figures_keep_the_sign_of_the_off_current():
    settled = {"nbias": 10e-6, "pbias": 10e-6, "npump": 10.2e-6}
    found = bias.figures(bias_run(off=-2e-9), settled, settled)
    assert found["off_current_na"] == pytest.approx(-2.0, rel=0.01)


@pytest.mark.parametrize("name", ["bias_missing.txt", "bias_garbled.txt"])
def test_bias_figures_fail_on_a_bad_table(name):
    with pytest.raises(MeasurementError):
        bias.figures(spice.read_table(CASES / name), {}, {})


def test_bias_figures_fail_on_a_short_run():
    data = spice.read_table(CASES / "bias_short.txt")
    settled = {"nbias": 10e-6, "pbias": 10e-6, "npump": 10e-6}
    with pytest.raises(MeasurementError):
        bias.figures(data, settled, settled)


# ------------------------------------------------------------------------------
# Force path
# ------------------------------------------------------------------------------
PERIOD = 20e-9


def step(begin=0.5, end=0.9, tau=100e-9, start=1e-6, stop=4e-6):
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    return time, np.where(time < start, begin, end + (begin - end) * np.exp(-(time - start) / tau))


def test_settle_cycles_of_a_known_exponential():
    time, volts = step()
    # 400 mV to 1 mV is ln(400) time constants of 5 cycles
    assert force.settle_cycles(time, volts, 1e-6, 4e-6, 0.9, 1e-3, PERIOD) == pytest.approx(5 * np.log(400), rel=0.01)


def test_settle_cycles_of_a_falling_step_and_a_slower_one():
    time, volts = step(begin=1.3, end=0.5, tau=200e-9)
    assert force.settle_cycles(time, volts, 1e-6, 4e-6, 0.5, 1e-3, PERIOD) == pytest.approx(10 * np.log(800), rel=0.01)


def test_settle_cycles_against_a_wrong_tap_is_the_window():
    time, volts = step()
    assert force.settle_cycles(time, volts, 1e-6, 4e-6, 0.902, 1e-3, PERIOD) == pytest.approx(150)


def test_window_error_while_counted():
    time, volts = step()
    error = force.window_error(time, volts, 1e-6 + 64 * PERIOD, 4e-6, 0.9)
    assert error == pytest.approx(0.4 * np.exp(-64 * PERIOD / 100e-9), rel=0.01)


def test_release_step_keeps_its_sign():
    time = np.arange(0, 1e-6, 1e-9)
    volts = 0.9 + np.where(time < 0.5e-6, 0.0, 0.3e-3 * (1 - np.exp(-(time - 0.5e-6) / 10e-9)))
    assert force.release_step(time, volts, 0.5e-6, 5e-9, 100e-9) == pytest.approx(0.3e-3, rel=1e-3)
    assert force.release_step(time, 1.8 - volts, 0.5e-6, 5e-9, 100e-9) == pytest.approx(-0.3e-3, rel=1e-3)


def test_release_step_needs_the_run_around_it():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        force.release_step(time, np.full_like(time, 0.9), 0.95e-6, 5e-9, 100e-9)


def forced_run(tau=100e-9, slow=None, release=0.25e-3):
    """VCTRL and VC1 through the bench's schedule, every step single-pole from the last tap."""
    windows, release_at, _, stop = vforce.schedule()
    time = np.arange(0, stop + vforce.AFTER * PERIOD, 1e-9)
    volts = np.zeros_like(time)
    level = 0.0
    for name, select, start, _, end in windows:
        inside = (time >= start) & (time < end)
        constant = slow[1] if slow and name == slow[0] else tau
        volts[inside] = TAPS[select] + (level - TAPS[select]) * np.exp(-(time[inside] - start) / constant)
        level = volts[inside][-1]
        if end == release_at:
            gap = (time >= release_at) & (time < windows[len(vforce.SEQUENCE)][2])
            volts[gap] = level + release
            level += release
    return {"time": time, "v(vctrl)": volts, "v(vc1)": volts.copy()}


TAPS = [0.5, 0.7, 0.9, 1.1, 1.3]


def test_force_figures_of_a_known_amplifier():
    found = vforce.figures(forced_run(), {"vctrl": TAPS, "vc1": TAPS})
    # the longest step, 1.3 to 0.5 V
    assert found["settle_cycles"] == pytest.approx(5 * np.log(800), rel=0.01)
    assert found["start_cycles"] == pytest.approx(5 * np.log(900), rel=0.01)
    assert found["release_mv"] == pytest.approx(0.25, rel=1e-3)
    assert found["error_mv"] == pytest.approx(800 * np.exp(-vforce.WAIT / 5), rel=0.01)


@pytest.mark.parametrize("slow", ["worst_2", "trim_low"])
def test_force_figures_take_the_slowest_step_wherever_it_lies(slow):
    found = vforce.figures(forced_run(slow=(slow, 300e-9)), {"vctrl": TAPS, "vc1": TAPS})
    assert found["settle_cycles"] > 64
    assert found["error_mv"] > 1


def test_force_figures_fail_on_a_short_run():
    data = forced_run()
    cut = data["time"] < data["time"][-1] / 2
    with pytest.raises(MeasurementError):
        vforce.figures({name: column[cut] for name, column in data.items()}, {"vctrl": TAPS, "vc1": TAPS})


def test_force_figures_fail_on_a_missing_node():
    data = forced_run()
    del data["v(vc1)"]
    with pytest.raises(KeyError):
        vforce.figures(data, {"vctrl": TAPS, "vc1": TAPS})


# ------------------------------------------------------------------------------
# Pad
# ------------------------------------------------------------------------------
def clock(rise=60e-12, fall=120e-12, high=0.5e-9, period=1e-9, vdd=1.8, periods=20):
    """Linear edges, 0 to 100 % in rise and fall, high for `high` at the mid level."""
    points = []
    for index in range(periods):
        start = index * period
        points += [(start, 0.0), (start + rise, vdd), (start + rise / 2 + high - fall / 2, vdd),
                   (start + rise / 2 + high + fall / 2, 0.0)]
    time, value = np.array(points).T
    return time, value


def test_edges_of_a_known_clock():
    time, value = clock()
    rise, fall = pad.edge_times(time, value, 0.36, 1.44, 0, 20e-9)
    # 20 to 80 % of a linear edge is 60 % of it
    assert rise == pytest.approx(36e-12, rel=1e-6)
    assert fall == pytest.approx(72e-12, rel=1e-6)


def test_edges_follow_their_own_direction():
    time, value = clock(rise=120e-12, fall=60e-12)
    rise, fall = pad.edge_times(time, value, 0.36, 1.44, 0, 20e-9)
    assert rise == pytest.approx(72e-12, rel=1e-6)
    assert fall == pytest.approx(36e-12, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(36e-12, 72e-12), (72e-12, 36e-12)])
def test_slower_edge_in_both_orders(rise, fall):
    assert pad.slower(rise, fall) == 72e-12


def test_duty_cycle_of_a_known_clock():
    time, value = clock(high=0.4e-9)
    assert pad.duty_cycle(time, value, 0.9, 0, 20e-9) == pytest.approx(0.4, rel=1e-6)
    assert pad.duty_cycle(time, 1.8 - value, 0.9, 0, 20e-9) == pytest.approx(0.6, rel=1e-6)


def test_duty_cycle_of_a_clock_at_half_the_rate():
    time, value = clock(high=0.45e-9, period=2e-9)
    assert pad.duty_cycle(time, value, 0.9, 0, 40e-9) == pytest.approx(0.225, rel=1e-6)


def test_a_pad_that_never_reaches_the_upper_level_fails():
    time, value = clock()
    with pytest.raises(MeasurementError):
        pad.edge_times(time, 0.7 * value, 0.36, 1.44, 0, 20e-9)


def test_a_pad_with_a_gap_in_it_fails():
    time, value = clock()
    value[5] = np.nan
    with pytest.raises(MeasurementError):
        pad.duty_cycle(time, value, 0.9, 0, 20e-9)


def test_a_flat_pad_has_no_duty_cycle():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasurementError):
        pad.duty_cycle(time, np.full_like(time, 1.8), 0.9, 0, 20e-9)


@pytest.mark.parametrize("name", ["pad_missing.txt", "pad_garbled.txt"])
def test_pad_table_must_be_whole(name):
    with pytest.raises(MeasurementError):
        spice.read_table(CASES / name)
