# ----------------------------------------------------------------
# test_linearity.py
# Histogram linearity on codes with known errors
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.linearity import codes_from_bits, histogram, ramp_linearity, worst
from fogtiq.transitions import MeasurementError


def ideal_codes(transitions, samples=3200, low=0.30, high=0.90):
    ramp = np.linspace(low, high, samples)
    return np.searchsorted(np.sort(transitions), ramp, side="right")


def test_ideal_ramp_has_no_error():
    transitions = 0.432 + 0.024 * np.arange(15)
    result = ramp_linearity(ideal_codes(transitions))
    assert np.max(np.abs(result["dnl"])) < 0.02
    assert np.max(np.abs(result["inl"])) < 0.02
    assert result["missing"] == 0


def test_one_wide_code():
    transitions = 0.432 + 0.024 * np.arange(15)
    transitions[5:] += 0.012          # code 5 is 1.5 LSB wide, code 15 starts later
    result = ramp_linearity(ideal_codes(transitions, samples=6000))
    lsb = (transitions[-1] - transitions[0]) / 14
    assert result["dnl"][4] == pytest.approx(0.036 / lsb - 1, abs=0.02)
    assert np.argmax(result["dnl"]) == 4


def test_wide_then_narrow_gives_inl_of_the_right_sign():
    transitions = 0.432 + 0.024 * np.arange(15)
    transitions[7] += 0.012           # code 7 wide, code 8 narrow
    result = ramp_linearity(ideal_codes(transitions, samples=6000))
    assert result["inl"][7] == pytest.approx(0.5, abs=0.02)
    assert worst(result["inl"]) == pytest.approx(0.5, abs=0.02)


def test_missing_code_is_counted():
    transitions = 0.432 + 0.024 * np.arange(15)
    transitions[9] = transitions[10]
    result = ramp_linearity(ideal_codes(transitions))
    assert result["missing"] == 1
    assert result["dnl"][9] == pytest.approx(-1.0)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.2, -0.7, 0.5]) == -0.7
    assert worst([0.5, 0.2, -0.7]) == -0.7
    assert worst([-0.7, 0.5, 0.2]) == -0.7
    assert worst([0.7, -0.2]) == 0.7
    assert worst([-0.2, 0.7]) == 0.7


def test_bits_to_codes_least_significant_first():
    bits = np.array([[1, 0, 0, 0], [0, 0, 0, 1], [1, 1, 1, 1], [0, 1, 0, 0]])
    assert list(codes_from_bits(bits)) == [1, 8, 15, 2]


@pytest.mark.parametrize("codes", [[], [0, 16], [0, -1], [0.5, 15], [np.nan, 3]])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        histogram(np.array(codes))


def test_ramp_that_misses_an_end_fails():
    with pytest.raises(MeasurementError):
        ramp_linearity(np.arange(1, 16))


def test_bits_of_the_wrong_width_fail():
    with pytest.raises(MeasurementError):
        codes_from_bits(np.zeros((4, 3)))
