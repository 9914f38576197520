# ------------------------------------------------------------------------------
# test_loop_width.py    width check read in the closed transistor loop
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import loop
from pllbench.waveform import MeasurementError

VDD = 1.8
PERIOD = 1 / loop.FREF
FIRST = 5e-9
RESET = 200e-12
TAU = 850e-12
RAMP = 20e-12


def ramp(time, edges, levels, vdd=VDD):
    """A level that steps to levels[i] at edges[i] from low, with RAMP ramps."""
    value = np.zeros_like(time)
    before = 0.0
    for edge, level in zip(edges, levels):
        value += np.clip((time - edge) / RAMP + 0.5, 0, 1) * (level - before) * vdd
        before = level
    return value


def pulses(time, rises, widths, vdd=VDD):
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value += (np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - rise - width) / RAMP + 0.5, 0, 1)) * vdd
    return value


def closed_run(lags, stuck=(), wide_at=None):
    """REF and FB clocks with FB lagging REF by lags[i], ACT pulses of |lag| plus the reset delay,
    and WIDE set tau after each ACT rise to whether the pulse was still high. WIDE is forced high
    over the REF edges listed in stuck, and wide_at replaces WIDE's level at every REF edge."""
    lags = np.asarray(lags, float)
    ref = FIRST + PERIOD * np.arange(lags.size)
    fb = ref + lags
    time = np.arange(0, ref[-1] + PERIOD, 5e-12)

    starts = np.minimum(ref, fb)
    widths = np.abs(lags) + RESET
    act = pulses(time, starts, widths)
    verdicts = [float(width > TAU) for width in widths]
    wide = ramp(time, starts + TAU, verdicts) if wide_at is None else ramp(time, ref - 2e-9, wide_at)
    for index in stuck:
        wide = np.where(np.abs(time - ref[index]) < 1e-9, VDD, wide)
    half = np.full(lags.size, PERIOD / 2)
    return {"time": time, "v(ref)": pulses(time, ref, half), "v(fb)": pulses(time, fb, half), "v(wide)": wide,
            "v(xpll.act)": act}


def lags_after(locked, settled=2, step=2e-9, pulls=(1e-9, 0.5e-9)):
    return [0.0] * settled + [step, *pulls] + list(locked)


def test_a_locked_run_reads_no_wide_cycle():
    locked = [0.1e-9, -0.05e-9] * 7
    figures = loop.width_figures(closed_run(lags_after(locked)), VDD, settled=2)
    assert figures["wide"] == 0
    assert figures["judged"] == len(locked) - 1
    assert figures["act_widest"] == pytest.approx(0.1e-9 + RESET, abs=3e-12)
    assert figures["wide_at_step"] is True


@pytest.mark.parametrize("locked", [[0.2e-9] + [0.05e-9] * 12, [0.05e-9] * 12 + [-0.2e-9] + [0.05e-9]])
def test_the_widest_pulse_is_found_wherever_it_lies(locked):
    figures = loop.width_figures(closed_run(lags_after(locked)), VDD, settled=2)
    assert figures["act_widest"] == pytest.approx(0.2e-9 + RESET, abs=3e-12)


def test_wide_is_read_at_the_edge_after_each_locked_cycle():
    lags = lags_after([0.05e-9] * 14)
    first = 2 + 3
    run = closed_run(lags, stuck=[first + 1, len(lags) - 1])
    figures = loop.width_figures(run, VDD, settled=2)
    assert figures["wide"] == 2

    # the edge that closes the last cycle before the locking run judges nothing
    assert loop.width_figures(closed_run(lags, stuck=[first]), VDD, settled=2)["wide"] == 0


def test_a_cycle_outside_the_window_is_not_judged():
    locked = [0.05e-9] * 11 + [0.4e-9, 0.05e-9, 0.05e-9]
    lags = lags_after(locked)
    run = closed_run(lags, stuck=[len(lags) - 3 + 1])
    figures = loop.width_figures(run, VDD, settled=2)
    assert figures["wide"] == 0
    assert figures["judged"] == len(locked) - 2


def test_a_dead_check_reads_low_after_the_step():
    lags = lags_after([0.05e-9] * 12)
    figures = loop.width_figures(closed_run(lags, wide_at=[0] * len(lags)), VDD, settled=2)
    assert figures["wide_at_step"] is False


def test_a_check_stuck_high_counts_every_cycle():
    lags = lags_after([0.05e-9] * 12)
    figures = loop.width_figures(closed_run(lags, wide_at=[1] * len(lags)), VDD, settled=2)
    assert figures["wide"] == figures["judged"] == 11


def test_a_run_that_never_locks_fails():
    with pytest.raises(MeasurementError, match="never locked"):
        loop.width_figures(closed_run(lags_after([0.3e-9] * 12)), VDD, settled=2)


@pytest.mark.parametrize("name", ["v(wide)", "v(xpll.act)"])
def test_a_missing_trace_fails(name):
    run = closed_run(lags_after([0.05e-9] * 12))
    del run[name]
    with pytest.raises(MeasurementError, match=name.replace("(", r"\(").replace(")", r"\)")):
        loop.width_figures(run, VDD, settled=2)


def test_a_garbled_wide_trace_fails():
    run = closed_run(lags_after([0.05e-9] * 12))
    run["v(wide)"][1000] = np.nan
    with pytest.raises(MeasurementError):
        loop.width_figures(run, VDD, settled=2)


def test_a_missing_act_pulse_fails():
    lags = lags_after([0.05e-9] * 12)
    run = closed_run(lags)
    edge = FIRST + PERIOD * 10
    run["v(xpll.act)"][np.abs(run["time"] - edge) < 2e-9] = 0.0
    with pytest.raises(MeasurementError, match="ACT"):
        loop.width_figures(run, VDD, settled=2)


def test_an_act_stuck_high_fails():
    lags = lags_after([0.05e-9] * 12)
    run = closed_run(lags)
    run["v(xpll.act)"][run["time"] > FIRST + PERIOD * 10] = VDD
    with pytest.raises(MeasurementError, match="ACT"):
        loop.width_figures(run, VDD, settled=2)
