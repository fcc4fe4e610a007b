# ----------------------------------------------------------------
# wake_whole.py
# First right code after en rises with clk running
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import END_CODES, end_code_centres, run          # noqa: E402
from fogtiq.linearity import codes_from_bits                         # noqa: E402
from fogtiq.records import read_wrdata, register_reads               # noqa: E402
from fogtiq.spice import top_netlist                                 # noqa: E402
from fogtiq.steps import lost_samples                                # noqa: E402
from fogtiq.transitions import MeasurementError                      # noqa: E402

FIRST = 20e-9

# en rises half a period before the first scored fall, with clk running from
# the operating point on and ain alternating every sample.
DECK = """* whole-circuit wake-up from en with clk running
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
ven    en_src   0 pwl(0 0 {rise:g} 0 {rise_edge:g} {{dvdd}})
ren    en_src   en 50
vclk   clk_src  0 pulse({{dvdd}} 0 {clock_fall:g} 100p 100p {half:g} {period:g})
rclk   clk_src  clk 50
vrst   rst_src  0 pwl(0 0 5n 0 5.1n {{dvdd}})
rrst   rst_src  rst_n 50
vain   ain_src  0 pwl({ain})
rain   ain_src  ain 50
xadc   ain clk en rst_n dout0 dout1 dout2 dout3 vref vin dvdd vss fogtiq
vvss   vss 0 0
cout0  dout0 0 5f
cout1  dout1 0 5f
cout2  dout2 0 5f
cout3  dout3 0 5f
.control
set num_threads=1
save dout0 dout1 dout2 dout3 xadc.xfront.vreg
tran 50p {stop:g}
wrdata wake_record.txt v(dout0) v(dout1) v(dout2) v(dout3) v(xadc.xfront.vreg)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in s")
    parser.add_argument("--samples", type=int, default=300, help="samples after en rises")
    parser.add_argument("--high", type=float, default=1.2, help="output high level in V")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    period, samples = arguments.period, arguments.samples

    top = top_netlist(folder)
    _, centres = end_code_centres(folder, header, netlist, top, period)
    print(f"code centres (mV): {1e3 * centres[0]:.1f} {1e3 * centres[1]:.1f}")

    # sample n is taken at FIRST + n * period; ain moves 0.3 period after each
    points = [(0.0, centres[0])]
    for n in range(samples):
        change = FIRST + n * period + 0.3 * period
        points += [(change, centres[n % 2]), (change + 0.01 * period, centres[(n + 1) % 2])]
    ain = " ".join(f"{time:.5e} {value:.5f}" for time, value in points)
    rise = FIRST - period / 2
    stop = FIRST + (samples + 1) * period
    run(DECK.format(header=header, netlist=netlist, top=top, rise=rise, rise_edge=rise + 100e-12,
                    clock_fall=FIRST - 50e-12 - period, half=period / 2 - 100e-12, period=period, ain=ain,
                    stop=stop), folder, "wake")

    scored = samples - 1
    read, _ = register_reads(folder / "wake_record.txt", FIRST, period, scored, 5)
    codes = codes_from_bits(read[:, :4] > arguments.high / 2)
    lost, wrong = lost_samples(codes, [END_CODES[n % 2] for n in range(scored)])
    if wrong.size and wrong[-1] > scored - 20:
        raise MeasurementError(f"codes are still wrong near the end of the run, at {wrong[-20:].tolist()}")
    time, values = read_wrdata(folder / "wake_record.txt", 5)
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"vreg_peak_v = {values[:, 4].max():.4f}")
    print(f"first_right_sample = {lost}")
    print(f"first_right_us = {1e6 * (lost * period + period / 2):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"wake_whole: {error}", file=sys.stderr)
        sys.exit(1)
