# ----------------------------------------------------------------
# test_records.py
# Reading clocked output records
# ----------------------------------------------------------------

import numpy as np
import pytest

from fogtiq.linearity import codes_from_bits
from fogtiq.records import at_rising_edges, read_sampled_bits
from fogtiq.transitions import MeasurementError


def write_record(path, codes, first, period, level=1.2):
    time = np.linspace(0, first + (len(codes) + 2) * period, 20 * (len(codes) + 2) + 1)
    held = np.full(time.shape, 0, dtype=int)
    for n, code in enumerate(codes):
        # code n appears at the register edge one period after its sample
        held[time >= first + (n + 1) * period] = code
    columns = []
    for bit in range(4):
        columns += [time, level * ((held >> bit) & 1)]
    np.savetxt(path, np.column_stack(columns))


def test_codes_come_back_in_order(tmp_path):
    codes = [0, 3, 9, 15, 8, 1]
    write_record(tmp_path / "bits.txt", codes, 10e-9, 10e-9)
    bits = read_sampled_bits(tmp_path / "bits.txt", 10e-9, 10e-9, len(codes), high=1.2)
    assert list(codes_from_bits(bits)) == codes


def test_half_rate_record_read_at_full_rate_is_wrong(tmp_path):
    codes = [0, 3, 9, 15, 8, 1]
    write_record(tmp_path / "bits.txt", codes, 10e-9, 10e-9)
    bits = read_sampled_bits(tmp_path / "bits.txt", 10e-9, 5e-9, len(codes), high=1.2)
    assert list(codes_from_bits(bits)) != codes


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "bits.txt", [1, 2, 3], 10e-9, 10e-9)
    with pytest.raises(MeasurementError):
        read_sampled_bits(tmp_path / "bits.txt", 10e-9, 10e-9, 10, high=1.2)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_sampled_bits(tmp_path / "none.txt", 10e-9, 10e-9, 3, high=1.2)
    (tmp_path / "garbled.txt").write_text("0 1 2\nx y z\n")
    with pytest.raises(MeasurementError):
        read_sampled_bits(tmp_path / "garbled.txt", 10e-9, 10e-9, 3, high=1.2)


def write_strobed(path, edges, values, period=10e-9):
    time = np.linspace(0, (len(edges) + 1) * period, 2001)
    strobe = np.zeros_like(time)
    quantity = np.zeros_like(time)
    for edge, value in zip(edges, values):
        strobe[(time >= edge) & (time < edge + period / 2)] = 1.2
        quantity[time >= edge - period / 4] = value
    np.savetxt(path, np.column_stack([time, strobe, time, quantity]))


def test_strobed_values_in_order(tmp_path):
    edges = [15e-9, 25e-9, 35e-9]
    write_strobed(tmp_path / "strobe.txt", edges, [-0.3, 0.1, 0.4])
    instants, values = at_rising_edges(tmp_path / "strobe.txt", 0.6)
    assert instants == pytest.approx(edges, abs=0.1e-9)
    assert values == pytest.approx([-0.3, 0.1, 0.4])


def test_strobe_that_never_rises_fails(tmp_path):
    time = np.linspace(0, 1e-8, 11)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([time, 0 * time, time, time]))
    with pytest.raises(MeasurementError):
        at_rising_edges(tmp_path / "flat.txt", 0.6)
