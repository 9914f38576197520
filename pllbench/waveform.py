# ------------------------------------------------------------------------------
# waveform.py    edge times, phase error, lock count and power
# ------------------------------------------------------------------------------
import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape: {time.shape} against {value.shape}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the waveform")
    return time, value


def window(time, value, start, stop, least=10):
    """The samples from start to stop, which must lie inside the run and hold at least `least` points."""
    time, value = _checked(time, value)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < least:
        raise MeasurementError(f"too few points between {start:g} and {stop:g} s")
    return time[keep], value[keep]


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated, for edge 'rise' or 'fall'."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, stop=None):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    stop = np.inf if stop is None else stop
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges between {start:g} s and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback, period):
    """Feedback edge minus reference edge for each reference edge, positive when feedback lags.

    Each reference edge is paired with the nearest feedback edge. A reference edge whose nearest
    feedback edge lies more than half a period away, or is already paired, ends the list, since the
    loop has slipped a cycle and later pairs mean nothing.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if period <= 0:
        raise MeasurementError("the reference period must be positive")
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no reference or no feedback edges to pair")
    errors, used = [], set()
    for edge in reference:
        nearest = int(np.argmin(np.abs(feedback - edge)))
        error = feedback[nearest] - edge
        if abs(error) > period / 2 or nearest in used:
            break
        used.add(nearest)
        errors.append(error)
    return np.array(errors)


def lock_cycles(errors, cycles, window=250e-12, consecutive=10):
    """Reference cycles from the step to the last of `consecutive` cycles in a row within the window.

    errors holds one phase error for each reference cycle after the step, and cycles is the number
    of reference cycles that the run covered. A run that never gets there returns cycles + 1.
    """
    errors = np.asarray(errors, dtype=float)
    if cycles < errors.size:
        raise MeasurementError(f"{errors.size} phase errors for a run of {cycles} cycles")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a phase error is not finite")
    run = 0
    for index, error in enumerate(errors):
        run = run + 1 if abs(error) <= window else 0
        if run == consecutive:
            return index + 1
    return cycles + 1


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop]; current flows out of the supply's + node."""
    time, current = _checked(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, current)
    return volts * np.trapezoid(samples, grid) / (stop - start)
