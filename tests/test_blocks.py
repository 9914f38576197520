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


def forced(after, begin, end, limit, capacitance, tau):
    """A forced node `after` seconds from a step: it ramps at limit / C until the linear region,
    then settles with tau."""
    sign = np.sign(end - begin)
    width = limit * tau / capacitance
    corner = end - sign * width if abs(end - begin) > width else begin
    ramp = (corner - begin) / (sign * limit / capacitance)
    return np.where(after < 0, begin,
                    np.where(after < ramp, begin + sign * after * limit / capacitance,
                             end - (end - corner) * np.exp(-(after - ramp) / tau)))


def slewed(limit, capacitance, tau, start, stop, begin=0.3, end=1.3):
    time = np.linspace(start - 10e-9, stop, 40001)
    return time, forced(time - start, begin, end, limit, capacitance, tau)


def test_slew_current_and_settling_of_a_known_amplifier():
    time, volts = slewed(80e-6, 37e-12, 80e-9, 20e-9, 1.52e-6)
    assert blocks.slew_current(time, volts, 37e-12, 20e-9, 1.52e-6, 1.3) == pytest.approx(80e-6, rel=0.01)
    assert blocks.settling_tau(time, volts, 20e-9, 1.52e-6, 1.3) == pytest.approx(80e-9, rel=0.01)


def test_slew_current_of_a_falling_step_is_positive():
    time, volts = slewed(60e-6, 37e-12, 80e-9, 20e-9, 1.52e-6, begin=1.3, end=0.5)
    assert blocks.slew_current(time, volts, 37e-12, 20e-9, 1.52e-6, 0.5) == pytest.approx(60e-6, rel=0.01)
    assert blocks.settling_tau(time, volts, 20e-9, 1.52e-6, 0.5) == pytest.approx(80e-9, rel=0.01)


def test_a_step_that_never_slews_fails():
    time, volts = slewed(1e-3, 37e-12, 150e-9, 20e-9, 3e-6, begin=0.5, end=0.9)
    with pytest.raises(MeasurementError, match="does not slew"):
        blocks.slew_current(time, volts, 37e-12, 20e-9, 3e-6, 0.9)


def test_settling_fails_when_the_node_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        blocks.settling_tau(time, 0.3 + 0.5 * time / 1e-6, 0, 1e-6, 0.8)


def test_settling_fails_when_the_window_ends_short_of_the_tap():
    # the crossing fault: a slow amplifier still 30 mV short when its window ends
    time, volts = slewed(25e-6, 37e-12, 180e-9, 20e-9, 1.52e-6, begin=0.3, end=1.235)
    assert abs(volts[-1] - 1.235) > 20e-3
    with pytest.raises(MeasurementError, match="too short"):
        blocks.settling_tau(time, volts, 20e-9, 1.52e-6, 1.235)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_settling_fails_against_a_wrong_tap(offset):
    time, volts = slewed(80e-6, 37e-12, 80e-9, 20e-9, 3e-6, begin=0.9, end=0.7)
    with pytest.raises(MeasurementError):
        blocks.settling_tau(time, volts, 20e-9, 3e-6, 0.7 + offset)


def test_overshoot_past_the_tap():
    time = np.linspace(0, 1e-6, 1001)
    falling = 0.7 + 0.2 * np.exp(-time / 50e-9) - 3e-3 * np.sin(np.pi * time / 1e-6)
    rising = 1.1 - 0.4 * np.exp(-time / 50e-9)
    assert blocks.overshoot(time, falling, 0, 1e-6, 0.7) == pytest.approx(3e-3, rel=0.02)
    assert blocks.overshoot(time, rising, 0, 1e-6, 1.1) == 0.0


TAPS = [0.5, 0.7, 0.9, 1.1, 1.3]


def forced_run(limits=(80e-6, 60e-6), capacitance=56e-12, trim_taus=(80e-9, 100e-9), other_tau=140e-9,
               release=(0.25e-3, 0.3e-3)):
    """VCTRL and VC1 through the force schedule, each step slew-limited and single-pole."""
    phases, release_at, stop = blocks.force_schedule()
    time = np.arange(0, stop, 1e-9)
    vc1 = np.full_like(time, blocks.FORCE_START)
    level = blocks.FORCE_START
    ends = [start for _, start in phases[1:]] + [release_at]
    for (select, start), end in zip(phases, ends):
        target = TAPS[select]
        tau = dict(zip(blocks.FORCE_FITTED, trim_taus)).get(select, other_tau) if start > phases[2][1] else other_tau
        limit = limits[0] if target > level else limits[1]
        inside = (time >= start) & (time < end)
        vc1[inside] = forced(time[inside] - start, level, target, limit, capacitance, tau)
        level = forced(np.array([end - start]), level, target, limit, capacitance, tau)[0]
    vc1[time >= release_at] = level
    vctrl = vc1.copy()
    vctrl[time >= release_at] += release[0]
    vc1[time >= release_at] += release[1]
    return {"time": time, "v(vctrl)": vctrl, "v(vc1)": vc1}


