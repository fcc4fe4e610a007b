# ----------------------------------------------------------------
# test_supply.py
# Rail settling and mean draw
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.supply import mean_draw, segment_peaks, settling
from fogtiq.transitions import MeasurementError


TIME = np.linspace(0, 10e-6, 10001)


def rising_rail(final=1.2, tau=0.5e-6, start=1e-6):
    return final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau))


def test_settling_counts_from_the_start_to_the_last_excursion():
    settle, final = settling(TIME, rising_rail(), 1e-6, 10e-6, 4e-3, 1.2)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert settle == pytest.approx(0.5e-6 * np.log(1.2 / 4e-3), rel=2e-3)


def test_a_rail_flat_at_zero_fails():
    with pytest.raises(MeasurementError, match="regulated"):
        settling(TIME, np.zeros_like(TIME), 1e-6, 10e-6, 4e-3, 1.2)


def test_a_rail_settling_to_a_wrong_value_fails_either_side():
    for wrong in (1.19, 1.21):
        with pytest.raises(MeasurementError, match="regulated"):
            settling(TIME, rising_rail(final=wrong), 1e-6, 10e-6, 4e-3, 1.2)


def test_a_rail_within_the_band_but_off_target_counts_its_last_excursion():
    settle, final = settling(TIME, rising_rail(final=1.203), 1e-6, 10e-6, 4e-3, 1.2)
    assert final == pytest.approx(1.203, abs=1e-4)
    assert settle == pytest.approx(0.5e-6 * np.log(1.203 / 7e-3), rel=2e-3)


def test_a_rail_still_moving_at_the_end_fails():
    moving = 1.2 + 5e-3 * np.sin(2 * np.pi * TIME / 0.3e-6) * (TIME > 9.5e-6)
    with pytest.raises(MeasurementError, match="still"):
        settling(TIME, moving, 1e-6, 10e-6, 4e-3, 1.2)


def test_a_record_shorter_than_the_window_fails():
    with pytest.raises(MeasurementError, match="span"):
        settling(TIME[:5000], rising_rail()[:5000], 1e-6, 10e-6, 4e-3, 1.2)


def test_mean_draw_is_the_negated_time_average():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = -np.array([1.0, 1.0, 3.0, 3.0])
    assert mean_draw(time, current, 0.0, 4.0) == pytest.approx((1.0 + 4.0 + 3.0) / 4.0)


def test_mean_draw_without_points_fails():
    with pytest.raises(MeasurementError):
        mean_draw(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 2.0, 3.0)


def test_each_segment_keeps_its_own_peak():
    time = np.linspace(0, 3, 301)
    vreg = np.where(time < 1, 1.25, np.where(time < 2, 1.21, 1.30))
    peaks = segment_peaks(time, vreg, {"wake": (0, 0.99), "short": (1, 1.99), "long": (2, 3)})
    assert peaks == {"wake": 1.25, "short": 1.21, "long": 1.30}


def test_an_empty_segment_fails():
    with pytest.raises(MeasurementError, match="long"):
        segment_peaks(np.linspace(0, 1, 11), np.ones(11), {"long": (2, 3)})
