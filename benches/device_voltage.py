# ----------------------------------------------------------------
# device_voltage.py
# Largest voltage across any two terminals of every MOS
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import run                                  # noqa: E402
from fogtiq.flatten import devices, read_raw, subcircuits, worst_pairs  # noqa: E402
from fogtiq.spice import top_netlist                            # noqa: E402
from fogtiq.transitions import MeasurementError                 # noqa: E402

RATINGS = {"lv": 1.32, "hv": 3.45}
THERMOMETER = " ".join(f"t{k:02d}" for k in range(1, 16))

# VIN ramps up with en high, then en falls and rises twice, once with both
# edges inside clk's high phase and once inside its low phase. clk idles high
# and runs at 100 MS/s only in windows around each edge. Every node is read at
# the simulator's own time points, since the clock generator's inner nodes
# move only at 100 ps edges.
DECK = """* device voltages over start-up, power-down and wake-up
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
vvin   vin      0 pwl(0 0 {ramp:g} {{vdd}})
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
ven    en_src   0 pwl({enable})
ren    en_src   en 50
vclk   clk_src  0 pwl({clock})
rclk   clk_src  clk 50
vain   ain_src  0 pwl(0 0.30 {stop:g} 0.90)
rain   ain_src  ain 50
vvss   vss      0 0
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
.control
set num_threads=1
set filetype=binary
tran 50p {stop:g} 0 5n
write devices.raw
.endc
.end
"""

PERIOD, EDGE, WINDOW = 10e-9, 100e-12, 10


def pwl(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def clock_windows(centres, period=PERIOD, cycles=WINDOW):
    """clk corners: idle high, and cycles periods of 100 MS/s about each centre.

    The windows' falls lie on whole periods, so an edge keeps its offset from
    the clk fall before it.
    """
    points = [(0.0, "{dvdd}")]
    for centre in sorted(centres):
        first = period * (np.floor(centre / period) - cycles // 2)
        if first - EDGE <= points[-1][0]:
            raise MeasurementError(f"the clock window about {centre:.3e} s overlaps the one before")
        for n in range(cycles):
            fall = first + n * period
            points += [(fall, "{dvdd}"), (fall + EDGE, 0), (fall + period / 2, 0), (fall + period / 2 + EDGE, "{dvdd}")]
    return points


def enable_edges(edges):
    """en corners from its (time, high) edges, starting high."""
    points = [(0.0, "{dvdd}")]
    for time, high in edges:
        level = "{dvdd}" if high else 0
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp", type=float, default=10e-6, help="VIN ramp time in s")
    parser.add_argument("--stop", type=float, default=31e-6)
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    top = top_netlist(folder)
    # clk is low for 5 ns after each fall. en falls in the low phase and rises
    # in the high phase, then falls in the high phase and rises in the low one.
    edges = [(20e-6 + 2.5e-9, False), (23e-6 + 7.5e-9, True), (27e-6 + 7.5e-9, False), (28e-6 + 2.5e-9, True)]
    centres = [arguments.ramp] + [time for time, _ in edges]
    run(DECK.format(header=header, netlist=netlist, top=top, ramp=arguments.ramp, stop=arguments.stop,
                    enable=pwl(enable_edges(edges)), clock=pwl(clock_windows(centres)), thermometer=THERMOMETER),
        folder, "devices")

    library = subcircuits([netlist, top])
    ports = ["ain", "clk", "en"] + THERMOMETER.split() + ["clk_enc", "en_enc", "vref", "vin", "dvdd", "vss"]
    found = devices(library, "fogtiq_front", "xfront", ports)
    names, values = read_raw(folder / "devices.raw")
    (folder / "devices.raw").unlink()
    column = {name.removeprefix("v(").removesuffix(")"): index for index, name in enumerate(names)}
    column["0"] = None

    def voltage(node):
        if node not in column:
            raise MeasurementError(f"node {node} is not in the record")
        return np.zeros(values.shape[0]) if column[node] is None else values[:, column[node]]

    worst = worst_pairs(found, voltage, RATINGS)
    for kind, (largest, where, count) in worst.items():
        print(f"{kind} devices: {count}, largest across {where}")
    for kind, (largest, where, count) in worst.items():
        print(f"{kind}_max_v = {largest:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"device_voltage: {error}", file=sys.stderr)
        sys.exit(1)
