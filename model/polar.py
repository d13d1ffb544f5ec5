# ---------------------------------------------------------------------------
# polar.py  fitted model in the polar loop, both AM rates
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import polar, raw  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

DECK = ROOT / "model" / "polar.sp"
CARRIER = 835e6
SOURCE = 50.0
SIGNALS = ["v(amp_ref)", "v(amp_fb)", "v(vpa)", "am_hz"]

# ---- loop filters, as .param values of the deck
FILTERS = {
    "integrator": {"f_int": 14.2e6, "f_lead": 0, "f_second": 0},
    "lead":       {"f_int": 34e6, "f_lead": 4.25e6, "f_second": 0},
}

# ---- AM rates and record lengths in envelope periods
RATES = {
    "1mhz":   {"f_am": 1e6, "periods": 6, "label": "1 MHz"},
    "100khz": {"f_am": 1e5, "periods": 3, "label": "100 kHz"},
}

# The step record has no AM. Its f_am only sets the length, 5 us.
STEP = {"f_am": 1e6, "periods": 5, "amp_am": 0, "step_amp": 5e-3, "step_at": 2e-6}


# ---------------------------------------------------------------- deck

def deck_parameters():
    """Numeric .param defaults of the deck."""
    found = {}
    for line in DECK.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)\s*$", line)
        if match:
            found[match.group(1)] = spice_number(match.group(2))
    return found


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def localise(work, fit, settings):
    """The deck rewritten to run in `work`, on the given fit and with the given .param values."""
    text = DECK.read_text().splitlines()
    unused = set(settings)
    lines = []
    for line in text:
        include = re.match(r"\.include\s+(\S+)", line)
        param = re.match(r"\.param\s+(\w+)\s*=", line)
        if include and include.group(1).endswith("model_fitted.sp"):
            line = f".include {fit}"
        elif include:
            line = f".include {(DECK.parent / include.group(1)).resolve()}"
        elif param and param.group(1) in settings:
            name = param.group(1)
            line = f".param {name:<8} = {settings[name]:.9g}"
            unused.discard(name)
        lines.append(line)
    if unused:
        raise MeasureError(f"the deck has no .param {', '.join(sorted(unused))}")
    (work / "polar.sp").write_text("\n".join(lines) + "\n")


def spiceinit(work, osdi):
    if not osdi.exists():
        raise MeasureError(f"missing compiled model {osdi} (openvaf model/birdet.va -o {osdi})")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}"]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(work, step):
    """Run the deck in `work` and return ngspice's CPU time in seconds."""
    log = work / "polar.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "-D", f"tstep={step}", "polar.sp"], cwd=work,
                                   stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.search(r"\berror\b|aborted|too small|singular", line, re.I)]
    if process.returncode != 0 or failed:
        raise MeasureError(f"{work.name} failed (exit {process.returncode}): {failed[0] if failed else 'see ' + str(log)}")
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- loop model

