# ---------------------------------------------------------------------------
# am_sweep.py  AM rate sweep, transistors against the fitted model
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import am, raw  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

RATES = (250e3, 500e3, 1e6, 2e6)
TRACES = ["v(amp_ref)", "v(env_ref)", "v(err)", "v(vcm)", "rate_hz"]
DECK = ROOT / "benches" / "am_sweep.sp"
PLOT = ROOT / "doc" / "img" / "am_sweep.png"


# ---------------------------------------------------------------- records

def settle_time(rate):
    """Start of the measured span, as the deck sets it: one envelope period, at least 1 us."""
    return max(1 / rate, 1e-6)


def transistor_runs(folder):
    """Each am_sweep run under the folder, keyed by the rate written in its raw file."""
    found = {}
    for path in sorted(Path(folder).rglob("am_sweep.raw")):
        if path.parent.parent.name != "am_sweep":
            continue
        rate = float(raw.load(path, ["rate_hz"])["rate_hz"][0])
        if rate in found:
            raise MeasureError(f"two runs at {rate / 1e6:g} MHz: {found[rate].parent} and {path.parent}")
        found[rate] = path
    return found


def supply_of(run_folder):
    """The supply of a signoff run, from the last .param vdd of its deck."""
    levels = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", (run_folder / "run.sp").read_text())
    if not levels:
        raise MeasureError(f"{run_folder / 'run.sp'} sets no vdd")
    return float(levels[-1])


# ---------------------------------------------------------------- model runs

