# ---------------------------------------------------------------------------
# linearity.py  model linearity over 51 amplitudes at each corner
# ---------------------------------------------------------------------------
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import linearity, raw, windows  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

AMPLITUDES = np.linspace(0.1, 0.6, 51)
DWELL = 0.2e-6
EDGE = 10e-9


def staircase(path):
    points = [f"0 {AMPLITUDES[0]:.4f}"]
    for k, amplitude in enumerate(AMPLITUDES):
        start = k * DWELL
        if k:
            points.append(f"{start + EDGE:.4g} {amplitude:.4f}")
        points.append(f"{start + DWELL:.4g} {amplitude:.4f}")
    lines = ["* staircase.sp  written by model/linearity.py", "vamp amp_ref 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    path.write_text("\n".join(lines) + "\n")
    return len(AMPLITUDES) * DWELL


def run(fitted, work, osdi):
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(fitted, work / "model_fitted.sp")
    shutil.copy(ROOT / "benches" / "fixture.sp", work / "fixture.sp")
    shutil.copy(ROOT / "model" / "linearity.sp", work / "linearity.sp")
    stop = staircase(work / "staircase.sp")
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    with open(work / "linearity.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "-D", f"tstop={stop:.6g}", "linearity.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the model run in {work} failed (exit {done.returncode})")

    traces = raw.load(work / "linearity.raw", ["v(amp_ref)", "v(amp_fb)", "v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)"])
    t = traces["scale"]
    stimulus = np.column_stack([traces["v(amp_ref)"], traces["v(amp_fb)"]])
    rows = windows.plateau_levels(t, stimulus, [traces["v(env_ref)"], traces["v(env_fb)"], traces["v(err)"] - traces["v(vcm)"]], 0.5 * DWELL)
    if len(rows) != len(AMPLITUDES):
        raise MeasureError(f"{len(rows)} plateaus in the model's record, not {len(AMPLITUDES)}")
    amplitudes = [row[0][0] for row in rows]
    figures = {}
    figures["lin_ref_pct"], _ = linearity.deviation_pct(amplitudes, [row[3][0] for row in rows])
    figures["lin_fb_pct"], _ = linearity.deviation_pct(amplitudes, [row[3][1] for row in rows])
    figures["sys_mv"] = max(abs(row[3][2]) for row in rows) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(prog="model/linearity.py")
    parser.add_argument("fits", nargs="+", type=Path, help="model_fitted.sp of each corner, in folders named after the corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "linearity")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "birdet.osdi")
    arguments = parser.parse_args()
    try:
        results = {}
        for fitted in arguments.fits:
            if not fitted.exists():
                raise MeasureError(f"{fitted}: no fitted model")
            corner = fitted.parent.name
            results[corner] = run(fitted.resolve(), (arguments.out / corner).resolve(), arguments.osdi.resolve())
    except MeasureError as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"{'corner':<12} {'lin_ref_pct':>12} {'lin_fb_pct':>12} {'sys_mv':>8}")
    for corner, figures in results.items():
        print(f"{corner:<12} {figures['lin_ref_pct']:>12.3f} {figures['lin_fb_pct']:>12.3f} {figures['sys_mv']:>8.3f}")
    for figure in ("lin_ref_pct", "lin_fb_pct"):
        corner, value = linearity.worst(results, figure)
        print(f"worst {figure}: {value:.3f} at {corner}")


if __name__ == "__main__":
    main()
