# ---------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# ---------------------------------------------------------------------------
import numpy as np
from spicelib import RawRead


class MeasureError(Exception):
    pass


def load(path, names, prefixes=()):
    """The named traces of an ngspice raw file, and those whose names start with one of the prefixes,
    as arrays keyed by lower-case name, with the scale (time or frequency) also under "scale"."""
    try:
        raw = RawRead(str(path), verbose=False)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such raw file") from None
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None

    present = {name.lower(): name for name in raw.get_trace_names()}
    scale = raw.get_trace_names()[0]
    points = int(raw.get_raw_property().get("No. Points", -1))
    # ngspice writes a vector made by let under v() or i(), after its type
    extra = [name for name in present.values() if prefixes and bare(name).startswith(tuple(prefixes))]
    traces = {}
    for name in [scale, *names, *extra]:
        found = next((present[key] for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})") if key in present), None)
        if found is None:
            raise MeasureError(f"{path}: no trace {name} (has {', '.join(present.values())})")
        try:
            wave = np.asarray(raw.get_trace(found).get_wave())
        except Exception as error:
            raise MeasureError(f"{path}: trace {name} is unreadable ({error})") from None
        if len(wave) != points or len(wave) < 2:
            raise MeasureError(f"{path}: trace {name} holds {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {name} holds a value that is not finite")
        traces[bare(name) if name in extra else name.lower()] = wave

    axis = np.real(traces[scale.lower()])
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: the {scale} axis runs backwards")
    traces["scale"] = axis
    return traces


def constant(traces, name):
    """The value of a trace that a deck wrote as one positive constant, such as a frequency."""
    values = traces[name]
    if not values[0] > 0 or np.ptp(values) > 1e-9 * values[0]:
        raise MeasureError(f"the {name} trace is not one positive constant")
    return float(values[0])


def bare(name):
    """A trace name in lower case without the v() or i() that ngspice puts round a vector made by let."""
    name = name.lower()
    return name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name
