# ---------------------------------------------------------------------------
# test_polar.py  polar-loop tracking error and loop gain on known signals
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import polar, raw
from measure.raw import MeasureError

RATE = 1e6


def envelope(t, rate=RATE):
    return 0.3 + 0.15 * np.sin(2 * np.pi * rate * t)


def tracked(error, periods=4, rate=RATE, step=1e-9):
    t = np.arange(0, periods / rate + step / 2, step)
    reference = envelope(t, rate)
    return {"scale": t, "v(amp_ref)": reference, "v(amp_fb)": reference + error(t), "am_hz": np.full_like(t, rate)}


# ---- known tracking error from an ngspice raw file

@pytest.fixture
def known_raw(ngspice):
    return ngspice("polar_known.cir", "rawfile")["rawfile"]


def test_known_error_from_ngspice(known_raw):
    figures = polar.tracking(raw.load(known_raw, polar.SIGNALS))
    assert figures["peak_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["rms_pct"] == pytest.approx(100 * np.sqrt(9e-6 + 40.5e-6) / 0.3, rel=1e-3)
    assert figures["mean_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["high_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["low_pct"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["periods"] == 3


def test_command_line_prints_the_figures(known_raw):
    done = subprocess.run([sys.executable, "-m", "measure.polar", str(known_raw)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["peak_pct"]) == pytest.approx(4.0, rel=1e-3)
    assert float(printed["mean_pct"]) == pytest.approx(1.0, rel=1e-3)


# ---- worst excursion and worst period, in both orders

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_takes_the_larger_excursion(sign):
    figures = polar.tracking(tracked(lambda t: sign * (0.003 + 0.009 * np.sin(2 * np.pi * RATE * t + 0.7))))
    assert figures["peak_pct"] == pytest.approx(4.0, rel=1e-4)
    assert figures["high_pct"] == pytest.approx(4.0 if sign > 0 else 2.0, rel=1e-4)
    assert figures["low_pct"] == pytest.approx(-2.0 if sign > 0 else -4.0, rel=1e-4)
    assert figures["mean_pct"] == pytest.approx(sign * 1.0, rel=1e-4)


@pytest.mark.parametrize("sizes", [(0.012, 0.006), (0.006, 0.012)])
def test_peak_takes_the_worse_period(sizes):
    # the first period is start-up and is skipped, whatever it holds
    amplitudes = np.array([0.05, 0.002, *sizes])

    def error(t):
        period = np.minimum((t * RATE).astype(int), len(amplitudes) - 1)
        return amplitudes[period] * np.sin(2 * np.pi * RATE * t)

    figures = polar.tracking(tracked(error))
    assert figures["peak_pct"] == pytest.approx(0.012 / 0.3 * 100, rel=1e-4)
    assert figures["rms_pct"] == pytest.approx(100 / 0.3 * np.sqrt((0.002**2 + 0.012**2 + 0.006**2) / 6), rel=1e-4)


def test_only_whole_periods_count():
    # 3.5 periods: the window holds two, and the half period after them is left out
    traces = tracked(lambda t: 0.006 * (t > 3.2e-6) + 0.003 * np.sin(2 * np.pi * RATE * t), periods=3.5)
    figures = polar.tracking(traces)
    assert figures["periods"] == 2
    assert figures["peak_pct"] == pytest.approx(1.0, rel=1e-4)


def test_more_settling_periods_move_the_window():
    traces = tracked(lambda t: 0.03 * (t < 2e-6) * np.sin(2 * np.pi * RATE * t) + 0.003)
    assert polar.tracking(traces)["peak_pct"] == pytest.approx(11.0, rel=1e-3)
    assert polar.tracking(traces, settle=2)["peak_pct"] == pytest.approx(1.0, rel=1e-4)


# ---- bad input

@pytest.mark.parametrize("keep", [0.97, 0.5, 0.02])
def test_truncated_raw_fails(tmp_path, known_raw, keep):
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(known_raw.read_bytes()[: int(known_raw.stat().st_size * keep)])
    with pytest.raises(MeasureError):
        polar.tracking(raw.load(damaged, polar.SIGNALS))


def test_missing_raw_fails_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.polar", str(tmp_path / "absent.raw")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr
    assert "peak_pct" not in done.stdout


def test_first_period_must_be_skipped():
    with pytest.raises(MeasureError, match="first envelope period"):
        polar.tracking(tracked(lambda t: 0 * t), settle=0)


def test_record_without_a_whole_period_after_settling_fails():
    with pytest.raises(MeasureError, match="no whole envelope period"):
        polar.tracking(tracked(lambda t: 0 * t, periods=1.9))


def test_rate_that_does_not_match_the_drive_fails():
    traces = tracked(lambda t: 0 * t)
    traces["am_hz"] = np.full_like(traces["scale"], 1.3e6)
    with pytest.raises(MeasureError, match="does not match the drive"):
        polar.tracking(traces)


def test_rate_that_is_not_constant_fails():
    traces = tracked(lambda t: 0 * t)
    traces["am_hz"] = traces["am_hz"] * (1 + traces["scale"])
    with pytest.raises(MeasureError, match="am_hz"):
        polar.tracking(traces)


def test_amplitude_at_zero_fails():
    traces = tracked(lambda t: 0 * t)
    traces["v(amp_ref)"] = traces["v(amp_ref)"] - 0.2
    with pytest.raises(MeasureError, match="zero"):
        polar.tracking(traces)


# ---- margins of analytic loops

def test_margins_of_an_integrator_with_delay():
    # L = w0 / s exp(-s T): crossover f0, margin 90 - 360 f0 T degrees
    frequency = np.logspace(3, 9, 6001)
    s = 2j * np.pi * frequency
    crossover, margin = polar.margins(frequency, 2 * np.pi * 2e6 / s * np.exp(-s * 20e-9))
    assert crossover == pytest.approx(2e6, rel=1e-3)
    assert margin == pytest.approx(90 - 360 * 2e6 * 20e-9, abs=0.05)
    # the phase reaches -180 at 1 / 4T, where |L| = 4 f0 T
    margin_db = polar.gain_margin(frequency, 2 * np.pi * 2e6 / s * np.exp(-s * 20e-9))
    assert margin_db == pytest.approx(-20 * np.log10(4 * 2e6 * 20e-9), abs=0.02)


def test_margins_of_a_double_integrator_with_a_zero():
    # L = K (1 + s / wz) / s^2: the phase starts at -180 and the margin is atan(fc / fz)
    frequency = np.logspace(3, 9, 6001)
    s = 2j * np.pi * frequency
    wz, k = 2 * np.pi * 0.5e6, (2 * np.pi * 2e6) ** 2 / np.sqrt(1 + 16)
    crossover, margin = polar.margins(frequency, k * (1 + s / wz) / s**2)
    assert crossover == pytest.approx(2e6, rel=1e-3)
    assert margin == pytest.approx(np.degrees(np.arctan(4)), abs=0.05)


# ---- loop gain from a small step

def second_order_step(t, k, tau):
    """Step response of the closed loop of L = k / (s (1 + s tau)), underdamped."""
    natural = np.sqrt(k / tau)
    damping = 1 / (2 * np.sqrt(k * tau))
    ringing = natural * np.sqrt(1 - damping**2)
    decay = np.exp(-damping * natural * t)
    return np.where(t > 0, 1 - decay * (np.cos(ringing * t) + damping / np.sqrt(1 - damping**2) * np.sin(ringing * t)), 0)


def step_record(k, tau, ratio=0.99, size=5e-3, at=2e-6, ramp=1e-9, stop=5e-6, step=10e-12):
    t = np.arange(0, stop + step / 2, step)
    reference = 0.3 + size * np.clip((t - at) / ramp, 0, 1)
    # the response to the ramp is the step response averaged over the ramp
    count = int(round(ramp / step))
    response = np.convolve(second_order_step(t - at, k, tau), np.ones(count) / count)[: len(t)]
    return {"scale": t, "v(amp_ref)": reference, "v(amp_fb)": 0.301 + ratio * size * response}


@pytest.mark.parametrize("tau", [40e-9, 90e-9])
def test_step_recovers_a_known_loop(tau):
    crossover = 2e6
    k = 2 * np.pi * crossover * np.sqrt(1 + (2 * np.pi * crossover * tau) ** 2)
    figures = polar.step_loop(step_record(k, tau), 2e-6)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["margin_deg"] == pytest.approx(90 - np.degrees(np.arctan(2 * np.pi * crossover * tau)), abs=0.5)
    assert figures["dc_ratio"] == pytest.approx(0.99, rel=1e-3)


def test_step_that_keeps_ringing_fails():
    traces = step_record(2 * np.pi * 2e6, 40e-9)
    t = traces["scale"]
    traces["v(amp_fb)"] = traces["v(amp_fb)"] + 2e-3 * np.sin(2 * np.pi * 3e6 * t) * (t > 2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        polar.step_loop(traces, 2e-6)


def test_step_too_small_fails():
    with pytest.raises(MeasureError, match="too little"):
        polar.step_loop(step_record(2 * np.pi * 2e6, 40e-9, size=1e-5), 2e-6)
