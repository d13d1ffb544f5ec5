# ---------------------------------------------------------------------------
# test_loopgain.py  double-injection loop gain on a known loop
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import loop, loopgain, raw
from measure.raw import MeasureError

DC_GAIN = 100 * 1000 * 10000 / 11000 * 1e-3
POLES = (2 * np.pi * 1e6, 1 / (1000 * 10000 / 11000 * 7.957747e-12))


def known_loop(frequency):
    s = 2j * np.pi * frequency
    return DC_GAIN / ((1 + s / POLES[0]) * (1 + s / POLES[1]))


def expected_margins():
    frequency = np.logspace(5, 9, 400001)
    gain = known_loop(frequency)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return frequency[k], 180 + np.degrees(np.angle(gain[k]))


def test_probe_recovers_the_known_loop(ngspice):
    paths = ngspice("two_pole_loop.cir", "rawv", "rawi")
    voltage_run = raw.load(paths["rawv"], ["driver", "load"])
    current_run = raw.load(paths["rawi"], ["probe"])
    gain = loopgain.double_injection(voltage_run["driver"], voltage_run["load"], current_run["probe"])
    assert np.allclose(gain, known_loop(voltage_run["scale"]), rtol=1e-3)

    crossover, margin = loopgain.margins(voltage_run["scale"], gain)
    expected_crossover, expected_margin = expected_margins()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_margins_of_an_analytic_loop():
    frequency = np.logspace(3, 9, 601)
    crossover, margin = loopgain.margins(frequency, known_loop(frequency))
    expected_crossover, expected_margin = expected_margins()
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


@pytest.mark.parametrize("phases, expected", [
    ([0, -20, -40, -60, -150, -170], (75.0, 4.472e6)),
    ([0, -20, -140, -60, -40, -170], (180 - 20 - 120 * np.log(10) / np.log(20), 1e5 * 10 ** (np.log(10) / np.log(20)))),
])
def test_worst_of_two_crossings(phases, expected):
    # the gain falls through 1, rises to 2 and falls through 1 again; either crossing can be the worse
    frequency = np.array([1e3, 1e5, 1e6, 2e6, 1e7, 1e8])
    magnitude = np.array([100, 10, 0.5, 2, 0.5, 0.01])
    crossover, margin = loopgain.margins(frequency, magnitude * np.exp(1j * np.radians(phases)))
    assert margin == pytest.approx(expected[0], abs=0.01)
    assert crossover == pytest.approx(expected[1], rel=1e-3)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not negative feedback"):
        loopgain.margins(frequency, -known_loop(frequency))


def test_gain_below_one_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError):
        loopgain.margins(frequency, known_loop(frequency) / 1000)


def test_leading_phase_fails():
    # a loop with a right-half-plane pole leads by 180 degrees before it falls through 1
    frequency = np.array([10, 1e3, 1e5, 1e7, 2e7])
    magnitude = np.array([1e4, 1e3, 100, 2, 0.5])
    phases = np.array([0, 90, 180, 250, 255])
    with pytest.raises(MeasureError, match="right-half-plane pole"):
        loopgain.margins(frequency, magnitude * np.exp(1j * np.radians(phases)))


def three_pole_loop(frequency, dc_gain=100.0, pole=1e6):
    s = 2j * np.pi * frequency
    return dc_gain / (1 + s / (2 * np.pi * pole)) ** 3


def test_gain_margin_of_three_equal_poles():
    # three equal poles reach -180 degrees at sqrt(3) times the pole, where |T| = dc_gain / 8
    frequency = np.logspace(3, 9, 6001)
    margin = loopgain.gain_margin(frequency, three_pole_loop(frequency, dc_gain=2.0))
    assert margin == pytest.approx(20 * np.log10(8 / 2.0), abs=0.05)


def test_gain_margin_negative_when_unstable():
    frequency = np.logspace(3, 9, 6001)
    margin = loopgain.gain_margin(frequency, three_pole_loop(frequency, dc_gain=16.0))
    assert margin == pytest.approx(-20 * np.log10(2), abs=0.05)


def test_gain_margin_bounded_at_the_sweep_end():
    # two poles never reach -180 degrees, so the margin is that at the highest frequency
    frequency = np.logspace(3, 9, 601)
    gain = known_loop(frequency)
    assert loopgain.gain_margin(frequency, gain) == pytest.approx(-20 * np.log10(abs(gain[-1])), rel=1e-9)


@pytest.mark.parametrize("order", [(0.5, 0.1), (0.1, 0.5)])
def test_gain_margin_takes_the_worst_crossing(order):
    # the phase passes -180 twice (down, back up, down again); either pass can be the worse
    frequency = np.array([1e3, 1e5, 1e6, 2e6, 1e7, 2e7, 1e8])
    phases = np.array([0, -90, -170, -190, -170, -190, -200])
    magnitude = np.array([100, 10, order[0], order[0], order[1], order[1], 0.01])
    margin = loopgain.gain_margin(frequency, magnitude * np.exp(1j * np.radians(phases)))
    assert margin == pytest.approx(-20 * np.log10(max(order)), abs=1e-6)


# ---------------------------------------------------------------- two operating points

def fake_margins(table):
    return lambda folder, run: dict(zip(("pm", "fc", "gm"), table[run]))


@pytest.mark.parametrize("order", [1, -1])
def test_servo_figures_take_the_worse_operating_point(monkeypatch, order):
    idle, full = ((70.0, 18.0, 14.0), (60.0, 21.0, 12.0))[::order]
    table = {"ref": idle, "ref_full": full, "fb": full, "fb_full": idle, "diff": (72.0, 27.0, 14.0)}
    monkeypatch.setattr(loop, "margins", fake_margins(table))
    figures = loop.analyse("unused")
    for name in ("ref", "fb"):
        assert figures[f"pm_{name}_deg"] == 60.0
        assert figures[f"fc_{name}_mhz"] == 18.0
        assert figures[f"gm_{name}_db"] == 12.0
    assert figures["pm_ref_idle_deg"] == idle[0] and figures["pm_ref_full_deg"] == full[0]
    assert figures["pm_diff_deg"] == 72.0 and "pm_diff_full_deg" not in figures


def test_missing_forced_run_fails(tmp_path, ngspice):
    paths = ngspice("two_pole_loop.cir", "rawv", "rawi")
    for name in ("ref", "fb", "diff"):
        (tmp_path / f"loop_{name}_v.raw").write_bytes(paths["rawv"].read_bytes())
        (tmp_path / f"loop_{name}_i.raw").write_bytes(paths["rawi"].read_bytes())
    with pytest.raises(MeasureError):
        loop.analyse(tmp_path)
