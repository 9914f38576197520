# ------------------------------------------------------------------------------
# force.py    force path settling, count-window error and release step
# ------------------------------------------------------------------------------
import numpy as np

from . import waveform
from .waveform import MeasurementError


def settle_cycles(time, volts, start, stop, final, band, period):
    """Cycles of `period` from start to the last moment before stop at which the node lies more
    than band from final; zero when it never does.

    A node still outside at stop gives the whole window.
    """
    if not (band > 0 and period > 0):
        raise MeasurementError("the band and the period must be positive")
    t, v = waveform.window(time, volts, start, stop)
    error = np.abs(v - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float((stop - start) / period)

    # where the error enters the band
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float((t[last] + share * (t[last + 1] - t[last]) - start) / period)


def window_error(time, volts, start, stop, final):
    """Largest distance of the node from final over [start, stop]."""
    _, v = waveform.window(time, volts, start, stop)
    return float(np.max(np.abs(v - final)))


def release_step(time, volts, release, before, after):
    """Change of the node from `before` ahead of the release to `after` past it."""
    time, volts = waveform._checked(time, volts)
    if not (before > 0 and after > 0):
        raise MeasurementError("the release step is taken before and after the release")
    if release - before < time[0] or release + after > time[-1]:
        raise MeasurementError(f"the run {time[0]:g} to {time[-1]:g} s does not hold the release at {release:g} s")
    return float(np.interp(release + after, time, volts) - np.interp(release - before, time, volts))
