# ---------------------------------------------------------------------------
# test_dynamics.py  settling, ripple and start-up on known signals
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest
from spicelib import RawWrite, Trace

from measure import dynamics, raw, startup, step
from measure.raw import MeasureError

TAU = 100e-9


def test_rc_step_settles_in_tau_ln100(ngspice):
    traces = raw.load(ngspice("rc_step.cir", "rawfile")["rawfile"], ["v(amp_ref)", "v(err)"])
    figures = step.analyse(traces)
    assert figures["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=0.02)
    assert figures["step_mv"] == pytest.approx(500, rel=1e-3)
    assert figures["ripple_mvpp"] < 0.1


def synthetic_step(sign=1.0, ripple=0.0, stop=2e-6):
    t = np.arange(0, stop, 0.2e-9)
    step_time = 0.5e-6
    amp = np.where(t < step_time, 0.1, 0.6)
    err = 1.5 + sign * 0.5 * np.where(t < step_time, 0, 1 - np.exp(-(t - step_time) / TAU))
    err = err + ripple / 2 * np.sin(2 * np.pi * 835e6 * t)
    return {"scale": t, "v(amp_ref)": amp, "v(err)": err}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_falling_step_settles_alike(sign):
    figures = step.analyse(synthetic_step(sign))
    assert figures["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=0.01)
    assert figures["step_mv"] == pytest.approx(sign * 500, rel=1e-3)


def test_ripple_is_peak_to_peak():
    figures = step.analyse(synthetic_step(ripple=3e-3))
    assert figures["ripple_mvpp"] == pytest.approx(3.0, rel=0.02)


def test_step_record_too_short_fails():
    with pytest.raises(MeasureError):
        step.analyse(synthetic_step(stop=0.8e-6))


def test_supply_crossing_from_stimulus():
    assert dynamics.supply_crossing(1e-6, 100e-6, 3.6) == pytest.approx(1e-6 + 100e-6 * 3.0 / 3.6)
    # a supply that ends exactly at 3.0 V reaches it at the end of its ramp
    assert dynamics.supply_crossing(1e-6, 100e-6, 3.0) == pytest.approx(101e-6)
    with pytest.raises(MeasureError):
        dynamics.supply_crossing(1e-6, 100e-6, 2.9)


def bias_start(delay_iref, delay_vb, final=10e-6, stop=20e-6, tau=0.5e-6):
    """Reference current and VB that rise exponentially after their delays from t = 0."""
    t = np.arange(0, stop, 5e-9)

    def rise(delay, level):
        return np.where(t < delay, 0.0, level * (1 - np.exp(-(t - delay) / tau)))

    return {"scale": t, "iref": rise(delay_iref, final), "vb": rise(delay_vb, 1.4)}


def test_startup_time_known():
    # 1% band: delay + tau ln(100) after t = 0, the crossing
    figures = startup.analyse(bias_start(1e-6, 1e-6), crossing=0.0, ramp_end=0.0)
    assert figures["startup_us"] == pytest.approx(1 + 0.5 * np.log(100), rel=0.01)
    assert figures["iref_ua"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("delays", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_startup_takes_the_later_of_iref_and_vb(delays):
    figures = startup.analyse(bias_start(*delays), crossing=0.0, ramp_end=0.0)
    assert figures["startup_us"] == pytest.approx(4 + 0.5 * np.log(100), rel=0.01)


def test_startup_floors_at_zero():
    figures = startup.analyse(bias_start(0, 0), crossing=8e-6, ramp_end=8e-6)
    assert figures["startup_us"] == 0


def test_startup_supply_ending_at_3v0():
    crossing = dynamics.supply_crossing(2e-6, 1e-6, 3.0)
    figures = startup.analyse(bias_start(3e-6, 3e-6), crossing, ramp_end=3e-6)
    assert figures["startup_us"] == pytest.approx(0.5 * np.log(100), rel=0.01)


def test_startup_record_ending_before_the_ramp_fails():
    with pytest.raises(MeasureError, match="before the ramp ends"):
        startup.analyse(bias_start(1e-6, 1e-6, stop=20e-6), crossing=15e-6, ramp_end=25e-6)


def test_startup_dead_reference_fails():
    # a reference stuck at leakage settles at once, and must still fail
    traces = bias_start(0, 0, final=50e-9)
    with pytest.raises(MeasureError, match="did not start"):
        startup.analyse(traces, crossing=1e-6, ramp_end=1e-6)


def test_startup_still_moving_fails():
    traces = bias_start(0, 0)
    traces["iref"] = 10e-6 * traces["scale"] / traces["scale"][-1]
    with pytest.raises(MeasureError, match="still"):
        startup.analyse(traces, crossing=0.0, ramp_end=0.0)


# ---- ENV after the start

def with_envelopes(traces, ref_mv, fb_mv):
    """ENV of each channel at VB plus a constant, after the bias has started."""
    traces["env_ref"] = traces["vb"] + ref_mv * 1e-3
    traces["env_fb"] = traces["vb"] + fb_mv * 1e-3
    return traces


def test_envelopes_known():
    traces = with_envelopes(bias_start(1e-6, 1e-6), 3.0, -2.0)
    figures = startup.envelopes(traces, traces["scale"][-1])
    assert figures == {"env_ref_mv": pytest.approx(3.0, rel=1e-6), "env_fb_mv": pytest.approx(-2.0, rel=1e-6)}


@pytest.mark.parametrize("stuck", ["ref", "fb"])
def test_envelope_stuck_at_vss_is_reported_on_its_channel(stuck):
    traces = with_envelopes(bias_start(1e-6, 1e-6), 2.0, 2.0)
    traces[f"env_{stuck}"] = np.zeros_like(traces["scale"])
    figures = startup.envelopes(traces, traces["scale"][-1])
    other = "fb" if stuck == "ref" else "ref"
    assert figures[f"env_{stuck}_mv"] == pytest.approx(-1400, rel=1e-6)
    assert figures[f"env_{other}_mv"] == pytest.approx(2.0, rel=1e-6)


def test_envelope_at_the_rail_reads_positive():
    traces = with_envelopes(bias_start(1e-6, 1e-6), 0.0, 0.0)
    traces["env_fb"] = np.full_like(traces["scale"], 3.3)
    assert startup.envelopes(traces, traces["scale"][-1])["env_fb_mv"] == pytest.approx(1900, rel=1e-6)


def test_envelope_is_the_mean_of_the_last_microsecond():
    # ENV settles from VSS to VB + 5 mV at 12 us; the mean of the last microsecond sees only the end
    traces = with_envelopes(bias_start(1e-6, 1e-6), 5.0, 5.0)
    late = traces["scale"] < 12e-6
    traces["env_ref"][late] = 0.0
    figures = startup.envelopes(traces, traces["scale"][-1])
    assert figures["env_ref_mv"] == pytest.approx(5.0, rel=1e-6)
    assert startup.envelopes(traces, 12.5e-6)["env_ref_mv"] == pytest.approx((0.5 * -1400 + 0.5 * 5.0), rel=1e-2)


def test_envelope_missing_fails():
    traces = bias_start(1e-6, 1e-6)
    traces["env_ref"] = traces["vb"]
    with pytest.raises(MeasureError, match="no env_fb"):
        startup.envelopes(traces, traces["scale"][-1])


def run_startup(path, traces, names, *options):
    """Post script of the startup bench on a raw file that holds only `names`."""
    writer = RawWrite(plot_name="Transient Analysis")
    writer.add_trace(Trace("time", traces["scale"]))
    for name in names:
        writer.add_trace(Trace(name, traces[name]))
    writer.save(str(path))
    return subprocess.run([sys.executable, "-m", "measure.startup", str(path), "--start-us", "0", *options],
                          capture_output=True, text=True)


def test_startup_post_script_needs_both_envelopes(tmp_path):
    traces = with_envelopes(bias_start(1e-6, 1e-6), 1.0, 1.0)
    traces["err"] = np.full_like(traces["scale"], 1.5)
    for names, passes in [(startup.TRACES, True), (["iref", "vb", "err", "env_ref"], False)]:
        done = run_startup(tmp_path / f"startup_{len(names)}.raw", traces, names)
        assert (done.returncode == 0) == passes, done.stderr
        printed = dict(line.split(" = ") for line in done.stdout.splitlines())
        if passes:
            assert float(printed["env_ref_mv"]) == pytest.approx(1.0, rel=1e-4)
            assert float(printed["env_fb_mv"]) == pytest.approx(1.0, rel=1e-4)
        else:
            assert "no trace env_fb" in done.stderr
            assert "env_ref_mv" not in printed


# ---- X against X0 after the start

def with_hold_nodes(traces, ref_mv, fb_mv, x0=0.75):
    traces["x0"] = np.full_like(traces["scale"], x0)
    traces["x_ref"] = traces["x0"] + ref_mv * 1e-3
    traces["x_fb"] = traces["x0"] + fb_mv * 1e-3
    return traces


@pytest.mark.parametrize("ref_mv, fb_mv", [(1.5, -0.5), (-0.5, 1.5)])
def test_hold_nodes_known_in_both_orders(ref_mv, fb_mv):
    traces = with_hold_nodes(bias_start(1e-6, 1e-6), ref_mv, fb_mv)
    figures = startup.hold_nodes(traces, traces["scale"][-1])
    assert figures == {"x_ref_x0_mv": pytest.approx(ref_mv, rel=1e-6), "x_fb_x0_mv": pytest.approx(fb_mv, rel=1e-6)}


def test_x0_below_x_reads_positive():
    # the first build's X0 sat 31 mV below X, which must read +31 mV and not -31
    traces = with_hold_nodes(bias_start(1e-6, 1e-6), 31.0, 31.0)
    assert startup.hold_nodes(traces, traces["scale"][-1])["x_ref_x0_mv"] == pytest.approx(31.0, rel=1e-6)


def test_hold_node_missing_fails():
    traces = with_hold_nodes(bias_start(1e-6, 1e-6), 0.0, 0.0)
    del traces["x0"]
    with pytest.raises(MeasureError, match="no x0"):
        startup.hold_nodes(traces, traces["scale"][-1])


def test_startup_post_script_with_hold_needs_x0(tmp_path):
    traces = with_hold_nodes(with_envelopes(bias_start(1e-6, 1e-6), 1.0, 1.0), 2.0, -1.0)
    traces["err"] = np.full_like(traces["scale"], 1.5)
    for names, passes in [(startup.TRACES + startup.HOLD_TRACES, True), (startup.TRACES + ["x_ref", "x_fb"], False)]:
        done = run_startup(tmp_path / f"startup_hold_{len(names)}.raw", traces, names, "--hold")
        assert (done.returncode == 0) == passes, done.stderr
        printed = dict(line.split(" = ") for line in done.stdout.splitlines())
        if passes:
            assert float(printed["x_ref_x0_mv"]) == pytest.approx(2.0, rel=1e-4)
            assert float(printed["x_fb_x0_mv"]) == pytest.approx(-1.0, rel=1e-4)
        else:
            assert "no trace x0" in done.stderr
