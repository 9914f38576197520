# ------------------------------------------------------------------------------
# startup.py    bias start-up, current error and off current
# ------------------------------------------------------------------------------
import numpy as np

from . import waveform
from .waveform import MeasurementError


def settle_time(time, current, start, stop, final, tolerance):
    """Time from start to the last moment before stop at which current lies more than tolerance
    (a share) from final; zero when it never does.

    A current still outside at stop gives the whole window.
    """
    if not final > 0:
        raise MeasurementError(f"the settled current must be positive, not {final:.4g} A")
    t, i = waveform.window(time, current, start, stop)
    error = np.abs(i / final - 1)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float(stop - start)

    # where the error enters the band
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)


def window_mean(time, current, start, stop):
    """Mean of a current over [start, stop]."""
    t, i = waveform.window(time, current, start, stop)
    return float(np.trapezoid(i, t) / (t[-1] - t[0]))


def worst_error(pairs):
    """Largest |measured / intended - 1| of (measured, intended) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no currents to judge")
    errors = []
    for measured, intended in pairs:
        if not (np.isfinite(measured) and intended > 0):
            raise MeasurementError(f"a current of {measured:.4g} A against {intended:.4g} A can't be judged")
        errors.append(abs(measured / intended - 1))
    return float(max(errors))


def replica_current(vdd, r1, share=1 / 3, segments=4):
    """The pump reference's intended current: share of VDD over a replica of `segments` times R1."""
    if not (vdd > 0 and r1 > 0):
        raise MeasurementError(f"a supply of {vdd:g} V and an R1 of {r1:g} ohm give no reference")
    return share * vdd / (segments * r1)
