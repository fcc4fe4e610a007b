# ----------------------------------------------------------------
# test_steps.py
# Wrong-code count of stepped samples
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.steps import code_centres, held_codes, lost_samples, wrong_codes
from fogtiq.transitions import MeasurementError

SEQUENCE = [0, 15, 1, 14, 7, 8, 7, 8] + [n for n in range(16) for _ in range(3)]


def test_a_converter_without_memory_has_no_wrong_code():
    levels = np.array(SEQUENCE)
    count, wrong, reference = wrong_codes(levels, levels.copy())
    assert count == 0 and wrong.size == 0
    assert reference == {n: n for n in range(16)}


@pytest.mark.parametrize("position", [1, 2])          # the step up to 15, the step down to 1
def test_one_lagging_code_counts_once_either_way(position):
    levels = np.array(SEQUENCE)
    codes = levels.copy()
    codes[position] = levels[position - 1]
    count, wrong, _ = wrong_codes(levels, codes)
    assert count == 1
    assert wrong.tolist() == [position]


def test_the_held_code_is_the_last_of_the_run():
    levels = np.array([3, 3, 3, 5, 5, 5])
    codes = np.array([2, 2, 4, 6, 5, 5])
    assert held_codes(levels, codes) == {3: 4, 5: 5}
    count, wrong, _ = wrong_codes(levels, codes)
    assert count == 3 and wrong.tolist() == [0, 1, 3]


def test_a_level_that_is_never_held_fails():
    levels = np.array([0, 9] + [0, 0, 0])
    with pytest.raises(MeasurementError):
        wrong_codes(levels, levels.copy())


def test_centres_lie_between_transitions():
    transitions = 0.432 + 0.024 * np.arange(15)
    centres = code_centres(transitions)
    assert centres.size == 16
    assert centres[0] == pytest.approx(0.420)
    assert centres[8] == pytest.approx(0.612)
    assert centres[15] == pytest.approx(0.780)
    with pytest.raises(MeasurementError):
        code_centres(transitions[::-1])


def test_lost_samples_counts_up_to_the_last_wrong_one():
    lost, wrong = lost_samples([3, 14, 1, 14, 1, 14], [1, 14, 1, 14, 1, 14])
    assert lost == 1 and list(wrong) == [0]
    lost, wrong = lost_samples([1, 14, 2, 14, 1, 14], [1, 14, 1, 14, 1, 14])
    assert lost == 3 and list(wrong) == [2]
    assert lost_samples([1, 14], [1, 14])[0] == 0
