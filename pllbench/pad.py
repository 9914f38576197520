# ------------------------------------------------------------------------------
# pad.py    duty cycle and edge times of a clock
# ------------------------------------------------------------------------------
import numpy as np

from . import waveform
from .waveform import MeasurementError

LEAST_PERIODS = 3


def _edges(time, value, level, edge, start, stop):
    found = waveform.crossings(time, value, level, edge)
    return found[(found >= start) & (found <= stop)]


def duty_cycle(time, value, level, start, stop):
    """Share of each whole period in [start, stop] that the clock spends above level, from the
    first to the last rising crossing."""
    rises = _edges(time, value, level, "rise", start, stop)
    falls = _edges(time, value, level, "fall", start, stop)
    if rises.size < LEAST_PERIODS + 1:
        raise MeasurementError(f"only {rises.size} rising edges between {start:g} and {stop:g} s")
    high = 0.0
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from {rise:g} s")
        high += inside[0] - rise
    return float(high / (rises[-1] - rises[0]))


def _durations(begins, ends, stops):
    """For each of begins, the time to the first of ends after it, which must come before the
    first of stops after it."""
    durations = []
    for begin in begins:
        end = ends[ends > begin]
        stop = stops[stops > begin]
        if end.size == 0:
            continue
        if stop.size and stop[0] < end[0]:
            raise MeasurementError(f"the edge from {begin:g} s turns back before it completes")
        durations.append(end[0] - begin)
    return np.array(durations)


def edge_times(time, value, low, high, start, stop):
    """Mean rise time from low to high and mean fall time from high to low in [start, stop]."""
    if not low < high:
        raise MeasurementError(f"the edge levels {low:g} and {high:g} V are not in order")
    rises = _durations(_edges(time, value, low, "rise", start, stop), _edges(time, value, high, "rise", start, stop),
                       _edges(time, value, low, "fall", start, stop))
    falls = _durations(_edges(time, value, high, "fall", start, stop), _edges(time, value, low, "fall", start, stop),
                       _edges(time, value, high, "rise", start, stop))
    if rises.size < LEAST_PERIODS or falls.size < LEAST_PERIODS:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling edges cross {low:g} and {high:g} V "
                               f"between {start:g} and {stop:g} s")
    return float(rises.mean()), float(falls.mean())


def slower(rise, fall):
    """The slower of the two edges."""
    if not (rise > 0 and fall > 0):
        raise MeasurementError(f"edge times of {rise:g} and {fall:g} s can't be compared")
    return max(rise, fall)
