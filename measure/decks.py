# ---------------------------------------------------------------------------
# decks.py  bench decks for the command benches
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

from measure.raw import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def top_level(netlist, work):
    """circuits/birdet.sp without the includes of blocks that the netlist already holds."""
    held = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
    lines = []
    for line in (ROOT / "circuits" / "birdet.sp").read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            block = ROOT / "circuits" / found.group(1)
            if set(re.findall(r"^\.subckt\s+(\S+)", block.read_text(), re.M | re.I)) <= held:
                continue
            line = f".include {block}"
        lines.append(line)
    path = work / "top.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def transistors(header, netlist, work):
    """The circuit of a bench deck as signoff gives it: its header, its netlist and the top level."""
    return {"cell": "birdet", "includes": [f".include {header}", f".include {netlist}", f".include {top_level(netlist, work)}"]}


def localise(deck, work, name, circuit):
    """A bench deck rewritten to run in `work` on the given circuit: the includes of the
    transistors (header, cells and top level), or a fitted model file and the supply."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    out = [lines[0], *circuit["includes"]]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found and found.group(1).endswith("circuits/birdet.sp"):
            continue
        if found and (ROOT / "benches" / found.group(1)).exists():
            line = f".include {ROOT / 'benches' / found.group(1)}"
        if re.match(r"\s*xdut\s", line, re.I):
            line = re.sub(r"\sbirdet\s*$", f" {circuit['cell']}", line)
        out.append(line)
    path = work / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def start(deck, work, step=None):
    log = open(work / f"{deck.stem}.log", "w")
    command = ["ngspice", "-b", *([] if step is None else ["-D", f"tstep={step}"]), deck.name]
    return subprocess.Popen(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish(process, deck, work):
    code = process.wait()
    text = (work / f"{deck.stem}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.search(r"\berror\b|aborted|timestep too small", line, re.I)]
    if code != 0 or failed:
        raise MeasureError(f"{deck.name} failed (exit {code}): {failed[0] if failed else 'see ' + deck.stem + '.log'}")


def simulate(deck, work, step=None):
    finish(start(deck, work, step), deck, work)
