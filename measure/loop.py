# ---------------------------------------------------------------------------
# loop.py  margins of the servo and difference amplifier loops
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from measure import loopgain, raw, report
from measure.raw import MeasureError

LOOPS = ("ref", "fb", "diff")


def analyse(folder):
    figures = {}
    for name in LOOPS:
        voltage_run = raw.load(Path(folder, f"loop_{name}_v.raw"), ["driver", "load"])
        current_run = raw.load(Path(folder, f"loop_{name}_i.raw"), ["probe"])
        if not np.array_equal(voltage_run["scale"], current_run["scale"]):
            raise MeasureError(f"the two runs of loop {name} have different frequencies")
        gain = loopgain.double_injection(voltage_run["driver"], voltage_run["load"], current_run["probe"])
        crossover, margin = loopgain.margins(voltage_run["scale"], gain)
        figures[f"pm_{name}_deg"] = margin
        figures[f"fc_{name}_mhz"] = crossover * 1e-6
        figures[f"gm_{name}_db"] = loopgain.gain_margin(voltage_run["scale"], gain)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("folder", help="run folder holding loop_NAME_v.raw and loop_NAME_i.raw")
    arguments = parser.parse_args(argv)
    return analyse(arguments.folder)


if __name__ == "__main__":
    report.run(main)
