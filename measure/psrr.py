# ---------------------------------------------------------------------------
# psrr.py  ERR supply rejection from the AC sweep and tones
# ---------------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from measure import raw, report
from measure.impedance import carrier
from measure.raw import MeasureError

POINTS = (100e3, 300e3, 1e6, 3e6, 10e6)
BAND = (100e3, 10e6)
TONES = (1e6, 10e6)


def label(freq):
    if freq >= 1e6:
        return f"{freq / 1e6:g}mhz"
    return f"{freq / 1e3:g}khz"


# ---------------------------------------------------------------- AC sweep

def rejection_db(supply, err):
    """Supply rejection in dB, the supply pin's ripple over ERR's."""
    err = np.abs(err)
    if np.any(err == 0):
        raise MeasureError("ERR has no response at some frequency, so no rejection can be read")
    return 20 * np.log10(np.abs(supply) / err)


def ac_figures(traces, points=POINTS, band=BAND):
    freq = traces["scale"]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the AC sweep's frequencies are not positive and rising")
    supply = traces["v(vdd_pin)"]
    outputs = {"psrr": traces["v(err)"], "env": traces["v(env_ref)"], "pair": traces["v(env_ref)"] - traces["v(env_fb)"]}

    figures = {}
    for point in points:
        if not freq[0] * (1 - 1e-9) <= point <= freq[-1] * (1 + 1e-9):
            raise MeasureError(f"{point:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
        for name, output in outputs.items():
            rejection = rejection_db(supply, output)
            figures[f"{name}_{label(point)}_db"] = float(np.interp(np.log10(point), np.log10(freq), rejection))

    rejection = rejection_db(supply, outputs["psrr"])
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"the sweep holds fewer than 2 points from {band[0]:g} to {band[1]:g} Hz")
    worst = int(np.argmin(np.where(inside, rejection, np.inf)))
    figures["psrr_least_db"] = float(rejection[worst])
    figures["psrr_least_mhz"] = float(freq[worst] * 1e-6)
    return figures


# ---------------------------------------------------------------- tone run

def tone_fit(t, y, freqs, start, stop, period, points=32):
    """Complex amplitudes of y at each frequency over [start, stop], y ~ Re(A exp(j w t)).
    y is first averaged over one carrier period, which removes the carrier ripple and its harmonics
    exactly, and the tones are then fitted together with an offset and a linear drift."""
    step = period / points
    count = int((stop - start) / step)
    if count < 4 * points:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is too short for the fit")
    grid = start + np.arange(count) * step
    smooth = np.convolve(np.interp(grid, t, y), np.ones(points) / points, mode="valid")
    centre = grid[: len(smooth)] + (points - 1) * step / 2

    columns = [np.ones(len(centre)), (centre - centre.mean()) / (stop - start)]
    for freq in freqs:
        columns += [np.cos(2 * np.pi * freq * centre), np.sin(2 * np.pi * freq * centre)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), smooth, rcond=None)

    # the average's own gain at each tone
    freqs = np.asarray(freqs, dtype=float)
    gain = np.sin(np.pi * freqs * period) / (points * np.sin(np.pi * freqs * step))
    return (solution[2::2] - 1j * solution[3::2]) / gain


def quiet_bins(tones, span):
    """Whole-period frequencies of the window between the tones, clear of their harmonics and
    their products up to third order, where ERR shows the floor of the measurement."""
    spacing = 1 / span
    busy = set()
    for first in tones:
        for second in tones:
            for m in range(-3, 4):
                for n in range(-3, 4):
                    if 0 < abs(m) + abs(n) <= 3:
                        busy.add(round(abs(m * first + n * second) / spacing))
    low, high = round(min(tones) / spacing), round(max(tones) / spacing)
    return [k * spacing for k in range(low + 1, high) if k not in busy]


def tran_figures(traces, ripple, tones=TONES, settle=0.3e-6):
    t = traces["scale"]
    period = 1 / carrier(traces)
    integers = [round(freq) for freq in tones]
    if any(abs(freq - whole) > 1e-6 * freq for freq, whole in zip(tones, integers)):
        raise MeasureError("the tones must be whole numbers of hertz")
    common = 1 / math.gcd(*integers)
    periods = int(np.floor((t[-1] - t[0] - settle) / common + 1e-9))
    if periods < 1:
        raise MeasureError(f"the record leaves less than one common period ({common:.4g} s) after {settle:.4g} s of settling")
    start, stop = t[-1] - periods * common, t[-1]

    floor_bins = quiet_bins(tones, stop - start)
    supply = tone_fit(t, traces["v(vdd_pin)"], tones, start, stop, period)
    err = tone_fit(t, traces["v(err)"], list(tones) + floor_bins, start, stop, period)

    figures = {}
    for freq, supply_tone, err_tone in zip(tones, supply, err):
        if not 0.8 * ripple <= abs(supply_tone) <= 1.2 * ripple:
            raise MeasureError(f"the supply pin carries {abs(supply_tone):.4g} V at {freq:g} Hz, not the {ripple:g} V tone")
        if abs(err_tone) == 0:
            raise MeasureError(f"ERR has no component at {freq:g} Hz")
        figures[f"psrr_tran_{label(freq)}_db"] = float(rejection_db(supply_tone, err_tone))
        figures[f"err_{label(freq)}_uv"] = abs(err_tone) * 1e6
    if floor_bins:
        figures["err_floor_uv"] = float(np.max(np.abs(err[len(tones):]))) * 1e6
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.psrr")
    parser.add_argument("folder", help="run folder holding psrr_ac.raw, and psrr_tran.raw when ripple > 0")
    parser.add_argument("--ripple", type=float, required=True, help="amplitude of each supply tone in V, 0 for the AC sweep alone")
    arguments = parser.parse_args(argv)
    if arguments.ripple < 0:
        raise MeasureError(f"a negative ripple ({arguments.ripple:g} V)")

    figures = ac_figures(raw.load(Path(arguments.folder, "psrr_ac.raw"), ["v(err)", "v(env_ref)", "v(env_fb)", "v(vdd_pin)"]))
    if arguments.ripple > 0:
        figures.update(tran_figures(raw.load(Path(arguments.folder, "psrr_tran.raw"), ["v(err)", "v(vdd_pin)", "carrier_hz"]), arguments.ripple))
    return figures


if __name__ == "__main__":
    report.run(main)
