# ---------------------------------------------------------------------------
# test_records.py  datasheet record measurements on known signals
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import impedance, psrr, raw, slew
from measure.raw import MeasureError

FC = 835e6
PIN_TRACES = ["v(amp_ref)", "v(rf_ref)", "v(rf_fb)", "pin_ref", "pin_fb", "carrier_hz"]
SLEW_TRACES = ["v(amp_ref)", "v(env_ref)", "v(err)", "node_x_ref", "carrier_hz"]


def db(ratio):
    return 20 * np.log10(ratio)


# ---------------------------------------------------------------- supply rejection, AC

def ac_traces(err, freq=None):
    freq = np.logspace(4, 8, 161) if freq is None else freq
    supply = np.ones(len(freq), dtype=complex)
    env_ref = np.full(len(freq), 0.02 + 0j)
    return {"scale": freq, "v(vdd_pin)": supply, "v(err)": err(freq), "v(env_ref)": env_ref, "v(env_fb)": env_ref - 1e-3}


def test_ac_rejection_of_a_known_high_pass():
    # ERR = 1/1000 of the supply through a 1 MHz high-pass
    figures = psrr.ac_figures(ac_traces(lambda f: 1e-3 * (1j * f / 1e6) / (1 + 1j * f / 1e6)))
    for point in psrr.POINTS:
        expected = 60 + db(np.sqrt(1 + (1e6 / point) ** 2))
        assert figures[f"psrr_{psrr.label(point)}_db"] == pytest.approx(expected, abs=0.05)
    assert figures["env_1mhz_db"] == pytest.approx(db(50), abs=1e-6)
    assert figures["pair_1mhz_db"] == pytest.approx(60, abs=1e-6)
    assert figures["psrr_least_db"] == pytest.approx(60 + db(np.sqrt(1.01)), abs=1e-3)
    assert figures["psrr_least_mhz"] == pytest.approx(10, rel=1e-6)


def test_ac_rejection_is_supply_over_err():
    # ERR twice as large reads 6 dB worse, and a supply pin at half a volt 6 dB worse again
    traces = ac_traces(lambda f: np.full(len(f), 2e-3 + 0j))
    assert psrr.ac_figures(traces)["psrr_1mhz_db"] == pytest.approx(db(500), abs=1e-6)
    traces["v(vdd_pin)"] = traces["v(vdd_pin)"] / 2
    assert psrr.ac_figures(traces)["psrr_1mhz_db"] == pytest.approx(db(250), abs=1e-6)


@pytest.mark.parametrize("heights", [(1e-3, 0.5e-3), (0.5e-3, 1e-3)])
def test_ac_least_rejection_takes_the_larger_bump(heights):
    def err(freq):
        bumps = [height * np.exp(-(np.log10(freq / centre) / 0.05) ** 2) for height, centre in zip(heights, (0.2e6, 8e6))]
        return 1e-4 + sum(bumps) + 0j

    figures = psrr.ac_figures(ac_traces(err))
    assert figures["psrr_least_db"] == pytest.approx(db(1 / 1.1e-3), abs=0.05)
    assert figures["psrr_least_mhz"] == pytest.approx(0.2 if heights[0] > heights[1] else 8, rel=0.03)


def test_ac_point_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        psrr.ac_figures(ac_traces(lambda f: 1e-3 + 0 * f, freq=np.logspace(5.5, 8, 101)))


def test_ac_err_without_response_fails():
    with pytest.raises(MeasureError, match="no response"):
        psrr.ac_figures(ac_traces(lambda f: 0 * f + 0j))


# ---------------------------------------------------------------- supply rejection, tones

