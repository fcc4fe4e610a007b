# ----------------------------------------------------------------
# test_transitions.py
# Transition finding on known differences
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.transitions import MeasurementError, first_flip, rising_crossing, transition_table


def test_crossing_of_a_line():
    x = np.linspace(0.3, 0.9, 601)
    assert rising_crossing(x, 20 * (x - 0.5123)) == pytest.approx(0.5123, abs=1e-9)


def test_crossing_takes_the_first_of_two():
    x = np.linspace(0.0, 1.0, 1001)
    y = np.where(x < 0.6, x - 0.25, 0.75 - x)
    y = np.where(x > 0.8, x - 0.9, y)
    assert rising_crossing(x, y) == pytest.approx(0.25, abs=1e-9)


def test_falling_difference_is_not_a_crossing():
    x = np.linspace(0.3, 0.9, 61)
    with pytest.raises(MeasurementError):
        rising_crossing(x, 0.6 - x)


def test_flip_keeps_the_sample_value():
    x = np.arange(10) * 0.01 + 0.3
    y = np.array([-5, -4, -3, -2, -1, 1, 2, 3, 4, 5], dtype=float)
    assert first_flip(x, y) == pytest.approx(0.35)


def test_table_in_both_orders():
    x = np.linspace(0.0, 1.0, 1001)
    table = np.column_stack([x - 0.2, x - 0.7])
    assert transition_table(x, table) == pytest.approx([0.2, 0.7], abs=1e-9)
    assert transition_table(x, table[:, ::-1]) == pytest.approx([0.7, 0.2], abs=1e-9)


@pytest.mark.parametrize("x, y", [
    ([0.1, 0.2], [-1.0]),
    ([0.1], [-1.0]),
    ([0.1, 0.2, 0.2], [-1.0, 0.0, 1.0]),
    ([0.1, 0.2, 0.3], [-1.0, np.nan, 1.0]),
])
def test_garbled_input_fails(x, y):
    with pytest.raises(MeasurementError):
        rising_crossing(x, y)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        rising_crossing([0.1, 0.2, 0.3], [-3.0, -2.0, -1.0])