def model_deck(work, fit, vdd, rate):
    """benches/am_sweep.sp on the fitted model. The rate goes last, because the last .param wins."""
    lines = DECK.read_text().splitlines()
    out = [lines[0], f".param vdd={vdd:g}", f".include {fit.name}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found and found.group(1).endswith("circuits/birdet.sp"):
            continue
        if found:
            line = f".include {(DECK.parent / found.group(1)).resolve()}"
        if re.match(r"\s*xdut\s", line, re.I):
            line = re.sub(r"\sbirdet\s*$", " birdet_model", line)
        out.append(line)
    out.append(f".param am_rate={rate:g}")
    path = work / "am_sweep.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def run_model(work, fit, osdi, vdd, rate):
    """One model run in its own folder; returns the raw file and the CPU seconds that ngspice took."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    copy = work / fit.name
    shutil.copyfile(fit, copy)
    deck = model_deck(work, copy, vdd, rate)
    (work / "am_sweep.raw").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "am_sweep.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    text = (work / "am_sweep.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.search(r"\berror\b|aborted|too small|singular", line, re.I)]
    if code != 0 or failed:
        raise MeasureError(f"model run at {rate / 1e6:g} MHz failed (exit {code}): {failed[0] if failed else 'see ' + str(work / 'am_sweep.log')}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return work / "am_sweep.raw", seconds


# ---------------------------------------------------------------- comparison

def tracked(record, rate, settle):
    """Gain and delay of ERR - VCM and of ENV_REF against the drive, over the periods after settling."""
    t, drive = record["scale"], record["v(amp_ref)"]
    if abs(record["rate_hz"][0] - rate) > 1e-6 * rate:
        raise MeasureError(f"a record at {record['rate_hz'][0]:g} Hz was taken for {rate:g} Hz")
    return {"err": am.track(t, drive, record["v(err)"] - record["v(vcm)"], rate, settle),
            "env": am.track(t, drive, record["v(env_ref)"], rate, settle)}


def compare(transistor_raw, model_raw, rate):
    settle = settle_time(rate)
    measured = raw.load(transistor_raw, TRACES)
    modelled = raw.load(model_raw, TRACES)
    t = measured["scale"]
    if abs(modelled["scale"][-1] - t[-1]) > 1e-12:
        raise MeasureError(f"the records at {rate / 1e6:g} MHz end at {t[-1]:.4g} and {modelled['scale'][-1]:.4g} s")

    transistors = tracked(measured, rate, settle)
    model = tracked(modelled, rate, settle)
    if transistors["err"]["gain"] <= 0:
        raise MeasureError(f"the transistors' ERR falls as RF_REF rises at {rate / 1e6:g} MHz, so the channels are swapped")
    err_model = np.interp(t, modelled["scale"], modelled["v(err)"])
    return {"rate": rate, "settle": settle, "record": t[-1], "depth": transistors["err"]["depth"],
            "transistors": transistors, "model": model, "difference": am.agreement(t, err_model, measured["v(err)"], settle)}


# ---------------------------------------------------------------- table and plot

def table(rows, seconds):
    header = (f"{'rate':>6} {'settle':>6} {'record':>6} | {'ERR gain':>17} {'ERR delay ns':>17} | "
              f"{'ENV_REF gain':>17} {'ENV_REF delay ns':>17} | {'|dERR|':>7} {'model':>6}")
    under = (f"{'MHz':>6} {'us':>6} {'us':>6} | {'trans':>8} {'model':>8} {'trans':>8} {'model':>8} | "
             f"{'trans':>8} {'model':>8} {'trans':>8} {'model':>8} | {'mV':>7} {'CPU s':>6}")
    print(header)
    print(under)
    for row in rows:
        cells = [row[side][block][key] * scale for block in ("err", "env") for key, scale in (("gain", 1), ("delay", 1e9))
                 for side in ("transistors", "model")]
        print(f"{row['rate'] / 1e6:6.2f} {row['settle'] * 1e6:6.2f} {row['record'] * 1e6:6.2f} | "
              f"{cells[0]:8.4f} {cells[1]:8.4f} {cells[2]:8.2f} {cells[3]:8.2f} | "
              f"{cells[4]:8.4f} {cells[5]:8.4f} {cells[6]:8.2f} {cells[7]:8.2f} | "
              f"{row['difference'] * 1e3:7.2f} {seconds[row['rate']]:6.1f}")
    print(f"drive depth {min(row['depth'] for row in rows):.4f} to {max(row['depth'] for row in rows):.4f}")


def plot(rows, path):
    rates = [row["rate"] / 1e6 for row in rows]
    figure, (gain_axis, delay_axis) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    styles = {"err": ("ERR - VCM", "C0"), "env": ("ENV_REF", "C1")}
    for block, (label, colour) in styles.items():
        for side, marker, line in (("transistors", "o", "-"), ("model", "x", "--")):
            gains = [row[side][block]["gain"] for row in rows]
            delays = [row[side][block]["delay"] * 1e9 for row in rows]
            gain_axis.plot(rates, gains, line, marker=marker, color=colour, label=f"{label}, {side}")
            delay_axis.plot(rates, delays, line, marker=marker, color=colour)

    for axis, label in ((gain_axis, "gain against drive"), (delay_axis, "delay (ns)")):
        axis.set_xscale("log")
        axis.set_xticks(rates, [f"{rate:g}" for rate in rates])
        axis.minorticks_off()
        axis.set_xlabel("AM rate (MHz)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    gain_axis.legend(fontsize=6, loc="best")
    figure.suptitle("3:1 AM on RF_REF at 835 MHz, tt", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(prog="records/am_sweep.py")
    parser.add_argument("--fit", required=True, help="fitted model file written by benches/model.py")
    parser.add_argument("--runs", required=True, help="folder holding the transistor runs of records/am_sweep.toml")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "birdet.osdi"))
    parser.add_argument("--work", default=None, help="model runs (default RUNS/am_sweep_model)")
    parser.add_argument("--plot", default=str(PLOT))
    arguments = parser.parse_args()
    work = Path(arguments.work or Path(arguments.runs) / "am_sweep_model").resolve()
    fit, osdi = Path(arguments.fit).resolve(), Path(arguments.osdi).resolve()

    try:
        for path in (fit, osdi):
            if not path.exists():
                raise MeasureError(f"{path}: missing (run 'make model', or give --fit)")
        runs = transistor_runs(arguments.runs)
        missing = [rate for rate in RATES if rate not in runs]
        if missing:
            raise MeasureError(f"no transistor run at {', '.join(f'{rate / 1e6:g}' for rate in missing)} MHz under {arguments.runs}")

        rows, seconds = [], {}
        for rate in RATES:
            model_raw, seconds[rate] = run_model(work / f"{rate / 1e3:g}k", fit, osdi, supply_of(runs[rate].parent), rate)
            rows.append(compare(runs[rate], model_raw, rate))
    except (MeasureError, OSError, ValueError) as error:
        print(f"am_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)

    table(rows, seconds)
    plot(rows, Path(arguments.plot))


if __name__ == "__main__":
    main()
