# ----------------------------------------------------------------
# steps.py
# Whole-circuit steps at the corner's own code centres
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

from fogtiq.records import read_wrdata, rising_instants            # noqa: E402
from fogtiq.spice import check_log, top_netlist                     # noqa: E402
from fogtiq.steps import code_centres, sampled_codes, wrong_codes # noqa: E402
from fogtiq.transitions import MeasurementError, transition_table # noqa: E402

COUNT = 15

# ---------------------------------------------------------------- decks
# The code centres come from the clocked front end on a slow ramp, since the
# clocked transitions sit up to about 10 mV from the DC ones. g_k - q_k at each
# sae rise is interpolated to its zero crossing between two samples.

RAMP_LOW, RAMP_HIGH, RAMP_SAMPLES, SETTLE = 0.32, 0.88, 94, 10

CENTRES_DECK = """* steps code centres
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
.param period = {period:g}
.param start  = 20n
.param ramp_start = {{start + {settle} * period}}
.param ramp_end   = {{ramp_start + {last} * period}}
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
vclk   clk_src  0 pulse({{dvdd}} 0 {{start - 50p}} 100p 100p {{period / 2 - 100p}} {{period}})
rclk   clk_src  clk 50
vain   ain_src  0 pwl(0 {low} {{ramp_start}} {low} {{ramp_end}} {high} {{ramp_end + 2 * period}} {high})
rain   ain_src  ain 50
vvss   vss      0 0
xfront ain clk {thermometer} vref vin dvdd vss fogtiq_front
.control
set num_threads=1
save xfront.sae {nodes}
tran 50p {stop:g}
wrdata centres.txt v(xfront.sae) {differences}
.endc
.end
"""


def run(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, result.returncode, log)
    return log


def clocked_transitions(folder, header, netlist, top, period):
    thermometer = " ".join(f"t{k:02d}" for k in range(1, COUNT + 1))
    nodes = " ".join(f"xfront.q{k:02d} xfront.g{k:02d}" for k in range(1, COUNT + 1))
    differences = " ".join(f"v(xfront.g{k:02d})-v(xfront.q{k:02d})" for k in range(1, COUNT + 1))
    first = 20e-9 + SETTLE * period
    stop = first + (RAMP_SAMPLES + 1) * period
    run(CENTRES_DECK.format(header=header, netlist=netlist, top=top, period=period,
                            settle=SETTLE, last=RAMP_SAMPLES - 1, low=RAMP_LOW, high=RAMP_HIGH,
                            thermometer=thermometer, nodes=nodes, differences=differences, stop=stop),
        folder, "centres")
    time, values = read_wrdata(folder / "centres.txt", COUNT + 1)
    instants = rising_instants(time, values[:, 0], 0.5)
    # the sae of sample n rises half a period after it is taken
    taken = first + np.arange(RAMP_SAMPLES) * period
    chosen = np.array([instants[np.argmin(np.abs(instants - (sample + period / 2)))] for sample in taken])
    if np.max(np.abs(chosen - taken - period / 2)) > period / 4:
        raise MeasurementError("centres: a sample has no sae rise near its decision time")
    decided = np.column_stack([np.interp(chosen, time, values[:, k]) for k in range(1, COUNT + 1)])
    ramp = RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * np.arange(RAMP_SAMPLES) / (RAMP_SAMPLES - 1)
    return transition_table(ramp, decided)


def steps_deck(template, header, netlist, top, levels, period):
    deck = template.read_text()
    for n, level in enumerate(levels):
        deck, count = re.subn(rf"^\.param level{n:02d} = \S+$", f".param level{n:02d} = {level:.5f}",
                              deck, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{template}: no single line for level {n}")
    deck, count = re.subn(r"^\.param period = \S+$", f".param period = {period:g}", deck, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{template}: no single period line")
    title, body = deck.split("\n", 1)
    body, count = re.subn(r"^\.include spice/fogtiq\.spice$", f".include {top}", body, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{template}: no single include of the macro")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--first", type=float, default=20e-9, help="first sampling edge in s")
    parser.add_argument("--samples", type=int, default=104)
    parser.add_argument("--warmup", type=int, default=16, help="leading samples not scored")
    parser.add_argument("--deck", default=str(ROOT / "benches/steps.sp"))
    parser.add_argument("--high", type=float, default=1.2, help="output high level in V")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    top = top_netlist(folder)
    transitions = clocked_transitions(folder, header, netlist, top, arguments.period)
    levels = code_centres(transitions)
    print("clocked transitions (mV): " + " ".join(f"{1e3 * value:.1f}" for value in transitions))
    deck = steps_deck(Path(arguments.deck), header, netlist, top, levels, arguments.period)
    run(deck, folder, "steps")

    codes, indices = sampled_codes(folder / "steps_record.txt", arguments.first, arguments.period,
                                   arguments.samples, arguments.high)
    scored = slice(arguments.warmup, None)
    count, wrong, reference = wrong_codes(indices[scored], codes[scored])
    print("held codes: " + " ".join(str(reference[level]) for level in sorted(reference)))
    if count:
        print("wrong samples: " + " ".join(str(index + arguments.warmup) for index in wrong))
    print(f"wrong_codes = {count}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
