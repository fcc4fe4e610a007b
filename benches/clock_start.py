# ----------------------------------------------------------------
# clock_start.py
# Samples lost after the clock starts, from idle high and low
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import END_CODES, end_code_centres, run          # noqa: E402
from fogtiq.records import read_instants, read_wrdata                 # noqa: E402
from fogtiq.replay import LINES, THERMOMETER, codes_at, replay, saved_lines  # noqa: E402
from fogtiq.spice import top_netlist                                 # noqa: E402
from fogtiq.steps import lost_samples                                # noqa: E402
from fogtiq.transitions import MeasurementError                      # noqa: E402

# The clock stands still for 1 us in the start run, so it takes a 1 ns step
# ceiling. At tt and ff_hot that gave the same codes and vreg figures within
# 0.02 mV as the 50 ps default. The code-centre run takes the centres' own
# 200 ps, since with 1 ns it stopped on a step too small at ss_cold (failure
# note 10.5).
CEILING = "1n"
FIRST = 20e-9
EDGE = 100e-12

DECK = """* clock start after idle high and idle low
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
vclk   clk_src  0 pwl({clock})
rclk   clk_src  clk 50
vrst   rst_src  0 pwl(0 0 5n 0 5.1n {{dvdd}})
rrst   rst_src  rst_n 50
vain   ain_src  0 pwl({ain})
rain   ain_src  ain 50
ven    en 0 {{dvdd}}
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
xload  {thermometer} clk_enc en_enc vss fogtiq_encoder_load
vvss   vss 0 0
.control
set num_threads=1
save {names} xfront.vreg
tran 50p {stop:g} 0 {ceiling}
wrdata start_record.txt {lines} v(xfront.vreg)
.endc
.end
"""


def corners(points):
    return " ".join(f"{time:.5e} {value}" for time, value in points)


def stimulus(first_falls, samples, period, centres):
    """clk and ain corners for runs of samples after each first fall.

    clk is high before the first run and low between runs. Sample n of a run
    takes the centre of code END_CODES[n % 2], and ain moves to it 0.3 period
    after the sample before.
    """
    clock = [(0.0, "{dvdd}")]
    ain = [(0.0, centres[0])]
    for run_index, first in enumerate(first_falls):
        if run_index:
            clock += [(first - period / 2 - EDGE / 2, 0), (first - period / 2 + EDGE / 2, "{dvdd}")]
        for n in range(samples):
            fall = first + n * period
            clock += [(fall - EDGE / 2, "{dvdd}"), (fall + EDGE / 2, 0)]
            if n < samples - 1:
                clock += [(fall + period / 2 - EDGE / 2, 0), (fall + period / 2 + EDGE / 2, "{dvdd}")]
            level, following = centres[n % 2], centres[(n + 1) % 2]
            if n == samples - 1:
                following = centres[0]
            ain += [(fall + 0.3 * period, level), (fall + 0.31 * period, following)]
    return corners(clock), corners(ain)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in s")
    parser.add_argument("--samples", type=int, default=16, help="samples after each start")
    parser.add_argument("--idle", type=float, default=1e-6, help="clk low before its second start in s")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    period, samples = arguments.period, arguments.samples

    top = top_netlist(folder)
    transitions, centres = end_code_centres(folder, header, netlist, top, period)
    print("clocked transitions 1, 2, 14, 15 (mV): " + " ".join(f"{1e3 * value:.1f}" for value in transitions))
    print(f"code centres (mV): {1e3 * centres[0]:.1f} {1e3 * centres[1]:.1f}")

    # clk idles high from the operating point, then low after the first run
    second = FIRST + (samples - 1) * period + arguments.idle + period / 2
    first_falls = (FIRST, second)
    clock, ain = stimulus(first_falls, samples, period, centres)
    stop = second + (samples + 1) * period
    run(DECK.format(header=header, netlist=netlist, top=top, clock=clock, ain=ain, stop=stop, ceiling=CEILING,
                    thermometer=" ".join(THERMOMETER), names=" ".join(LINES), lines=saved_lines()),
        folder, "start")

    # The last sample of a run is registered by the next run's first edge only.
    scored = samples - 1
    expected = np.array([END_CODES[n % 2] for n in range(scored)])
    time, values = read_wrdata(folder / "start_record.txt", len(LINES) + 1)
    vreg = values[:, len(LINES)]
    changes = replay(folder, time, values[:, :len(LINES)])
    figures = {}
    for name, first in zip(("idle_high", "idle_low"), first_falls):
        codes = codes_at(changes, read_instants(first, period, scored)[1], time[-1])
        lost, wrong = lost_samples(codes, expected)
        if lost > scored - 8:
            raise MeasurementError(f"{name}: codes are still wrong near the end of the run, at {wrong.tolist()}")
        print(f"{name} codes: " + " ".join(str(code) for code in codes))

        before = vreg[(time > first - 3 * period) & (time < first - period)].mean()
        early = (time > first) & (time < first + (samples - 2) * period)
        settled = (time > first + (samples - 6) * period) & (time < first + (samples - 1) * period)
        cycles = [vreg[(time >= first + n * period) & (time < first + (n + 1) * period)]
                  for n in range(samples - 6, samples - 1)]
        figures[f"{name}_samples"] = lost
        figures[f"{name}_jump_mv"] = 1e3 * np.max(np.abs(vreg[early] - before))
        figures[f"{name}_idle_v"] = before
        figures[f"{name}_clocked_v"] = vreg[settled].mean()
        figures[f"{name}_ripple_mv"] = 1e3 * np.mean([cycle.max() - cycle.min() for cycle in cycles])

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"clock_start: {error}", file=sys.stderr)
        sys.exit(1)
