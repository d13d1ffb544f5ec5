# ---------------------------------------------------------------------------
# test_am.py  AM tracking, agreement and the model fit
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import am, fit, raw
from measure.raw import MeasureError

CARRIER = 835e6
SQUARE_TAU = 1 / (2 * np.pi * 100e6)
CHAR = ["v(amp_ref)", "v(amp_fb)", "v(rfs_ref)", "v(rfs_fb)", "v(rf_ref)", "v(rf_fb)",
        "v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)", "i(vsup)"]


def am_record(depth=0.5, gain=0.78, delay=20e-9, rate=1e6, stop=2e-6):
    t = np.linspace(0, stop, 20001)
    drive = 0.3 * (1 + depth * np.sin(2 * np.pi * rate * t))
    response = 1.5 + gain * 0.3 * depth * np.sin(2 * np.pi * rate * (t - delay))
    return t, drive, response


# ---------------------------------------------------------------- tones

def test_phasor_amplitude_and_phase():
    t = np.linspace(0, 1e-6, 5001)
    tone = am.phasor(t, 0.2 * np.cos(2 * np.pi * 5e6 * t - 0.3), 5e6, 0.1e-6, 0.9e-6)
    assert abs(tone) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(tone) == pytest.approx(-0.3, abs=1e-3)


def test_phasor_needs_a_whole_period():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="no whole period"):
        am.phasor(t, np.sin(2 * np.pi * 1e6 * t), 1e6, 0.5e-6, 1e-6)


# ---------------------------------------------------------------- tracking

def test_track_known_depth_gain_and_delay():
    t, drive, response = am_record()
    tracked = am.track(t, drive, response, 1e6, 1e-6)
    assert tracked["depth"] == pytest.approx(0.5, rel=1e-3)
    assert tracked["gain"] == pytest.approx(0.78, rel=1e-3)
    assert tracked["delay"] == pytest.approx(20e-9, abs=0.2e-9)


def test_track_catches_a_factor_of_two():
    t, drive, response = am_record(depth=0.25, gain=1.56)
    tracked = am.track(t, drive, response, 1e6, 1e-6)
    assert tracked["depth"] == pytest.approx(0.25, rel=1e-3)
    assert tracked["gain"] == pytest.approx(1.56, rel=1e-3)


def test_track_inverted_response_gives_negative_gain():
    t, drive, response = am_record(gain=-0.78)
    tracked = am.track(t, drive, response, 1e6, 1e-6)
    assert tracked["gain"] == pytest.approx(-0.78, rel=1e-3)
    assert tracked["delay"] == pytest.approx(20e-9, abs=0.2e-9)


def test_track_refuses_an_unmodulated_drive():
    t, _, response = am_record()
    with pytest.raises(MeasureError, match="no modulation"):
        am.track(t, np.full_like(t, 0.3), response, 1e6, 1e-6)


def test_track_refuses_a_short_record():
    t, drive, response = am_record(stop=1.5e-6)
    with pytest.raises(MeasureError, match="no whole envelope period"):
        am.track(t, drive, response, 1e6, 1e-6)


# ---------------------------------------------------------------- agreement

@pytest.mark.parametrize("first, second", [(0.2e-6, 1.6e-6), (1.6e-6, 0.2e-6)])
def test_agreement_takes_the_largest_after_the_start(first, second):
    t = np.linspace(0, 2e-6, 2001)
    model = np.full_like(t, 1.5)
    transistors = model.copy()
    transistors[np.argmin(abs(t - first))] += 0.010
    transistors[np.argmin(abs(t - second))] -= 0.003
    expected = 0.003 if first < 1e-6 else 0.010
    assert am.agreement(t, model, transistors, 1e-6) == pytest.approx(expected)


def test_agreement_refuses_an_empty_window():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="nothing to compare"):
        am.agreement(t, t, t, 2e-6)


# ---------------------------------------------------------------- fit

