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


def name(level):
    return f"recover_{level:.1f}".replace(".", "v") + "_us"


def recovery(traces, back, stop, window=1e-6):
    """Recovery time from `back`, the instant the supply is at 3.0 V again, judged on the record up to `stop`."""
    t = traces["scale"]
    # allow the rounding of the simulator's last time point
    if t[-1] < stop - 1e-12:
        raise MeasureError(f"the record stops at {t[-1]:.4g} s, before {stop:.4g} s")
    inside = t < stop
    segment = {key: wave[inside] for key, wave in traces.items()}
    return startup.analyse(segment, back, back, window)


def analyse(traces):
    figures = {}
    ends = [*starts()[1:], STOP]
    for level, start, stop in zip(LEVELS, starts(), ends):
        back = start + 2 * EDGE + LOW
        try:
            figures[name(level)] = recovery(traces, back, stop)["startup_us"]
        except MeasureError as error:
            raise MeasureError(f"dip to {level:g} V: {error}") from None
    return {"recover_us": max(figures.values()), **figures}


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.dip")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, ["iref", "vb"]))


if __name__ == "__main__":
    report.run(main)
