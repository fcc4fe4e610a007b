# ----------------------------------------------------------------
# supply.py
# Rail settling and mean supply draw from transient records
# ----------------------------------------------------------------

import numpy as np

from fogtiq.transitions import MeasurementError


def settling(time, vreg, start, end, tolerance, target, final_span=1e-6):
    """Time from start until vreg stays within tolerance of target, and its mean over the last final_span.

    target is the rail's regulated value. A rail whose mean over the last
    final_span lies outside the band, or which still leaves it there, has not
    settled, which is an error.
    """
    time = np.asarray(time, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if time.ndim != 1 or time.shape != vreg.shape or not np.all(np.isfinite(vreg)):
        raise MeasurementError("time and vreg do not pair up or hold a value that is not finite")
    if not start < end - final_span or time[0] > start or time[-1] < end:
        raise MeasurementError(f"the record does not span {1e6 * start:g} to {1e6 * end:g} us "
                               f"with {1e6 * final_span:g} us to average")
    last_span = (time >= end - final_span) & (time <= end)
    final = vreg[last_span].mean()
    if abs(final - target) > tolerance:
        raise MeasurementError(f"vreg settles at {final:.4f} V, {1e3 * (final - target):+.1f} mV from its "
                               f"regulated {target:.4f} V")
    window = (time >= start) & (time <= end)
    outside = np.flatnonzero(window & (np.abs(vreg - target) > tolerance))
    if outside.size == 0:
        return 0.0, final
    last = time[outside[-1]]
    if last > end - final_span:
        raise MeasurementError(f"vreg is still more than {1e3 * tolerance:g} mV from {target:.4f} V "
                               f"in the last {1e6 * final_span:g} us before {1e6 * end:g} us")
    return last - start, final


def mean_draw(time, current, start, end):
    """Time-weighted mean draw from start to end, the source current negated."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the averaging window")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def segment_peaks(time, vreg, segments):
    """Highest vreg in each named (start, end) segment; an empty segment fails."""
    peaks = {}
    for name, (start, end) in segments.items():
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise MeasurementError(f"no point of the record lies in the {name} segment")
        peaks[name] = float(vreg[inside].max())
    return peaks
