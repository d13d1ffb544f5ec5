# ---------------------------------------------------------------------------
# loop.py  margins of the servo and difference amplifier loops
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from measure import loopgain, raw, report
from measure.raw import MeasureError

LOOPS = ("ref", "fb", "diff")

# Each servo loop is also opened with X forced to its 0.6 V peak level,
# where the tracking current is largest.
FORCED = ("ref", "fb")


def margins(folder, run):
    """Phase margin, crossover and gain margin of one opened loop."""
    voltage_run = raw.load(Path(folder, f"loop_{run}_v.raw"), ["driver", "load"])
    current_run = raw.load(Path(folder, f"loop_{run}_i.raw"), ["probe"])
    if not np.array_equal(voltage_run["scale"], current_run["scale"]):
        raise MeasureError(f"the two runs of loop {run} have different frequencies")
    gain = loopgain.double_injection(voltage_run["driver"], voltage_run["load"], current_run["probe"])
    crossover, margin = loopgain.margins(voltage_run["scale"], gain)
    return {"pm": margin, "fc": crossover * 1e-6, "gm": loopgain.gain_margin(voltage_run["scale"], gain)}


def worst(points):
    """The least of each figure over the operating points of one loop."""
    return {key: min(point[key] for point in points) for key in ("pm", "fc", "gm")}


def analyse(folder):
    figures = {}
    for name in LOOPS:
        points = [margins(folder, name)]
        if name in FORCED:
            points.append(margins(folder, f"{name}_full"))
            for label, point in zip(("idle", "full"), points):
                figures.update({f"pm_{name}_{label}_deg": point["pm"], f"fc_{name}_{label}_mhz": point["fc"],
                                f"gm_{name}_{label}_db": point["gm"]})
        least = worst(points)
        figures[f"pm_{name}_deg"] = least["pm"]
        figures[f"fc_{name}_mhz"] = least["fc"]
        figures[f"gm_{name}_db"] = least["gm"]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("folder", help="run folder holding loop_NAME_v.raw and loop_NAME_i.raw, with NAME_full for the servos")
    arguments = parser.parse_args(argv)
    return analyse(arguments.folder)


if __name__ == "__main__":
    report.run(main)
