# ----------------------------------------------------------------
# pulses.py
# Pulse widths and runts on clocked control lines
# ----------------------------------------------------------------

import numpy as np

from fogtiq.records import crossings
from fogtiq.transitions import MeasurementError

# A line counts as high above half its swing. An excursion past a quarter of
# the swing that turns back before the half is a glitch: a gate with a low or
# high threshold may still take it for an edge, so it counts as a runt.
HALF = 0.5
GLITCH = 0.25


def pulses(time, values, swing):
    """Complete high and low pulses at half swing, and the glitches.

    Returns (starts, widths, polarities) of the pulses, polarity +1 for high
    and -1 for low, and the instants of the glitches. The parts before the
    first and after the last crossing are not pulses.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if not swing > 0:
        raise MeasurementError(f"swing {swing} V is not positive")

    instants, directions = crossings(time, values, HALF * swing)
    starts = instants[:-1]
    widths = np.diff(instants)
    polarities = directions[:-1]

    glitches = []
    for level, polarity in ((GLITCH * swing, 1), ((1 - GLITCH) * swing, -1)):
        marks, ways = crossings(time, values, level)
        for k in range(marks.size - 1):
            if ways[k] != polarity:
                continue
            inside = (time > marks[k]) & (time < marks[k + 1])
            peak = values[inside].max() if polarity > 0 else values[inside].min()
            if polarity * (peak - HALF * swing) < 0:
                glitches.append(marks[k])
    return starts, widths, polarities, np.sort(np.array(glitches))


def steady_widths(starts, widths, polarities, window, least=2, spread=0.05):
    """Median high and low widths of the pulses starting inside window.

    Fails where a polarity has fewer than least pulses there (a dead line) or
    their widths spread by more than spread of the median (not steady).
    """
    inside = (starts >= window[0]) & (starts < window[1])
    found = {}
    for polarity, name in ((1, "high"), (-1, "low")):
        chosen = widths[inside & (polarities == polarity)]
        if chosen.size < least:
            raise MeasurementError(f"{chosen.size} {name} pulses in the steady window, expected {least} or more")
        median = float(np.median(chosen))
        if np.any(np.abs(chosen - median) > spread * median):
            raise MeasurementError(f"{name} pulses in the steady window spread from "
                                   f"{chosen.min():.3e} to {chosen.max():.3e} s")
        found[polarity] = median
    return found


def runts(starts, widths, polarities, glitches, steady, fraction=0.9):
    """Pulses shorter than fraction of the steady width of their polarity, plus glitches."""
    limit = np.where(polarities > 0, fraction * steady[1], fraction * steady[-1])
    return int(np.count_nonzero(widths < limit)) + int(len(glitches))
