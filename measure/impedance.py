# ---------------------------------------------------------------------------
# impedance.py  RF pin impedance and ERR shift from source mismatch
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from measure import am, raw, report
from measure.raw import MeasureError

PINS = ("ref", "fb")
SOURCE_RUNS = ("nominal", "gain", "resistive", "reactive")
SOURCE_TRACES = ["v(amp_fb)", "v(rfs_fb)", "v(rf_fb_pin)", "pin_fb", "v(err)", "v(vcm)", "carrier_hz"]


# ---------------------------------------------------------------- lock-in

def carrier(traces):
    """The carrier frequency that the deck wrote as a constant trace."""
    return raw.constant(traces, "carrier_hz")


def window(t, freq, span):
    """Start and stop of the last whole carrier periods that fit in `span` seconds at the end of the record."""
    periods = int(np.floor(span * freq + 1e-6))
    if periods < 1:
        raise MeasureError(f"a {span:.4g} s window holds no whole period at {freq:.4g} Hz")
    start = t[-1] - periods / freq
    if start < t[0]:
        raise MeasureError(f"the record ({t[-1] - t[0]:.4g} s) is shorter than the {span:.4g} s window")
    return start, t[-1]


def phasor(t, y, freq, start, stop, points=64):
    """Complex amplitude A of y at freq over whole periods from start to stop, so that y holds Re(A exp(j w t))."""
    periods = (stop - start) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {periods:.4f} periods, not a whole number")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    return am.phasor(t, y, freq, start, stop, points)


def level(t, y, start, stop, points=4096):
    """Mean of y over the window, on the same kind of uniform grid as the phasor."""
    grid = start + np.arange(points) * (stop - start) / points
    return float(np.mean(np.interp(grid, t, y)))


# ---------------------------------------------------------------- pin impedance

def parallel(impedance, freq):
    """Equivalent parallel resistance and capacitance of a series impedance at freq."""
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise MeasureError(f"the pin returns power (Z = {impedance:.4g} ohm), so the current probe or its sign is wrong")
    return 1 / admittance.real, admittance.imag / (2 * np.pi * freq)


def pin_impedance(t, voltage, current, freq, span):
    start, stop = window(t, freq, span)
    current_phasor = phasor(t, current, freq, start, stop)
    if abs(current_phasor) == 0:
        raise MeasureError("the pin draws no current at the carrier")
    return phasor(t, voltage, freq, start, stop) / current_phasor


def analyse_pins(traces, span=0.1e-6):
    t = traces["scale"]
    freq = carrier(traces)
    figures = {"carrier_mhz": freq * 1e-6, "amp_v": level(t, traces["v(amp_ref)"], *window(t, freq, span))}
    for pin in PINS:
        impedance = pin_impedance(t, traces[f"v(rf_{pin})"], traces[f"pin_{pin}"], freq, span)
        resistance, capacitance = parallel(impedance, freq)
        figures[f"zin_{pin}_r_ohm"] = impedance.real
        figures[f"zin_{pin}_x_ohm"] = impedance.imag
        figures[f"zin_{pin}_rp_ohm"] = resistance
        figures[f"zin_{pin}_cp_pf"] = capacitance * 1e12
    return figures


# ---------------------------------------------------------------- source mismatch

def source_shift(input_z, gain, amplitude, nominal_z, changed_z):
    """ERR shift when RF_FB's source impedance changes from nominal_z to changed_z.
    input_z is the pin's large-signal impedance and gain is dERR/dA of RF_FB's open-circuit amplitude A,
    so the change equals an open-circuit step of A (|nominal_z + input_z| / |changed_z + input_z| - 1)."""
    return gain * amplitude * (abs(nominal_z + input_z) / abs(changed_z + input_z) - 1)


def source_port(traces, span):
    t = traces["scale"]
    freq = carrier(traces)
    start, stop = window(t, freq, span)
    current = phasor(t, traces["pin_fb"], freq, start, stop)
    if abs(current) == 0:
        raise MeasureError("RF_FB draws no current at the carrier")
    pin = phasor(t, traces["v(rf_fb_pin)"], freq, start, stop)
    if (pin / current).real <= 0:
        raise MeasureError(f"RF_FB returns power (Z = {pin / current:.4g} ohm), so the current probe or its sign is wrong")
    source = phasor(t, traces["v(rfs_fb)"], freq, start, stop)
    return {"freq": freq, "input_z": pin / current, "source_z": (source - pin) / current,
            "amplitude": level(t, traces["v(amp_fb)"], start, stop),
            "err": level(t, traces["v(err)"] - traces["v(vcm)"], start, stop)}


def analyse_source(runs, span=0.1e-6):
    missing = [name for name in SOURCE_RUNS if name not in runs]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} run")
    ports = {name: source_port(runs[name], span) for name in SOURCE_RUNS}
    nominal = ports["nominal"]
    if len({port["freq"] for port in ports.values()}) != 1:
        raise MeasureError("the runs use different carrier frequencies")

    step = ports["gain"]["amplitude"] - nominal["amplitude"]
    if abs(step) < 1e-3:
        raise MeasureError("the gain run does not move RF_FB's amplitude")
    gain = (ports["gain"]["err"] - nominal["err"]) / step

    figures = {"err_mv": nominal["err"] * 1e3, "zin_fb_r_ohm": nominal["input_z"].real,
               "zin_fb_x_ohm": nominal["input_z"].imag, "gain_fb": gain}
    for name, tag in (("resistive", "r"), ("reactive", "x")):
        changed = ports[name]
        if abs(changed["amplitude"] - nominal["amplitude"]) > 1e-6:
            raise MeasureError(f"the {name} run drives RF_FB at {changed['amplitude']:g} V, not {nominal['amplitude']:g} V")
        added = changed["source_z"] - nominal["source_z"]
        predicted = source_shift(nominal["input_z"], gain, nominal["amplitude"], nominal["source_z"], changed["source_z"])
        figures[f"source_{tag}_ohm"] = added.real if tag == "r" else added.imag
        figures[f"shift_{tag}_predicted_mv"] = predicted * 1e3
        figures[f"shift_{tag}_mv"] = (changed["err"] - nominal["err"]) * 1e3
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="measure.impedance")
    commands = parser.add_subparsers(dest="command", required=True)
    pins = commands.add_parser("pins", help="both pins' impedance from one run")
    pins.add_argument("raw")
    source = commands.add_parser("source", help="ERR shift for a changed RF_FB source, from the four runs in a folder")
    source.add_argument("folder")
    arguments = parser.parse_args(argv)

    if arguments.command == "pins":
        return analyse_pins(raw.load(arguments.raw, ["v(amp_ref)", "v(rf_ref)", "v(rf_fb)", "pin_ref", "pin_fb", "carrier_hz"]))
    runs = {name: raw.load(Path(arguments.folder, f"source_{name}.raw"), SOURCE_TRACES) for name in SOURCE_RUNS}
    return analyse_source(runs)


if __name__ == "__main__":
    report.run(main)