def test_force_figures_of_a_known_amplifier():
    found = blocks.force_figures(forced_run(), 56e-12, TAPS)
    assert found["tau"] == pytest.approx(90e-9, rel=0.01)
    assert found["limit_up"] == pytest.approx(80e-6, rel=0.01)
    assert found["limit_dn"] == pytest.approx(60e-6, rel=0.01)
    assert found["release_vctrl"] == pytest.approx(0.25e-3, rel=1e-6)
    assert found["release_vc1"] == pytest.approx(0.3e-3, rel=1e-6)
    assert found["overshoot"] == 0.0
    # the last step, 1.1 to 0.9 V with 140 ns: 50 mV of slewing, then 150 mV decaying
    width = 60e-6 * 140e-9 / 56e-12
    ramp = (0.2 - width) / (60e-6 / 56e-12)
    assert found["sequencer_error"] == pytest.approx(width * np.exp(-(blocks.FORCE_SEQUENCER * 20e-9 - ramp) / 140e-9), rel=0.01)


def test_force_figures_fail_when_the_trim_steps_disagree():
    with pytest.raises(MeasurementError, match="trim"):
        blocks.force_figures(forced_run(trim_taus=(60e-9, 150e-9)), 56e-12, TAPS)


def test_force_figures_fail_when_a_step_ends_short():
    # a 1 us time constant leaves every step unsettled at the end of its window
    with pytest.raises(MeasurementError, match="too short"):
        blocks.force_figures(forced_run(other_tau=1e-6), 56e-12, TAPS)


def test_wake_delay_of_an_exponential_is_its_time_constant():
    time = np.linspace(0, 3e-6, 300001)
    start, tau = 20e-9, 100e-9
    current = np.where(time < start, 0.0, 50e-6 * (1 - np.exp(-(time - start) / tau)))
    assert blocks.wake_delay(time, current, start, 50e-6) == pytest.approx(tau, rel=0.01)


def test_wake_delay_of_a_late_step():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where(time < 300e-9, 0.0, 40e-6)
    assert blocks.wake_delay(time, current, 20e-9, 40e-6) == pytest.approx(280e-9, rel=0.001)


def test_wake_delay_fails_for_a_current_still_rising():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="too short"):
        blocks.wake_delay(time, 50e-6 * time / 1e-6, 0.0, 50e-6)


def test_wake_delay_fails_when_the_run_ends_short_of_the_operating_point():
    # a slow wake that looks flat at the end of its run but lies 1 % short of the DC current
    time = np.linspace(0, 1.5e-6, 15001)
    current = 50e-6 * (1 - np.exp(-time / 300e-9))
    with pytest.raises(MeasurementError, match="too short"):
        blocks.wake_delay(time, current, 0.0, 50e-6)
    with pytest.raises(MeasurementError):
        blocks.wake_delay(time, current, 0.0, 0.0)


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
    with pytest.raises(MeasurementError):
        blocks.pump_rows((volts, np.full(3, -5e-6)), (volts, np.full(3, 5e-6)))


def test_pump_rows_take_leakage_at_the_rail_as_zero():
    volts = np.array([0.0, 0.9, 1.8])
    _, up_a, dn_a = blocks.pump_rows((volts, np.array([60e-6, 60e-6, -0.4e-6])),
                                     (volts, np.array([-0.4e-6, 62e-6, 62e-6])))
    assert list(up_a) == [60e-6, 60e-6, 0.0]
    assert list(dn_a) == [0.0, 62e-6, 62e-6]


@pytest.mark.parametrize("vdd, top", [(1.71, 1.6), (1.8, 1.7), (1.89, 1.8)])
def test_pump_voltages_run_from_ground_to_the_rail(vdd, top):
    volts = blocks.pump_volts(vdd)
    assert volts[0] == 0.0 and volts[-1] == vdd
    assert volts[-2] == pytest.approx(top)
    assert np.allclose(np.diff(volts[:-1]), 0.1)
    assert volts[-1] - volts[-2] >= 0.05


def test_pump_deck_sweeps_the_grid_and_the_rail():
    deck = blocks.pump_deck("header.spice", "cells.spice", 1.71, blocks.pump_volts(1.71))
    assert "dc vctrl 0 1.65 0.1" in deck
    assert "dc vctrl 1.71 1.71 0.1" in deck
    with pytest.raises(MeasurementError):
        blocks.pump_deck("header.spice", "cells.spice", 1.71, np.array([0.0, 0.1, 0.25, 1.71]))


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


def ring_edges(tau, step=100e-9, f_old=1.0e9, f_new=1.04e9, stop=220e-9, creep=0.0, pattern=0.0):
    """Rising edges of a ring whose frequency moves from f_old to f_new with a first-order lag,
    then by `creep` of the step more with a 100 ns time constant. Every fourth period is longer
    by `pattern`, as the prescaler's load makes it."""
    time = np.linspace(0, stop, 2200001)
    rise = np.clip(time - step, 0, None)
    hz = np.where(time < step, f_old, f_new + (f_old - f_new) * np.exp(-rise / tau)
                  + creep * (f_new - f_old) * -np.expm1(-rise / 100e-9))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (hz[1:] + hz[:-1]) * np.diff(time))))
    cycles = np.arange(1, int(phase[-1]))
    edges = np.interp(cycles, phase, time)
    if pattern:
        stretch = np.where(np.arange(edges.size - 1) % 4 == 3, pattern, -pattern / 3) * np.diff(edges)
        edges = edges[0] + np.concatenate(([0.0], np.cumsum(np.diff(edges) + stretch)))
    return edges


