# ---------------------------------------------------------------------------
# test_transfer.py  gain, linearity and systematic ERR on known signals
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import function, headroom, linearity, staircase
from measure.raw import MeasureError

VCM = 1.5


def staircase_traces(env_ref, env_fb, err_offsets, amplitudes=(0.1, 0.2, 0.3, 0.4, 0.5, 0.6), dwell=0.4e-6):
    t = np.arange(0, dwell * len(amplitudes), 0.5e-9)
    index = np.minimum((t // dwell).astype(int), len(amplitudes) - 1)
    amp = np.array(amplitudes)[index]
    return {"scale": t, "v(amp_ref)": amp, "v(amp_fb)": amp.copy(), "v(env_ref)": env_ref(amp),
            "v(env_fb)": env_fb(amp), "v(err)": VCM + np.array(err_offsets)[index], "v(vcm)": np.full_like(t, VCM)}


def test_line_fit_known_curvature():
    # y = 1.4 + 0.9 a + 0.05 a^2 on 0.1 to 0.6: slope 0.935, worst residual 0.05 / 30
    amplitudes = np.arange(1, 7) / 10
    deviation, slope = linearity.deviation_pct(amplitudes, 1.4 + 0.9 * amplitudes + 0.05 * amplitudes**2)
    assert slope == pytest.approx(0.935)
    assert deviation == pytest.approx(0.05 / 30 / 0.935 / 0.5 * 100, rel=1e-6)


def test_line_fit_needs_a_detecting_slope():
    with pytest.raises(MeasureError):
        linearity.deviation_pct([0.1, 0.2, 0.3], [1.0, 0.9, 0.8])


@pytest.mark.parametrize("order", [1, -1])
def test_staircase_worst_channel_and_worst_err(order):
    curved = lambda a: 1.4 + 0.9 * a + 0.05 * a**2
    straight = lambda a: 1.4 + 0.9 * a
    offsets = [0.003, -0.001, 0.0, 0.001, -0.004, 0.002][::order]
    first, second = (curved, straight)[::order]
    figures = staircase.analyse(staircase_traces(first, second, offsets))
    assert figures["sys_mv"] == pytest.approx(4.0, rel=1e-6)
    expected = 0.05 / 30 / 0.935 / 0.5 * 100
    assert figures["lin_ref_pct" if order == 1 else "lin_fb_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["lin_fb_pct" if order == 1 else "lin_ref_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lower", ["ref", "fb"])
def test_staircase_hold_nodes_take_the_worst_end(lower):
    traces = staircase_traces(lambda a: 1.4 + a, lambda a: 1.4 + a, [0] * 6)
    amp = traces["v(amp_ref)"]
    traces["node_x_ref"] = (0.49 if lower == "ref" else 0.5) + amp / 1.3
    traces["node_x_fb"] = (0.49 if lower == "fb" else 0.5) + amp / 1.3
    traces["node_vb"] = 1.4 - 0.01 * amp
    figures = staircase.analyse(traces)
    assert figures["x_min_v"] == pytest.approx(0.49 + 0.1 / 1.3, rel=1e-6)
    assert figures["vb_v"] == pytest.approx(1.4 - 0.001, rel=1e-6)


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


def test_staircase_unequal_inputs_fail():
    traces = staircase_traces(lambda a: 1.4 + a, lambda a: 1.4 + a, [0] * 6)
    traces["v(amp_fb)"] = traces["v(amp_fb)"] + 0.01
    with pytest.raises(MeasureError, match="inputs differ"):
        staircase.analyse(traces)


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


@pytest.mark.parametrize("order", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_model_linearity_takes_the_worst_corner(order):
    values = {"slow_cold": 0.98, "fast_hot": 1.75}
    results = {corner: {"lin_ref_pct": values[corner]} for corner in order}
    results["tt"] = {"lin_ref_pct": 1.29}
    assert linearity.worst(results, "lin_ref_pct") == ("fast_hot", 1.75)


def test_model_linearity_missing_figure_fails():
    with pytest.raises(MeasureError, match="no lin_fb_pct at tt"):
        linearity.worst({"tt": {"lin_ref_pct": 1.0}}, "lin_fb_pct")
