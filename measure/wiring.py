# ---------------------------------------------------------------------------
# wiring.py  extracted capacitance of the channels' matched nets
# ---------------------------------------------------------------------------
import argparse
import re

from measure import report
from measure.raw import MeasureError

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number such as 12.5f, 3e-15 or 0.2P, in farads."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", text.strip().lower())
    if not found:
        raise MeasureError(f"'{text}' is not a capacitance")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def net_capacitance(lines, nets):
    """Total capacitance of the plain capacitors (C lines) on each net, in farads."""
    totals = {net.lower(): 0.0 for net in nets}
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line with too few fields: {line.strip()}")
        farads = value(words[3].split("=")[-1])
        for node in {words[1].lower(), words[2].lower()}:
            if node in totals:
                totals[node] += farads
    missing = [net for net in totals if not any(net in line.lower().split() for line in joined)]
    if missing:
        raise MeasureError(f"no net {', '.join(missing)} in the netlist")
    return totals


def largest_difference(pairs):
    """Name and size of the largest REF to FB difference, in % of the smaller net."""
    worst, largest = None, -1.0
    for name, (ref, fb) in pairs.items():
        if min(ref, fb) <= 0.0:
            raise MeasureError(f"{name}: a net without capacitance")
        difference = 100.0 * abs(ref - fb) / min(ref, fb)
        if difference > largest:
            worst, largest = name, difference
    if worst is None:
        raise MeasureError("no matched nets to compare")
    return worst, largest


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.wiring")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", metavar="NAME=REF_NET,FB_NET",
                        help="print both nets' capacitance in fF as NAME_ref_ff and NAME_fb_ff")
    arguments = parser.parse_args(argv)
    nets = {}
    for text in arguments.pairs:
        name, _, both = text.partition("=")
        pair = both.split(",")
        if not name or len(pair) != 2 or not all(pair):
            raise MeasureError(f"'{text}' is not NAME=REF_NET,FB_NET")
        nets[name] = pair
    try:
        with open(arguments.netlist) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{arguments.netlist}: {error.strerror}") from None

    totals = net_capacitance(lines, [net for pair in nets.values() for net in pair])
    farads = {name: tuple(totals[net.lower()] for net in pair) for name, pair in nets.items()}
    worst, largest = largest_difference(farads)

    # net names beside each figure, for the log
    for name, (ref, fb) in farads.items():
        print(f"# {name}: {nets[name][0]} {ref * 1e15:.2f} fF, {nets[name][1]} {fb * 1e15:.2f} fF")
    print(f"# largest difference on {worst}")

    figures = {}
    for name, (ref, fb) in farads.items():
        figures[f"{name}_ref_ff"] = ref * 1e15
        figures[f"{name}_fb_ff"] = fb * 1e15
    figures["match_pct"] = largest
    return figures


if __name__ == "__main__":
    report.run(main)
