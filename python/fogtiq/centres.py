# ----------------------------------------------------------------
# centres.py
# Clocked transitions of the front end on ramp windows
# ----------------------------------------------------------------

import subprocess

import numpy as np

from fogtiq.records import read_wrdata, rising_instants
from fogtiq.spice import check_log
from fogtiq.transitions import MeasurementError, rising_crossing

COUNT = 15
START = 20e-9
SETTLE = 10
GAP = 4

# The clocked transitions sit up to about 10 mV from the DC ones, so the front
# end runs clocked. g_k - q_k at each sae rise is interpolated to its zero
# crossing between two samples of one window. The run takes a 200 ps step
# ceiling, which left the clocked transitions within half a millivolt of those
# on ngspice's own 50 ps at tt.
DECK = """* steps code centres
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
.param period = {period:g}
.param start  = 20n
{parameters}
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
vclk   clk_src  0 pulse({{dvdd}} 0 {{start - 50p}} 100p 100p {{period / 2 - 100p}} {{period}})
rclk   clk_src  clk 50
vain   ain_src  0 pwl({ain})
rain   ain_src  ain 50
vvss   vss      0 0
ven    en       0 {{dvdd}}
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
.control
set num_threads=1
save xfront.sae {nodes}
tran 50p {stop:g} 0 200p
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


def window_deck(windows, settle=SETTLE):
    """Parameter lines and the ain corners of one or more ramp windows.

    Window w ramps from low to high over its samples; the next window starts
    GAP samples later, its level stepping 0.3 period after the last sample.
    """
    parameters, corners, first = [], [], f"start + {settle} * period"
    for index, (low, high, samples) in enumerate(windows):
        name = "ramp" if len(windows) == 1 else f"ramp{index + 1}"
        parameters.append(f".param {name}_start = {{{first}}}")
        parameters.append(f".param {name}_end   = {{{name}_start + {samples - 1} * period}}")
        if index == 0:
            corners.append(f"0 {low}")
        else:
            corners.append(f"{{{previous}_end + 0.3 * period}} {windows[index - 1][1]} "
                           f"{{{previous}_end + 0.31 * period}} {low}")
        corners.append(f"{{{name}_start}} {low} {{{name}_end}} {high}")
        previous = name
        first = f"{name}_end + {GAP + 1} * period"
    corners.append(f"{{{previous}_end + 2 * period}} {windows[-1][1]}")
    return "\n".join(parameters), " ".join(corners)


def clocked_transitions(folder, header, netlist, top, period, windows, columns=range(1, COUNT + 1),
                        settle=SETTLE):
    """Clocked transition k of each listed column, found inside one window."""
    thermometer = " ".join(f"t{k:02d}" for k in range(1, COUNT + 1))
    nodes = " ".join(f"xfront.q{k:02d} xfront.g{k:02d}" for k in columns)
    differences = " ".join(f"v(xfront.g{k:02d})-v(xfront.q{k:02d})" for k in columns)
    parameters, ain = window_deck(windows, settle)
    first = START + settle * period
    taken, levels, window_of = [], [], []
    for index, (low, high, samples) in enumerate(windows):
        taken.append(first + np.arange(samples) * period)
        levels.append(np.linspace(low, high, samples))
        window_of.append(np.full(samples, index))
        first += (samples + GAP) * period
    taken, levels, window_of = np.concatenate(taken), np.concatenate(levels), np.concatenate(window_of)
    stop = taken[-1] + 2 * period

    run(DECK.format(header=header, netlist=netlist, top=top, period=period, parameters=parameters,
                    ain=ain, thermometer=thermometer, nodes=nodes, differences=differences, stop=stop),
        folder, "centres")
    time, values = read_wrdata(folder / "centres.txt", len(columns) + 1)
    instants = rising_instants(time, values[:, 0], 0.5)
    # the sae of sample n rises half a period after it is taken
    chosen = np.array([instants[np.argmin(np.abs(instants - (sample + period / 2)))] for sample in taken])
    if np.max(np.abs(chosen - taken - period / 2)) > period / 4:
        raise MeasurementError("centres: a sample has no sae rise near its decision time")

    transitions = []
    for column, k in enumerate(columns):
        decided = np.interp(chosen, time, values[:, column + 1])
        crossing = rising_crossing(levels, decided)
        after = np.flatnonzero(decided >= 0)[0]
        if window_of[after] != window_of[after - 1]:
            raise MeasurementError(f"centres: transition {k} lies outside every window")
        transitions.append(crossing)
    return np.array(transitions)


# ---------------------------------------------------------------- code 1 and code 14 centres
# Windows about transitions 1, 2 and 14, 15 give the centres of codes 1 and 14,
# in 10 mV steps after four settling cycles, since the rail barely moves when
# the clock starts.
END_WINDOWS = [(0.34, 0.54, 21), (0.68, 0.92, 25)]
END_SETTLE = 4
END_CODES = (1, 14)


def end_code_centres(folder, header, netlist, top, period):
    """Clocked transitions 1, 2, 14 and 15, and the centres of codes 1 and 14 between them."""
    transitions = clocked_transitions(folder, header, netlist, top, period, END_WINDOWS, columns=(1, 2, 14, 15),
                                      settle=END_SETTLE)
    return transitions, end_centres(transitions)


def end_centres(transitions):
    """Centres of codes 1 and 14 from transitions 1, 2, 14 and 15 in rising order."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (4,) or not np.all(np.isfinite(transitions)) or np.any(np.diff(transitions) <= 0):
        raise MeasurementError(f"expected transitions 1, 2, 14 and 15 in rising order, found {transitions}")
    return (transitions[0] + transitions[1]) / 2, (transitions[2] + transitions[3]) / 2
