# ----------------------------------------------------------------
# test_replay.py
# Encoder replay on recorded lines
# ----------------------------------------------------------------

import shutil

import numpy as np
import pytest

from fogtiq.replay import LINES, codes_at, edges, raised_samples, read_changes, replay, replayed_reads
from fogtiq.transitions import MeasurementError

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

PERIOD, FIRST, STEP, HIGH = 10e-9, 20e-9, 25e-12, 1.2
CODES = [0, 15, 1, 14, 7, 8, 3, 12]


def lines(codes, release=5e-9, enable=None):
    """Recorded lines of a front end that decides code n 0.6 period after sample n."""
    time = np.arange(0, FIRST + (len(codes) + 2) * PERIOD, STEP)
    values = np.zeros((time.size, len(LINES)))
    values[:, LINES.index("en_enc")] = HIGH if enable is None else np.where(enable(time), HIGH, 0)
    values[:, LINES.index("rst_n")] = np.where(time > release, HIGH, 0)
    phase = (time - FIRST) % PERIOD
    values[:, LINES.index("clk_enc")] = np.where((time < FIRST) | (phase >= PERIOD / 2), HIGH, 0)
    for n, code in enumerate(codes):
        decided = time >= FIRST + (n + 0.6) * PERIOD
        for k in range(1, 16):
            values[decided, LINES.index(f"t{k:02d}")] = HIGH if k <= code else 0
    return time, values


def write_record(path, time, values):
    table = np.empty((time.size, 2 * values.shape[1]))
    table[:, 0::2] = time[:, None]
    table[:, 1::2] = values
    np.savetxt(path, table)


def read_instants(count):
    return FIRST + (np.arange(count) + 1.5) * PERIOD


# ---------------------------------------------------------------- edges

def test_a_crossing_is_interpolated_between_its_points():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.zeros((3, len(LINES)))
    values[:, LINES.index("t01")] = [0.0, 1.2, 1.2]
    values[:, LINES.index("en_enc")] = [1.2, 1.2, 0.0]
    stamps, vectors = edges(time, values)
    assert stamps.tolist() == [0, 450, 1550]
    assert vectors[0][0] == "1" and vectors[1][-1] == "1" and vectors[2] == "0" * 17 + "1"


def test_edges_refuse_a_missing_line():
    with pytest.raises(MeasurementError):
        edges(np.array([0.0, 1e-9]), np.zeros((2, len(LINES) - 1)))


def test_edges_refuse_time_going_back():
    with pytest.raises(MeasurementError):
        edges(np.array([0.0, 2e-9, 1e-9]), np.zeros((3, len(LINES))))


# ---------------------------------------------------------------- replay

@needs_icarus
def test_every_sample_comes_back_as_its_code(tmp_path):
    time, values = lines(CODES)
    found = codes_at(replay(tmp_path, time, values), read_instants(len(CODES)), time[-1])
    assert found.tolist() == CODES


@needs_icarus
def test_the_register_is_cleared_while_en_is_low(tmp_path):
    low = (FIRST + 2.7 * PERIOD, FIRST + 4.2 * PERIOD)
    time, values = lines(CODES, enable=lambda t: (t < low[0]) | (t > low[1]))
    found = codes_at(replay(tmp_path, time, values), read_instants(len(CODES)), time[-1])
    assert found.tolist() == [0, 15, 0, 0, 7, 8, 3, 12]


@needs_icarus
def test_an_output_never_cleared_or_clocked_is_unknown(tmp_path):
    time, values = lines(CODES, release=-1)
    values[:, LINES.index("clk_enc")] = HIGH
    with pytest.raises(MeasurementError, match="unknown"):
        codes_at(replay(tmp_path, time, values), read_instants(2), time[-1])


@needs_icarus
def test_reads_pair_codes_with_the_levels_sampled(tmp_path):
    time, values = lines(CODES)
    levels = np.floor((time - FIRST) / PERIOD + 0.5)
    write_record(tmp_path / "record.txt", time, np.column_stack([values, levels]))
    codes, held = replayed_reads(tmp_path, tmp_path / "record.txt", FIRST, PERIOD, len(CODES), extra=1)
    assert codes.tolist() == CODES
    assert held[:, 0].tolist() == list(range(len(CODES)))


@needs_icarus
def test_reads_past_the_record_fail(tmp_path):
    time, values = lines(CODES)
    write_record(tmp_path / "record.txt", time, values)
    with pytest.raises(MeasurementError, match="ends"):
        replayed_reads(tmp_path, tmp_path / "record.txt", FIRST, PERIOD, len(CODES) + 2)


def test_a_garbled_dout_line_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("0 xxxx\n1000 01a1\n")
    with pytest.raises(MeasurementError, match="line 2"):
        read_changes(tmp_path / "dout.txt")


def test_an_empty_dout_file_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_changes(tmp_path / "dout.txt")


# ---------------------------------------------------------------- power-down count

def test_each_sample_with_a_raised_code_counts_once():
    changes = (np.array([0, 0, 25e-9, 27e-9, 33e-9, 61e-9]), ["xxxx", "0000", "0100", "0110", "0000", "1000"])
    assert raised_samples(changes, 20e-9, 10e-9).tolist() == [0, 4]


def test_a_cleared_output_raises_nothing():
    assert raised_samples((np.array([0, 0]), ["xxxx", "0000"]), 20e-9, 10e-9).size == 0


@pytest.mark.parametrize("words", [["xxxx"], ["xxxx", "0000", "0x00"]])
def test_an_unknown_output_fails_the_count(words):
    with pytest.raises(MeasurementError, match="unknown"):
        raised_samples((np.arange(len(words)) * 1e-9, words), 20e-9, 10e-9)
