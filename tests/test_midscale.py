# ----------------------------------------------------------------
# test_midscale.py
# Mid-scale transition of a clocked ramp record
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fogtiq.transitions import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "benches/midscale_post.py"
specification = importlib.util.spec_from_file_location("midscale_post", SCRIPT)
midscale = importlib.util.module_from_spec(specification)
specification.loader.exec_module(midscale)

PERIOD, LOW, HIGH, CYCLES = 10e-9, 0.55, 0.67, 90


def write_record(path, transition, cycles=CYCLES, sign=1.0):
    """sae pulses once a period; g - q at each pulse saturates on the side of the ramp's sample."""
    time = np.arange(0, (cycles + 1) * PERIOD, PERIOD / 50)
    sae = np.where((time % PERIOD) > PERIOD / 2, 1.2, 0.0)
    sample = np.clip(np.floor(time / PERIOD).astype(int), 0, cycles - 1)
    ramp = LOW + (HIGH - LOW) * sample / (CYCLES - 1)
    difference = sign * np.tanh((ramp - transition) / 0.5e-3)
    table = np.column_stack([time, sae, time, difference])
    np.savetxt(path, table)


def test_the_transition_lies_between_the_samples_around_it(tmp_path):
    step = (HIGH - LOW) / (CYCLES - 1)
    write_record(tmp_path / "record.txt", 0.6003)
    found = midscale.transition(tmp_path / "record.txt", LOW, HIGH, CYCLES, 0.5)
    assert 0.6003 - step <= found <= 0.6003 + step
    write_record(tmp_path / "record.txt", 0.6403)
    assert midscale.transition(tmp_path / "record.txt", LOW, HIGH, CYCLES, 0.5) == pytest.approx(0.6403, abs=step)


def test_a_short_record_fails(tmp_path):
    write_record(tmp_path / "record.txt", 0.6, cycles=40)
    with pytest.raises(MeasurementError):
        midscale.transition(tmp_path / "record.txt", LOW, HIGH, CYCLES, 0.5)


def test_a_difference_that_never_turns_fails(tmp_path):
    write_record(tmp_path / "record.txt", 0.7)
    with pytest.raises(MeasurementError):
        midscale.transition(tmp_path / "record.txt", LOW, HIGH, CYCLES, 0.5)


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "record.txt").write_text("0 1 2\n")
    with pytest.raises(MeasurementError):
        midscale.transition(tmp_path / "record.txt", LOW, HIGH, CYCLES, 0.5)
