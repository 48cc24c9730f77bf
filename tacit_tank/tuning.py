"""Tuning figures from f at a few VTUNE points with the code held."""

import math

from .measure import MeasurementError


def tuning_figures(frequencies, trim_vtune):
    """Reach up and down from f(trim_vtune) to the ends of the range, and the steepest slope.

    frequencies maps VTUNE (V) to f (MHz). The peak Kvco is the largest |df/dV| between neighbouring
    points, in MHz/V, so it is only as fine as the points given.
    """
    if len(frequencies) < 3 or trim_vtune not in frequencies:
        raise MeasurementError(f"tuning needs the trim point {trim_vtune} V and both ends")
    for vtune, f_mhz in frequencies.items():
        if not (isinstance(f_mhz, (int, float)) and math.isfinite(f_mhz) and f_mhz > 0):
            raise MeasurementError(f"f at {vtune} V is not a positive number ({f_mhz!r})")
    points = sorted(frequencies.items())
    (low_v, f_low_v), (high_v, f_high_v) = points[0], points[-1]
    if not low_v < trim_vtune < high_v:
        raise MeasurementError(f"trim point {trim_vtune} V is not inside {low_v} to {high_v} V")
    centre = frequencies[trim_vtune]
    slopes = [abs(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(points[:-1], points[1:])]
    return {
        "reach_up_mhz": f_high_v - centre,
        "reach_down_mhz": centre - f_low_v,
        "kvco_peak_mhz_per_v": max(slopes),
    }
