# ----------------------------------------------------------------
# encoder.py
# Encoder and reset testbenches under Icarus
# ----------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TIMEOUT_S = 600
FINISH = re.compile(r"\$finish called at \d+")
TROUBLE = re.compile(r"\b(error|fatal|sorry)\b", re.IGNORECASE)
FIGURE = re.compile(r"^\w+ = \d+$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- output check
# A run counts only when the simulator exits cleanly, says nothing of an error,
# made some checks, and printed its figure once and just before $finish.

def read_figure(name, output, figure, tally):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    trouble = [line for line in lines if TROUBLE.search(line)]
    if trouble:
        raise BenchError(f"{name}: simulator reported: {trouble[0]}")

    finishes = [n for n, line in enumerate(lines) if FINISH.search(line)]
    if len(finishes) != 1:
        raise BenchError(f"{name}: {len(finishes)} $finish lines, expected one")

    pattern = re.compile(rf"^{figure} = (\d+)$")
    found = [(n, pattern.match(line)) for n, line in enumerate(lines)]
    found = [(n, match) for n, match in found if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines of {figure}, expected one")
    position, match = found[0]
    if position != finishes[0] - 1:
        raise BenchError(f"{name}: {figure} is not the line before $finish")

    counts = [re.match(rf"^{tally}: (\d+)$", line) for line in lines]
    counts = [int(count.group(1)) for count in counts if count]
    if len(counts) != 1 or counts[0] == 0:
        raise BenchError(f"{name}: no count of {tally}, or none made")

    return int(match.group(1))


def read_count(name, output, figure, tally):
    """A further figure of a run, printed once, after a tally of what it counted."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    found = [re.match(rf"^{figure} = (\d+)$", line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines of {figure}, expected one")
    counts = [re.match(rf"^{tally}: (\d+)$", line) for line in lines]
    counts = [int(count.group(1)) for count in counts if count]
    if len(counts) != 1 or counts[0] == 0:
        raise BenchError(f"{name}: no count of {tally}, or none made")
    return int(found[0].group(1))


# ---------------------------------------------------------------- runs

def run(command, folder, log, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end within {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{name}: cannot start {command[0]}: {error}")
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise BenchError(f"{name}: {command[0]} exited with {result.returncode}\n{tail}")
    return output


def simulate(name, sources, folder, figure, tally, plusargs=()):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", str(image)] + [str(Path(source).resolve()) for source in sources],
                   folder, f"{name}.compile.log", name)
    if TROUBLE.search(compiled):
        raise BenchError(f"{name}: compiler reported: {compiled.strip().splitlines()[0]}")
    output = run(["vvp", "-n", str(image)] + list(plusargs), folder, f"{name}.log", name)
    value = read_figure(name, output, figure, tally)
    shown = [line for line in output.splitlines()
             if line.strip() and not FINISH.search(line) and not FIGURE.match(line.strip())]
    return value, shown, output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--rtl", default=str(ROOT / "rtl/fogtiq_encoder.sv"))
    parser.add_argument("--model", default=str(ROOT / "model/fogtiq_model.sv"))
    parser.add_argument("--encoder-tb", default=str(ROOT / "tb/fogtiq_encoder_tb.sv"))
    parser.add_argument("--reset-tb", default=str(ROOT / "tb/fogtiq_reset_tb.sv"))
    parser.add_argument("--table", help="model table instead of the bench's own")
    arguments = parser.parse_args()

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: set SIGNOFF_DIR or give one")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    plusargs = [f"+table={Path(arguments.table).resolve()}"] if arguments.table else []
    failures, encoder_lines, _ = simulate(
        "encoder_tb", [arguments.encoder_tb, arguments.model, arguments.rtl],
        folder, "failures", "checks made", plusargs)
    unknown, reset_lines, reset_output = simulate(
        "reset_tb", [arguments.reset_tb, arguments.rtl],
        folder, "unknown_outputs", "probes made")
    release_failures = read_count("reset_tb", reset_output, "release_failures", "releases made")

    for line in encoder_lines:
        print(f"encoder_tb: {line}")
    for line in reset_lines:
        print(f"reset_tb: {line}")
    print(f"release_failures = {release_failures}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"encoder: {error}", file=sys.stderr)
        sys.exit(1)
