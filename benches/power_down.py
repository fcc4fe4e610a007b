# ----------------------------------------------------------------
# power_down.py
# Draw and outputs of the whole macro with en low
# ----------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import run                                  # noqa: E402
from fogtiq.records import read_wrdata                          # noqa: E402
from fogtiq.replay import LINES, THERMOMETER, raised_samples, replay, saved_lines  # noqa: E402
from fogtiq.spice import top_netlist                            # noqa: E402
from fogtiq.supply import mean_draw                             # noqa: E402
from fogtiq.transitions import MeasurementError                 # noqa: E402

# en low from the operating point on, clk running, ain changing every sample.
# The draw is averaged over whole clock cycles. The encoder's draw comes from
# the flow's power report, which takes the worse of its own two corners.
DECK = """* power-down draw with clk running
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
ven    en       0 0
vclk   clk_src  0 pulse({{dvdd}} 0 {first} 100p 100p {half} {period})
rclk   clk_src  clk 50
vrst   rst_src  0 pwl(0 0 5n 0 5.1n {{dvdd}})
rrst   rst_src  rst_n 50
vain   ain_src  0 pulse(0.35 0.85 {change} 100p 100p {hold} {pair})
rain   ain_src  ain 50
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
xload  {thermometer} clk_enc en_enc vss fogtiq_encoder_load
vvss   vss 0 0
.control
set num_threads=1
save {names} i(vvin) i(vdvdd) xfront.vreg
tran 50p {stop:g}
wrdata power_record.txt {lines} i(vvin) i(vdvdd) v(xfront.vreg)
.endc
.end
"""


def encoder_off_ua(folder):
    """The encoder's clocked-off draw from the flow's power report."""
    result = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(folder / "flow")],
                            capture_output=True, text=True)
    (folder / "flow_figures.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^off_ua = (\S+)$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or not found:
        raise MeasurementError(f"the flow gave no clocked-off draw: {result.stderr.strip()[-400:]}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in s")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--averaged", type=int, default=40, help="last cycles over which the draw is read")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    period, first = arguments.period, 20e-9
    stop = first + arguments.cycles * period
    run(DECK.format(header=header, netlist=netlist, top=top_netlist(folder), first=f"{first - 50e-12:g}",
                    half=f"{period / 2 - 100e-12:g}", period=f"{period:g}", change=f"{first + 0.3 * period:g}",
                    hold=f"{period - 100e-12:g}", pair=f"{2 * period:g}", stop=stop,
                    thermometer=" ".join(THERMOMETER), names=" ".join(LINES), lines=saved_lines()),
        folder, "power")

    time, values = read_wrdata(folder / "power_record.txt", len(LINES) + 3)
    vin_current, dvdd_current, vreg = values[:, len(LINES)], values[:, len(LINES) + 1], values[:, len(LINES) + 2]
    start = stop - arguments.averaged * period
    vin_ua = 1e6 * mean_draw(time, vin_current, start, stop)
    dvdd_ua = 1e6 * mean_draw(time, dvdd_current, start, stop)

    # dout from the encoder's RTL, replayed on the recorded lines
    raised = raised_samples(replay(folder, time, values[:, :len(LINES)]), first, period)

    print(f"vreg_max_mv = {1e3 * np.max(np.abs(vreg)):.3f}")
    print(f"vin_ua = {vin_ua:.4f}")
    print(f"dvdd_ua = {dvdd_ua:.4f}")
    off_ua = encoder_off_ua(folder)
    print(f"encoder_off_ua = {off_ua:.4f}")
    print(f"dvdd_total_ua = {dvdd_ua + off_ua:.4f}")
    print(f"dout_samples = {raised.size}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"power_down: {error}", file=sys.stderr)
        sys.exit(1)
