# ----------------------------------------------------------------
# test_steps.py
# Wrong-code count of stepped samples
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.steps import code_centres, held_codes, lost_samples, sampled_codes, wrong_codes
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


def write_record(path, codes, period=10e-9, first=20e-9, stop=None):
    samples = len(codes)
    stop = stop if stop is not None else first + (samples + 2) * period
    time = np.arange(0, stop, period / 20)
    index = np.clip(np.floor((time - first) / period + 0.3).astype(int), 0, samples - 1)
    registered = np.clip(np.floor((time - first) / period).astype(int) - 1, 0, samples - 1)
    columns = [time]
    for bit in range(4):
        columns += [time, 1.2 * ((np.array(codes)[registered] >> bit) & 1)]
    columns += [time, index.astype(float)]
    table = np.column_stack(columns[1:])
    np.savetxt(path, table)


def test_sampled_codes_read_the_register_one_period_late(tmp_path):
    codes = [0, 15, 1, 14, 9, 9, 9]
    write_record(tmp_path / "record.txt", codes)
    found, levels = sampled_codes(tmp_path / "record.txt", 20e-9, 10e-9, len(codes), 1.2)
    assert found.tolist() == codes
    assert np.round(levels).astype(int).tolist() == list(range(len(codes)))


def test_a_short_or_garbled_record_fails(tmp_path):
    write_record(tmp_path / "short.txt", [0, 15, 1, 14], stop=40e-9)
    with pytest.raises(MeasurementError):
        sampled_codes(tmp_path / "short.txt", 20e-9, 10e-9, 4, 1.2)
    (tmp_path / "garbled.txt").write_text("time v(dout0)\n1 2 3\n")
    with pytest.raises(MeasurementError):
        sampled_codes(tmp_path / "garbled.txt", 20e-9, 10e-9, 4, 1.2)
    with pytest.raises(MeasurementError):
        sampled_codes(tmp_path / "missing.txt", 20e-9, 10e-9, 4, 1.2)


def test_lost_samples_counts_up_to_the_last_wrong_one():
    lost, wrong = lost_samples([3, 14, 1, 14, 1, 14], [1, 14, 1, 14, 1, 14])
    assert lost == 1 and list(wrong) == [0]
    lost, wrong = lost_samples([1, 14, 2, 14, 1, 14], [1, 14, 1, 14, 1, 14])
    assert lost == 3 and list(wrong) == [2]
    assert lost_samples([1, 14], [1, 14])[0] == 0
