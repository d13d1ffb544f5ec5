# ---------------------------------------------------------------------------
# loopgain.py  loop gain by double injection
# ---------------------------------------------------------------------------
import numpy as np

from measure.raw import MeasureError


def double_injection(driver_v, load_v, probe_current):
    """Loop gain T from the two runs of a probe `Vi load driver ac` with `Ii 0 driver ac`.
    driver_v and load_v are the two sides' voltages in the voltage run, probe_current is i(Vi) in the current run."""
    voltage_gain = -driver_v / load_v
    current_gain = -(probe_current + 1) / probe_current
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margins(frequency, gain, lead_limit=45.0):
    """Crossover frequency and phase margin, in degrees, at the worst unity-gain crossing from above.
    The loop must be negative feedback, so its phase starts near 0 at the lowest frequency. A phase
    that rises more than lead_limit above its start before the last crossing marks a right-half-plane
    pole in the opened loop, where the margin says nothing of stability, so the loop is refused."""
    magnitude, phase = np.abs(gain), unwrapped_phase(frequency, gain)
    crossings = unity_crossings(frequency, magnitude)
    lead = int(np.argmax(phase[: crossings[-1] + 2]))
    if phase[lead] > phase[0] + lead_limit:
        raise MeasureError(f"the loop gain's phase leads to {phase[lead]:.1f} deg at {frequency[lead]:.3g} Hz, "
                           "so the opened loop has a right-half-plane pole")
    return worst_crossing(frequency, magnitude, phase, crossings)


def unity_crossings(frequency, magnitude):
    """Indices k at which |T| falls through 1 between points k and k + 1. |T| must start above 1."""
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above 1")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    return crossings


def worst_crossing(frequency, magnitude, phase, crossings):
    """Crossover frequency and phase margin, in degrees, at the crossing with the least margin."""
    found = []
    for k in crossings:
        # log-linear interpolation between the two points
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossover = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossover))
    margin, crossover = min(found)
    return float(crossover), float(margin)


def gain_margin(frequency, gain):
    """Gain margin in dB: the least of -20 log10 |T| wherever the phase passes -180 degrees (or an odd
    multiple of it). Where the phase never gets there inside the sweep, the margin at the highest
    frequency is returned, which bounds it from below while the phase still falls."""
    magnitude, phase = np.abs(gain), unwrapped_phase(frequency, gain)
    turn = np.floor((phase - 180) / 360)
    margins = [-20 * np.log10(magnitude[-1])]
    for k in np.flatnonzero(np.diff(turn) != 0):
        target = 180 + 360 * max(turn[k], turn[k + 1])
        share = (target - phase[k]) / (phase[k + 1] - phase[k])
        level = np.log(magnitude[k]) + share * (np.log(magnitude[k + 1]) - np.log(magnitude[k]))
        margins.append(-20 * level / np.log(10))
    return float(min(margins))


def unwrapped_phase(frequency, gain):
    """Phase in degrees, unwrapped from the lowest frequency, where it must lie within 45 degrees of 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg, so the loop is not negative feedback there")
    return phase
