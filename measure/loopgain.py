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


def margins(frequency, gain):
    """Crossover frequency and phase margin, in degrees, at the worst unity-gain crossing from above.
    The loop must be negative feedback, so its phase starts near 0 at the lowest frequency. The margin
    is the distance of the phase from -180 degrees, taken modulo 360, because a loop with a pole in
    the right half plane leads in phase at low frequency and would unwrap past +180."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.3g}, not above 1")
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg, so the loop is not negative feedback there")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    found = []
    for k in crossings:
        # log-linear interpolation between the two points
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossover = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        at_crossover = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((180 - abs((at_crossover + 180) % 360 - 180), crossover))
    margin, crossover = min(found)
    return float(crossover), float(margin)
