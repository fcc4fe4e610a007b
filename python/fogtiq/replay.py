# ----------------------------------------------------------------
# replay.py
# Encoder RTL replayed on recorded front-end lines
# ----------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np

from fogtiq.records import crossings, read_instants, read_wrdata
from fogtiq.transitions import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["tb/fogtiq_encoder_replay.sv", "rtl/fogtiq_encoder.sv"]

THERMOMETER = [f"t{k:02d}" for k in range(1, 16)]

# The replay's input vector, most significant first, as the co-simulation's
LINES = ["en_enc", "rst_n", "clk_enc"] + THERMOMETER[::-1]

# half the lowest dvdd, the co-simulation bridge's own threshold
THRESHOLD = 0.54


def saved_lines():
    """The deck's vectors of the replayed lines, in the replay's order."""
    return " ".join(f"v({line})" for line in LINES)


# ---------------------------------------------------------------- edges

def edges(time, values, threshold=THRESHOLD):
    """Instants in ps and input vectors at the start and at every threshold crossing.

    values holds one column a line, in the order of LINES. A crossing's instant
    is interpolated between the two time points around it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape != (time.size, len(LINES)):
        raise MeasurementError(f"expected {len(LINES)} line columns over {time.size} points, found {values.shape}")
    if time.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the record is too short, not finite or not in time order")

    instants, columns = [], []
    for column in range(len(LINES)):
        found, _ = crossings(time, values[:, column], threshold)
        instants.append(found)
        columns.append(np.full(found.size, column))
    instants, columns = np.concatenate(instants), np.concatenate(columns)
    order = np.argsort(instants, kind="stable")

    state = values[0] >= threshold
    stamps = [int(round(time[0] * 1e12))]
    vectors = ["".join("1" if bit else "0" for bit in state)]
    for index in order:
        state[columns[index]] = not state[columns[index]]
        stamps.append(int(round(instants[index] * 1e12)))
        vectors.append("".join("1" if bit else "0" for bit in state))
    return np.array(stamps), vectors


# ---------------------------------------------------------------- replay

def compile_replay(folder):
    program = Path(folder) / "fogtiq_encoder_replay.vvp"
    sources = [str(ROOT / path) for path in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return program


def read_changes(path):
    """Instants in s and the 4-bit strings of every dout change the replay wrote."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    instants, words = [], []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit() or len(fields[1]) != 4 or set(fields[1]) - set("01xz"):
            raise MeasurementError(f"{path}: line {number} is not a time and a 4-bit dout: {line!r}")
        instants.append(int(fields[0]) * 1e-12)
        words.append(fields[1])
    if not instants:
        raise MeasurementError(f"{path}: no dout written")
    return np.array(instants), words


def replay(folder, time, values, name="replay", threshold=THRESHOLD):
    """dout changes of the encoder RTL run on the recorded lines."""
    folder = Path(folder)
    stamps, vectors = edges(time, values, threshold)
    edge_path, dout_path = folder / f"{name}_edges.txt", folder / f"{name}_dout.txt"
    edge_path.write_text("".join(f"{stamp} {vector}\n" for stamp, vector in zip(stamps, vectors)))
    dout_path.unlink(missing_ok=True)
    program = compile_replay(folder)
    result = subprocess.run(["vvp", "-n", str(program), f"+edges={edge_path.name}", f"+dout={dout_path.name}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}_vvp.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log.upper() or "ERROR" in log.upper():
        raise MeasurementError(f"{name}: the encoder replay failed: {log.strip()[:400]}")
    return read_changes(dout_path)


def codes_at(changes, instants, end):
    """dout as a code at each instant; an unknown bit or an instant past the record fails."""
    change_instants, words = changes
    instants = np.asarray(instants, dtype=float)
    if instants.size and instants.max() > end:
        raise MeasurementError(f"the record ends at {end:.3e} s, before the last read instant")
    last = np.searchsorted(change_instants, instants, side="right") - 1
    codes = []
    for instant, index in zip(instants, last):
        if index < 0 or set(words[index]) - set("01"):
            raise MeasurementError(f"dout is unknown at {instant:.4e} s")
        codes.append(int(words[index], 2))
    return np.array(codes, dtype=int)


def replayed_reads(folder, record, first, period, samples, extra=0, name="replay"):
    """Code of each sample from the replayed encoder, and the extra columns when it was taken.

    The record holds the lines of LINES and then extra columns.
    """
    time, values = read_wrdata(record, len(LINES) + extra)
    changes = replay(folder, time, values[:, :len(LINES)], name)
    taken, instants = read_instants(first, period, samples)
    codes = codes_at(changes, instants, time[-1])
    held = np.column_stack([np.interp(taken, time, values[:, len(LINES) + k]) for k in range(extra)])
    return codes, held


def raised_samples(changes, first, period):
    """Sample periods, counted from first, in which dout changes to a code other than 0.

    dout must stay known from its first known value on.
    """
    instants, words = changes
    known = [not set(word) - set("01") for word in words]
    if not any(known):
        raise MeasurementError("dout is unknown throughout the record")
    start = known.index(True)
    if not all(known[start:]):
        raise MeasurementError(f"dout turns unknown at {instants[start + known[start:].index(False)]:.4e} s")
    raised = [instant for instant, word in zip(instants[start:], words[start:]) if int(word, 2)]
    return np.unique(np.floor((np.asarray(raised) - first) / period).astype(int))
