# ---------------------------------------------------------------------------
# wiring.py  extracted wiring capacitance of named nets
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


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.wiring")
    parser.add_argument("netlist")
    parser.add_argument("figures", nargs="+", metavar="FIGURE=NET", help="print the net's capacitance in fF as FIGURE")
    arguments = parser.parse_args(argv)
    pairs = [pair.split("=", 1) for pair in arguments.figures]
    if any(len(pair) != 2 for pair in pairs):
        raise MeasureError("each figure must be given as FIGURE=NET")
    try:
        with open(arguments.netlist) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{arguments.netlist}: {error.strerror}") from None
    totals = net_capacitance(lines, [net for _, net in pairs])
    return {figure: totals[net.lower()] * 1e15 for figure, net in pairs}


if __name__ == "__main__":
    report.run(main)
