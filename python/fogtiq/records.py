# ----------------------------------------------------------------
# records.py
# Reading clocked ngspice records
# ----------------------------------------------------------------

import numpy as np

from fogtiq.transitions import MeasurementError


def read_wrdata(path, columns):
    """Time and value columns of an ngspice wrdata file of vectors on one scale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, found {table.shape}")
    return table[:, 0], table[:, 1::2]


def read_instants(first, period, samples):
    """Sampling and register read instants of samples taken every period from first.

    Sample n is taken at first + n * period and registered one period later,
    so it is read half a period after that, at first + (n + 1.5) * period.
    """
    taken = first + np.arange(samples) * period
    return taken, taken + 1.5 * period


def register_reads(path, first, period, samples, columns):
    """Record values at each sample's read instant and at its sampling instant."""
    time, values = read_wrdata(path, columns)
    taken, instants = read_instants(first, period, samples)
    if instants[-1] > time[-1]:
        raise MeasurementError(f"{path}: the record ends at {time[-1]:.3e} s, before the last sample")
    read = np.column_stack([np.interp(instants, time, values[:, k]) for k in range(columns)])
    held = np.column_stack([np.interp(taken, time, values[:, k]) for k in range(columns)])
    return read, held


def read_sampled_bits(path, first, period, samples, high):
    """Output bits of each sample, read half a period after the register edge."""
    read, _ = register_reads(path, first, period, samples, 4)
    return read > high / 2


def crossings(time, values, level):
    """Interpolated instants and directions (+1 up, -1 down) of crossings of level."""
    above = values >= level
    index = np.flatnonzero(above[:-1] != above[1:]) + 1
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    instants = time[index - 1] + fraction * (time[index] - time[index - 1])
    return instants, np.where(above[index], 1, -1)


def rising_instants(time, strobe, threshold):
    """Interpolated instants at which a strobe rises through threshold."""
    instants, directions = crossings(time, strobe, threshold)
    rises = instants[directions > 0]
    if rises.size == 0:
        raise MeasurementError(f"the strobe never rises through {threshold} V")
    return rises


def at_rising_edges(path, threshold):
    """Second column of a two-vector record at each rising crossing of the first.

    The first vector is a strobe (sae), the second the quantity that the
    strobe decides on (g_k - q_k).
    """
    time, values = read_wrdata(path, 2)
    strobe, quantity = values[:, 0], values[:, 1]
    try:
        instants = rising_instants(time, strobe, threshold)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return instants, np.interp(instants, time, quantity)
