# ---------------------------------------------------------------------------
# test_fringe.py  device fringe restored on the extracted core
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from measure.raw import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("fringe", ROOT / "benches" / "fringe.py")
fringe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fringe)

CORE = """\
* core, extracted by Magic
.subckt core VDD VSS RF_REF X_REF
X0 VDD gate X_REF VSS sg13_hv_nmos ad=9.5p pd=50.38u as=17p ps=0.10068m w=50u l=0.5u pre_layout=0
X1 X_REF gate VDD VSS sg13_hv_nmos ad=17p pd=0.10068m as=9.5p ps=50.38u w=50u l=0.5u
+ pre_layout=0
X2 VDD VBP stail VDD sg13_hv_pmos ad=8.5p pd=50.68u as=4.75p ps=25.38u w=25u l=4u pre_layout=0
X3 gate RF_REF cap_cmim w=36.5u l=36.5u
X4 VB gate VSS rhigh l=4.2u w=2u b=0
C0 gate VSS 12.5f
.ends core
"""

BIAS = """\
.subckt bias VDD VSS VB
xvm1 VB VB VBS VSS sg13_hv_nmos w=100u l=0.5u ng=2 pre_layout=0
.ends bias
"""


def restore(tmp_path, text):
    source, copy = tmp_path / "cells.spice", tmp_path / "cells_fringe.spice"
    source.write_text(text)
    return fringe.restore(source, copy), copy.read_text()


def test_every_mos_of_the_core_is_restored(tmp_path):
    count, text = restore(tmp_path, CORE + BIAS)
    assert count == 3
    core = text.split(".ends core")[0]
    assert "pre_layout=0" not in core
    assert core.count("pre_layout=1") == 3
    assert "+ pre_layout=1" in core


def test_other_blocks_and_devices_stay(tmp_path):
    _, text = restore(tmp_path, BIAS + CORE)
    assert "xvm1 VB VB VBS VSS sg13_hv_nmos w=100u l=0.5u ng=2 pre_layout=0" in text
    assert "X3 gate RF_REF cap_cmim w=36.5u l=36.5u" in text
    assert "C0 gate VSS 12.5f" in text


def test_schematic_core_fails(tmp_path):
    schematic = ".subckt core VDD VSS RF_REF X_REF\nxref VDD VSS RF_REF X_REF channel_open\n.ends core\n"
    with pytest.raises(MeasureError, match="no extracted core"):
        restore(tmp_path, schematic + BIAS)


def test_core_without_fringe_flag_fails(tmp_path):
    with pytest.raises(MeasureError, match="no extracted core"):
        restore(tmp_path, CORE.replace("pre_layout=0", "") + BIAS)


def test_partly_extracted_core_fails(tmp_path):
    partial = CORE.replace("w=25u l=4u pre_layout=0", "w=25u l=4u")
    with pytest.raises(MeasureError, match="only 2 of the 3"):
        restore(tmp_path, partial)


@pytest.mark.parametrize("text, message", [(BIAS, "no subcircuit core"), (CORE.replace(".ends core\n", ""), "no .ends")])
def test_missing_core_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        restore(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        fringe.restore(tmp_path / "absent.spice", tmp_path / "copy.spice")
