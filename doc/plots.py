# ---------------------------------------------------------------------------
# plots.py  datasheet curves from the bench raw files of a run
# ---------------------------------------------------------------------------
"""Writes doc/img/transfer.png, step.png and loop.png from the raw files that
`signoff run` or `signoff sim` left under the folders given, one per corner."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import loopgain, raw, staircase, windows  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
OUT = Path(__file__).parent / "img"


def find(folders, name, corner):
    """The newest raw file of that name in a run folder of that corner (tt_amp_0.1 counts as tt)."""
    hits = [path for folder in folders for path in Path(folder).rglob(name)
            if path.parent.name.split("_amp")[0].split("_ramp")[0] == corner and "fault" not in str(path)]
    if not hits:
        raise SystemExit(f"plots: no {name} for corner {corner} under {', '.join(map(str, folders))}")
    return max(hits, key=lambda path: path.stat().st_mtime)


def transfer(folders):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        traces = raw.load(find(folders, "staircase.raw", corner), ["v(amp_ref)", "v(env_ref)", "v(err)", "v(vcm)"])
        rows = windows.plateau_levels(traces["scale"], traces["v(amp_ref)"], [traces["v(env_ref)"]], staircase.SHORTEST)
        amplitude = np.array([row[0][0] for row in rows])
        level = np.array([row[3][0] for row in rows])
        axis.plot(amplitude, (level - level[0]) * 1e3, "o-", label=corner)
    axis.set_xlabel("RF_REF amplitude (V peak)")
    axis.set_ylabel("ENV_REF - ENV_REF(0.1 V) (mV)")
    axis.set_title("Detector transfer, 835 MHz")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "transfer.png", dpi=110)


def step(folders):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        traces = raw.load(find(folders, "step.raw", corner), ["v(err)"])
        axis.plot(traces["scale"] * 1e6, traces["v(err)"], label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("ERR (V)")
    axis.set_title("ERR after a 0.1 to 0.6 V step on RF_REF")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "step.png", dpi=110)


def loop(folders):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True)
    for name, style in (("ref", "-"), ("diff", "--")):
        for corner in CORNERS:
            voltage_run = raw.load(find(folders, f"loop_{name}_v.raw", corner), ["driver", "load"])
            current_run = raw.load(find(folders, f"loop_{name}_i.raw", corner), ["probe"])
            gain = loopgain.double_injection(voltage_run["driver"], voltage_run["load"], current_run["probe"])
            label = f"{'servo' if name == 'ref' else 'diffamp'} {corner}"
            magnitude.semilogx(voltage_run["scale"], 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(voltage_run["scale"], np.degrees(np.angle(gain)), style)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend(fontsize=7, ncol=2)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_title("Loop gain, double injection")
    figure.tight_layout()
    figure.savefig(OUT / "loop.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("folders", nargs="+", help="run folders to search for bench raw files")
    folders = parser.parse_args().folders
    OUT.mkdir(exist_ok=True)
    transfer(folders)
    step(folders)
    loop(folders)


if __name__ == "__main__":
    main()
