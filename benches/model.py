# ---------------------------------------------------------------------------
# model.py  model bench: characterise, fit, compare at 1 MHz AM
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import am, decks, fit, raw  # noqa: E402
from measure.decks import finish, localise, simulate, start  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

CARRIER = 835e6
SOURCE = 50.0
SQUARE_POLE = 100e6
AM_RATE = 1e6
# comparison start: at tt the agreement from 0.2 us equals that from 1 us within 0.002 mV
AM_SETTLED = 0.4e-6
KIT_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CHAR_TRACES = ["v(amp_ref)", "v(amp_fb)", "v(rfs_ref)", "v(rfs_fb)", "v(rf_ref)", "v(rf_fb)",
               "v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)", "i(vsup)"]
AM_TRACES = ["v(amp_ref)", "v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)"]
PARAMETERS = ["c_in", "g_in", "ref_e0", "ref_e1", "ref_e2", "ref_e3", "fb_e0", "fb_e1", "fb_e2", "fb_e3",
              "ref_tau", "fb_tau", "ref_ripple", "fb_ripple", "diff_gain", "diff_offset", "diff_tau", "idd"]


# ---------------------------------------------------------------- decks

def spiceinit(work, osdi):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [path for path in [*(kit / name for name in KIT_MODELS), osdi] if not path.exists()]
    if missing:
        raise MeasureError(f"missing compiled model {missing[0]} (check PDK_ROOT, or run 'make model')")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / name}" for name in KIT_MODELS] + [f"osdi {osdi}"]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_model(figures, path):
    values = "\n".join(f"+ {name:<12} = {figures[name]:.9g}" for name in PARAMETERS)
    path.write_text(f"* {path.name}  envelope model parameters written by benches/model.py\n"
                    f".model {path.stem} birdet_va\n+ f_square     = {SQUARE_POLE:.9g}\n{values}\n\n"
                    ".subckt birdet_model VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB\n"
                    f"nmodel VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB {path.stem}\n"
                    ".ends birdet_model\n")


def probe(g_in, c_in):
    """Parameters of the probe: the fitted input load, a unit static curve, no poles and no ripple."""
    figures = {name: 0.0 for name in PARAMETERS}
    figures.update(c_in=c_in, g_in=g_in, ref_e1=1.0, fb_e1=1.0, diff_gain=1.0)
    return figures


# ---------------------------------------------------------------- bench

def run(work, header, netlist, osdi, step, vdd):
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work, osdi)
    transistors = decks.transistors(header, netlist, work)

    # transistor records, side by side
    char_deck = localise("model_char.sp", work, "char_transistors", transistors)
    am_deck = localise("model_am.sp", work, "am_transistors", transistors)
    am_run = start(am_deck, work, step)
    try:
        simulate(char_deck, work, step)
        plateaus, transitions = fit.characterise(raw.load(work / "model_char.raw", CHAR_TRACES), CARRIER, SOURCE)
        (work / "model_char.raw").rename(work / "char_transistors.raw")

        # probe, then fit
        g_in, c_in = fit.input_load(plateaus, CARRIER)
        write_model(probe(g_in, c_in), work / "model_probe.sp")
        model = {"cell": "birdet_model", "includes": [f".param vdd={vdd}", ".include model_probe.sp"]}
        simulate(localise("model_char.sp", work, "char_probe", model), work, step)
        probed = fit.characterise(raw.load(work / "model_char.raw", CHAR_TRACES), CARRIER, SOURCE)
        figures = fit.fit(plateaus, transitions, *probed, CARRIER)
        write_model(figures, work / "model_fitted.sp")
    except BaseException:
        am_run.kill()
        raise

    # AM records, model and transistors
    model["includes"][1] = ".include model_fitted.sp"
    finish(am_run, am_deck, work)
    (work / "model_am.raw").rename(work / "am_transistors.raw")
    simulate(localise("model_am.sp", work, "am_model", model), work, step)
    measured = raw.load(work / "am_transistors.raw", AM_TRACES)
    modelled = raw.load(work / "model_am.raw", AM_TRACES)
    t = measured["scale"]
    err = measured["v(err)"] - measured["v(vcm)"]
    err_model = np.interp(t, modelled["scale"], modelled["v(err)"] - modelled["v(vcm)"])
    settled = AM_SETTLED
    tracked = am.track(t, measured["v(amp_ref)"], err, AM_RATE, settled)
    if tracked["gain"] <= 0:
        raise MeasureError(f"the transistors' ERR falls as RF_REF rises (AM gain {tracked['gain']:.3g}), so the channels are swapped")
    tracked_model = am.track(t, measured["v(amp_ref)"], err_model, AM_RATE, settled)

    pole = lambda tau: 1e-6 / (2 * math.pi * tau)  # noqa: E731
    return {
        "agree_mv": am.agreement(t, err_model, err, settled) * 1e3,
        "am_depth": tracked["depth"],
        "am_gain": tracked["gain"],
        "am_delay_ns": tracked["delay"] * 1e9,
        "am_gain_model": tracked_model["gain"],
        "am_delay_model_ns": tracked_model["delay"] * 1e9,
        "c_in_ff": figures["c_in"] * 1e15,
        "g_in_us": figures["g_in"] * 1e6,
        **{f"{channel}_e{power}": figures[f"{channel}_e{power}"] for channel in fit.CHANNELS for power in range(4)},
        **{f"{channel}_{name}": figures[f"{channel}_{name}"] for channel in fit.CHANNELS for name in ("fit_mv", "rise_ns", "fall_ns")},
        "ref_pole_mhz": pole(figures["ref_tau"]),
        "fb_pole_mhz": pole(figures["fb_tau"]),
        "ref_ripple_mvpp": 2e3 * figures["ref_ripple"] * 0.6,
        "fb_ripple_mvpp": 2e3 * figures["fb_ripple"] * 0.6,
        "diff_gain": figures["diff_gain"],
        "diff_offset_mv": figures["diff_offset"] * 1e3,
        "diff_pole_mhz": pole(figures["diff_tau"]),
        "idd_ma": figures["idd"] * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "birdet.osdi"))
    parser.add_argument("--step", default="100p", help="largest transient step of every record")
    arguments = parser.parse_args()
    try:
        if not (arguments.work and arguments.header and arguments.netlist and arguments.vdd):
            raise MeasureError("the run folder, header, netlist and supply must be given, or set by signoff")
        figures = run(Path(arguments.work).resolve(), Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                      Path(arguments.osdi).resolve(), arguments.step, float(arguments.vdd))
    except (MeasureError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
