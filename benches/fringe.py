# ---------------------------------------------------------------------------
# fringe.py  function bench with the kit's device fringe restored
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import decks, function, raw  # noqa: E402
from measure.raw import MeasureError  # noqa: E402

CELL = "core"
MOS = re.compile(r"\s(sg13_hv_nmos|sg13_hv_pmos)\s", re.I)
EXTRACTED = re.compile(r"\bpre_layout\s*=\s*0\b", re.I)


def restore(netlist, path, cell=CELL):
    """A copy of the netlist with pre_layout=1 on every MOS of the extracted cell, and the count.
    The other blocks stay as they are."""
    lines = netlist.read_text().splitlines()
    begin = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if begin is None:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    end = next((k for k in range(begin, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise MeasureError(f"the subcircuit {cell} in {netlist} has no .ends")

    # one device a logical line, with its + continuations
    devices = []
    for k in range(begin + 1, end):
        if lines[k].startswith("+") and devices:
            devices[-1].append(k)
        elif lines[k].strip() and not lines[k].startswith("*"):
            devices.append([k])

    mos, restored = 0, 0
    for device in devices:
        text = " ".join(lines[k] for k in device) + " "
        if not (text[:1] in "xX" and MOS.search(text)):
            continue
        mos += 1
        hits = [k for k in device if EXTRACTED.search(lines[k])]
        if hits:
            restored += 1
            for k in hits:
                lines[k] = EXTRACTED.sub("pre_layout=1", lines[k])

    if restored == 0:
        raise MeasureError(f"no MOS of {cell} in {netlist} carries pre_layout=0, so there is no extracted core to restore")
    if restored != mos:
        raise MeasureError(f"only {restored} of the {mos} MOS of {cell} carry pre_layout=0")
    path.write_text("\n".join(lines) + "\n")
    return restored


def run(work, header, netlist):
    work.mkdir(parents=True, exist_ok=True)
    restored_netlist = work / "cells_fringe.spice"
    count = restore(netlist, restored_netlist)
    deck = decks.localise("function.sp", work, "fringe", decks.transistors(header, restored_netlist, work))
    decks.simulate(deck, work)
    figures = function.analyse(raw.load(work / "function.raw", function.TRACES))
    return {**figures, "mos_restored": count}


def main():
    parser = argparse.ArgumentParser(prog="benches/fringe.py")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args()
    try:
        if not (arguments.work and arguments.header and arguments.netlist):
            raise MeasureError("the run folder, header and netlist must be given, or set by signoff")
        figures = run(Path(arguments.work).resolve(), Path(arguments.header).resolve(), Path(arguments.netlist).resolve())
    except (MeasureError, OSError, ValueError) as error:
        print(f"fringe bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
