# ----------------------------------------------------------------
# test_model.py
# Model parameters, agreement, SNDR and ENOB
# ----------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from fogtiq.model import (agreement, agreement_samples, array_delay, decisions, effective_transitions, enob, expected_codes,
                          full_scale, inside_windows, mean_at, rail_sensitivities, ramp_transitions, read_codes, read_parameters,
                          sine_samples, sndr_db, window_mean, write_parameters, write_samples)
from fogtiq.transitions import MeasurementError, first_flip, transition_table

ROOT = Path(__file__).resolve().parents[1]
SAMPLES, CYCLES = 4096, 41
PHASE = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
TYPICAL = 0.432 + 0.024 * np.arange(15)


def quantize(values, bits, lsb=1.0):
    """Ideal quantizer with transitions at lsb, 2 lsb, ... (2^bits - 1) lsb."""
    return np.clip(np.floor(values / lsb), 0, 2 ** bits - 1).astype(int)


# ---------------------------------------------------------------- SNDR and ENOB

@pytest.mark.parametrize("spur, expected", [(0.01, 40.0), (0.1, 20.0)])
def test_sine_with_a_known_spur(spur, expected):
    record = 5.0 + np.sin(PHASE + 0.3) + spur * np.sin(3 * PHASE + 1.1)
    assert sndr_db(record, CYCLES) == pytest.approx(expected, abs=0.01)


def test_a_spur_at_nyquist_is_counted_once():
    spur = 0.01 * (-1.0) ** np.arange(SAMPLES)
    assert sndr_db(np.sin(PHASE) + spur, CYCLES) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.01)


def test_ideal_four_bits_at_full_scale():
    # A full-scale sine (8 LSB peak) on an ideal 4-bit quantizer gives 25.59 dB,
    # 0.25 dB under the textbook 6.02 N + 1.76 dB, whose uniform error does not
    # hold at 4 bits. The exact figure is checked by a sine fit on a fine phase grid.
    codes = quantize(8 + 8 * np.sin(PHASE), 4)
    phase = 2 * np.pi * (np.arange(2 ** 18) + 0.5) / 2 ** 18
    fine = quantize(8 + 8 * np.sin(phase), 4).astype(float)
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, fine, rcond=None)
    error = fine - basis @ fit
    exact = 10 * np.log10((fit[1] ** 2 + fit[2] ** 2) / 2 / np.mean(error ** 2))
    assert exact == pytest.approx(25.59, abs=0.02)
    assert sndr_db(codes, CYCLES) == pytest.approx(exact, abs=0.02)


def test_ideal_ten_bits_meet_the_textbook_figure():
    codes = quantize(512 + 512 * np.sin(PHASE), 10)
    assert sndr_db(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.1)


def test_bench_sine_on_an_ideal_quantizer():
    # The bench's full scale is 16 LSB, and its sine 0.5 dB below it peaks at
    # 7.55 LSB, where an ideal 4-bit quantizer reads 25.89 dB.
    samples = sine_samples(TYPICAL, SAMPLES, CYCLES, 0.5)
    low, high = full_scale(TYPICAL)
    assert (low, high) == pytest.approx((0.408, 0.792))
    assert samples.max() - samples.min() == pytest.approx(0.384 * 10 ** (-0.5 / 20), abs=1e-6)
    sndr = sndr_db(expected_codes(samples, TYPICAL), CYCLES)
    assert sndr == pytest.approx(25.8, abs=0.1)
    assert enob(sndr) == pytest.approx((sndr - 1.76) / 6.02)


def test_enob_of_the_textbook_figure():
    assert enob(6.02 * 4 + 1.76) == pytest.approx(4.0)


