# ---------------------------------------------------------------------------
# test_dip.py  bias recovery after supply dips on known signals
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from measure import dip
from measure.raw import MeasureError

TAU = 0.5e-6
IREF = 10e-6
VB = 1.4
DIP_FIGURES = [("recover", "us"), ("env_ref", "mv"), ("env_fb", "mv")]


def supply_back(k):
    return dip.starts()[k] + 2 * dip.EDGE + dip.LOW


def bias_dips(iref_delays, vb_delays=None, iref_finals=None, stop=dip.STOP, env_ref_mv=(1.0,) * 4, env_fb_mv=(1.0,) * 4):
    """I_REF and VB that drop to 0 at each dip and rise exponentially from their delays after the supply is back,
    and each ENV at VB plus its offset for the time after each dip."""
    t = np.arange(0, stop + 1e-12, 5e-9)
    vb_delays = iref_delays if vb_delays is None else vb_delays
    iref_finals = [IREF] * len(dip.LEVELS) if iref_finals is None else iref_finals

    def wave(delays, finals):
        y = np.zeros_like(t)
        begin = 2e-6
        ends = [*dip.starts(), np.inf]
        # start-up, then one recovery for each dip
        for k, end in enumerate(ends):
            final = finals[k - 1] if k else finals[0]
            since = begin if k == 0 else supply_back(k - 1) + delays[k - 1]
            inside = (t >= since) & (t < end)
            y[inside] = final * (1 - np.exp(-(t[inside] - since) / TAU))
        return y

    traces = {"scale": t, "iref": wave(iref_delays, iref_finals), "vb": wave(vb_delays, [VB] * len(dip.LEVELS))}
    segment = np.searchsorted(dip.starts(), t, side="right") - 1
    for channel, offsets in (("ref", env_ref_mv), ("fb", env_fb_mv)):
        traces[f"env_{channel}"] = traces["vb"] + np.array(offsets)[np.maximum(segment, 0)] * 1e-3
    return traces


def settle_us(delay):
    # a rise from 0 enters the 1 % band tau ln(100) after it begins
    return (delay + TAU * np.log(100)) * 1e6


def write_raw(path, traces, names=("iref", "vb", "env_ref", "env_fb")):
    writer = RawWrite(plot_name="Transient Analysis")
    writer.add_trace(Trace("time", traces["scale"]))
    for name in names:
        writer.add_trace(Trace(name, traces[name]))
    writer.save(str(path))
    return path


# ---- known answers

def test_recovery_known():
    figures = dip.analyse(bias_dips([1e-6] * 4))
    for level in dip.LEVELS:
        assert figures[dip.name(level)] == pytest.approx(settle_us(1e-6), rel=0.01)
    assert figures["recover_us"] == pytest.approx(settle_us(1e-6), rel=0.01)


def test_figure_names():
    assert [dip.name(level) for level in dip.LEVELS] == ["recover_2v0_us", "recover_1v5_us", "recover_1v0_us", "recover_0v5_us"]
    assert dip.name(1.0, "env_fb", "mv") == "env_fb_1v0_mv"


@pytest.mark.parametrize("delays", [(1e-6, 2e-6, 3e-6, 6e-6), (6e-6, 3e-6, 2e-6, 1e-6), (1e-6, 6e-6, 2e-6, 3e-6)])
def test_worst_dip_is_reported(delays):
    figures = dip.analyse(bias_dips(delays))
    for level, delay in zip(dip.LEVELS, delays):
        assert figures[dip.name(level)] == pytest.approx(settle_us(delay), rel=0.01)
    assert figures["recover_us"] == pytest.approx(settle_us(6e-6), rel=0.01)


@pytest.mark.parametrize("slow", ["iref", "vb"])
def test_later_of_iref_and_vb(slow):
    fast, late = [1e-6] * 4, [1e-6, 1e-6, 5e-6, 1e-6]
    delays = {"iref_delays": late, "vb_delays": fast} if slow == "iref" else {"iref_delays": fast, "vb_delays": late}
    figures = dip.analyse(bias_dips(**delays))
    assert figures["recover_1v0_us"] == pytest.approx(settle_us(5e-6), rel=0.01)
    assert figures["recover_us"] == pytest.approx(settle_us(5e-6), rel=0.01)


def test_post_script_prints_figures(tmp_path):
    path = write_raw(tmp_path / "dip.raw", bias_dips([1e-6] * 4))
    done = subprocess.run([sys.executable, "-m", "measure.dip", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["recover_us"]) == pytest.approx(settle_us(1e-6), rel=0.01)
    names = [dip.name(level, figure, unit) for level in dip.LEVELS for figure, unit in DIP_FIGURES]
    assert set(printed) == {"recover_us", "env_ref_mv", "env_fb_mv", *names}


@pytest.mark.parametrize("stuck", ["ref", "fb"])
def test_envelope_after_each_dip(stuck):
    # one channel ends the 1.0 V dip at VSS, the other sits a few mV off VB
    offsets = {"ref": [2.0, -3.0, 1.0, 0.5], "fb": [2.0, -3.0, 1.0, 0.5]}
    offsets[stuck][2] = -VB * 1e3
    figures = dip.analyse(bias_dips([1e-6] * 4, env_ref_mv=offsets["ref"], env_fb_mv=offsets["fb"]))
    other = "fb" if stuck == "ref" else "ref"
    for level, expected in zip(dip.LEVELS, offsets[stuck]):
        assert figures[dip.name(level, f"env_{stuck}", "mv")] == pytest.approx(expected, rel=1e-6)
    assert figures[f"env_{stuck}_mv"] == pytest.approx(-1400, rel=1e-6)
    assert figures[f"env_{other}_mv"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("offsets", [(4.0, -1.0, 0.0, 2.0), (2.0, 0.0, -1.0, 4.0), (-4.0, 1.0, 0.0, 2.0)])
def test_envelope_worst_dip_keeps_its_sign(offsets):
    figures = dip.analyse(bias_dips([1e-6] * 4, env_ref_mv=offsets, env_fb_mv=offsets[::-1]))
    assert figures["env_ref_mv"] == pytest.approx(max(offsets, key=abs), rel=1e-6)
    assert figures["env_fb_mv"] == pytest.approx(max(offsets, key=abs), rel=1e-6)


# ---- failures

def test_dead_reference_after_a_dip_fails():
    # stuck at leakage after the third dip, which also looks settled
    traces = bias_dips([1e-6] * 4, iref_finals=[IREF, IREF, 50e-9, 50e-9])
    with pytest.raises(MeasureError, match="dip to 1 V.*did not start"):
        dip.analyse(traces)


def test_reference_still_rising_before_the_next_dip_fails():
    with pytest.raises(MeasureError, match="dip to 1.5 V.*still"):
        dip.analyse(bias_dips([1e-6, 38e-6, 1e-6, 1e-6]))


@pytest.mark.parametrize("stop", [150e-6, dip.STOP - 0.5e-6])
def test_record_stopping_early_fails(stop):
    with pytest.raises(MeasureError, match="dip to 0.5 V.*record stops"):
        dip.analyse(bias_dips([1e-6] * 4, stop=stop))


@pytest.mark.parametrize("names, missing", [(("iref",), "vb"), (("iref", "vb", "env_ref"), "env_fb")])
def test_missing_trace_fails(tmp_path, names, missing):
    path = write_raw(tmp_path / "dip.raw", bias_dips([1e-6] * 4), names=names)
    with pytest.raises(MeasureError, match=f"no trace {missing}"):
        dip.main([str(path)])
    done = subprocess.run([sys.executable, "-m", "measure.dip", str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "recover_us" not in done.stdout