@pytest.mark.parametrize("f_new", [1.04e9, 0.96e9])
def test_step_lag_of_a_first_order_ring(f_new):
    edges = ring_edges(6e-9, f_new=f_new)
    assert blocks.step_lag(edges, 100e-9, 110e-9) == pytest.approx(6e-9, rel=0.01)


@pytest.mark.parametrize("f_new", [1.04e9, 0.96e9])
def test_step_lag_ignores_the_prescaler_pattern(f_new):
    edges = ring_edges(6e-9, f_new=f_new, pattern=1e-3)
    assert blocks.step_lag(edges, 100e-9, 110e-9) == pytest.approx(6e-9, rel=0.02)


def test_step_lag_fails_when_the_ring_still_creeps():
    edges = ring_edges(6e-9, creep=0.1, stop=240e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        blocks.step_lag(edges, 100e-9, 110e-9)


def test_step_lag_fails_without_a_step():
    edges = ring_edges(6e-9, f_new=1.0e9)
    with pytest.raises(MeasurementError):
        blocks.step_lag(edges, 100e-9, 110e-9)


def test_step_lag_needs_edges_past_the_span():
    edges = ring_edges(6e-9, stop=205e-9)
    with pytest.raises(MeasurementError):
        blocks.step_lag(edges, 100e-9, 110e-9)


def test_group_rate_counts_whole_groups():
    edges = np.arange(0, 101) * 1e-9
    edges[1::4] += 0.2e-9
    assert blocks.group_rate(edges, 0.5e-9, 60.5e-9) == pytest.approx(1e9, rel=1e-12)
    with pytest.raises(MeasurementError):
        blocks.group_rate(edges, 0.5e-9, 10.5e-9)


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


def test_top_level_without_the_detector():
    text = blocks.without_detector(blocks.TOP.read_text())
    heads = [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert len(heads) == 1 and heads[0].split()[1] == "caylock_open"
    assert text.splitlines()[-1] == ".ends caylock_open"
    assert not [line for line in text.splitlines() if line.lower().startswith("xpfd") or line.rstrip().endswith(" pfd")]
    ports = " ".join(line for line in text.splitlines() if line.startswith(("+", ".subckt"))).split()
    assert ports[-6:] == ["WIDE", "UP", "UPB", "DN", "DNB", "ACT"]
    for instance in ("xbias", "xvforce", "xpwchk", "xcp", "xlpf", "xvco", "xpresc", "xcount", "xbuf", "cw_vctrl",
                     "cw_vc1"):
        assert any(line.startswith(instance + " ") for line in text.splitlines())


@pytest.mark.parametrize("change", [lambda text: text.replace("xpfd", "* xpfd"),
                                    lambda text: text.replace("xcp ", "xpfd VDD VSS REF FB UP UPB DN DNB ACT pfd\nxcp "),
                                    lambda text: text.replace("DNB ACT ", "DNB "),
                                    lambda text: text.replace(".subckt caylock ", ".subckt top ")])
def test_a_garbled_top_level_fails(change):
    with pytest.raises(MeasurementError):
        blocks.without_detector(change(blocks.TOP.read_text()))


def test_loaded_deck_drives_the_pump_idle_without_the_detector():
    deck = blocks.loaded_deck("header.spice", "cells.spice", 1.71, 2, 10, 0.9)
    lines = deck.splitlines()
    assert not [line for line in lines if line.lower().startswith(".ic")]
    assert not [line for line in lines if line.split()[-1:] == ["pfd"]]
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("act", 0)):
        assert f"v{name} {name}_src 0 {level * 1.71}" in lines
        assert f"r{name} {name}_src {name} 1k" in lines
    assert lines.count("+ up upb dn dnb act caylock_open") == 2
    assert sum(line.endswith(" pad_a wide_a") or line.endswith(" pad_b wide_b") for line in lines) == 2


def test_lag_deck_starts_the_ring_from_all_nodes_low():
    deck = blocks.lag_deck("header.spice", "cells.spice", 1.8, 5, 0.9)
    assert ".ic v(xvco.ring1) = 0 v(xvco.ring2) = 0 v(xvco.ring3) = 0" in deck.splitlines()
    assert "vvco_en vco_en_src 0 1.8" in deck.splitlines()
    assert "ven en_src 0 1.8" in deck.splitlines()
    up, down = blocks.lag_times()
    assert up == pytest.approx(blocks.LAG_WARM_CYCLES * 20e-9)
    assert down - up == pytest.approx(blocks.LAG_APART)
    assert f"{up:.6e} 0.85 {up + 10e-12:.6e} 0.95" in deck
