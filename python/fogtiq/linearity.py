# ----------------------------------------------------------------
# linearity.py
# Code-histogram DNL, endpoint INL and missing codes
# ----------------------------------------------------------------

import numpy as np

from fogtiq.transitions import MeasurementError

BITS = 4
CODES = 2 ** BITS


def checked_codes(codes):
    """Codes as whole numbers from 0 to 15; anything else fails."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasurementError("codes are not whole numbers")
        codes = codes.astype(int)
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise MeasurementError(f"a code lies outside 0 to {CODES - 1}")
    return codes


def histogram(codes):
    return np.bincount(checked_codes(codes), minlength=CODES)


def ramp_linearity(codes):
    """DNL and endpoint INL in LSB from a linear ramp that overdrives both ends.

    The end codes absorb the overdrive, so only the inner codes 1 to 14 have a
    width. The LSB is their mean width (endpoint code width), and INL is the
    running sum of DNL at each transition, which is zero at both end transitions.
    """
    hits = histogram(codes)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    lsb = inner.mean()
    dnl = inner / lsb - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    missing = int(np.count_nonzero(inner == 0))
    return {"dnl": dnl, "inl": inl, "missing": missing, "hits": hits}


def worst(values):
    """Largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values[np.argmax(np.abs(values))])


def codes_from_bits(bits):
    """Codes from a table of output bits, least significant bit first."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise MeasurementError(f"expected {BITS} bit columns, found {bits.shape}")
    return (bits.astype(int) * (1 << np.arange(BITS))).sum(axis=1)
