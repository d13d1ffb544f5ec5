# ---------------------------------------------------------------------------
# startup.py  bias start-up time
# ---------------------------------------------------------------------------
import argparse

from measure import dynamics, raw, report, windows
from measure.raw import MeasureError

# a working reference lies well inside this window at every corner
CURRENT_WINDOW = (5e-6, 20e-6)

# ERR counts as valid once it stays this close to its final value
ERR_BAND = 5e-3

CHANNELS = ("ref", "fb")
TRACES = ["iref", "vb", "err", "env_ref", "env_fb"]
HOLD_TRACES = ["x_ref", "x_fb", "x0"]


def analyse(traces, crossing, ramp_end, window=1e-6):
    """Start-up figures of I_REF and VB, and of ERR where the traces hold it."""
    t = traces["scale"]
    iref_time, iref = dynamics.startup(t, traces["iref"], crossing, ramp_end, window)
    if not CURRENT_WINDOW[0] <= iref <= CURRENT_WINDOW[1]:
        raise MeasureError(f"the reference current ends at {iref * 1e6:.4g} uA, outside "
                           f"{CURRENT_WINDOW[0] * 1e6:g} to {CURRENT_WINDOW[1] * 1e6:g} uA, so the bias did not start")
    vb_time, vb = dynamics.startup(t, traces["vb"], crossing, ramp_end, window)
    figures = {"startup_us": max(iref_time, vb_time) * 1e6, "iref_us": iref_time * 1e6, "vb_us": vb_time * 1e6,
               "iref_ua": iref * 1e6, "vb_v": vb}
    if "err" in traces:
        err_time, _ = dynamics.startup(t, traces["err"], crossing, ramp_end, window, band=ERR_BAND)
        figures["err_valid_us"] = err_time * 1e6
    return figures


def envelopes(traces, stop, window=1e-6):
    """ENV - VB of each channel in mV, signed, as its mean over the `window` before `stop`."""
    t = traces["scale"]
    figures = {}
    for channel in CHANNELS:
        if f"env_{channel}" not in traces:
            raise MeasureError(f"the record holds no env_{channel} trace")
        offset = windows.mean(t, traces[f"env_{channel}"] - traces["vb"], stop - window, stop)
        figures[f"env_{channel}_mv"] = offset * 1e3
    return figures


def hold_nodes(traces, stop, window=1e-6):
    """X - X0 of each channel in mV, signed, as its mean over the `window` before `stop`."""
    t = traces["scale"]
    figures = {}
    for name in HOLD_TRACES:
        if name not in traces:
            raise MeasureError(f"the record holds no {name} trace")
    for channel in CHANNELS:
        offset = windows.mean(t, traces[f"x_{channel}"] - traces["x0"], stop - window, stop)
        figures[f"x_{channel}_x0_mv"] = offset * 1e3
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.startup")
    parser.add_argument("raw")
    parser.add_argument("--start-us", type=float, required=True, help="instant the supply ramp or EN edge begins")
    parser.add_argument("--ramp-us", type=float, default=0.0, help="supply ramp from 0 to --vdd; 0 for an EN edge")
    parser.add_argument("--vdd", type=float, help="supply at the end of the ramp")
    parser.add_argument("--hold", action="store_true", help="the record holds X of each channel and X0")
    arguments = parser.parse_args(argv)
    start, ramp = arguments.start_us * 1e-6, arguments.ramp_us * 1e-6
    if ramp > 0:
        if arguments.vdd is None:
            raise MeasureError("a supply ramp needs --vdd")
        crossing = dynamics.supply_crossing(start, ramp, arguments.vdd)
    else:
        crossing = start
    traces = raw.load(arguments.raw, TRACES + (HOLD_TRACES if arguments.hold else []))
    figures = {**analyse(traces, crossing, start + ramp), **envelopes(traces, traces["scale"][-1])}
    if arguments.hold:
        figures.update(hold_nodes(traces, traces["scale"][-1]))
    return figures


if __name__ == "__main__":
    report.run(main)
