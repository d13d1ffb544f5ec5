# ---------------------------------------------------------------------------
# slew.py  largest envelope rate that ENV_REF and ERR follow
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from measure import raw, report, windows
from measure.impedance import carrier
from measure.raw import MeasureError

SIGNALS = ["v(amp_ref)", "v(env_ref)", "v(err)", "node_x_ref", "carrier_hz"]


def rate(t, y, period, points=32):
    """Time derivative of y after a moving average over one period, on a uniform grid (V/s)."""
    count = int((t[-1] - t[0]) / period * points)
    if count < 2 * points:
        raise MeasureError("the record is shorter than two carrier periods")
    grid = t[0] + np.arange(count) * (t[-1] - t[0]) / (count - 1)
    kernel = np.ones(points) / points
    smooth = np.convolve(np.interp(grid, t, y), kernel, mode="valid")
    centre = np.convolve(grid, kernel, mode="valid")
    return centre, np.gradient(smooth, centre)


def extremes(centre, slope, rise, fall):
    """Indices of the largest rising rate between the two edges and of the largest falling rate after the second."""
    rising = np.flatnonzero((centre >= rise) & (centre < fall))
    falling = np.flatnonzero(centre >= fall)
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("no samples after one of the edges")
    return rising[np.argmax(slope[rising])], falling[np.argmin(slope[falling])]


def analyse(traces, shortest=0.2e-6):
    t, stimulus = traces["scale"], traces["v(amp_ref)"]
    period = 1 / carrier(traces)
    rows = windows.plateau_levels(t, stimulus, [traces["v(env_ref)"], traces["v(err)"]], shortest)
    levels = [row[0][0] for row in rows]
    if len(rows) != 3 or not levels[0] < levels[1] > levels[2] or abs(levels[0] - levels[2]) > 1e-9:
        raise MeasureError(f"the stimulus holds plateaus at {levels} V, not low, high and the same low again")
    (_, _, rise, (env_low, err_low)), (_, _, fall, (env_high, err_high)), (_, _, _, (env_back, _)) = rows

    swing = env_high - (env_low + env_back) / 2
    gain = swing / (levels[1] - levels[0])
    if gain <= 0:
        raise MeasureError(f"ENV_REF does not rise with the amplitude (dENV/dA = {gain:.4g})")
    if abs(env_back - env_low) > 0.02 * swing:
        raise MeasureError(f"ENV_REF ends {abs(env_back - env_low) * 1e3:.3g} mV from its first level, so it has not settled after the fall")

    # ENV_REF and ERR at their own fastest instants
    figures = {"gain_env": gain, "gain_err": (err_high - err_low) / (levels[1] - levels[0])}
    centre, edge = rate(t, stimulus, period)
    figures["stimulus_v_per_us"] = edge[extremes(centre, edge, rise, fall)[0]] * 1e-6
    for name, key in (("err", "v(err)"), ("env", "v(env_ref)")):
        centre, slope = rate(t, traces[key], period)
        up, down = extremes(centre, slope, rise, fall)
        figures[f"{name}_rise_v_per_us"] = max(slope[up], 0.0) * 1e-6
        figures[f"{name}_fall_v_per_us"] = max(-slope[down], 0.0) * 1e-6
    figures["input_rise_v_per_us"] = figures["env_rise_v_per_us"] / gain
    figures["input_fall_v_per_us"] = figures["env_fall_v_per_us"] / gain

    # The hold node is read where ENV_REF falls fastest, because its own
    # fastest stretch is the first carrier periods of the edge, where the
    # follower stops conducting and the ripple's shape changes.
    _, hold = rate(t, traces["node_x_ref"], period)
    figures["x_fall_v_per_us"] = -hold[down] * 1e-6
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.slew")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, SIGNALS))


if __name__ == "__main__":
    report.run(main)
