# ---------------------------------------------------------------------------
# test_transfer.py  gain, linearity and systematic ERR on known signals
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import i0e
from spicelib import RawWrite, Trace

from measure import function, headroom, linearity, staircase
from measure.raw import MeasureError

VCM = 1.5
ELEVEN = tuple(np.linspace(0.1, 0.6, 11))

# weak-inversion peak detector: ENV = VB + Vpeak + n UT ln(exp(-a) I0(a)), a = Vpeak / (n UT)
N_UT = 0.035


def detector(amplitude):
    return 1.39 + amplitude + N_UT * np.log(i0e(np.asarray(amplitude) / N_UT))


def straight(amplitude):
    return 1.39 + 0.9 * np.asarray(amplitude)


def dense_pct(curve, lowest=0.1, highest=0.6):
    """Deviation of a curve from its least-squares line over 50,001 points, in % of the span."""
    amplitudes = np.linspace(lowest, highest, 50001)
    levels = curve(amplitudes)
    slope, offset = np.polyfit(amplitudes, levels, 1)
    return np.max(np.abs(levels - slope * amplitudes - offset)) / slope / (highest - lowest) * 100


def staircase_traces(env_ref, env_fb, err_offsets=None, amplitudes=ELEVEN, dwell=0.2e-6):
    t = np.arange(0, dwell * len(amplitudes), 0.5e-9)
    index = np.minimum((t // dwell).astype(int), len(amplitudes) - 1)
    amp = np.array(amplitudes)[index]
    offsets = np.zeros(len(amplitudes)) if err_offsets is None else np.array(err_offsets)
    return {"scale": t, "v(amp_ref)": amp, "v(amp_fb)": amp.copy(), "v(env_ref)": env_ref(amp),
            "v(env_fb)": env_fb(amp), "v(err)": VCM + offsets[index], "v(vcm)": np.full_like(t, VCM)}


def write_raw(path, traces, names=staircase.SIGNALS):
    writer = RawWrite(plot_name="Transient Analysis")
    writer.add_trace(Trace("time", traces["scale"]))
    for name in names:
        writer.add_trace(Trace(name, traces[name]))
    writer.save(str(path))
    return path


# ---- line fit

def test_line_fit_known_curvature():
    # y = 1.4 + 0.9 a + 0.05 a^2 on 0.1 to 0.6: slope 0.935, worst residual 0.05 / 30
    amplitudes = np.arange(1, 7) / 10
    deviation, slope = linearity.deviation_pct(amplitudes, 1.4 + 0.9 * amplitudes + 0.05 * amplitudes**2)
    assert slope == pytest.approx(0.935)
    assert deviation == pytest.approx(0.05 / 30 / 0.935 / 0.5 * 100, rel=1e-6)


def test_line_fit_needs_a_detecting_slope():
    with pytest.raises(MeasureError):
        linearity.deviation_pct([0.1, 0.2, 0.3], [1.0, 0.9, 0.8])


# ---- deviation over the continuum

def test_continuum_of_a_parabola():
    # c u^2 on u = -h to h lies 2 c h^2 / 3 from its line at both ends
    amplitudes = np.array(ELEVEN)
    deviation, slope = linearity.continuum_pct(amplitudes, 1.4 + 0.9 * amplitudes + 0.05 * (amplitudes - 0.35) ** 2)
    assert slope == pytest.approx(0.9, rel=1e-6)
    assert deviation == pytest.approx(2 / 3 * 0.05 * 0.25**2 / 0.9 / 0.5 * 100, abs=2e-3)


def test_continuum_of_the_detector_from_eleven_points():
    truth = dense_pct(detector)
    assert 1.2 < truth < 1.7
    deviation, slope = linearity.continuum_pct(ELEVEN, detector(np.array(ELEVEN)))
    assert deviation == pytest.approx(truth, abs=0.05)
    assert slope == pytest.approx(np.polyfit(np.linspace(0.1, 0.6, 501), detector(np.linspace(0.1, 0.6, 501)), 1)[0], rel=1e-3)


def test_six_points_of_the_detector_read_low():
    six = np.linspace(0.1, 0.6, 6)
    deviation, _ = linearity.continuum_pct(six, detector(six))
    eleven, _ = linearity.continuum_pct(ELEVEN, detector(np.array(ELEVEN)))
    assert deviation < dense_pct(detector) - 0.04
    assert deviation < eleven - 0.03


def test_continuum_ignores_the_order_and_sign_of_the_bend():
    amplitudes = np.array(ELEVEN)
    bend = 0.05 * (amplitudes - 0.35) ** 2
    upward, _ = linearity.continuum_pct(amplitudes, 1.4 + 0.9 * amplitudes + bend)
    downward, _ = linearity.continuum_pct(amplitudes[::-1], (1.4 + 0.9 * amplitudes - bend)[::-1])
    assert downward == pytest.approx(upward, rel=1e-9)


def test_continuum_refuses_a_falling_detector():
    with pytest.raises(MeasureError, match="does not detect"):
        linearity.continuum_pct(ELEVEN, 3.0 - detector(np.array(ELEVEN)))


@pytest.mark.parametrize("amplitudes", [(0.1, 0.2), (0.1, 0.2, 0.2, 0.3)])
def test_continuum_needs_three_distinct_amplitudes(amplitudes):
    with pytest.raises(MeasureError, match="distinct amplitudes"):
        linearity.continuum_pct(amplitudes, straight(amplitudes))


# ---- staircase

@pytest.mark.parametrize("order", [1, -1])
def test_staircase_worst_channel_and_worst_err(order):
    offsets = [0.003, -0.001, 0.0, 0.001, -0.004, 0.002, 0.0, 0.001, -0.002, 0.0, 0.001][::order]
    first, second = (detector, straight)[::order]
    figures = staircase.analyse(staircase_traces(first, second, offsets))
    assert figures["sys_mv"] == pytest.approx(4.0, rel=1e-6)
    curved, flat = ("lin_ref_pct", "lin_fb_pct")[::order]
    assert figures[curved] == pytest.approx(dense_pct(detector), abs=0.05)
    assert figures[flat] == pytest.approx(0, abs=1e-6)
    assert figures["slope_ref" if order == 1 else "slope_fb"] > 0.9


@pytest.mark.parametrize("lower", ["ref", "fb"])
def test_staircase_hold_nodes_take_the_worst_end(lower):
    traces = staircase_traces(straight, straight)
    amp = traces["v(amp_ref)"]
    traces["node_x_ref"] = (0.49 if lower == "ref" else 0.5) + amp / 1.3
    traces["node_x_fb"] = (0.49 if lower == "fb" else 0.5) + amp / 1.3
    traces["node_vb"] = 1.4 - 0.01 * amp
    figures = staircase.analyse(traces)
    assert figures["x_min_v"] == pytest.approx(0.49 + 0.1 / 1.3, rel=1e-6)
    assert figures["vb_v"] == pytest.approx(1.4 - 0.001, rel=1e-6)


@pytest.mark.parametrize("missing", [0, 4, 10])
def test_staircase_missing_plateau_fails(missing):
    amplitudes = [amplitude for k, amplitude in enumerate(ELEVEN) if k != missing]
    with pytest.raises(MeasureError, match="fewer than 11"):
        staircase.analyse(staircase_traces(detector, detector, amplitudes=amplitudes))


def test_staircase_short_of_the_range_fails():
    with pytest.raises(MeasureError, match="spans"):
        staircase.analyse(staircase_traces(detector, detector, amplitudes=tuple(np.linspace(0.1, 0.55, 11))))


def test_staircase_unequal_steps_fail():
    amplitudes = (0.1, 0.12, *np.linspace(0.15, 0.6, 10))
    with pytest.raises(MeasureError, match="not equal"):
        staircase.analyse(staircase_traces(detector, detector, amplitudes=amplitudes))


def test_staircase_unequal_inputs_fail():
    traces = staircase_traces(straight, straight)
    traces["v(amp_fb)"] = traces["v(amp_fb)"] + 0.01
    with pytest.raises(MeasureError, match="inputs differ"):
        staircase.analyse(traces)


def test_staircase_post_script_prints_figures(tmp_path):
    traces = staircase_traces(detector, straight)
    traces.update(node_x_ref=0.6 + traces["v(amp_ref)"] / 1.3, node_x_fb=0.6 + traces["v(amp_fb)"] / 1.3,
                  node_vb=np.full_like(traces["scale"], 1.39))
    path = write_raw(tmp_path / "staircase.raw", traces, [*staircase.SIGNALS, "node_x_ref", "node_x_fb", "node_vb"])
    done = subprocess.run([sys.executable, "-m", "measure.staircase", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert printed["lin_ref_pct"] == pytest.approx(dense_pct(detector), abs=0.05)
    assert printed["lin_fb_pct"] == pytest.approx(0, abs=1e-4)
    assert printed["vb_v"] == pytest.approx(1.39)


@pytest.mark.parametrize("damage", ["garbled", "truncated", "no node_vb"])
def test_staircase_bad_raw_fails(tmp_path, damage):
    traces = staircase_traces(detector, detector)
    traces.update(node_x_ref=traces["v(amp_ref)"], node_x_fb=traces["v(amp_fb)"], node_vb=traces["v(amp_ref)"])
    names = [*staircase.SIGNALS, "node_x_ref", "node_x_fb"] + ([] if damage == "no node_vb" else ["node_vb"])
    path = write_raw(tmp_path / "staircase.raw", traces, names)
    data = bytearray(path.read_bytes())
    if damage == "garbled":
        data[:40] = b"\x00\xff" * 20
    elif damage == "truncated":
        data = data[: len(data) * 2 // 3]
    path.write_bytes(bytes(data))
    done = subprocess.run([sys.executable, "-m", "measure.staircase", str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr
    assert "lin_ref_pct" not in done.stdout


# ---- headroom and function

def headroom_traces(dwell=0.4e-6):
    t = np.arange(0, 2 * dwell, 0.5e-9)
    amp = np.where(t < dwell, 0.1, 0.6)
    return {"scale": t, "v(amp_ref)": amp, "v(amp_fb)": amp.copy()}


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_takes_the_worst_margin_and_end(order):
    traces = headroom_traces()
    amp = traces["v(amp_ref)"]
    first, second = (0.2 - 0.1 * amp, 0.05 + 0.2 * amp)[::order]
    traces["margin_a"], traces["margin_b"] = first, second
    assert headroom.analyse(traces)["tail_margin_mv"] == pytest.approx(70, rel=1e-6)


def test_headroom_without_margins_fails():
    with pytest.raises(MeasureError, match="no margin_"):
        headroom.analyse(headroom_traces())


def test_headroom_single_level_fails():
    traces = headroom_traces()
    traces["v(amp_ref)"] = np.full_like(traces["scale"], 0.1)
    traces["v(amp_fb)"] = traces["v(amp_ref)"].copy()
    traces["margin_a"] = np.full_like(traces["scale"], 0.1)
    with pytest.raises(MeasureError, match="not two levels"):
        headroom.analyse(traces)


def function_traces(gain, swapped=False, dwell=1e-6):
    t = np.arange(0, 2 * dwell, 0.5e-9)
    first = t < dwell
    amp_ref, amp_fb = np.where(first, 0.6, 0.1), np.where(first, 0.1, 0.6)
    if swapped:
        amp_ref, amp_fb = amp_fb, amp_ref
    err = VCM + gain * (np.where(first, 0.6, 0.1) - np.where(first, 0.1, 0.6))
    return {"scale": t, "v(amp_ref)": amp_ref, "v(amp_fb)": amp_fb, "v(err)": err, "i(vsup)": np.full_like(t, -0.8e-3)}


def test_function_gain_and_current():
    figures = function.analyse(function_traces(0.9))
    assert figures["gain"] == pytest.approx(0.9)
    assert figures["idd_ma"] == pytest.approx(0.8)


def test_swapped_channels_flip_the_sign():
    assert function.analyse(function_traces(0.9, swapped=True))["gain"] == pytest.approx(-0.9)


# ---- model linearity over the corners

@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_model_linearity_takes_the_worst_corner(order):
    values = {"slow_cold": 0.98, "fast_hot": 1.75}
    results = {corner: {"lin_ref_pct": values[corner]} for corner in order}
    results["tt"] = {"lin_ref_pct": 1.29}
    assert linearity.worst(results, "lin_ref_pct") == ("fast_hot", 1.75)


def test_model_linearity_missing_figure_fails():
    with pytest.raises(MeasureError, match="no lin_fb_pct at tt"):
        linearity.worst({"tt": {"lin_ref_pct": 1.0}}, "lin_fb_pct")
