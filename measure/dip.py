# ---------------------------------------------------------------------------
# dip.py  bias recovery after supply dips
# ---------------------------------------------------------------------------
import argparse

from measure import raw, report, startup
from measure.raw import MeasureError

# ---- stimulus of benches/dip.sp
LEVELS = (2.0, 1.5, 1.0, 0.5)
FIRST  = 20e-6
PERIOD = 40e-6
EDGE   = 0.1e-6
LOW    = 1e-6
STOP   = 180e-6


def starts():
    return [FIRST + k * PERIOD for k in range(len(LEVELS))]


def name(level, figure="recover", unit="us"):
    return f"{figure}_{level:.1f}".replace(".", "v") + f"_{unit}"


def recovery(traces, back, stop, window=1e-6):
    """Recovery time from `back`, the instant the supply is at 3.0 V again, and each ENV - VB, judged on the record up to `stop`."""
    t = traces["scale"]
    # allow the rounding of the simulator's last time point
    if t[-1] < stop - 1e-12:
        raise MeasureError(f"the record stops at {t[-1]:.4g} s, before {stop:.4g} s")
    inside = t < stop
    segment = {key: wave[inside] for key, wave in traces.items()}
    figures = startup.analyse(segment, back, back, window)
    return {**figures, **startup.envelopes(segment, segment["scale"][-1], window)}


def farthest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def analyse(traces):
    figures = {}
    ends = [*starts()[1:], STOP]
    for level, start, stop in zip(LEVELS, starts(), ends):
        back = start + 2 * EDGE + LOW
        try:
            recovered = recovery(traces, back, stop)
        except MeasureError as error:
            raise MeasureError(f"dip to {level:g} V: {error}") from None
        figures[name(level)] = recovered["startup_us"]
        for channel in startup.CHANNELS:
            figures[name(level, f"env_{channel}", "mv")] = recovered[f"env_{channel}_mv"]

    # worst dip of each figure
    worst = {"recover_us": max(figures[name(level)] for level in LEVELS)}
    for channel in startup.CHANNELS:
        worst[f"env_{channel}_mv"] = farthest([figures[name(level, f"env_{channel}", "mv")] for level in LEVELS])
    return {**worst, **figures}


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.dip")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, ["iref", "vb", "env_ref", "env_fb"]))


if __name__ == "__main__":
    report.run(main)
