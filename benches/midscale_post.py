# ----------------------------------------------------------------
# midscale_post.py
# Mid-scale transition shift between two clocked ramps
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fogtiq.records import at_rising_edges          # noqa: E402
from fogtiq.transitions import MeasurementError, first_flip   # noqa: E402


def transition(path, low, high, cycles, threshold):
    instants, difference = at_rising_edges(path, threshold)
    if instants.size < cycles:
        raise MeasurementError(f"{path}: {instants.size} decisions, expected {cycles}")
    ramp = low + (high - low) * np.arange(cycles) / (cycles - 1)
    return first_flip(ramp, difference[:cycles])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs=2, help="the two wrdata records of sae and g - q")
    parser.add_argument("--names", nargs=2, required=True, help="figure suffix of each record")
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--threshold", type=float, default=0.5)
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = [transition(folder / record, arguments.low, arguments.high, arguments.cycles,
                        arguments.threshold) for record in arguments.records]
    for name, value in zip(arguments.names, found):
        print(f"t08_{name}_mv = {1e3 * value:.2f}")
    print(f"shift_mv = {1e3 * abs(found[1] - found[0]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"midscale_post: {error}", file=sys.stderr)
        sys.exit(1)
