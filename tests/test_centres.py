# ----------------------------------------------------------------
# test_centres.py
# Code centres and ramp windows of the clocked front end
# ----------------------------------------------------------------

import pytest

from fogtiq.centres import end_centres, window_deck
from fogtiq.transitions import MeasurementError


def test_end_centres_lie_midway_between_their_transitions():
    low, high = end_centres([0.421, 0.444, 0.746, 0.772])
    assert low == pytest.approx(0.4325)
    assert high == pytest.approx(0.759)


@pytest.mark.parametrize("transitions", [[0.444, 0.421, 0.746, 0.772], [0.421, 0.444, 0.746],
                                         [0.421, 0.444, float("nan"), 0.772]])
def test_end_centres_refuse_a_garbled_table(transitions):
    with pytest.raises(MeasurementError):
        end_centres(transitions)


def test_windows_follow_each_other_after_the_gap():
    parameters, corners = window_deck([(0.34, 0.54, 21), (0.68, 0.92, 25)], settle=4)
    assert ".param ramp1_start = {start + 4 * period}" in parameters
    assert ".param ramp1_end   = {ramp1_start + 20 * period}" in parameters
    assert ".param ramp2_start = {ramp1_end + 5 * period}" in parameters
    assert corners.startswith("0 0.34 {ramp1_start} 0.34 {ramp1_end} 0.54")
    assert corners.endswith("{ramp2_start} 0.68 {ramp2_end} 0.92 {ramp2_end + 2 * period} 0.92")