def tone_traces(err_low, err_high, ripple=10e-3, stop=1.3e-6, floor=0.0):
    t = np.arange(0, stop + 1e-12, 25e-12)
    supply = 3.3 + ripple * (np.sin(2 * np.pi * 1e6 * t) + np.sin(2 * np.pi * 10e6 * t))
    err = (1.5 + err_low * np.sin(2 * np.pi * 1e6 * t + 0.3) + err_high * np.cos(2 * np.pi * 10e6 * t)
           + 0.2e-3 * np.sin(2 * np.pi * FC * t) + 2e-3 * np.exp(-t / 25e-9) + 5e-6 * t / stop
           + floor * np.sin(2 * np.pi * 5e6 * t))
    return {"scale": t, "v(vdd_pin)": supply, "v(err)": err, "carrier_hz": np.full(len(t), FC)}


@pytest.mark.parametrize("levels", [(100e-6, 10e-6), (10e-6, 100e-6)])
def test_tone_rejection_keeps_each_tone_apart(levels):
    figures = psrr.tran_figures(tone_traces(*levels, floor=0.5e-6), ripple=10e-3)
    assert figures["err_1mhz_uv"] == pytest.approx(levels[0] * 1e6, rel=2e-3)
    assert figures["err_10mhz_uv"] == pytest.approx(levels[1] * 1e6, rel=2e-3)
    assert figures["psrr_tran_1mhz_db"] == pytest.approx(db(10e-3 / levels[0]), abs=0.02)
    assert figures["psrr_tran_10mhz_db"] == pytest.approx(db(10e-3 / levels[1]), abs=0.02)
    assert figures["err_floor_uv"] == pytest.approx(0.5, abs=0.02)


def test_quiet_bins_avoid_harmonics_and_products():
    assert psrr.quiet_bins((1e6, 10e6), 1e-6) == pytest.approx([4e6, 5e6, 6e6, 7e6])


def test_tone_run_from_ngspice(ngspice):
    folder = ngspice("records_supply.cir", "psrr_ac", "psrr_tran")["psrr_ac"].parent
    figures = psrr.main([str(folder), "--ripple", "0.01"])
    assert figures["psrr_1mhz_db"] == pytest.approx(40 + db(np.sqrt(1.01)), abs=0.01)
    assert figures["psrr_10mhz_db"] == pytest.approx(43.01, abs=0.01)
    assert figures["env_1mhz_db"] == pytest.approx(db(50), abs=0.01)
    assert figures["pair_1mhz_db"] == pytest.approx(60, abs=0.01)
    assert figures["psrr_tran_1mhz_db"] == pytest.approx(40 + db(np.sqrt(1.01)), abs=0.03)
    assert figures["psrr_tran_10mhz_db"] == pytest.approx(43.01, abs=0.03)
    assert figures["err_floor_uv"] == pytest.approx(2.0, abs=0.2)


def test_tone_missing_on_the_supply_fails():
    traces = tone_traces(100e-6, 10e-6, ripple=5e-3)
    with pytest.raises(MeasureError, match="not the 0.01 V tone"):
        psrr.tran_figures(traces, ripple=10e-3)


def test_tone_record_too_short_fails():
    with pytest.raises(MeasureError, match="less than one common period"):
        psrr.tran_figures(tone_traces(100e-6, 10e-6, stop=1.2e-6), ripple=10e-3)


