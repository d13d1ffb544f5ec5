# ---------------------------------------------------------------------------
# fit.py  envelope model parameters from a characterisation record
# ---------------------------------------------------------------------------
import numpy as np

from measure import windows
from measure.am import phasor
from measure.raw import MeasureError

CHANNELS = ("ref", "fb")


def delay(t, drive, response, start, stop, levels_in, levels_out):
    """First-moment delay of response behind drive across one transition, both normalised to the
    plateau levels before and after it. For a linear path it is the sum of its time constants."""
    if levels_in[1] == levels_in[0] or levels_out[1] == levels_out[0]:
        raise MeasureError(f"the transition at {start:.4g} s moves nothing")
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    moved_in = (drive[inside] - levels_in[0]) / (levels_in[1] - levels_in[0])
    moved_out = (response[inside] - levels_out[0]) / (levels_out[1] - levels_out[0])
    return float(np.trapezoid(moved_in - moved_out, t[inside]))


def characterise(traces, carrier, source, shortest=0.1e-6, share=0.25):
    """Plateau levels, input admittance, ripple and transition delays of a record in which both
    inputs step between the same amplitudes."""
    t = traces["scale"]
    stimulus = np.column_stack([traces["v(amp_ref)"], traces["v(amp_fb)"]])
    names = ["v(env_ref)", "v(env_fb)", "v(err)", "v(vcm)", "i(vsup)"]
    rows = windows.plateau_levels(t, stimulus, [traces[name] for name in names], shortest, share)
    if len(rows) < 5:
        raise MeasureError(f"the characterisation has {len(rows)} plateaus, fewer than the 5 that a cubic fit needs")

    plateaus = []
    for levels, start, stop, means in rows:
        begin = stop - share * (stop - start)
        point = {"start": start, "stop": stop, "begin": begin, "idd": -means[4]}
        point["diff"] = means[0] - means[1]
        point["err"] = means[2] - means[3]
        for k, channel in enumerate(CHANNELS):
            pin = phasor(t, traces[f"v(rf_{channel})"], carrier, begin, stop)
            drive = phasor(t, traces[f"v(rfs_{channel})"], carrier, begin, stop)
            ripple = phasor(t, traces[f"v(env_{channel})"], carrier, begin, stop)
            if abs(pin) < 1e-6:
                raise MeasureError(f"no carrier on RF_{channel.upper()} at {begin:.4g} s")
            point[channel] = {"amp": levels[k], "env": means[k], "pin": abs(pin),
                              "admittance": (drive - pin) / source / pin, "ripple": abs(ripple) / abs(pin)}
        plateaus.append(point)

    difference = traces["v(env_ref)"] - traces["v(env_fb)"]
    output = traces["v(err)"] - traces["v(vcm)"]
    transitions = []
    for before, after in zip(plateaus, plateaus[1:]):
        start, stop = before["stop"], after["begin"]
        step = {}
        for channel in CHANNELS:
            levels_in = (before[channel]["amp"], after[channel]["amp"])
            levels_out = (before[channel]["env"], after[channel]["env"])
            step[channel] = (np.sign(levels_in[1] - levels_in[0]),
                             delay(t, traces[f"v(amp_{channel})"], traces[f"v(env_{channel})"], start, stop, levels_in, levels_out))
        step["diff"] = delay(t, difference, output, start, stop, (before["diff"], after["diff"]), (before["err"], after["err"]))
        transitions.append(step)
    return plateaus, transitions


def input_load(plateaus, carrier):
    """Mean input admittance of both channels over the plateaus, as a parallel conductance and capacitance."""
    admittance = np.mean([point[channel]["admittance"] for point in plateaus for channel in CHANNELS])
    if admittance.imag <= 0:
        raise MeasureError(f"the RF inputs are not capacitive ({admittance:.4g} S)")
    return max(admittance.real, 0.0), admittance.imag / (2 * np.pi * carrier)


def mean_delay(transitions, channel):
    """Mean of a channel's rising and falling delays, and each of them."""
    rising = [value for sign, value in (step[channel] for step in transitions) if sign > 0]
    falling = [value for sign, value in (step[channel] for step in transitions) if sign < 0]
    if not rising or not falling:
        raise MeasureError(f"RF_{channel.upper()} must step both up and down to fit its envelope pole")
    return 0.5 * (np.mean(rising) + np.mean(falling)), float(np.mean(rising)), float(np.mean(falling))


def fit(plateaus, transitions, probe_plateaus, probe_transitions, carrier):
    """Model parameters from the transistors' record and from the model's own record of the same
    stimulus with a unit static curve and no poles (the probe), which gives the amplitude that the
    model detects and the delay of its squarer."""
    if len(probe_plateaus) != len(plateaus) or len(probe_transitions) != len(transitions):
        raise MeasureError("the probe record does not match the characterisation record")
    g_in, c_in = input_load(plateaus, carrier)
    figures = {"c_in": c_in, "g_in": g_in, "idd": float(np.mean([point["idd"] for point in plateaus]))}

    for channel in CHANNELS:
        detected = np.array([point[channel]["env"] for point in probe_plateaus])
        level = np.array([point[channel]["env"] for point in plateaus])
        if len(set(np.round(detected, 6))) < 4:
            raise MeasureError(f"RF_{channel.upper()} holds fewer than 4 distinct amplitudes")
        cubic = np.polyfit(detected, level, 3)
        if np.any(np.polyval(np.polyder(cubic), detected) <= 0):
            raise MeasureError(f"ENV_{channel.upper()} does not rise with RF_{channel.upper()}'s amplitude, so the channels are crossed")
        for power in range(4):
            figures[f"{channel}_e{power}"] = float(cubic[3 - power])
        figures[f"{channel}_fit_mv"] = float(np.max(np.abs(np.polyval(cubic, detected) - level))) * 1e3

        measured, figures[f"{channel}_rise_ns"], figures[f"{channel}_fall_ns"] = mean_delay(transitions, channel)
        squarer, _, _ = mean_delay(probe_transitions, channel)
        figures[f"{channel}_rise_ns"] *= 1e9
        figures[f"{channel}_fall_ns"] *= 1e9
        tau = measured - squarer
        if tau <= 0:
            raise MeasureError(f"ENV_{channel.upper()} leads the model's squarer by {-tau * 1e9:.3g} ns")
        figures[f"{channel}_tau"] = float(tau)
        figures[f"{channel}_ripple"] = float(np.mean([point[channel]["ripple"] for point in plateaus]))

    difference = np.array([point["diff"] for point in plateaus])
    output = np.array([point["err"] for point in plateaus])
    if np.ptp(difference) < 1e-3:
        raise MeasureError("the difference amplifier saw no input range")
    gain, offset = np.polyfit(difference, output, 1)
    figures["diff_gain"], figures["diff_offset"] = float(gain), float(offset)
    tau = float(np.mean([step["diff"] for step in transitions]) - np.mean([step["diff"] for step in probe_transitions]))
    if tau <= 0:
        raise MeasureError(f"ERR leads the ENV difference by {-tau * 1e9:.3g} ns")
    figures["diff_tau"] = tau
    return figures
