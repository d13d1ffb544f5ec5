# ---------------------------------------------------------------------------
# linearity.py  deviation from the best-fit line
# ---------------------------------------------------------------------------
import numpy as np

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


def worst(results, figure):
    """The corner with the largest value of a figure, and that value."""
    if not results:
        raise MeasureError("no corner to compare")
    missing = [corner for corner, figures in results.items() if figure not in figures]
    if missing:
        raise MeasureError(f"no {figure} at {', '.join(missing)}")
    corner = max(results, key=lambda name: results[name][figure])
    return corner, results[corner][figure]
