# ----------------------------------------------------------------
# wake_post.py
# Rail settling time and peaks of the wake-up run
# ----------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fogtiq.records import read_wrdata, rising_instants   # noqa: E402
from fogtiq.supply import segment_peaks, settling          # noqa: E402
from fogtiq.transitions import MeasurementError           # noqa: E402


def regulated(path):
    """The rail's regulated value, from the operating point with en high that the deck prints."""
    try:
        found = re.findall(r"^regulated_v = (\S+)$", path.read_text(), flags=re.MULTILINE)
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one regulated_v line, found {len(found)}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--clocked", type=float, required=True, help="clk start in s")
    parser.add_argument("--short", type=float, required=True, help="start of the 20 ns en-low pulse in s")
    parser.add_argument("--long", type=float, required=True, help="start of the 200 ns en-low pulse in s")
    parser.add_argument("--tolerance", type=float, default=4e-3, help="settling band in V")
    parser.add_argument("--log", default="run.log", help="the deck's log, which holds the regulated value")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ.get("SIGNOFF_DVDD", "1.2")) / 2
    time, values = read_wrdata(folder / arguments.record, 2)
    vreg, enable = values[:, 0], values[:, 1]

    rises = rising_instants(time, enable, threshold)
    if rises.size != 3:
        raise MeasurementError(f"en rises {rises.size} times, expected 3")
    target = regulated(folder / arguments.log)
    settle, final = settling(time, vreg, rises[0], arguments.clocked, arguments.tolerance, target)

    segments = {"wake": (0.0, arguments.short), "short": (arguments.short, arguments.long),
                "long": (arguments.long, time[-1])}
    for name, peak in segment_peaks(time, vreg, segments).items():
        print(f"{name}_peak_v = {peak:.4f}")
    print(f"settled_v = {final:.4f}")
    print(f"settled_mv = {1e3 * abs(final - target):.3f}")
    print(f"settle_us = {1e6 * settle:.3f}")
    print(f"peak_v = {vreg.max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
