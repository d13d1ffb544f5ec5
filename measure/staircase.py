# ---------------------------------------------------------------------------
# staircase.py  systematic ERR, linearity and hold-node level
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from measure import linearity, raw, report, windows
from measure.raw import MeasureError

SIGNALS = ["v(amp_ref)", "v(amp_fb)", "v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)"]

# amplitudes that the linearity rows need
LOWEST  = 0.1
HIGHEST = 0.6
LEAST   = 11

# every level is held at least 0.19 us
SHORTEST = 0.15e-6


def check_amplitudes(amplitudes, tolerance=1e-6):
    """Refuse a staircase that is not at least LEAST equal steps from LOWEST to HIGHEST."""
    ordered = np.sort(amplitudes)
    if len(ordered) < LEAST:
        raise MeasureError(f"the staircase has {len(ordered)} amplitudes, fewer than {LEAST}")
    if abs(ordered[0] - LOWEST) > tolerance or abs(ordered[-1] - HIGHEST) > tolerance:
        raise MeasureError(f"the staircase spans {ordered[0]:g} to {ordered[-1]:g} V, not {LOWEST:g} to {HIGHEST:g} V")
    steps = np.diff(ordered)
    if np.ptp(steps) > tolerance:
        raise MeasureError(f"the staircase's steps are not equal ({steps.min():g} to {steps.max():g} V)")


def analyse(traces, shortest=SHORTEST):
    t = traces["scale"]
    stimulus = np.column_stack([traces["v(amp_ref)"], traces["v(amp_fb)"]])
    signals = [traces[name] for name in SIGNALS[2:]]
    nodes = sorted(name for name in traces if name.startswith("node_"))
    rows = windows.plateau_levels(t, stimulus, signals + [traces[n] for n in nodes], shortest)
    rows = [row for row in rows if row[0][0] > 0]
    for (reference, feedback), start, _, _ in rows:
        if abs(reference - feedback) > 1e-9:
            raise MeasureError(f"the inputs differ on the plateau at {start:.4g} s ({reference:g} and {feedback:g} V)")

    amplitudes = [row[0][0] for row in rows]
    check_amplitudes(amplitudes)
    env_ref, env_fb, err, vcm = (np.array([row[3][k] for row in rows]) for k in range(4))
    figures = {"sys_mv": float(np.max(np.abs(err - vcm))) * 1e3}
    figures["lin_ref_pct"], figures["slope_ref"] = linearity.continuum_pct(amplitudes, env_ref)
    figures["lin_fb_pct"], figures["slope_fb"] = linearity.continuum_pct(amplitudes, env_fb)

    # hold nodes and VB at the smallest and largest amplitude
    ends = [rows[int(np.argmin(amplitudes))], rows[int(np.argmax(amplitudes))]]
    levels = {name: [row[3][4 + k] for row in ends] for k, name in enumerate(nodes)}
    holds = [min(values) for name, values in levels.items() if name.startswith("node_x")]
    if holds:
        figures["x_min_v"] = min(holds)
    if "node_vb" in levels:
        figures["vb_v"] = levels["node_vb"][0]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.staircase")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    traces = raw.load(arguments.raw, SIGNALS + ["node_x_ref", "node_x_fb", "node_vb"])
    return analyse(traces)


if __name__ == "__main__":
    report.run(main)
