# ----------------------------------------------------------------
# en_phase_post.py
# Runt pulses and encoder clear around en edges
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fogtiq.pulses import pulses, runts, steady_widths              # noqa: E402
from fogtiq.records import crossings, read_wrdata                   # noqa: E402
from fogtiq.transitions import MeasurementError                     # noqa: E402

# record columns, and the rail that each line swings to
LINES = {"sae": (0, "dvdd"), "trk": (1, "vin"), "eq": (2, "vin"), "clk_enc": (3, "dvdd")}
EN, EN_ENC, DVDD, VIN = 4, 5, 6, 7


def enable_windows(time, en, swing):
    """en-high and en-low intervals of the record, each as (start, end)."""
    instants, directions = crossings(time, en, swing / 2)
    if instants.size == 0:
        raise MeasurementError("en never crosses half dvdd")
    edges = np.concatenate(([time[0]], instants, [time[-1]]))
    levels = np.concatenate(([en[0] >= swing / 2], directions > 0))
    high = [(edges[k], edges[k + 1]) for k in range(levels.size) if levels[k]]
    low = [(edges[k], edges[k + 1]) for k in range(levels.size) if not levels[k]]
    return high, low


def measure(path, steady, period):
    time, values = read_wrdata(path, 8)
    rails = {"dvdd": float(np.median(values[:, DVDD])), "vin": float(np.median(values[:, VIN]))}
    high, low = enable_windows(time, values[:, EN], rails["dvdd"])

    figures = {}
    total = 0
    for name, (column, rail) in LINES.items():
        starts, widths, polarities, glitches = pulses(time, values[:, column], rails[rail])
        ends = starts + widths
        inside = (ends <= steady[1])
        widths_of = steady_widths(starts[inside], widths[inside], polarities[inside], steady)
        total += runts(starts, widths, polarities, glitches, widths_of)
        figures[f"{name}_high_ns"] = 1e9 * widths_of[1]
        figures[f"{name}_low_ns"] = 1e9 * widths_of[-1]

        # Whole pulses again in every en-high interval of two periods or more,
        # and no pulse starting later than one period after en falls.
        for start, end in high:
            if end - start < 2 * period:
                continue
            for polarity in (1, -1):
                whole = ((starts >= start) & (ends <= end) & (polarities == polarity)
                         & (np.abs(widths - widths_of[polarity]) <= 0.1 * widths_of[polarity]))
                if not np.any(whole):
                    raise MeasurementError(f"{name} runs no whole pulse from {start:.4e} to {end:.4e} s with en high")
        for start, end in low:
            moving = (starts > start + period) & (starts < end)
            if np.any(moving):
                raise MeasurementError(f"{name} still switches at {starts[moving][0]:.4e} s, en low since {start:.4e} s")

    # en_enc: its release ahead of the next clk_enc fall, and its delay after en falls
    enc_times, enc_ways = crossings(time, values[:, EN_ENC], rails["dvdd"] / 2)
    clock_times, clock_ways = crossings(time, values[:, LINES["clk_enc"][0]], rails["dvdd"] / 2)
    en_times, en_ways = crossings(time, values[:, EN], rails["dvdd"] / 2)
    releases = enc_times[enc_ways > 0]
    captures = clock_times[clock_ways < 0]
    margins = [captures[captures > release][0] - release for release in releases if np.any(captures > release)]
    if not margins:
        raise MeasurementError("en_enc is never released ahead of a clk_enc fall")
    # en falls that find en_enc released; the others find it low already
    clears = []
    for fall in en_times[en_ways < 0]:
        before = enc_ways[enc_times < fall]
        if not (before[-1] > 0 if before.size else values[0, EN_ENC] > rails["dvdd"] / 2):
            continue
        later = enc_times[(enc_ways < 0) & (enc_times >= fall)]
        if later.size == 0:
            raise MeasurementError(f"en_enc stays high after en falls at {fall:.4e} s")
        clears.append(later[0] - fall)
    if not clears:
        raise MeasurementError("en never falls while en_enc is released")

    figures["enc_release_ns"] = 1e9 * min(margins)
    figures["enc_clear_ns"] = 1e9 * max(clears)
    return total, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--steady", type=float, nargs=2, required=True, help="window of steady pulses in s")
    parser.add_argument("--period", type=float, required=True, help="clk period in s")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    total, figures = measure(folder / arguments.record, arguments.steady, arguments.period)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"runts = {total}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"en_phase_post: {error}", file=sys.stderr)
        sys.exit(1)
