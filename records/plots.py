# ---------------------------------------------------------------------------
# plots.py  supply rejection curve from the psrr record runs
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import psrr, raw  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
OUT = Path(__file__).resolve().parents[1] / "doc" / "img" / "psrr.png"
AC_TRACES = ["v(err)", "v(env_ref)", "v(env_fb)", "v(vdd_pin)"]


def runs(folders):
    """Each psrr run folder under the folders given, keyed by its name (tt, tt_ripple_0.01, tt_sample_3, ...)."""
    found = {}
    for folder in folders:
        for path in Path(folder).rglob("psrr_ac.raw"):
            if path.parent.parent.name == "psrr":
                found[path.parent.name] = path.parent
    if not found:
        raise SystemExit(f"plots: no psrr_ac.raw under {', '.join(map(str, folders))}")
    return found


def corner_of(name):
    return re.split(r"_(?:ripple|sample)_", name)[0]


def main():
    parser = argparse.ArgumentParser(prog="records/plots.py")
    parser.add_argument("folders", nargs="+", help="psrr record folders, for example build/records/psrr_tt")
    found = runs(parser.parse_args().folders)

    figure, axis = plt.subplots(figsize=(6.4, 4.4))

    # The samples' ERR curves lie within 0.3 dB of the nominal one, so the
    # channel difference is drawn for them instead.
    samples = sorted(name for name in found if "_sample_" in name)
    for index, name in enumerate(samples):
        traces = raw.load(found[name] / "psrr_ac.raw", AC_TRACES)
        rejection = psrr.rejection_db(traces["v(vdd_pin)"], traces["v(env_ref)"] - traces["v(env_fb)"])
        axis.semilogx(traces["scale"], rejection, color="0.6", linewidth=0.8,
                      label=f"ENV_REF - ENV_FB, tt, {len(samples)} mismatch samples" if index == 0 else None)

    for corner in CORNERS:
        names = [name for name in found if corner_of(name) == corner and "_sample_" not in name]
        if not names:
            print(f"plots: no nominal psrr run at {corner}", file=sys.stderr)
            continue
        folder = found[sorted(names)[0]]
        traces = raw.load(folder / "psrr_ac.raw", AC_TRACES)
        line, = axis.semilogx(traces["scale"], psrr.rejection_db(traces["v(vdd_pin)"], traces["v(err)"]), label=f"ERR, {corner}")
        if corner == "tt":
            axis.semilogx(traces["scale"], psrr.rejection_db(traces["v(vdd_pin)"], traces["v(env_ref)"]), "--",
                          color=line.get_color(), label="ENV_REF alone, tt")

        # tone runs, carrier on
        for name in names:
            ripple = re.search(r"_ripple_([0-9.eE+-]+)$", name)
            if not ripple or not (found[name] / "psrr_tran.raw").exists():
                continue
            tones = psrr.tran_figures(raw.load(found[name] / "psrr_tran.raw", ["v(err)", "v(vdd_pin)", "carrier_hz"]), float(ripple.group(1)))
            axis.plot(psrr.TONES, [tones[f"psrr_tran_{psrr.label(freq)}_db"] for freq in psrr.TONES], "o",
                      color=line.get_color(), markeredgecolor="black", zorder=5, label=f"ERR, {corner}, 10 mV tones, carrier on")

    axis.axvspan(psrr.BAND[0], psrr.BAND[1], color="0.93", zorder=0)
    axis.set_xlabel("supply frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title("Supply rejection, VDD ripple over output ripple")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT, dpi=110)


if __name__ == "__main__":
    main()
