# ---------------------------------------------------------------------------
# polar.py  tracking error and loop gain of the polar loop
# ---------------------------------------------------------------------------
import argparse

import numpy as np

from measure import loopgain, raw, report, windows
from measure.raw import MeasureError

SIGNALS = ["v(amp_ref)", "v(amp_fb)", "am_hz"]
SPAN = 0.3


class Unsettled(MeasureError):
    pass


# ---------------------------------------------------------------- tracking

def am_rate(traces):
    return raw.constant(traces, "am_hz")


def window(t, rate, settle):
    """Start and stop of the whole envelope periods after the first `settle` periods."""
    if settle < 1:
        raise MeasureError(f"settle = {settle} periods, but at least the first envelope period must be skipped")
    start = t[0] + settle / rate
    periods = int(np.floor((t[-1] - start) * rate + 1e-9))
    if periods < 1:
        raise MeasureError(f"the record ends at {t[-1]:.4g} s and holds no whole envelope period after {start:.4g} s")
    return start, start + periods / rate, periods


def check_drive(t, reference, rate, start, stop):
    """The RF_REF amplitude must stay positive, and any change in it must be a tone at the AM rate."""
    inside = (t >= start) & (t <= stop)
    if np.min(reference[inside]) <= 0:
        raise MeasureError("the RF_REF amplitude falls to zero or below inside the window")
    swing = np.ptp(reference[inside])
    if swing < 1e-6:
        return
    grid = np.linspace(start, stop, 4096, endpoint=False)
    values = np.interp(grid, t, reference)
    tone = 2 * abs(np.mean(values * np.exp(-2j * np.pi * rate * grid)))
    if tone < 0.4 * swing:
        raise MeasureError(f"the RF_REF amplitude swings {swing:.3g} V but holds only {tone:.3g} V peak at {rate:.4g} Hz, "
                           "so am_hz does not match the drive")


def tracking(traces, settle=1, span=SPAN):
    """Coupler amplitude minus RF_REF amplitude, in % of the envelope span, over whole envelope periods."""
    t = traces["scale"]
    reference, coupled = traces["v(amp_ref)"], traces["v(amp_fb)"]
    rate = am_rate(traces)
    start, stop, periods = window(t, rate, settle)
    check_drive(t, reference, rate, start, stop)

    error = (coupled - reference) / span * 100
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, error)
    high, low = float(values.max()), float(values.min())
    return {
        "peak_pct": max(abs(high), abs(low)),
        "rms_pct": float(np.sqrt(windows.mean(t, error**2, start, stop))),
        "mean_pct": float(windows.mean(t, error, start, stop)),
        "high_pct": high,
        "low_pct": low,
        "periods": periods,
        "am_hz": rate,
    }


# ---------------------------------------------------------------- loop gain

def loop_phase(gain):
    """Phase in degrees, unwrapped from the lowest frequency and placed there between -270 and 0, as
    for a loop with one or two integrators."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.floor((phase[0] + 270) / 360)


def margins(frequency, gain):
    """Crossover and phase margin at the worst unity-gain crossing from above."""
    magnitude, phase = np.abs(gain), loop_phase(gain)
    return loopgain.worst_crossing(frequency, magnitude, phase, loopgain.unity_crossings(frequency, magnitude))


def gain_margin(frequency, gain):
    """-20 log10 |L| where the phase first falls through -180 degrees below unity gain."""
    magnitude, phase = np.abs(gain), loop_phase(gain)
    found = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180) & (magnitude[:-1] < 1))
    if len(found) == 0:
        raise MeasureError(f"the loop phase does not reach -180 degrees below unity gain up to {frequency[-1]:.3g} Hz")
    k = found[0]
    share = (-180 - phase[k]) / (phase[k + 1] - phase[k])
    level = np.log(magnitude[k]) + share * (np.log(magnitude[k + 1]) - np.log(magnitude[k]))
    return float(-20 * level / np.log(10))


def step_loop(traces, step_at, low=0.1e6, high=30e6, points=241, spacing=0.5e-9, settled=0.02):
    """Loop gain from a small step on the RF_REF amplitude. The closed loop T is the ratio of the
    spectra of the two amplitudes' derivatives, and L = T / (1 - T)."""
    t = traces["scale"]
    reference, coupled = traces["v(amp_ref)"], traces["v(amp_fb)"]
    begin = step_at - 0.2e-6
    if begin < t[0] or t[-1] < step_at + 1e-6:
        raise MeasureError(f"the record {t[0]:.4g} to {t[-1]:.4g} s does not hold 0.2 us before and 1 us after the step at {step_at:.4g} s")

    before = windows.mean(t, reference, begin, step_at)
    after = windows.mean(t, reference, t[-1] - 0.2e-6, t[-1])
    size = after - before
    if abs(size) < 1e-4:
        raise MeasureError(f"the RF_REF amplitude steps by {size * 1e3:.3g} mV, too little to measure")

    # settled over the last quarter
    tail = t >= t[-1] - 0.25 * (t[-1] - step_at)
    wander = np.ptp(coupled[tail]) / abs(size)
    if wander > settled:
        raise Unsettled(f"the coupler amplitude still moves {wander * 100:.3g} % of the step over the last quarter of the record, so the loop has not settled")
    start_level = windows.mean(t, coupled, begin, step_at)
    final = windows.mean(t, coupled, t[-1] - 0.25 * (t[-1] - step_at), t[-1])

    grid = np.linspace(begin, t[-1], int(round((t[-1] - begin) / spacing)) + 1)
    middle = 0.5 * (grid[1:] + grid[:-1])
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    turn = np.exp(-2j * np.pi * np.outer(frequency, middle - step_at))
    closed = (turn @ np.diff(np.interp(grid, t, coupled))) / (turn @ np.diff(np.interp(grid, t, reference)))

    # The two channels' slopes are not exactly equal, so a type-1 loop settles to their ratio and not
    # to 1. T is scaled by its DC value to avoid reading that ratio as a finite loop gain.
    dc = (final - start_level) / size
    closed = closed / dc
    crossover, margin = margins(frequency, closed / (1 - closed))

    rise = (coupled[t > step_at] - start_level) / (final - start_level)
    return {"crossover_hz": crossover, "margin_deg": margin, "overshoot_pct": float(max(rise.max() - 1, 0) * 100),
            "dc_ratio": float(dc)}


# ---------------------------------------------------------------- command line

def main(argv):
    parser = argparse.ArgumentParser(prog="measure.polar")
    parser.add_argument("raw")
    parser.add_argument("--settle", type=int, default=1, help="envelope periods skipped at the start")
    parser.add_argument("--step-at", type=float, help="time of the RF_REF step (s), for a step record")
    arguments = parser.parse_args(argv)
    if arguments.step_at is not None:
        figures = step_loop(raw.load(arguments.raw, SIGNALS[:2]), arguments.step_at)
        return {"crossover_mhz": figures["crossover_hz"] * 1e-6, "margin_deg": figures["margin_deg"],
                "overshoot_pct": figures["overshoot_pct"]}
    figures = tracking(raw.load(arguments.raw, SIGNALS), arguments.settle)
    return {name: value for name, value in figures.items() if name.endswith("_pct")}


if __name__ == "__main__":
    report.run(main)
