# ---------------------------------------------------------------------------
# test_wiring.py  net capacitance from an extracted netlist
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from measure import wiring
from measure.raw import MeasureError

CASE = Path(__file__).parent / "cases" / "gate_netlist.spice"


def test_known_gate_capacitance():
    totals = wiring.net_capacitance(CASE.read_text().splitlines(), ["xref_xfollower_gate", "XFB_XFOLLOWER_GATE"])
    assert totals["xref_xfollower_gate"] == pytest.approx(52e-15)
    assert totals["xfb_xfollower_gate"] == pytest.approx(53e-15)


@pytest.mark.parametrize("text, farads", [("12.5f", 12.5e-15), ("3e-15", 3e-15), ("0.2P", 0.2e-12), ("7", 7.0), ("40fF", 40e-15)])
def test_values(text, farads):
    assert wiring.value(text) == pytest.approx(farads)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no net xref_gate"):
        wiring.net_capacitance(CASE.read_text().splitlines(), ["xref_gate"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a capacitance"):
        wiring.net_capacitance(["C0 a b 4x5f"], ["a"])


def test_script_prints_figures_and_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.wiring", str(CASE), "gate_ref_ff=xref_xfollower_gate"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "gate_ref_ff = 52"
    done = subprocess.run([sys.executable, "-m", "measure.wiring", str(tmp_path / "absent.spice"), "a=b"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "measurement failed" in done.stderr
