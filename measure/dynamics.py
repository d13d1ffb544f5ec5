# ---------------------------------------------------------------------------
# dynamics.py  settling, ripple and start-up times
# ---------------------------------------------------------------------------
import numpy as np

from measure.raw import MeasureError
from measure.windows import mean


def last_exit(t, y, final, band, since):
    """Time after `since` at which y last leaves final +/- band (since itself where it never does)."""
    outside = np.flatnonzero((t >= since) & (np.abs(y - final) > band))
    if len(outside) == 0:
        return since
    k = outside[-1]
    if k + 1 >= len(t):
        raise MeasureError(f"the signal is still outside its band at the end of the record ({t[-1]:.4g} s)")
    # interpolate the crossing of the band edge
    edge = final + np.sign(y[k] - final) * band
    share = (y[k] - edge) / (y[k] - y[k + 1]) if y[k] != y[k + 1] else 0.0
    return float(t[k] + share * (t[k + 1] - t[k]))


def settling(t, y, step_time, before, after, fraction=0.01):
    """Time from step_time until y stays within `fraction` of the step, with the levels averaged over
    `before` seconds ahead of the step and the last `after` seconds of the record."""
    initial = mean(t, y, step_time - before, step_time)
    final = mean(t, y, t[-1] - after, t[-1])
    if final == initial:
        raise MeasureError("the signal did not move at the step")
    band = fraction * abs(final - initial)
    settled = last_exit(t, y, final, band, step_time)
    if settled > t[-1] - after:
        raise MeasureError(f"the signal settles only inside the final window ({settled:.4g} s), so the record is too short")
    return settled - step_time, final - initial


def ripple_pp(t, y, start, stop):
    """Peak-to-peak of y over [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.ptp(y[inside]))


def supply_crossing(start, ramp, vdd, level=3.0):
    """Instant at which a linear supply ramp from 0 to vdd, starting at `start`, reaches `level`.
    It comes from the stimulus, because at vdd = 3.0 V the filtered pin only approaches the level."""
    if vdd < level:
        raise MeasureError(f"the supply ends at {vdd:g} V, below {level:g} V")
    return start + ramp * level / vdd


def startup(t, y, crossing, ramp_end, window=1e-6, fraction=0.01, band=None):
    """Time from `crossing` to the last exit of y from the band about its mean over the last `window`,
    floored at 0, and that mean. The band is `fraction` of the mean unless `band` gives it in the signal's unit."""
    if t[-1] < ramp_end + window:
        raise MeasureError(f"the record stops at {t[-1]:.4g} s, before the ramp ends at {ramp_end:.4g} s plus the final window")
    final = mean(t, y, t[-1] - window, t[-1])
    if band is None:
        band = fraction * abs(final)
    settled = last_exit(t, y, final, band, crossing)
    if settled > t[-1] - window:
        raise MeasureError(f"the signal is still moving in the last {window * 1e6:g} us of the record")
    return max(0.0, settled - crossing), final
