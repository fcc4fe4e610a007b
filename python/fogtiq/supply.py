# ----------------------------------------------------------------
# supply.py
# Rail settling and mean supply draw from transient records
# ----------------------------------------------------------------

import numpy as np

from fogtiq.transitions import MeasurementError


def settling(time, vreg, start, end, tolerance, final_span=1e-6):
    """Time from start until vreg stays within tolerance of its mean over the last final_span before end.

    Returns the time and that mean. A rail still outside the band within the
    last final_span has not settled inside the window, which is an error.
    """
    final = vreg[(time >= end - final_span) & (time <= end)].mean()
    window = (time >= start) & (time <= end)
    outside = np.flatnonzero(window & (np.abs(vreg - final) > tolerance))
    if outside.size == 0:
        return 0.0, final
    last = time[outside[-1]]
    if last > end - final_span:
        raise MeasurementError(f"vreg is still more than {1e3 * tolerance:g} mV from {final:.4f} V "
                               f"in the last {1e6 * final_span:g} us before {1e6 * end:g} us")
    return last - start, final


def mean_draw(time, current, start, end):
    """Time-weighted mean draw from start to end, the source current negated."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points in the averaging window")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
