# ---------------------------------------------------------------------------
# headroom.py  least tail saturation margin
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from measure import raw, report, windows
from measure.raw import MeasureError


def analyse(traces, shortest=0.3e-6):
    t = traces["scale"]
    stimulus = np.column_stack([traces["v(amp_ref)"], traces["v(amp_fb)"]])
    margins = sorted(name for name in traces if name.startswith("margin_"))
    if not margins:
        raise MeasureError("the record holds no margin_ traces")
    rows = windows.plateau_levels(t, stimulus, [traces[name] for name in margins], shortest)
    amplitudes = {row[0][0] for row in rows}
    if len(rows) < 2 or len(amplitudes) < 2:
        raise MeasureError(f"the headroom stimulus has {len(rows)} plateaus at {sorted(amplitudes)} V, not two levels")
    return {"tail_margin_mv": min(min(row[3]) for row in rows) * 1e3}


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.headroom")
    parser.add_argument("raw")
    arguments = parser.parse_args(argv)
    return analyse(raw.load(arguments.raw, ["v(amp_ref)", "v(amp_fb)"], prefixes=("margin_",)))


if __name__ == "__main__":
    report.run(main)
