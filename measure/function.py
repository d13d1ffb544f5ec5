# ---------------------------------------------------------------------------
# function.py  ERR conversion gain and supply current
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from measure import raw, report, windows
from measure.raw import MeasureError

TRACES = ["v(amp_ref)", "v(amp_fb)", "v(err)", "i(vsup)"]


def analyse(traces, shortest=0.3e-6, current_window=0.5e-6):
    t = traces["scale"]
    stimulus = np.column_stack([traces["v(amp_ref)"], traces["v(amp_fb)"]])
    rows = windows.plateau_levels(t, stimulus, [traces["v(err)"]], shortest)
    if len(rows) != 2:
        raise MeasureError(f"the function stimulus has {len(rows)} plateaus, not 2")
    (first, _, _, (err_first,)), (second, _, _, (err_second,)) = rows
    drive = (first[0] - first[1]) - (second[0] - second[1])
    if abs(drive) < 1e-3:
        raise MeasureError("the two plateaus drive the same input difference")
    gain = (err_first - err_second) / drive
    supply = -windows.mean(t, traces["i(vsup)"], t[-1] - current_window, t[-1])
    return {"gain": gain, "idd_ma": supply * 1e3}


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.function")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, TRACES))


if __name__ == "__main__":
    report.run(main)
