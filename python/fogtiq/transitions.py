# ----------------------------------------------------------------
# transitions.py
# Transition finding on swept or clocked quantizer outputs
# ----------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"input and difference differ in shape: {x.shape} against {y.shape}")
    if x.size < 2:
        raise MeasurementError("fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("input holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("input is not strictly increasing")
    return x, y


def rising_crossing(x, y):
    """First point where y goes from negative to non-negative, interpolated in x."""
    x, y = _checked(x, y)
    above = y >= 0
    if above[0]:
        raise MeasurementError("difference is already non-negative at the start of the sweep")
    index = np.flatnonzero(above)
    if index.size == 0:
        raise MeasurementError("difference never becomes non-negative")
    k = index[0]
    return x[k - 1] + (x[k] - x[k - 1]) * (0.0 - y[k - 1]) / (y[k] - y[k - 1])


def first_flip(x, y):
    """First sample of a clocked record where y changes from negative to non-negative.

    A clocked record keeps the sample value, not an interpolation, because the
    converter only ever sees the held inputs.
    """
    x, y = _checked(x, y)
    above = y >= 0
    if above[0]:
        raise MeasurementError("difference is already non-negative at the first sample")
    index = np.flatnonzero(above)
    if index.size == 0:
        raise MeasurementError("difference never becomes non-negative")
    return x[index[0]]


def transition_table(x, differences, finder=rising_crossing):
    """Transition of every column of differences (g_k - q_k) against x."""
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 2:
        raise MeasurementError("differences must be a table with one column per transition")
    return np.array([finder(x, differences[:, k]) for k in range(differences.shape[1])])
