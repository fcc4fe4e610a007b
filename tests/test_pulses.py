# ----------------------------------------------------------------
# test_pulses.py
# Pulse widths, runts and the en_phase record
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fogtiq.pulses import pulses, runts, steady_widths
from fogtiq.transitions import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("en_phase_post", ROOT / "benches/en_phase_post.py")
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

PERIOD = 10e-9
TIME = np.arange(0, 200e-9, 10e-12)


def square(high, delay=0.0, swing=1.2, stop=None):
    """A line high for high seconds from delay into each period, with 100 ps edges."""
    phase = np.mod(TIME - delay, PERIOD)
    wave = np.clip(np.minimum(phase, high + 100e-12 - phase) / 100e-12, 0, 1)
    if stop is not None:
        wave[TIME >= stop] = 0
    return swing * wave


# ---------------------------------------------------------------- pulses

def test_known_widths_come_back():
    starts, widths, polarities, glitches = pulses(TIME, square(3e-9, 2e-9), 1.2)
    high = widths[polarities > 0]
    low = widths[polarities < 0]
    assert np.allclose(high, 3e-9, atol=2e-12)
    assert np.allclose(low, 7e-9, atol=2e-12)
    assert np.allclose(starts[polarities > 0][:2], [2.05e-9, 12.05e-9], atol=2e-12)
    assert glitches.size == 0


def test_a_swapped_line_swaps_the_polarities():
    line = square(3e-9, 2e-9)
    _, widths, polarities, _ = pulses(TIME, 1.2 - line, 1.2)
    assert np.allclose(widths[polarities < 0], 3e-9, atol=2e-12)
    assert np.allclose(widths[polarities > 0], 7e-9, atol=2e-12)


def test_a_glitch_below_half_swing_is_found():
    line = square(3e-9, 2e-9)
    bump = (TIME > 50e-9) & (TIME < 50.2e-9)
    line[bump] = 0.4
    _, _, _, glitches = pulses(TIME, line, 1.2)
    assert glitches.size == 1 and 49.9e-9 < glitches[0] < 50.1e-9


def test_a_line_that_never_starts_has_no_steady_width():
    starts, widths, polarities, _ = pulses(TIME, np.zeros_like(TIME), 1.2)
    with pytest.raises(MeasurementError):
        steady_widths(starts, widths, polarities, (0, 100e-9))


@pytest.mark.parametrize("bad", [np.array([0.0, 1.0]), np.array([0.0, np.nan, 1.0])])
def test_broken_inputs_fail(bad):
    with pytest.raises(MeasurementError):
        pulses(np.arange(bad.size, dtype=float)[::-1] if bad.size == 2 else np.arange(bad.size, dtype=float),
               bad, 1.2)


# ---------------------------------------------------------------- runts

def test_a_pulse_cut_in_half_is_a_runt_and_a_whole_one_is_not():
    line = square(4e-9, 2e-9)
    line[(TIME > 74e-9) & (TIME < 77e-9)] = 0
    starts, widths, polarities, glitches = pulses(TIME, line, 1.2)
    steady = steady_widths(starts, widths, polarities, (0, 60e-9))
    assert steady[1] == pytest.approx(4e-9, abs=2e-12)
    assert steady[-1] == pytest.approx(6e-9, abs=2e-12)
    # the high pulse loses half its width, the low one after it grows
    assert runts(starts, widths, polarities, glitches, steady) == 1
    whole = square(4e-9, 2e-9)
    starts, widths, polarities, glitches = pulses(TIME, whole, 1.2)
    assert runts(starts, widths, polarities, glitches, steady) == 0


def test_a_pulse_at_95_percent_passes_and_at_85_percent_is_a_runt():
    steady = {1: 4e-9, -1: 6e-9}
    starts = np.array([0.0, 5e-9])
    polarities = np.array([1, -1])
    assert runts(starts, np.array([3.8e-9, 5.7e-9]), polarities, [], steady) == 0
    assert runts(starts, np.array([3.4e-9, 5.7e-9]), polarities, [], steady) == 1
    assert runts(starts, np.array([3.8e-9, 5.1e-9]), polarities, [], steady) == 1


# ---------------------------------------------------------------- en_phase record

def write_record(path, cut=False):
    """sae, trk, eq and clk_enc running, stopped in their idle levels while en is low."""
    en = np.full(TIME.shape, 1.2)
    en[(TIME > 100e-9) & (TIME < 131e-9)] = 0
    stopped = (TIME >= 100e-9) & (TIME <= 140e-9)
    lines = []
    for high, delay, swing, idle in ((1.5e-9, 5e-9, 1.2, 0.0), (4e-9, 6e-9, 3.3, 3.3),
                                     (4.4e-9, 6.2e-9, 3.3, 3.3), (5e-9, 5e-9, 1.2, 1.2)):
        line = square(high, delay, swing)
        line[stopped] = idle
        lines.append(line)
    if cut:
        lines[3][(TIME > 62e-9) & (TIME < 64.5e-9)] = 1.2
    columns = []
    for values in lines + [en, en, np.full(TIME.shape, 1.2), np.full(TIME.shape, 3.3)]:
        columns += [TIME, values]
    np.savetxt(path, np.column_stack(columns))


def test_the_record_counts_a_cut_clock_pulse(tmp_path):
    write_record(tmp_path / "whole.txt")
    total, figures = post.measure(tmp_path / "whole.txt", (0, 60e-9), PERIOD)
    assert total == 0
    assert figures["clk_enc_high_ns"] == pytest.approx(5, abs=0.01)
    assert figures["sae_high_ns"] == pytest.approx(1.5, abs=0.01)
    # a high blip inside one low phase of clk_enc leaves three short pulses
    write_record(tmp_path / "cut.txt", cut=True)
    total, _ = post.measure(tmp_path / "cut.txt", (0, 60e-9), PERIOD)
    assert total == 3


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.measure(tmp_path / "none.txt", (0, 60e-9), PERIOD)
    (tmp_path / "garbled.txt").write_text("0 1 2 3\nx y z w\n")
    with pytest.raises(MeasurementError):
        post.measure(tmp_path / "garbled.txt", (0, 60e-9), PERIOD)
    write_record(tmp_path / "short.txt")
    table = np.loadtxt(tmp_path / "short.txt")
    np.savetxt(tmp_path / "short.txt", table[:, :14])
    with pytest.raises(MeasurementError):
        post.measure(tmp_path / "short.txt", (0, 60e-9), PERIOD)
