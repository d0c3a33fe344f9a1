import numpy as np


def rising(time, values, level) -> np.ndarray:
    """Times at which values rise through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    t0, t1 = time[index], time[index + 1]
    x0, x1 = values[index], values[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def first_rising(time, values, level, start, stop):
    """The first rising crossing in (start, stop), or None."""
    found = rising(time, values, level)
    found = found[(found > start) & (found < stop)]
    return float(found[0]) if len(found) else None
