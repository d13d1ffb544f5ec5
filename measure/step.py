# ---------------------------------------------------------------------------
# step.py  ERR settling and carrier ripple after an envelope step
# ---------------------------------------------------------------------------
import argparse

from measure import dynamics, raw, report, windows
from measure.raw import MeasureError


def analyse(traces, before=0.1e-6, after=0.2e-6):
    t, stimulus, err = traces["scale"], traces["v(amp_ref)"], traces["v(err)"]
    held = windows.plateaus(t, stimulus, before)
    if len(held) != 2:
        raise MeasureError(f"the step stimulus has {len(held)} plateaus, not 2 (before and after the step)")
    step_time = held[0][1]
    settle, moved = dynamics.settling(t, err, step_time, before, after)
    ripple = dynamics.ripple_pp(t, err, t[-1] - after, t[-1])
    return {"settle_us": settle * 1e6, "ripple_mvpp": ripple * 1e3, "step_mv": moved * 1e3}


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.step")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, ["v(amp_ref)", "v(err)"]))


if __name__ == "__main__":
    report.run(main)
