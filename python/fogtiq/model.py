# ----------------------------------------------------------------
# model.py
# Model parameters, agreement, SNDR and ENOB
# ----------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from fogtiq.linearity import checked_codes
from fogtiq.records import rising_instants
from fogtiq.transitions import MeasurementError, first_flip

COUNT = 15
VREG_NOMINAL = 1.2


# ---------------------------------------------------------------- checks

def _table(values, name, size=COUNT):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: expected {size} finite values, found shape {values.shape}")
    return values


# ---------------------------------------------------------------- parameter file
# One line per value, with no comments, which is what the model's loader reads:
#   vreg V
#   delay D_NS
#   transition K T_K S_K

def write_parameters(path, vreg, delay_ns, transitions, sensitivities):
    transitions = _table(transitions, "transitions")
    sensitivities = _table(sensitivities, "sensitivities")
    if not (math.isfinite(vreg) and vreg > 0):
        raise MeasurementError(f"vreg {vreg} is not a rail")
    if not (math.isfinite(delay_ns) and delay_ns > 0):
        raise MeasurementError(f"delay {delay_ns} ns is not a delay")
    lines = [f"vreg {vreg:.6f}", f"delay {delay_ns:.4f}"]
    lines += [f"transition {k} {value:.6f} {slope:.5f}"
              for k, (value, slope) in enumerate(zip(transitions, sensitivities), start=1)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    vreg = delay = None
    transitions = np.full(COUNT, np.nan)
    sensitivities = np.full(COUNT, np.nan)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "vreg" and len(fields) == 2 and vreg is None:
                vreg = float(fields[1])
            elif fields[0] == "delay" and len(fields) == 2 and delay is None:
                delay = float(fields[1])
            elif fields[0] == "transition" and len(fields) == 4:
                k = int(fields[1])
                if not 1 <= k <= COUNT or np.isfinite(transitions[k - 1]):
                    raise ValueError(f"transition {k} out of range or repeated")
                transitions[k - 1], sensitivities[k - 1] = float(fields[2]), float(fields[3])
            else:
                raise ValueError("unknown, repeated or malformed line")
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}: {line!r}") from error
    if vreg is None or delay is None:
        raise MeasurementError(f"{path}: vreg or delay is missing")
    return {"vreg": vreg, "delay_ns": delay,
            "transitions": _table(transitions, f"{path}: transitions"),
            "sensitivities": _table(sensitivities, f"{path}: sensitivities")}


def rail_sensitivities(low, high, low_rail, high_rail):
    """Each transition's slope against vreg from two runs on either side of the rail."""
    low, high = _table(low, "low-rail transitions"), _table(high, "high-rail transitions")
    if not high_rail > low_rail:
        raise MeasurementError("the high rail must lie above the low rail")
    return (high - low) / (high_rail - low_rail)


def effective_transitions(transitions, sensitivities, vreg):
    """Transitions as the model applies them on a given rail."""
    return _table(transitions, "transitions") + _table(sensitivities, "sensitivities") * (vreg - VREG_NOMINAL)


# ---------------------------------------------------------------- clocked records

def decisions(time, sae, values, taken, period, threshold):
    """Values at the sae rise that decides each sample, half a period after it is taken."""
    instants = rising_instants(time, sae, threshold)
    taken = np.asarray(taken, dtype=float)
    chosen = np.array([instants[np.argmin(np.abs(instants - (sample + period / 2)))] for sample in taken])
    if np.max(np.abs(chosen - taken - period / 2)) > period / 4:
        raise MeasurementError("a sample has no sae rise near its decision time")
    return np.column_stack([np.interp(chosen, time, values[:, k]) for k in range(values.shape[1])])


def crossing_instants(time, signal, threshold):
    """Interpolated instants at which a signal crosses threshold in either direction."""
    above = np.asarray(signal) >= threshold
    edges = np.flatnonzero(above[:-1] != above[1:]) + 1
    fraction = (threshold - signal[edges - 1]) / (signal[edges] - signal[edges - 1])
    return time[edges - 1] + fraction * (time[edges] - time[edges - 1])


def array_delay(time, sae, thermometer, taken, threshold):
    """Latest t_k edge after the sampling instant whose sae decision caused it.

    Every edge is charged to the last sae rise before it and to the last
    sampling instant before that rise. Edges before the first decision come
    from the operating point and are not counted.
    """
    strobes = rising_instants(time, sae, threshold)
    taken = np.asarray(taken, dtype=float)
    latest = None
    for column in range(thermometer.shape[1]):
        for edge in crossing_instants(time, thermometer[:, column], threshold):
            before = strobes[strobes <= edge]
            if before.size == 0:
                continue
            samples = taken[taken < before[-1]]
            if samples.size == 0:
                continue
            delay = edge - samples[-1]
            latest = delay if latest is None else max(latest, delay)
    if latest is None:
        raise MeasurementError("no t_k edge follows a decision")
    return latest


