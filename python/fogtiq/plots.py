# ----------------------------------------------------------------
# plots.py
# Datasheet plots from the sign-off runs' own records
# ----------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                    # noqa: E402

from fogtiq.linearity import codes_from_bits, ramp_linearity      # noqa: E402
from fogtiq.records import read_sampled_bits, read_wrdata         # noqa: E402
from fogtiq.transitions import MeasurementError                   # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 90


def record(runs, config, bench, corner, name):
    path = Path(runs) / config / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasurementError(f"missing record {path}")
    return path


def save(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------- array transfer

def transfer(runs, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    hold, q = read_wrdata(record(runs, "fogtiq_tiq", "tiq_dc", "tt", "tiq_dc_transfer.txt"), 15)
    for k in range(15):
        axes.plot(hold, q[:, k], color="tab:blue", linewidth=0.8)
    axes.set_xlabel("hold (V)")
    axes.set_ylabel("q01 to q15 (V)")
    axes.set_title("Array DC transfer, extracted, ideal 1.2 V rail, tt")
    axes.grid(alpha=0.3)
    save(figure, out / "fogtiq_tiq_transfer.png", note)


# ---------------------------------------------------------------- ramp linearity

def linearity(runs, out, note):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    for corner in CORNERS:
        bits = read_sampled_bits(record(runs, "fogtiq", "ramp", corner, "ramp_bits.txt"),
                                 10e-9, 10e-9, 320, high=0.6)
        result = ramp_linearity(codes_from_bits(bits))
        top.plot(range(1, 15), result["dnl"], "o-", color=COLOURS[corner], label=corner, markersize=3)
        bottom.plot(range(1, 16), result["inl"], "o-", color=COLOURS[corner], label=corner, markersize=3)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    top.set_xlabel("code")
    bottom.set_xlabel("transition")
    for axes, bound in ((top, 0.5), (bottom, 0.75)):
        axes.axhline(bound, color="0.5", linestyle=":")
        axes.axhline(-bound, color="0.5", linestyle=":")
        axes.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=3)
    top.set_title("Whole circuit, 320-cycle ramp at 100 MS/s, extracted array")
    save(figure, out / "fogtiq_linearity.png", note)


# ---------------------------------------------------------------- regulator

def loop_gain(runs, out, note):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.8), sharex=True)
    for corner in CORNERS:
        for name, style in (("ldo_loop_least.txt", "-"), ("ldo_loop_greatest.txt", "--")):
            frequency, values = read_wrdata(record(runs, "fogtiq", "ldo_loop", corner, name), 2)
            label = f"{corner}, {'least' if 'least' in name else 'greatest'} draw"
            top.semilogx(frequency, values[:, 0], style, color=COLOURS[corner], label=label)
            bottom.semilogx(frequency, np.degrees(np.unwrap(np.radians(values[:, 1]))), style, color=COLOURS[corner])
    top.axhline(0, color="0.5", linestyle=":")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6, ncol=2)
    top.set_title("Regulator loop gain (Tian), array at least and greatest draw")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    save(figure, out / "fogtiq_ldo_loop.png", note)


def startup(runs, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, values = read_wrdata(record(runs, "fogtiq", "ldo_startup", corner, "ldo_startup_rail.txt"), 2)
        axes.plot(1e6 * time, values[:, 1], color=COLOURS[corner], label=f"vreg, {corner}")
        axes.plot(1e6 * time, values[:, 0], color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Regulator start-up from a 10 us VIN ramp (VIN dotted)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "fogtiq_ldo_startup.png", note)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder holding the sign-off runs, one folder per configuration")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--note", required=True, help="run named at the foot of every plot")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in (transfer, linearity, loop_gain, startup):
        plot(arguments.runs, out, arguments.note)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
