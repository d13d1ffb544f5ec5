#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_sources.py  ERR offset sigma, one mismatch source at a time
# ---------------------------------------------------------------------------
import argparse
import csv
import hashlib
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ["circuits", "benches", "measure", "signoff"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh"}

# ---- sources: circuit file and instance pattern
# "rest" takes every kit device that no named source claims, and "none"
# switches every instance off as a check that the switch works.
# The kit draws rppd and rhigh mismatch as gauss(1, 1, mm_ok), so a resistor
# switched off keeps a fixed one-sigma shift. Equal units shift alike and
# add no spread.
SOURCES = {
    "m1_m2":             {"follower.sp": r"xm\d", "replica.sp": r"xm\d"},
    "servo":             {"servo.sp": r"xp[np]\d|xm[do]"},
    "tails":             {"follower.sp": r"xt[nc]\d", "replica.sp": r"xt[nc]\d"},
    "capacitors":        {"follower.sp": r"xc[cfh]\d", "servo.sp": r"xcc",
                          "diffamp.sp": r"xcf\d|xcc[ab]"},
    "resistors":         {"follower.sp": r"xrb|xrf"},
    "diffamp_pair":      {"diffamp.sp": r"xm[12][a-d]|xm[34]"},
    "diffamp_resistors": {"diffamp.sp": r"xr[1-4][a-d]"},
    "bias":              {"bias.sp": r"x\w+"},
    "tracker_loops":     {"tracker.sp": r"xs[xs]\d|xr[tx]\d|xsm[do]|xrm[do]|xsic?"},
    "tracker_copy":      {"tracker.sp": r"xm[to]\d|xr\d"},
    "rest":              None,
    "none":              {},
}


# ---------------------------------------------------------------- netlist edits

def device_lines(text):
    for number, line in enumerate(text.splitlines()):
        words = line.split(";")[0].split("$")[0].split()
        if words and words[0].lower().startswith("x") and KIT_DEVICES & {w.lower() for w in words}:
            yield number, words[0].lower()


def claimed(source, name, instance):
    patterns = SOURCES[source]
    if patterns is None:
        return not any(claimed(other, name, instance)
                       for other in SOURCES if SOURCES[other] is not None)
    pattern = patterns.get(name)
    return pattern is not None and re.fullmatch(pattern, instance) is not None


def switch_off(circuits, source):
    kept, off = [], 0
    for path in sorted(circuits.glob("*.sp")):
        text = path.read_text()
        lines = text.splitlines()
        for number, instance in device_lines(text):
            if claimed(source, path.name, instance):
                kept.append(f"{path.stem}.{instance}")
                continue
            line = lines[number]
            cut = min([i for i in (line.find(";"), line.find("$")) if i >= 0], default=len(line))
            lines[number] = line[:cut].rstrip() + " mm_ok=0" + ("  " + line[cut:] if cut < len(line) else "")
            off += 1
        path.write_text("\n".join(lines) + "\n")
    return kept, off


# ---------------------------------------------------------------- runs

def run_source(work, source, args):
    folder = work / source
    shutil.rmtree(folder, ignore_errors=True)
    for name in FOLDERS:
        shutil.copytree(ROOT / name, folder / name)
    kept, off = switch_off(folder / "circuits", source)

    out = folder / "run"
    command = ["signoff", "sim", "signoff/birdet.toml", "offset", "--schematic", "--corner", args.corner,
               "--samples", str(args.samples), "--at", f"amp={args.amp}",
               "-j", str(args.jobs), "--out", str(out)]
    with open(folder / "signoff.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode

    # signoff exits non-zero when a row is missed, so the samples decide
    values = []
    for sample in range(1, args.samples + 1):
        log = out / "spec" / "offset" / f"{args.corner}_amp_{args.amp}_sample_{sample}" / "run.log"
        found = re.findall(r"^err_mv\s*=\s*(\S+)", log.read_text(), re.M) if log.exists() else []
        values.append(float(found[-1]) if found else math.nan)
    return kept, off, status, values


# ---------------------------------------------------------------- main

def circuits_digest():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def main():
    parser = argparse.ArgumentParser(description="ERR offset sigma, one mismatch source at a time")
    parser.add_argument("sources", nargs="*", help=", ".join(SOURCES))
    parser.add_argument("--work", type=Path, default=Path("/tmp/offset_sources"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--amp", default="0.6")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()

    unknown = set(args.sources) - set(SOURCES)
    if unknown:
        sys.exit(f"unknown sources: {', '.join(sorted(unknown))}")
    sources = args.sources or [name for name in SOURCES if name != "none"]

    # the copies are edited in place, so they must never be the project's own files
    work = args.work.resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        sys.exit("the work folder must lie outside the project or under build/")
    work.mkdir(parents=True, exist_ok=True)
    print(f"circuits sha256 {circuits_digest()}, {args.corner}, amp={args.amp} V, {args.samples} samples")

    failed = False
    table = work / "sources.csv"
    fresh = not table.exists()
    with open(table, "a", newline="") as handle:
        writer = csv.writer(handle)
        if fresh:
            writer.writerow(["source", "with_mismatch", "off", "sigma_mv", "mean_mv", "samples"])
        for source in sources:
            kept, off, status, values = run_source(work, source, args)
            good = [v for v in values if not math.isnan(v)]
            if len(good) < len(values) or len(good) < 2:
                failed = True
                print(f"{source:18s} FAILED  {len(values) - len(good)} of {len(values)} samples gave no figure "
                      f"(signoff exit {status}), see {work / source / 'signoff.log'}")
                writer.writerow([source, len(kept), off, "failed", "failed", len(good)])
                continue
            sigma, mean = statistics.stdev(good), statistics.fmean(good)
            print(f"{source:18s} sigma {sigma:7.3f} mV  mean {mean:+7.3f} mV  "
                  f"{len(kept):3d} instance lines with mismatch, {off:3d} off")
            writer.writerow([source, len(kept), off, f"{sigma:.4f}", f"{mean:.4f}", len(good)])
            handle.flush()
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