def test_a_record_without_signal_or_of_the_wrong_size_fails():
    with pytest.raises(MeasurementError):
        sndr_db(np.full(SAMPLES, 7), CYCLES)
    with pytest.raises(MeasurementError):
        sndr_db(np.sin(PHASE[:8]), CYCLES)
    with pytest.raises(MeasurementError):
        sndr_db(np.sin(PHASE), SAMPLES // 2)
    record = np.sin(PHASE)
    record[100] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(record, CYCLES)


# ---------------------------------------------------------------- transitions and agreement
# The ramp is the ramp bench's, and each transition sits midway between two
# samples, so a shift by whole ramp steps moves the model's transition by
# exactly that much.

RAMP = 0.30 + 0.60 * np.arange(320) / 319
STEP = RAMP[1] - RAMP[0]
MIDWAY = RAMP[40:321:16][:15] + STEP / 2


def transistor_reference(transitions):
    return transition_table(RAMP, RAMP[:, None] - transitions[None, :], finder=first_flip)


def test_model_transitions_from_codes():
    codes = expected_codes(RAMP, MIDWAY)
    found = ramp_transitions(RAMP, codes)
    assert found == pytest.approx(MIDWAY + STEP / 2)
    assert found == pytest.approx(transistor_reference(MIDWAY))


def test_a_skipped_code_gives_two_transitions_at_one_sample():
    codes = expected_codes(RAMP, MIDWAY)
    codes[codes == 4] = 3
    found = ramp_transitions(RAMP, codes)
    assert found[3] == found[4] == pytest.approx(MIDWAY[4] + STEP / 2)


@pytest.mark.parametrize("steps, expected_k", [({3: 2, 9: -3}, 9), ({3: -3, 9: 2}, 3)])
def test_agreement_of_shifted_transitions(steps, expected_k):
    shifted = MIDWAY.copy()
    for k, count in steps.items():
        shifted[k - 1] += count * STEP
    model = ramp_transitions(RAMP, expected_codes(RAMP, shifted))
    worst, k = agreement(model, transistor_reference(MIDWAY))
    assert worst == pytest.approx(3e3 * STEP, abs=1e-6)
    assert k == expected_k


def test_agreement_of_equal_tables_is_zero():
    assert agreement(MIDWAY, MIDWAY.copy())[0] == 0.0


def test_a_ramp_that_starts_above_a_transition_fails():
    codes = expected_codes(RAMP, MIDWAY)
    codes[0] = 1
    with pytest.raises(MeasurementError):
        ramp_transitions(RAMP, codes)
    with pytest.raises(MeasurementError):
        ramp_transitions(RAMP[:-1], expected_codes(RAMP, MIDWAY))
    with pytest.raises(MeasurementError):
        agreement(MIDWAY[:14], MIDWAY)


def test_rail_sensitivity_and_effective_transitions():
    slopes = np.linspace(0.4, 0.9, 15)
    low, high = TYPICAL - 0.03 * slopes, TYPICAL + 0.03 * slopes
    assert rail_sensitivities(low, high, 1.17, 1.23) == pytest.approx(slopes)
    assert effective_transitions(TYPICAL, slopes, 1.21) == pytest.approx(TYPICAL + 0.01 * slopes)
    with pytest.raises(MeasurementError):
        rail_sensitivities(high, low, 1.23, 1.17)


# ---------------------------------------------------------------- array delay

def clocked_record(edges, samples=6, period=10e-9, first=20e-9, high=1.2):
    """sae rising half a period after each sample; t_k steps at the given instants."""
    time = np.arange(0, first + samples * period, 10e-12)
    phase = ((time - first) % period) / period
    sae = np.where((time > first) & (phase >= 0.5) & (phase < 0.7), high, 0.0)
    thermometer = np.column_stack([np.where(time >= edge, high, 0.0) for edge in edges])
    return time, sae, thermometer, first + np.arange(samples) * period


@pytest.mark.parametrize("edges", [(25.6e-9, 46.1e-9), (46.1e-9, 25.6e-9)])
def test_delay_is_the_latest_edge_after_its_sample(edges):
    time, sae, thermometer, taken = clocked_record(edges)
    assert array_delay(time, sae, thermometer, taken, 0.6) == pytest.approx(6.1e-9, abs=20e-12)


def test_an_edge_before_the_first_decision_is_not_counted():
    time, sae, thermometer, taken = clocked_record((3e-9, 35.7e-9))
    assert array_delay(time, sae, thermometer, taken, 0.6) == pytest.approx(5.7e-9, abs=20e-12)
    time, sae, thermometer, taken = clocked_record((3e-9,))
    with pytest.raises(MeasurementError):
        array_delay(time, sae, thermometer, taken, 0.6)


def test_decisions_are_read_at_the_sae_rise_of_each_sample():
    time, sae, _, taken = clocked_record((1.0,))
    record = np.column_stack([time, -time])
    read = decisions(time, sae, record, taken, 10e-9, 0.6)
    assert read[:, 0] == pytest.approx(taken + 5e-9, abs=20e-12)
    assert read[:, 1] == pytest.approx(-taken - 5e-9, abs=20e-12)
    with pytest.raises(MeasurementError):
        decisions(time, sae, record, np.append(taken, taken[-1] + 10e-9), 10e-9, 0.6)


# ---------------------------------------------------------------- rail

def test_rail_at_instants_and_over_windows():
    time = np.linspace(0, 100e-9, 10001)
    rail = 1.2 + 0.005 * np.sin(2 * np.pi * time / 10e-9)
    falls = 20e-9 + np.arange(5) * 10e-9
    assert mean_at(time, rail, falls + 2.5e-9) == pytest.approx(1.205, abs=1e-6)
    assert mean_at(time, rail, falls + 7.5e-9) == pytest.approx(1.195, abs=1e-6)
    # the mean of a sine over its first half is 2 / pi of its peak
    assert window_mean(time, rail, falls, falls + 5e-9) == pytest.approx(1.2 + 0.01 / np.pi, abs=1e-6)
    assert window_mean(time, rail, falls + 5e-9, falls + 10e-9) == pytest.approx(1.2 - 0.01 / np.pi, abs=1e-6)
    with pytest.raises(MeasurementError):
        mean_at(time, rail, [120e-9])
    with pytest.raises(MeasurementError):
        window_mean(time, rail, falls + 5e-9, falls)
    with pytest.raises(MeasurementError):
        window_mean(time, rail, [95e-9], [105e-9])


# ---------------------------------------------------------------- files

def test_parameters_round_trip(tmp_path):
    slopes = np.linspace(0.4, 0.9, 15)
    write_parameters(tmp_path / "model.params", 1.2034, 5.62, TYPICAL, slopes)
    loaded = read_parameters(tmp_path / "model.params")
    assert loaded["vreg"] == pytest.approx(1.2034)
    assert loaded["delay_ns"] == pytest.approx(5.62)
    assert loaded["transitions"] == pytest.approx(TYPICAL, abs=1e-6)
    assert loaded["sensitivities"] == pytest.approx(slopes, abs=1e-5)


@pytest.mark.parametrize("damage", ["drop transition 7", "garble", "repeat delay", "nan"])
def test_a_damaged_parameter_file_fails(tmp_path, damage):
    path = tmp_path / "model.params"
    write_parameters(path, 1.2, 5.6, TYPICAL, np.full(15, 0.5))
    lines = path.read_text().splitlines()
    if damage == "drop transition 7":
        lines = [line for line in lines if not line.startswith("transition 7 ")]
    elif damage == "garble":
        lines[5] = "transition 4 0.5o4 0.5"
    elif damage == "repeat delay":
        lines.append("delay 5.0")
    else:
        lines[3] = "transition 2 nan 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_parameters(path)
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "missing.params")


