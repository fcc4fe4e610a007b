# ----------------------------------------------------------------
# steps.py
# Codes of stepped samples against held levels
# ----------------------------------------------------------------

import numpy as np

from fogtiq.transitions import MeasurementError

HELD = 3


def held_codes(levels, codes, held=HELD):
    """Code of each level, from the last sample of a run of at least held samples."""
    levels = np.asarray(levels)
    codes = np.asarray(codes)
    reference = {}
    start = 0
    for end in range(1, levels.size + 1):
        if end == levels.size or levels[end] != levels[start]:
            if end - start >= held:
                reference[int(levels[start])] = int(codes[end - 1])
            start = end
    return reference


def wrong_codes(levels, codes, held=HELD):
    """Samples whose code differs from the code that their level gives when held."""
    levels = np.asarray(levels)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape or levels.size == 0:
        raise MeasurementError(f"levels {levels.shape} and codes {codes.shape} do not pair up")
    if not np.all(np.isfinite(levels)) or np.any(np.abs(levels - np.round(levels)) > 0.05):
        raise MeasurementError("a level index is not a whole number")
    levels = np.round(levels).astype(int)
    reference = held_codes(levels, codes, held)
    unheld = sorted(set(levels.tolist()) - set(reference))
    if unheld:
        raise MeasurementError(f"levels {unheld} are never held for {held} samples")
    expected = np.array([reference[level] for level in levels])
    wrong = np.flatnonzero(codes != expected)
    return wrong.size, wrong, reference


def code_centres(transitions):
    """Centre of each code between sorted transitions; the end codes sit half an LSB outside."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or transitions.size < 2 or not np.all(np.isfinite(transitions)):
        raise MeasurementError("transitions are missing or not finite")
    if np.any(np.diff(transitions) <= 0):
        raise MeasurementError("transitions are not in increasing order")
    width = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    inner = (transitions[:-1] + transitions[1:]) / 2
    return np.concatenate([[transitions[0] - width / 2], inner, [transitions[-1] + width / 2]])


def lost_samples(codes, expected):
    """Samples from the start up to the last wrong one, and the wrong ones."""
    wrong = np.flatnonzero(np.asarray(codes) != np.asarray(expected))
    return 0 if wrong.size == 0 else int(wrong[-1]) + 1, wrong
