# ----------------------------------------------------------------
# device_voltage.py
# Largest voltage across any two terminals of every MOS
# ----------------------------------------------------------------

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import run                                  # noqa: E402
from fogtiq.flatten import devices, read_raw, subcircuits       # noqa: E402
from fogtiq.spice import top_netlist                            # noqa: E402
from fogtiq.transitions import MeasurementError                 # noqa: E402

RATINGS = {"lv": 1.32, "hv": 3.45}
THERMOMETER = " ".join(f"t{k:02d}" for k in range(1, 16))

# VIN ramps up with en high, en then falls and rises again, with clk idle
# high and ain sweeping the input range. Every node is written on a 5 ns grid,
# which the rail's microsecond edges do not outrun.
DECK = """* device voltages over start-up, power-down and wake-up
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu interp
vvin   vin      0 pwl(0 0 {ramp:g} {{vdd}})
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
ven    en       0 pwl(0 {{dvdd}} {down:g} {{dvdd}} {down_edge:g} 0 {up:g} 0 {up_edge:g} {{dvdd}})
vclk   clk      0 {{dvdd}}
vain   ain_src  0 pwl(0 0.30 {stop:g} 0.90)
rain   ain_src  ain 50
vvss   vss      0 0
xfront ain clk en {thermometer} clk_enc vref vin dvdd vss fogtiq_front
.control
set num_threads=1
set filetype=binary
tran 5n {stop:g} 0 5n
write devices.raw
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp", type=float, default=10e-6, help="VIN ramp time in s")
    parser.add_argument("--down", type=float, default=20e-6, help="en fall in s")
    parser.add_argument("--up", type=float, default=25e-6, help="en rise in s")
    parser.add_argument("--stop", type=float, default=33e-6)
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    top = top_netlist(folder)
    run(DECK.format(header=header, netlist=netlist, top=top, ramp=arguments.ramp, down=arguments.down,
                    down_edge=arguments.down + 100e-12, up=arguments.up, up_edge=arguments.up + 100e-12,
                    stop=arguments.stop, thermometer=THERMOMETER),
        folder, "devices")

    library = subcircuits([netlist, top])
    ports = ["ain", "clk", "en"] + THERMOMETER.split() + ["clk_enc", "vref", "vin", "dvdd", "vss"]
    found = devices(library, "fogtiq_front", "xfront", ports)
    names, values = read_raw(folder / "devices.raw")
    (folder / "devices.raw").unlink()
    column = {name.removeprefix("v(").removesuffix(")"): index for index, name in enumerate(names)}
    column["0"] = None

    def voltage(node):
        if node not in column:
            raise MeasurementError(f"node {node} is not in the record")
        return np.zeros(values.shape[0]) if column[node] is None else values[:, column[node]]

    worst = {kind: (0.0, "") for kind in RATINGS}
    for path, kind, terminals in found:
        for first, second in itertools.combinations(terminals, 2):
            across = float(np.max(np.abs(voltage(first) - voltage(second))))
            if across > worst[kind][0]:
                worst[kind] = (across, f"{path} ({first}, {second})")
    counts = {kind: sum(1 for _, found_kind, _ in found if found_kind == kind) for kind in RATINGS}
    for kind in RATINGS:
        print(f"{kind} devices: {counts[kind]}, largest across {worst[kind][1]}")
    for kind in RATINGS:
        print(f"{kind}_max_v = {worst[kind][0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"device_voltage: {error}", file=sys.stderr)
        sys.exit(1)