@pytest.fixture(scope="module")
def char_raw(tmp_path_factory):
    import shutil
    import subprocess
    from pathlib import Path
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("char")
    path = folder / "char.raw"
    deck = Path(__file__).parent / "cases" / "model_char_synthetic.cir"
    done = subprocess.run(["ngspice", "-b", f"-Drawfile={path}", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and path.exists(), done.stdout + done.stderr
    return path


def ideal_probe(plateaus, transitions, divider, delay):
    """The record that the model with a unit static curve would give: each plateau at the detected
    pin amplitude, and every transition behind its drive by the squarer's delay."""
    probe_plateaus = [{**point, **{channel: {**point[channel], "env": point[channel]["amp"] * divider} for channel in fit.CHANNELS}}
                      for point in plateaus]
    probe_transitions = [{**{channel: (step[channel][0], delay) for channel in fit.CHANNELS}, "diff": 0.0} for step in transitions]
    return probe_plateaus, probe_transitions


@pytest.fixture(scope="module")
def characterised(char_raw):
    return fit.characterise(raw.load(char_raw, CHAR), CARRIER, 50.0)


@pytest.fixture(scope="module")
def fitted(characterised):
    plateaus, transitions = characterised
    g_in, c_in = fit.input_load(plateaus, CARRIER)
    divider = abs(1 / (1 + 50 * complex(g_in, 2 * np.pi * CARRIER * c_in)))
    return fit.fit(plateaus, transitions, *ideal_probe(plateaus, transitions, divider, 2 * SQUARE_TAU), CARRIER)


def test_fit_input_load(fitted):
    assert fitted["c_in"] == pytest.approx(0.78e-12, rel=0.01)
    assert fitted["g_in"] == pytest.approx(0.5e-3, rel=0.02)


def test_fit_static_curve(fitted):
    divider = abs(1 / (1 + 50 * complex(fitted["g_in"], 2 * np.pi * CARRIER * fitted["c_in"])))
    for channel in fit.CHANNELS:
        curve = [fitted[f"{channel}_e{power}"] for power in range(4)]
        for amplitude in (0.1, 0.35, 0.6):
            level = sum(c * (amplitude * divider) ** k for k, c in enumerate(curve))
            assert level == pytest.approx(1.2 + 0.8 * amplitude + 0.2 * amplitude**2, abs=0.3e-3)


def test_fit_poles_by_channel(fitted):
    assert fitted["ref_tau"] + 2 * SQUARE_TAU == pytest.approx(15e-9, rel=0.02)
    assert fitted["fb_tau"] + 2 * SQUARE_TAU == pytest.approx(20e-9, rel=0.02)
    assert fitted["diff_tau"] == pytest.approx(17e-9, rel=0.02)


def test_fit_difference_amplifier_and_supply(fitted):
    assert fitted["diff_gain"] == pytest.approx(0.95, rel=1e-3)
    assert fitted["diff_offset"] == pytest.approx(2e-3, abs=0.05e-3)
    assert fitted["idd"] == pytest.approx(0.8e-3, rel=1e-3)


def test_fit_ripple(fitted):
    # ENV carries 0.001 of the pin's carrier
    assert fitted["ref_ripple"] == pytest.approx(1e-3, rel=0.05)
    assert fitted["fb_ripple"] == pytest.approx(1e-3, rel=0.05)


def test_fit_refuses_crossed_channels(char_raw):
    traces = raw.load(char_raw, CHAR)
    traces["v(env_ref)"], traces["v(env_fb)"] = traces["v(env_fb)"], traces["v(env_ref)"]
    plateaus, transitions = fit.characterise(traces, CARRIER, 50.0)
    with pytest.raises(MeasureError, match="channels are crossed"):
        fit.fit(plateaus, transitions, *ideal_probe(plateaus, transitions, 0.95, 2 * SQUARE_TAU), CARRIER)


def test_fit_refuses_a_probe_of_another_record(characterised):
    plateaus, transitions = characterised
    probe_plateaus, probe_transitions = ideal_probe(plateaus, transitions, 0.95, 2 * SQUARE_TAU)
    with pytest.raises(MeasureError, match="does not match"):
        fit.fit(plateaus, transitions, probe_plateaus[:-1], probe_transitions, CARRIER)


def test_fit_needs_five_plateaus(char_raw):
    traces = raw.load(char_raw, CHAR)
    keep = traces["scale"] < 0.9e-6
    cut = {name: values[keep] for name, values in traces.items()}
    with pytest.raises(MeasureError, match="fewer than the 5"):
        fit.characterise(cut, CARRIER, 50.0)


@pytest.mark.parametrize("keep", [0.9, 0.3])
def test_fit_refuses_a_truncated_record(tmp_path, char_raw, keep):
    data = char_raw.read_bytes()
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(MeasureError):
        fit.characterise(raw.load(damaged, CHAR), CARRIER, 50.0)


def test_fit_refuses_a_garbled_record(tmp_path, char_raw):
    data = bytearray(char_raw.read_bytes())
    data[:60] = b"\x00\xff" * 30
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(bytes(data))
    with pytest.raises(MeasureError):
        fit.characterise(raw.load(damaged, CHAR), CARRIER, 50.0)