def test_tone_run_missing_its_raw_fails(ngspice, tmp_path):
    folder = ngspice("records_supply.cir", "psrr_ac", "psrr_tran")["psrr_ac"].parent
    (folder / "psrr_tran.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.psrr", str(folder), "--ripple", "0.01"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such raw file" in done.stderr


# ---------------------------------------------------------------- pin impedance

def pin_traces(z_ref, z_fb, amp=0.35, stop=0.3e-6, freq=FC):
    t = np.arange(0, stop, 10e-12)
    traces = {"scale": t, "v(amp_ref)": np.full(len(t), amp), "carrier_hz": np.full(len(t), freq)}
    for pin, z in (("ref", z_ref), ("fb", z_fb)):
        current = amp / (50 + z)
        traces[f"pin_{pin}"] = np.real(current * np.exp(2j * np.pi * freq * t))
        traces[f"v(rf_{pin})"] = np.real(current * z * np.exp(2j * np.pi * freq * t))
    return traces


@pytest.mark.parametrize("z_ref, z_fb", [(20 - 19j, 8 + 30j), (8 + 30j, 20 - 19j)])
def test_pin_impedance_keeps_pins_and_signs(z_ref, z_fb):
    figures = impedance.analyse_pins(pin_traces(z_ref, z_fb))
    for pin, z in (("ref", z_ref), ("fb", z_fb)):
        assert figures[f"zin_{pin}_r_ohm"] == pytest.approx(z.real, rel=1e-4)
        assert figures[f"zin_{pin}_x_ohm"] == pytest.approx(z.imag, rel=1e-4)
        admittance = 1 / z
        assert figures[f"zin_{pin}_rp_ohm"] == pytest.approx(1 / admittance.real, rel=1e-4)
        assert figures[f"zin_{pin}_cp_pf"] == pytest.approx(admittance.imag / (2 * np.pi * FC) * 1e12, rel=1e-4)


def test_pin_impedance_from_ngspice(ngspice):
    traces = raw.load(ngspice("records_port.cir", "rawfile")["rawfile"], PIN_TRACES)
    figures = impedance.analyse_pins(traces)
    assert figures["carrier_mhz"] == pytest.approx(835)
    assert figures["zin_ref_r_ohm"] == pytest.approx(20, rel=2e-3)
    assert figures["zin_ref_x_ohm"] == pytest.approx(-1 / (2 * np.pi * FC * 10e-12), rel=2e-3)
    assert figures["zin_fb_rp_ohm"] == pytest.approx(100, rel=2e-3)
    assert figures["zin_fb_cp_pf"] == pytest.approx(2.0, rel=2e-3)


def test_pin_current_with_the_wrong_sign_fails():
    traces = pin_traces(20 - 19j, 20 - 19j)
    traces["pin_fb"] = -traces["pin_fb"]
    with pytest.raises(MeasureError, match="returns power"):
        impedance.analyse_pins(traces)


def test_pin_window_needs_a_whole_period():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="no whole period"):
        impedance.window(t, FC, 1e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        impedance.phasor(t, np.sin(2 * np.pi * FC * t), FC, 0, 0.9e-9)


def test_pin_garbled_carrier_trace_fails():
    traces = pin_traces(20 - 19j, 20 - 19j)
    traces["carrier_hz"][100:] = 800e6
    with pytest.raises(MeasureError, match="carrier_hz"):
        impedance.analyse_pins(traces)


def test_pin_truncated_raw_fails(ngspice, tmp_path):
    data = ngspice("records_port.cir", "rawfile")["rawfile"].read_bytes()
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(data[: len(data) * 3 // 4])
    done = subprocess.run([sys.executable, "-m", "measure.impedance", "pins", str(damaged)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr


# ---------------------------------------------------------------- source mismatch

Z_IN = 30 - 20j
SLOPE = 0.9


def source_run(source_z, amp=0.35, stop=0.3e-6):
    """A linear pin behind source_z, with ERR falling by SLOPE times the pin amplitude."""
    t = np.arange(0, stop, 10e-12)
    phase = np.exp(2j * np.pi * FC * t)
    current = amp / (source_z + Z_IN)
    nominal = abs(0.35 * Z_IN / (50 + Z_IN))
    err = 1.5 + 0.4e-3 - SLOPE * (abs(current * Z_IN) - nominal) + 0.1e-3 * np.sin(2 * np.pi * FC * t)
    return {"scale": t, "v(amp_fb)": np.full(len(t), amp), "v(rfs_fb)": np.real(amp * phase),
            "v(rf_fb_pin)": np.real(current * Z_IN * phase), "pin_fb": np.real(current * phase),
            "v(err)": err, "v(vcm)": np.full(len(t), 1.5), "carrier_hz": np.full(len(t), FC)}


def source_runs():
    return {"nominal": source_run(50), "gain": source_run(50, amp=0.325), "resistive": source_run(55), "reactive": source_run(50 + 5j)}


def test_source_shift_of_a_linear_pin():
    figures = impedance.analyse_source(source_runs())
    pin = lambda source_z: abs(0.35 * Z_IN / (source_z + Z_IN))
    resistive = -SLOPE * (pin(55) - pin(50)) * 1e3
    reactive = -SLOPE * (pin(50 + 5j) - pin(50)) * 1e3
    # a capacitive pin loses swing with more resistance and gains it with series inductance
    assert resistive > 5 and reactive < -1
    assert figures["shift_r_mv"] == pytest.approx(resistive, rel=1e-3)
    assert figures["shift_r_predicted_mv"] == pytest.approx(resistive, rel=1e-3)
    assert figures["shift_x_mv"] == pytest.approx(reactive, rel=1e-3)
    assert figures["shift_x_predicted_mv"] == pytest.approx(reactive, rel=1e-3)
    assert figures["source_r_ohm"] == pytest.approx(5, rel=1e-4)
    assert figures["source_x_ohm"] == pytest.approx(5, rel=1e-4)
    assert figures["zin_fb_r_ohm"] == pytest.approx(30, rel=1e-4)
    assert figures["zin_fb_x_ohm"] == pytest.approx(-20, rel=1e-4)
    assert figures["gain_fb"] == pytest.approx(-SLOPE * abs(Z_IN / (50 + Z_IN)), rel=1e-4)
    assert figures["err_mv"] == pytest.approx(0.4, abs=1e-3)


def test_source_shift_formula():
    # a 50 ohm real pin: 100 / 105 of the swing, so +5 ohm on RF_FB raises ERR
    assert impedance.source_shift(50, -0.8, 0.35, 50, 55) == pytest.approx(0.8 * 0.35 * 5 / 105)
    assert impedance.source_shift(50, 0.8, 0.35, 50, 55) == pytest.approx(-0.8 * 0.35 * 5 / 105)


def test_source_current_with_the_wrong_sign_fails():
    runs = source_runs()
    runs["nominal"]["pin_fb"] = -runs["nominal"]["pin_fb"]
    with pytest.raises(MeasureError, match="returns power"):
        impedance.analyse_source(runs)


def test_source_missing_run_fails():
    runs = source_runs()
    del runs["reactive"]
    with pytest.raises(MeasureError, match="no reactive run"):
        impedance.analyse_source(runs)


def test_source_gain_run_without_a_step_fails():
    runs = source_runs()
    runs["gain"] = source_run(50)
    with pytest.raises(MeasureError, match="does not move"):
        impedance.analyse_source(runs)


def test_source_mismatch_run_at_another_amplitude_fails():
    runs = source_runs()
    runs["resistive"] = source_run(55, amp=0.3)
    with pytest.raises(MeasureError, match="drives RF_FB"):
        impedance.analyse_source(runs)


# ---------------------------------------------------------------- envelope slew

def slew_traces(rise, fall, gain=0.8, levels=(0.1, 0.6, 0.1), ripple=3e-3, first=None):
    """ENV_REF that follows 1.2 V + gain A at no more than `rise` and `fall` V/s."""
    t = np.arange(0, 1.05e-6, 20e-12)
    amp = np.interp(t, [0, 0.35e-6, 0.36e-6, 0.7e-6, 0.71e-6, 1.05e-6], [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]])
    target = 1.2 + gain * amp
    env = np.empty(len(t))
    env[0] = target[0]
    step = t[1] - t[0]
    for k in range(1, len(t)):
        limit = rise if first is None or t[k] < first[0] or t[k] > first[1] else first[2]
        env[k] = env[k - 1] + np.clip(target[k] - env[k - 1], -fall * step, limit * step)
    return {"scale": t, "v(amp_ref)": amp, "v(env_ref)": env + ripple * np.sin(2 * np.pi * FC * t),
            "v(err)": 1.5 + env - 1.48, "node_x_ref": env - 0.7, "carrier_hz": np.full(len(t), FC)}


@pytest.mark.parametrize("rise, fall", [(20e6, 6e6), (6e6, 20e6)])
def test_slew_rates_by_edge(rise, fall):
    figures = slew.analyse(slew_traces(rise, fall))
    assert figures["env_rise_v_per_us"] == pytest.approx(rise * 1e-6, rel=0.02)
    assert figures["env_fall_v_per_us"] == pytest.approx(fall * 1e-6, rel=0.02)
    assert figures["input_rise_v_per_us"] == pytest.approx(rise * 1e-6 / 0.8, rel=0.02)
    assert figures["input_fall_v_per_us"] == pytest.approx(fall * 1e-6 / 0.8, rel=0.02)
    assert figures["x_fall_v_per_us"] == pytest.approx(fall * 1e-6, rel=0.02)
    assert figures["gain_env"] == pytest.approx(0.8, rel=1e-3)
    assert figures["gain_err"] == pytest.approx(0.8, rel=1e-3)
    assert figures["stimulus_v_per_us"] == pytest.approx(50, rel=0.02)


@pytest.mark.parametrize("order", [(40e6, 10e6), (10e6, 40e6)])
def test_slew_takes_the_fastest_stretch_of_the_edge(order):
    # the rising edge runs at one rate for its first 10 ns and at the other after
    early, late = order
    traces = slew_traces(late, 6e6, first=(0.35e-6, 0.36e-6, early))
    assert slew.analyse(traces)["env_rise_v_per_us"] == pytest.approx(40, rel=0.03)


def test_slew_hold_node_read_where_env_falls_fastest():
    # a brief step on X as the follower stops conducting must not count as its discharge rate
    traces = slew_traces(20e6, 6e6)
    t = traces["scale"]
    traces["node_x_ref"] = traces["node_x_ref"] - 0.05 * np.clip((t - 0.7e-6) / 3e-9, 0, 1)
    assert slew.analyse(traces)["x_fall_v_per_us"] == pytest.approx(6, rel=0.02)


def test_slew_ripple_is_smoothed_away():
    # unsmoothed, 3 mV at 835 MHz alone would read 15.7 V/us
    figures = slew.analyse(slew_traces(20e6, 6e6, ripple=3e-3))
    assert figures["env_fall_v_per_us"] == pytest.approx(6, rel=0.02)


def test_slew_from_ngspice(ngspice):
    paths = ngspice("records_slew.cir", "slew", "partial")
    figures = slew.analyse(raw.load(paths["slew"], SLEW_TRACES))
    expected = 0.8 * 0.5 / 10e-9 * (1 - np.exp(-0.5)) * 1e-6
    assert figures["env_rise_v_per_us"] == pytest.approx(expected, rel=0.03)
    assert figures["env_fall_v_per_us"] == pytest.approx(expected, rel=0.03)
    assert figures["input_rise_v_per_us"] == pytest.approx(expected / 0.8, rel=0.03)
    with pytest.raises(MeasureError, match="no trace carrier_hz"):
        raw.load(paths["partial"], SLEW_TRACES)


def test_slew_without_a_return_fails():
    with pytest.raises(MeasureError, match="not low, high and the same low"):
        slew.analyse(slew_traces(20e6, 6e6, levels=(0.1, 0.6, 0.2)))


def test_slew_detector_falling_with_amplitude_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        slew.analyse(slew_traces(20e6, 20e6, gain=-0.8))


def test_slew_unsettled_after_the_fall_fails():
    with pytest.raises(MeasureError, match="not settled"):
        slew.analyse(slew_traces(20e6, 1.2e6))
