# ----------------------------------------------------------------
# test_supply.py
# Rail settling and mean draw
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.supply import mean_draw, settling
from fogtiq.transitions import MeasurementError


def test_settling_counts_from_the_start_to_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    vreg = 1.2 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6))
    settle, final = settling(time, vreg, 1e-6, 10e-6, 4e-3)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert settle == pytest.approx(0.5e-6 * np.log(1.2 / 4e-3), rel=2e-3)


def test_a_rail_still_moving_at_the_end_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settling(time, time * 1e5, 1e-6, 10e-6, 4e-3)


def test_mean_draw_is_the_negated_time_average():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = -np.array([1.0, 1.0, 3.0, 3.0])
    assert mean_draw(time, current, 0.0, 4.0) == pytest.approx((1.0 + 4.0 + 3.0) / 4.0)
