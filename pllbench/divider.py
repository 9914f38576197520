# ------------------------------------------------------------------------------
# divider.py    cycle counts of the prescaler and the feedback divider
# ------------------------------------------------------------------------------
import numpy as np

from .waveform import MeasurementError


def counts_between(edges, boundaries):
    """Number of edges in each interval [b_i, b_i+1) between consecutive boundaries."""
    edges = np.asarray(edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasurementError(f"{boundaries.size} boundaries make no complete period")
    if np.any(np.diff(boundaries) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must rise strictly")
    if edges.size == 0 or edges[0] > boundaries[0] or edges[-1] < boundaries[-1]:
        raise MeasurementError("the counted edges do not span the periods")
    return np.diff(np.searchsorted(edges, boundaries, side="left"))


def miscounts(clock, prescaler, feedback, swallow):
    """Periods not divided as commanded at swallow count S, and the prescaler periods judged.

    Every prescaler period must hold 4 or 5 clock cycles and every feedback period exactly
    16 + S. With four prescaler periods to a feedback period, the second rule also checks that
    exactly S of them divided by 5.
    """
    if swallow not in range(5):
        raise MeasurementError(f"S must be 0 to 4, not {swallow}")
    per_output = counts_between(clock, prescaler)
    per_feedback = counts_between(clock, feedback)
    wrong = int(np.sum((per_output != 4) & (per_output != 5)) + np.sum(per_feedback != 16 + swallow))
    return wrong, int(per_output.size), per_feedback
