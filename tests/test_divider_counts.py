# ------------------------------------------------------------------------------
# test_divider_counts.py    prescaler and feedback cycle counts
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from pllbench import divider
from pllbench.waveform import MeasurementError

PERIOD = 1 / 1.3e9


def divided(moduli, delay=0.3 * PERIOD, extra=8):
    """Clock edges and the output edges of a divider that takes the given moduli in turn."""
    clock = np.arange(sum(moduli) + extra) * PERIOD
    starts = np.concatenate([[0], np.cumsum(moduli)])
    return clock, clock[starts] + delay


def pulse_swallow(swallow, periods, swallowed=None):
    swallowed = swallow if swallowed is None else swallowed
    moduli = ([5] * swallowed + [4] * (4 - swallowed)) * periods
    clock, prescaler = divided(moduli)
    feedback = prescaler[::4] + 0.2 * PERIOD
    return clock, prescaler, feedback


@pytest.mark.parametrize("swallow", range(5))
def test_a_right_divider_has_no_miscount(swallow):
    wrong, judged, per_feedback = divider.miscounts(*pulse_swallow(swallow, 6), swallow)
    assert wrong == 0
    assert judged == 24
    assert list(per_feedback) == [16 + swallow] * 6


def test_one_swallow_too_many_is_caught_at_every_period():
    clock, prescaler, feedback = pulse_swallow(1, 6, swallowed=2)
    wrong, _, per_feedback = divider.miscounts(clock, prescaler, feedback, 1)
    assert wrong == 6
    assert list(per_feedback) == [18] * 6


def test_a_divide_by_six_and_a_stray_five_are_caught():
    # the 6 fails its own period and the first feedback period, the 5 the second
    clock, prescaler = divided([4, 6, 4, 4, 4, 5, 4, 4])
    feedback = prescaler[::4]
    wrong, _, _ = divider.miscounts(clock, prescaler, feedback, 0)
    assert wrong == 3


def test_counts_between_known_edges():
    assert list(divider.counts_between([0, 1, 2, 3, 4, 5, 6], [0.5, 2.5, 5.5])) == [2, 3]


def test_edges_that_do_not_span_the_periods_fail():
    with pytest.raises(MeasurementError):
        divider.counts_between([1, 2, 3], [0.5, 2.5, 5.5])


def test_unsorted_edges_fail():
    with pytest.raises(MeasurementError):
        divider.counts_between([0, 2, 1, 3, 4, 5, 6], [0.5, 2.5])


def test_swallow_count_out_of_range_fails():
    with pytest.raises(MeasurementError):
        divider.miscounts(*pulse_swallow(0, 3), 5)
