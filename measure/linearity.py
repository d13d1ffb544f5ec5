# ---------------------------------------------------------------------------
# linearity.py  deviation from the best-fit line
# ---------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator

from measure.raw import MeasureError


def deviation_pct(amplitudes, levels):
    """Largest deviation of levels from their least-squares line, referred to the input, in % of the input span."""
    amplitudes, levels = np.asarray(amplitudes, float), np.asarray(levels, float)
    if len(amplitudes) < 3 or len(set(amplitudes)) != len(amplitudes):
        raise MeasureError(f"a line fit needs three or more distinct amplitudes, got {list(amplitudes)}")
    slope, offset = np.polyfit(amplitudes, levels, 1)
    if slope <= 0:
        raise MeasureError(f"the detector's slope is {slope:.4g} V/V, so it does not detect")
    residual = levels - (slope * amplitudes + offset)
    span = amplitudes.max() - amplitudes.min()
    return float(np.max(np.abs(residual)) / slope / span * 100), float(slope)


def continuum_pct(amplitudes, levels, step=1e-3):
    """deviation_pct over the whole span: the levels are joined by scipy's PCHIP interpolant,
    which keeps a monotone curve monotone, and the line is fitted to it at `step` intervals."""
    amplitudes, levels = np.asarray(amplitudes, float), np.asarray(levels, float)
    if len(amplitudes) < 3 or len(set(amplitudes)) != len(amplitudes) or len(levels) != len(amplitudes):
        raise MeasureError(f"an interpolated line fit needs three or more distinct amplitudes, got {list(amplitudes)}")
    order = np.argsort(amplitudes)
    amplitudes, levels = amplitudes[order], levels[order]
    count = int(round((amplitudes[-1] - amplitudes[0]) / step)) + 1
    grid = np.linspace(amplitudes[0], amplitudes[-1], max(count, len(amplitudes)))
    return deviation_pct(grid, PchipInterpolator(amplitudes, levels)(grid))


def worst(results, figure):
    """The corner with the largest value of a figure, and that value."""
    if not results:
        raise MeasureError("no corner to compare")
    missing = [corner for corner, figures in results.items() if figure not in figures]
    if missing:
        raise MeasureError(f"no {figure} at {', '.join(missing)}")
    corner = max(results, key=lambda name: results[name][figure])
    return corner, results[corner][figure]
