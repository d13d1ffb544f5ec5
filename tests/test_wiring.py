# ---------------------------------------------------------------------------
# test_wiring.py  matched-net capacitance from an extracted netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from measure import wiring
from measure.raw import MeasureError

CASES = Path(__file__).parent / "cases"
GATES = CASES / "gate_netlist.spice"
MATCHED = CASES / "matched_netlist.spice"
PAIRS = ["gate=xref_xfollower_gate,xfb_xfollower_gate", "x=X_REF,X_FB", "xf=xref_xf,xfb_xf", "y=xref_y,xfb_y",
         "g=G_REF,G_FB", "env=ENV_REF,ENV_FB"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.wiring", *map(str, arguments)], capture_output=True, text=True)


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if not line.startswith("#")]
    return {name: float(number) for name, number in pairs}


# ---------------------------------------------------------------- net totals

def test_known_gate_capacitance():
    totals = wiring.net_capacitance(GATES.read_text().splitlines(), ["xref_xfollower_gate", "XFB_XFOLLOWER_GATE"])
    assert totals["xref_xfollower_gate"] == pytest.approx(52e-15)
    assert totals["xfb_xfollower_gate"] == pytest.approx(53e-15)


def test_known_matched_nets():
    nets = ["X_REF", "X_FB", "xref_xf", "xfb_xf", "xref_y", "xfb_y", "ENV_FB"]
    totals = wiring.net_capacitance(MATCHED.read_text().splitlines(), nets)
    expected = [105e-15, 103e-15, 40e-15, 40e-15, 85e-15, 85e-15, 31.5e-15]
    assert [totals[net.lower()] for net in nets] == pytest.approx(expected)


@pytest.mark.parametrize("text, farads", [("12.5f", 12.5e-15), ("3e-15", 3e-15), ("0.2P", 0.2e-12), ("7", 7.0), ("40fF", 40e-15)])
def test_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no net xref_gate"):
        wiring.net_capacitance(GATES.read_text().splitlines(), ["xref_gate"])


@pytest.mark.parametrize("line, message", [("C0 a b 4x5f", "not a capacitance"), ("C0 a b", "too few fields")])
def test_garbled_capacitor_line_fails(line, message):
    with pytest.raises(MeasureError, match=message):
        wiring.net_capacitance(["C1 a VSS 2f", line], ["a"])


# ---------------------------------------------------------------- largest difference

@pytest.mark.parametrize("order", [["g", "env", "x"], ["env", "x", "g"], ["x", "g", "env"]])
def test_largest_difference_in_any_order(order):
    pairs = {"g": (50e-15, 51e-15), "env": (31.5e-15, 30e-15), "x": (105e-15, 103e-15)}
    worst, largest = wiring.largest_difference({name: pairs[name] for name in order})
    assert worst == "env"
    assert largest == pytest.approx(5.0)


@pytest.mark.parametrize("ref, fb", [(30e-15, 31.5e-15), (31.5e-15, 30e-15)])
def test_difference_of_either_sign(ref, fb):
    assert wiring.largest_difference({"env": (ref, fb)}) == ("env", pytest.approx(5.0))


def test_net_without_capacitance_fails():
    with pytest.raises(MeasureError, match="y: a net without capacitance"):
        wiring.largest_difference({"x": (1e-15, 1e-15), "y": (2e-15, 0.0)})


# ---------------------------------------------------------------- script

def test_script_prints_both_channels_and_the_largest_difference():
    done = run(MATCHED, *PAIRS)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert printed["gate_ref_ff"] == pytest.approx(60.5) and printed["gate_fb_ff"] == pytest.approx(60.5)
    assert printed["x_ref_ff"] == pytest.approx(105) and printed["x_fb_ff"] == pytest.approx(103)
    assert printed["g_ref_ff"] == pytest.approx(50) and printed["g_fb_ff"] == pytest.approx(51)
    assert printed["match_pct"] == pytest.approx(5.0)
    assert "# env: ENV_REF 30.00 fF, ENV_FB 31.50 fF" in done.stdout.splitlines()
    assert len(printed) == 13


@pytest.mark.parametrize("arguments, message", [
    (["absent.spice", "g=a,b"], "No such file"),
    ([MATCHED, "g=G_REF"], "not NAME=REF_NET,FB_NET"),
    ([MATCHED, "g=G_REF,G_NONE"], "no net g_none"),
])
def test_script_fails(tmp_path, arguments, message):
    done = run(*[tmp_path / argument if argument == "absent.spice" else argument for argument in arguments])
    assert done.returncode != 0
    assert "measurement failed" in done.stderr and message in done.stderr