def read_fit(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    needed = ["f_square", "c_in", "g_in", "fb_e1", "fb_e2", "fb_e3", "fb_tau", "diff_gain", "diff_tau"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{path}: no fitted {', '.join(missing)}")
    return values


def detector_gain(fit, amplitude):
    """ERR per volt of RF_FB source amplitude, through the input divider and the cubic static curve."""
    divider = abs(1 / (1 + SOURCE * (fit["g_in"] + 2j * np.pi * CARRIER * fit["c_in"])))
    pin = amplitude * divider
    slope = fit["fb_e1"] + 2 * fit["fb_e2"] * pin + 3 * fit["fb_e3"] * pin**2
    return fit["diff_gain"] * slope * divider


def loop_gain(fit, deck, settings, frequency):
    """Open-loop gain of ERR - VCM round the filter, modulator, PA, coupler and the RF_FB channel."""
    s = 2j * np.pi * frequency
    f_int, f_lead, f_second = (settings[name] for name in ("f_int", "f_lead", "f_second"))
    loop_filter = 2 * np.pi * f_int / s * (1 + (s / (2 * np.pi * f_lead) if f_lead else 0))
    loop_filter = loop_filter * (1 + (2 * np.pi * f_second / s if f_second else 0))
    coupling = deck["amp_mid"] / (deck["pa_gain"] * deck["v_mid"])
    square = 1 / (2 * np.pi * fit["f_square"])
    plant = deck["pa_gain"] * coupling * detector_gain(fit, deck["amp_mid"])
    plant = plant / ((1 + s * square) ** 2 * (1 + s * fit["fb_tau"]) * (1 + s * fit["diff_tau"]) * (1 + s / (2 * np.pi * deck["mod_bw"])))
    return loop_filter * plant


def analytic(fit, deck, settings):
    frequency = np.logspace(3, 9, 6001)
    gain = loop_gain(fit, deck, settings, frequency)
    crossover, margin = polar.margins(frequency, gain)
    return {"crossover_hz": crossover, "margin_deg": margin, "gain_margin_db": polar.gain_margin(frequency, gain)}


# ---------------------------------------------------------------- runs

def run_case(work, fit, osdi, step, settings, kind, deck):
    """One record in its own folder. A run that ngspice or the measurement refuses is kept with its reason,
    and so is a step after which the loop has not settled."""
    result = {"status": "tracks"}
    try:
        work.mkdir(parents=True, exist_ok=True)
        (work / "polar.raw").unlink(missing_ok=True)
        spiceinit(work, osdi)
        localise(work, fit, settings)
        result["cpu_s"] = simulate(work, step)
        traces = raw.load(work / "polar.raw", SIGNALS)
        if kind == "step":
            result.update(polar.step_loop(traces, settings["step_at"]))
            return result
        result.update(polar.tracking(traces))
    except polar.Unsettled as error:
        result["status"] = f"unsettled: {error}"
        return result
    except MeasureError as error:
        result["status"] = f"failed: {error}"
        return result

    low, high = float(traces["v(vpa)"].min()), float(traces["v(vpa)"].max())
    result["vpa"] = (low, high)
    if low < deck["v_low"] + 1e-3 or high > deck["v_high"] - 1e-3:
        result["status"] = f"clamped ({low:.2f} to {high:.2f} V)"
    return result


def cases():
    for name, settings in FILTERS.items():
        for rate, values in RATES.items():
            yield f"{name}_{rate}", name, rate, {**settings, "f_am": values["f_am"], "periods": values["periods"]}
        yield f"{name}_step", name, "step", {**settings, **STEP}


# ---------------------------------------------------------------- report

def number(result, name, form, scale=1.0):
    width = form.split(".")[0]
    return format(result[name] * scale, form) if name in result else f"{'-':>{width}}"


def check_step(loop, check):
    """The step's loop gain must agree with the fitted model's to 10 % in crossover and 5 degrees in margin."""
    if check["status"] != "tracks":
        return f"step {check['status']}"
    if abs(check["crossover_hz"] / loop["crossover_hz"] - 1) > 0.1 or abs(check["margin_deg"] - loop["margin_deg"]) > 5:
        return "step disagrees with the fitted loop"
    return ""


def table(results, loops, fit, deck):
    coupling = deck["amp_mid"] / (deck["pa_gain"] * deck["v_mid"])
    lines = [f"fit: {fit}",
             f"supply modulator: first order, {deck['mod_bw'] * 1e-6:g} MHz, clamped to {deck['v_low']:g} to {deck['v_high']:g} V; "
             f"PA: {deck['pa_gain']:g} V peak per V of supply; coupler: {coupling:.4f} ({20 * np.log10(coupling):.1f} dB)",
             "",
             f"{'rate':<8} {'filter':<11} {'f_int':>7} {'f_lead':>7} {'fc MHz':>7} {'PM deg':>7} {'GM dB':>6} "
             f"{'step fc':>8} {'step PM':>8} {'peak %':>7} {'rms %':>6} {'mean %':>7}  status"]
    for name, settings in FILTERS.items():
        loop, check = loops[name], results[f"{name}_step"]
        verdict = check_step(loop, check)
        lead = f"{settings['f_lead'] * 1e-6:g}M" if settings["f_lead"] else "-"
        for rate in RATES:
            result = results[f"{name}_{rate}"]
            status = "; ".join(part for part in (result["status"], verdict) if part and part != "tracks") or "tracks"
            lines.append(f"{rate:<8} {name:<11} {settings['f_int'] * 1e-6:6.4g}M {lead:>7} "
                         f"{loop['crossover_hz'] * 1e-6:7.2f} {loop['margin_deg']:7.1f} {loop['gain_margin_db']:6.1f} "
                         f"{number(check, 'crossover_hz', '8.2f', 1e-6)} {number(check, 'margin_deg', '8.1f')} "
                         f"{number(result, 'peak_pct', '7.2f')} {number(result, 'rms_pct', '6.2f')} "
                         f"{number(result, 'mean_pct', '7.3f')}  {status}")
    cpu = {folder: result["cpu_s"] for folder, result in results.items() if "cpu_s" in result}
    lines += ["", "ngspice CPU time (s): " + ", ".join(f"{folder} {seconds:.1f}" for folder, seconds in cpu.items())
              + f", total {sum(cpu.values()):.1f}"]
    return "\n".join(lines)


def plot(path, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(RATES), figsize=(6.8, 4.4), sharex="col")
    for column, (rate, values) in enumerate(RATES.items()):
        top, bottom = axes[0][column], axes[1][column]
        for index, name in enumerate(FILTERS):
            traces = raw.load(out / f"{name}_{rate}" / "polar.raw", SIGNALS)
            # the last two envelope periods, on a grid coarse enough for a small picture
            periods = np.linspace(values["periods"] - 2, values["periods"], 801)
            t = periods / values["f_am"]
            reference = np.interp(t, traces["scale"], traces["v(amp_ref)"])
            coupled = np.interp(t, traces["scale"], traces["v(amp_fb)"])
            if index == 0:
                top.plot(periods, reference, color="black", lw=1.2, label="RF_REF")
            top.plot(periods, coupled, lw=1, label=f"coupler, {name}")
            bottom.plot(periods, (coupled - reference) / polar.SPAN * 100, lw=1)
        top.set_title(f"{values['label']} AM on 835 MHz", fontsize=9)
        top.set_ylabel("source amplitude (V peak)", fontsize=8)
        bottom.set_ylabel("error (% of 0.3 V)", fontsize=8)
        bottom.set_xlabel("time (envelope periods)", fontsize=8)
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
            axis.tick_params(labelsize=7)
    figure.legend(*axes[0][0].get_legend_handles_labels(), loc="upper center", ncol=3, fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(path, dpi=100)


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(prog="model/polar.py")
    parser.add_argument("--fit", default=str(ROOT / "build" / "model" / "fit" / "spec" / "model" / "tt" / "model_fitted.sp"))
    parser.add_argument("--out", default=str(ROOT / "build" / "polar"))
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "birdet.osdi"))
    parser.add_argument("--step", default="50p", help="largest transient step")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    parser.add_argument("--plot", help="PNG of the tracked envelopes and their error")
    arguments = parser.parse_args()
    fit, out, osdi = (Path(path).resolve() for path in (arguments.fit, arguments.out, arguments.osdi))

    try:
        if not fit.exists():
            raise MeasureError(f"no fit file {fit} (give --fit, or run the model bench first)")
        deck = deck_parameters()
        fitted = read_fit(fit)
        loops = {name: analytic(fitted, deck, settings) for name, settings in FILTERS.items()}
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {folder: pool.submit(run_case, out / folder, fit, osdi, arguments.step, settings,
                                           "step" if rate == "step" else "track", deck)
                       for folder, name, rate, settings in cases()}
            results = {folder: future.result() for folder, future in futures.items()}
        text = table(results, loops, fit, deck)
        (out / "polar.txt").write_text(text + "\n")
        print(text)
        failed = [folder for folder, result in results.items() if result["status"].startswith("failed")]
        if failed:
            raise MeasureError(f"no figures from {', '.join(failed)}")
        if arguments.plot:
            plot(Path(arguments.plot), out)
    except (MeasureError, OSError) as error:
        print(f"polar loop failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
