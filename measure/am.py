# ---------------------------------------------------------------------------
# am.py  tones, tracked AM envelopes and model agreement
# ---------------------------------------------------------------------------
import numpy as np

from measure.raw import MeasureError


def phasor(t, y, frequency, start, stop, points=64):
    """Complex amplitude of y's tone at `frequency`, over the whole periods that fit in [start, stop]."""
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s holds no whole period at {frequency:.4g} Hz")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    grid = np.linspace(start, stop, periods * points, endpoint=False)
    values = np.interp(grid, t, y)
    return 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def track(t, drive, response, frequency, start):
    """Depth of the drive's modulation and the response's gain and delay at `frequency`, over the whole
    envelope periods from `start` to the end of the record. An inverted response gives a negative gain."""
    stop = t[-1]
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError(f"the record holds no whole envelope period after {start:.4g} s")
    stop = start + periods / frequency
    tone_in = phasor(t, drive, frequency, start, stop)
    tone_out = phasor(t, response, frequency, start, stop)
    level = np.mean(np.interp(np.linspace(start, stop, periods * 64, endpoint=False), t, drive))
    if abs(tone_in) < 1e-9 or level <= 0:
        raise MeasureError(f"the drive carries no modulation at {frequency:.4g} Hz")
    ratio = tone_out / tone_in
    sign = 1.0 if np.cos(np.angle(ratio)) >= 0 else -1.0
    delay = -np.angle(sign * ratio) / (2 * np.pi * frequency)
    return {"depth": float(abs(tone_in) / level), "gain": float(sign * abs(ratio)), "delay": float(delay)}


def agreement(t, first, second, start):
    """Largest |first - second| from `start` to the end of the record."""
    inside = t >= start
    if start <= t[0] or inside.sum() < 2:
        raise MeasureError(f"the record {t[0]:.4g} to {t[-1]:.4g} s holds nothing to compare after {start:.4g} s")
    return float(np.max(np.abs(first[inside] - second[inside])))
