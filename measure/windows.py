# ---------------------------------------------------------------------------
# windows.py  plateaus and window averages of a record
# ---------------------------------------------------------------------------
import numpy as np

from measure.raw import MeasureError


def mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    return np.trapezoid(np.interp(grid, t, y), grid) / (stop - start)


def plateaus(t, stimulus, shortest, tolerance=1e-6):
    """(start, stop) of each stretch where every stimulus column holds its level for at least `shortest` seconds."""
    stimulus = np.asarray(stimulus).reshape(len(t), -1)
    found, begin = [], 0
    for k in range(1, len(t) + 1):
        if k == len(t) or np.max(np.abs(stimulus[k] - stimulus[begin])) > tolerance:
            if t[k - 1] - t[begin] >= shortest:
                found.append((t[begin], t[k - 1]))
            begin = k
    return found


def plateau_levels(t, stimulus, signals, shortest, share=0.25):
    """Stimulus levels and signal means over the last `share` of each plateau."""
    stimulus = np.asarray(stimulus).reshape(len(t), -1)
    rows = []
    for start, stop in plateaus(t, stimulus, shortest):
        begin = stop - share * (stop - start)
        levels = [float(np.interp(stop, t, column)) for column in stimulus.T]
        rows.append((levels, start, stop, [mean(t, y, begin, stop) for y in signals]))
    return rows