def mean_at(time, values, instants):
    """Mean of a record at the given instants, all inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("an instant lies outside the record")
    return float(np.mean(np.interp(instants, time, values)))


def window_mean(time, values, starts, ends, points=200):
    """Mean of a record over the windows from each start to its end."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if starts.size == 0 or starts.shape != ends.shape or np.any(ends <= starts):
        raise MeasurementError("the windows are missing or do not close after they open")
    if starts[0] < time[0] or ends[-1] > time[-1]:
        raise MeasurementError("a window lies outside the record")
    grid = starts[:, None] + (ends - starts)[:, None] * ((np.arange(points) + 0.5) / points)[None, :]
    return float(np.mean(np.interp(grid, time, values)))


# ---------------------------------------------------------------- codes

def write_samples(path, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("samples are missing or not finite")
    Path(path).write_text("".join(f"{value:.9f}\n" for value in values))


def read_codes(path, count):
    """One code per line, exactly count of them."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(fields) != count:
        raise MeasurementError(f"{path}: {len(fields)} codes for {count} samples")
    try:
        codes = np.array([int(field) for field in fields])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return checked_codes(codes)


def expected_codes(samples, transitions):
    """Count of transitions below each sample."""
    samples = np.asarray(samples, dtype=float)
    return (samples[:, None] > _table(transitions, "transitions")[None, :]).sum(axis=1)


def ramp_transitions(ramp, codes, count=COUNT):
    """Ramp value of the first sample whose code reaches k, for k = 1 to count."""
    codes = checked_codes(codes)
    if np.shape(ramp) != codes.shape:
        raise MeasurementError(f"{np.size(ramp)} ramp values for {codes.size} codes")
    return np.array([first_flip(ramp, codes - k + 0.5) for k in range(1, count + 1)])


def agreement_samples(ramp, transitions, reach):
    """Indices of the ramp's grid points within reach steps of any transition, and the
    number of the run of neighbouring points that each belongs to."""
    near = np.zeros(ramp.size, dtype=bool)
    for centre in np.searchsorted(ramp, transitions):
        near[max(centre - reach, 0):min(centre + reach + 1, ramp.size)] = True
    chosen = np.flatnonzero(near)
    return chosen, np.cumsum(np.diff(chosen, prepend=-2) > 1)


def inside_windows(name, values, windows, transitions):
    """A transition found on the first point of a run may lie anywhere below it."""
    for k, value in enumerate(transitions):
        index = int(np.flatnonzero(values == value)[0])
        if index == 0 or windows[index - 1] != windows[index]:
            raise MeasurementError(f"{name} transition {k + 1} lies at or below the start of its window")


def agreement(model, transistor):
    """Largest distance in mV between the model's transitions and the transistors', and its k."""
    difference = _table(model, "model transitions") - _table(transistor, "transistor transitions")
    worst = int(np.argmax(np.abs(difference)))
    return 1e3 * abs(float(difference[worst])), worst + 1


# ---------------------------------------------------------------- sine
# The full scale is taken from the converter's own transitions, 16 LSB from one
# LSB below the first to one LSB above the last, with the LSB the mean code
# width (T_15 - T_1) / 14. At tt it is 0.408 to 0.792 V.

def full_scale(transitions):
    transitions = _table(transitions, "transitions")
    lsb = (transitions[-1] - transitions[0]) / (COUNT - 1)
    if lsb <= 0:
        raise MeasurementError("the last transition does not lie above the first")
    return transitions[0] - lsb, transitions[-1] + lsb


def sine_samples(transitions, samples=4096, cycles=41, backoff_db=0.5):
    low, high = full_scale(transitions)
    centre = (low + high) / 2
    amplitude = (high - low) / 2 * 10 ** (-backoff_db / 20)
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC, no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not np.all(np.isfinite(codes)):
        raise MeasurementError("the record is too short or not finite")
    if not 0 < cycles < codes.size / 2:
        raise MeasurementError(f"{cycles} cycles do not fit below Nyquist in {codes.size} samples")

    # one-sided power, the Nyquist bin of an even record counted once
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2

    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the record holds no signal or no error, so SNDR is undefined")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02
