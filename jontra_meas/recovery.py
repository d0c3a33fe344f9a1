import math

import numpy as np


def high_intervals(time, values, level):
    """(start, stop) of each stretch at or above level, interpolated between samples.

    start is None for a wave that is high at its first sample, and stop is None for
    one still high at its last, so neither counts as an edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ValueError("time and values must be 1-D, of one length, with two samples or more")
    above = values >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, x0, x1 = time[change], time[change + 1], values[change], values[change + 1]
    crossings = t0 + (level - x0) * (t1 - t0) / (x1 - x0)
    found = []
    start = None
    for index, when in zip(change, crossings):
        if above[index + 1]:
            start = float(when)
        else:
            found.append((start, float(when)))
            start = None
    if above[-1]:
        found.append((start, None))
    return found


def containing(intervals, instant):
    """The interval that holds instant, an open end reaching out to either side, or None."""
    for start, stop in intervals:
        if (start is None or start <= instant) and (stop is None or instant < stop):
            return start, stop
    return None


def period_of(instant, first_edge, period):
    """k for an instant in [first_edge + k * period, first_edge + (k + 1) * period)."""
    return math.floor((instant - first_edge) / period)


def settled_from(stream, reference, tolerance=1):
    """Index of the first (code, valid) read from which every read is valid and within
    tolerance of reference, or None when the last read is not."""
    first = None
    for index, (code, valid) in enumerate(stream):
        if valid and abs(code - reference) <= tolerance:
            if first is None:
                first = index
        else:
            first = None
    return first