def test_codes_are_read_exactly(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n7\n15\n")
    assert read_codes(path, 3).tolist() == [0, 7, 15]
    with pytest.raises(MeasurementError):
        read_codes(path, 4)


@pytest.mark.parametrize("text", ["0\n7\n", "0\nx\n15\n", "0\n16\n15\n", "0\n7.5\n15\n", ""])
def test_a_short_or_garbled_code_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_codes(path, 3)
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "missing.txt", 3)


# ---------------------------------------------------------------- the model in Icarus

def test_the_model_reads_the_parameter_file_and_codes_line_up(tmp_path):
    slopes = np.linspace(0.4, 0.9, 15)
    vreg = 1.21
    write_parameters(tmp_path / "model.params", vreg, 5.6, TYPICAL, slopes)
    effective = effective_transitions(TYPICAL, slopes, vreg)
    centres = np.concatenate([[effective[0] - 0.012], (effective[:-1] + effective[1:]) / 2,
                              [effective[-1] + 0.012]])
    order = np.random.default_rng(3).permutation(np.repeat(np.arange(16), 2))
    write_samples(tmp_path / "samples.txt", centres[order])

    sources = [str(ROOT / path) for path in ("tb/fogtiq_model_record.sv", "model/fogtiq_model.sv",
                                             "rtl/fogtiq_encoder.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "record.vvp")] + sources, check=True)
    subprocess.run(["vvp", "-n", "record.vvp", "+table=model.params", "+samples=samples.txt",
                    "+codes=codes.txt", f"+vreg={vreg}"], cwd=tmp_path, check=True, capture_output=True)
    assert read_codes(tmp_path / "codes.txt", order.size).tolist() == order.tolist()


# ---------------------------------------------------------------- agreement windows

def test_windows_keep_the_grid_points_about_each_transition():
    ramp = np.linspace(0.30, 0.90, 320)
    chosen, windows = agreement_samples(ramp, TYPICAL, 4)
    assert np.all(np.diff(chosen) > 0)
    for value in TYPICAL:
        centre = np.searchsorted(ramp, value)
        assert set(range(centre - 4, centre + 5)) <= set(chosen.tolist())
    assert windows[0] == 1 and np.all(np.diff(windows) >= 0)


def test_overlapping_windows_merge_into_one_run():
    ramp = np.linspace(0.0, 1.0, 101)
    chosen, windows = agreement_samples(ramp, np.array([0.50, 0.53]), 2)
    assert chosen.tolist() == list(range(48, 56)) and set(windows.tolist()) == {1}


def test_windows_give_the_same_first_flip_as_the_whole_grid():
    ramp = np.linspace(0.30, 0.90, 320)
    codes = np.searchsorted(TYPICAL, ramp, side="right")
    chosen, windows = agreement_samples(ramp, TYPICAL + 0.001, 4)
    whole = ramp_transitions(ramp, codes)
    part = ramp_transitions(ramp[chosen], codes[chosen])
    inside_windows("test", ramp[chosen], windows, part)
    assert np.array_equal(whole, part)


def test_a_transition_below_its_window_is_refused():
    ramp = np.linspace(0.30, 0.90, 320)
    codes = np.searchsorted(TYPICAL - 0.02, ramp, side="right")
    chosen, windows = agreement_samples(ramp, TYPICAL, 4)
    with pytest.raises(MeasurementError):
        inside_windows("test", ramp[chosen], windows, ramp_transitions(ramp[chosen], codes[chosen]))
