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
from fogtiq.spice import top_netlist                            # noqa: E402
from fogtiq.supply import mean_draw                             # noqa: E402
from fogtiq.transitions import MeasurementError                 # noqa: E402

# en stays low from the operating point on while clk runs and ain changes
# every sample, so the draw is read over whole clock cycles. The flow's figure
# is the same at every corner, since it takes the worse of its own two.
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
xadc   ain clk en rst_n dout0 dout1 dout2 dout3 vref vin dvdd vss fogtiq
vvss   vss 0 0
cout0  dout0 0 5f
cout1  dout1 0 5f
cout2  dout2 0 5f
cout3  dout3 0 5f
.control
set num_threads=1
save dout0 dout1 dout2 dout3 i(vvin) i(vdvdd) xadc.xfront.vreg
tran 50p {stop:g}
wrdata power_record.txt v(dout0) v(dout1) v(dout2) v(dout3) i(vvin) i(vdvdd) v(xadc.xfront.vreg)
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
    parser.add_argument("--high", type=float, default=1.2, help="output high level in V")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    period, first = arguments.period, 20e-9
    stop = first + arguments.cycles * period
    run(DECK.format(header=header, netlist=netlist, top=top_netlist(folder), first=f"{first - 50e-12:g}",
                    half=f"{period / 2 - 100e-12:g}", period=f"{period:g}", change=f"{first + 0.3 * period:g}",
                    hold=f"{period - 100e-12:g}", pair=f"{2 * period:g}", stop=stop),
        folder, "power")

    time, values = read_wrdata(folder / "power_record.txt", 7)
    bits, vin_current, dvdd_current, vreg = values[:, :4], values[:, 4], values[:, 5], values[:, 6]
    start = stop - arguments.averaged * period
    vin_ua = 1e6 * mean_draw(time, vin_current, start, stop)
    dvdd_ua = 1e6 * mean_draw(time, dvdd_current, start, stop)

    # a sample counts once if any bit of dout crosses half the output level in its cycle
    cycle = np.floor((time - first) / period).astype(int)
    raised = np.unique(cycle[np.any(bits > arguments.high / 2, axis=1)])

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
