# ----------------------------------------------------------------
# model.py
# Model parameters, agreement and sine figures per corner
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

from fogtiq.model import (COUNT, VREG_NOMINAL, agreement, agreement_samples, array_delay,  # noqa: E402
                          decisions, effective_transitions, enob, expected_codes, inside_windows, mean_at,
                          rail_sensitivities, ramp_transitions, read_codes, read_parameters, sine_samples,
                          sndr_db, window_mean, write_parameters, write_samples)
from fogtiq.records import read_wrdata, rising_instants                              # noqa: E402
from fogtiq.spice import check_log, top_netlist                                      # noqa: E402
from fogtiq.transitions import MeasurementError, first_flip, transition_table        # noqa: E402

PERIOD = 10e-9
RAIL_STEP = 0.03
SINE_SAMPLES, SINE_CYCLES, BACKOFF_DB = 4096, 41, 0.5
SOURCES = ["tb/fogtiq_model_record.sv", "model/fogtiq_model.sv", "rtl/fogtiq_encoder.sv"]

THERMOMETER = " ".join(f"t{k:02d}" for k in range(1, COUNT + 1))
QUANTIZERS = " ".join(f"q{k:02d}" for k in range(1, COUNT + 1))
GAINS = " ".join(f"g{k:02d}" for k in range(1, COUNT + 1))


def differences(prefix=""):
    return " ".join(f"v({prefix}g{k:02d})-v({prefix}q{k:02d})" for k in range(1, COUNT + 1))


def loads():
    return "\n".join(f"cwt{k:02d} t{k:02d} vss 5f" for k in range(1, COUNT + 1))


# ---------------------------------------------------------------- decks
# Block runs: T/H, array, SAFF bank and clock generator on an ideal rail and
# a clean clock. ain is a staircase that moves at each clk rise, half a period
# from the sampling edge, so every sample holds exactly its listed value.

BLOCK_DECK = """* model block run at vreg {rail:.3f} V
.include {header}
.include {netlist}
.option reltol=1e-3 klu
.param period = {period:g}
.param start  = {start:g}
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vvreg  vreg     0 {rail:.4f}
vvss   vss      0 0
vclk   clk_src  0 pulse({{dvdd}} 0 {{start - 50p}} 100p 100p {{period / 2 - 100p}} {{period}})
rclk   clk_src  clk 50
vain   ain_src  0 pwl({staircase})
rain   ain_src  ain 50
xclk   clk dvdd sae trk trk_b eq eq_b clk_enc en_enc dvdd vin vss fogtiq_clk
xth    ain hold trk trk_b vin vss fogtiq_th
xarray hold eq eq_b vreg vss {quantizers} {gains} fogtiq_tiq
xsaff  sae {quantizers} {gains} {thermometer} dvdd vss fogtiq_saff
{loads}
.control
set num_threads=1
save sae {quantizers} {gains} {thermometer}
tran 50p {stop:g} 0 200p
wrdata {record} v(sae) {differences} {voltages}
.endc
.end
"""

# Rail sensitivity: the array's DC transfer on the ideal rail and RAIL_STEP
# below it, E_k open as in the array's own DC bench
SENSITIVITY_DECK = """* model rail sensitivity, array DC transfer on two rails
.include {header}
.include {netlist}
vvreg  vreg     0 {rail:.4f}
vvss   vss      0 0
vhold  hold     0 0.6
xarray hold vss vss vreg vss {quantizers} {gains} fogtiq_tiq
.control
set num_threads=1
dc vhold {low:g} {high:g} {step:g}
wrdata sensitivity_high.txt {differences}
alter vvreg dc={lower:.4f}
dc vhold {low:g} {high:g} {step:g}
wrdata sensitivity_low.txt {differences}
.endc
.end
"""

# The rail under the clocked array: the whole front end with ain at mid-scale.
RAIL_DECK = """* model rail run, front end at mid-scale
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
.param period = {period:g}
.param start  = {start:g}
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
vvss   vss      0 0
vclk   clk_src  0 pulse({{dvdd}} 0 {{start - 50p}} 100p 100p {{period / 2 - 100p}} {{period}})
rclk   clk_src  clk 50
vain   ain_src  0 {level}
rain   ain_src  ain 50
ven    en       0 {{dvdd}}
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
{loads}
.control
set num_threads=1
save xfront.vreg xfront.trk xfront.sae
tran 50p {stop:g} 0 200p
wrdata {record} v(xfront.vreg) v(xfront.trk) v(xfront.sae)
.endc
.end
"""

# The agreement reference: the whole front end, without the encoder, read at
# each sae rise. Its samples are the ramp bench's grid points within a few
# steps of each model transition, in rising order, after a settling run.
AGREEMENT_DECK = """* model agreement run, front end on windows of the 320-cycle ramp
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-3 klu
.param period = {period:g}
.param start  = {start:g}
vvin   vin      0 {{vdd}}
vdvdd  dvdd     0 {{dvdd}}
vref   vref_src 0 0.600
rref   vref_src vref 1k
vvss   vss      0 0
vclk   clk_src  0 pulse({{dvdd}} 0 {{start - 50p}} 100p 100p {{period / 2 - 100p}} {{period}})
rclk   clk_src  clk 50
vain   ain_src  0 pwl({staircase})
rain   ain_src  ain 50
ven    en       0 {{dvdd}}
xfront ain clk en {thermometer} clk_enc en_enc vref vin dvdd vss fogtiq_front
{loads}
.control
set num_threads=1
save xfront.sae {nodes}
tran 50p {stop:g} 0 200p
wrdata {record} v(xfront.sae) {differences}
.endc
.end
"""


# ---------------------------------------------------------------- runs

def run_all(decks, folder, slots=2):
    """Run the decks in order, at most slots at a time, and stop them all at the first failure."""
    pending = list(decks.items())
    running = {}
    try:
        while pending or running:
            while pending and len(running) < slots:
                name, deck = pending.pop(0)
                (folder / f"{name}.sp").write_text(deck)
                with open(folder / f"{name}.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                               stdout=log, stderr=subprocess.STDOUT)
                running[process.pid] = (name, process)
            pid, status = os.wait()
            if pid not in running:
                continue
            name, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            check_log(name, process.returncode, (folder / f"{name}.log").read_text())
    finally:
        for name, process in running.values():
            process.kill()
            process.wait()


# ---------------------------------------------------------------- block runs

BLOCK_FIRST = 20e-9


def staircase(values, first, period, edge=100e-12):
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        change = first + (n - 0.5) * period
        points += [(change, values[n - 1]), (change + edge, values[n])]
    lines = [" ".join(f"{time:.5e} {value:.6f}" for time, value in points[i:i + 4])
             for i in range(0, len(points), 4)]
    return "\n+ ".join(lines)


def block_name(rail):
    return f"block_{round(rail * 1000)}"


def block_deck(header, netlist, rail, ramp, settle):
    values = np.concatenate([np.full(settle, ramp[0]), ramp])
    return BLOCK_DECK.format(header=header, netlist=netlist, rail=rail, period=PERIOD, start=BLOCK_FIRST,
                             staircase=staircase(values, BLOCK_FIRST, PERIOD), quantizers=QUANTIZERS,
                             gains=GAINS, thermometer=THERMOMETER, loads=loads(),
                             stop=BLOCK_FIRST + (values.size + 0.5) * PERIOD, record=f"{block_name(rail)}.txt",
                             differences=differences(),
                             voltages=" ".join(f"v(t{k:02d})" for k in range(1, COUNT + 1)))


def block_results(folder, rail, ramp, settle, threshold):
    """Transitions of one block run, and its latest t_k edge after the sampling instant."""
    time, columns = read_wrdata(folder / f"{block_name(rail)}.txt", 1 + 2 * COUNT)
    sae, decided, thermometer = columns[:, 0], columns[:, 1:1 + COUNT], columns[:, 1 + COUNT:]
    taken = BLOCK_FIRST + np.arange(settle + ramp.size) * PERIOD
    transitions = transition_table(ramp, decisions(time, sae, decided, taken[settle:], PERIOD, threshold))
    return transitions, array_delay(time, sae, thermometer, taken, threshold)


# ---------------------------------------------------------------- rail sensitivity
# The clocked rail sits within a few millivolts of 1.2 V, where s_k moves T_k
# by a fraction of a millivolt, so the DC slope serves, at a far finer step
# than a clocked ramp could afford.

SENSITIVITY_SWEEP = (0.25, 0.95, 0.0005)


def sensitivity_deck(header, netlist):
    low, high, step = SENSITIVITY_SWEEP
    return SENSITIVITY_DECK.format(header=header, netlist=netlist, rail=VREG_NOMINAL, lower=VREG_NOMINAL - RAIL_STEP,
                                   low=low, high=high, step=step, quantizers=QUANTIZERS, gains=GAINS,
                                   differences=differences())


def sensitivity_results(folder):
    """Each transition's DC slope against vreg, from the sweeps on and below the nominal rail."""
    tables = []
    for name in ("sensitivity_low", "sensitivity_high"):
        hold, columns = read_wrdata(folder / f"{name}.txt", COUNT)
        tables.append(transition_table(hold, columns))
    return rail_sensitivities(tables[0], tables[1], VREG_NOMINAL - RAIL_STEP, VREG_NOMINAL)


# ---------------------------------------------------------------- front-end runs

RAIL_FIRST, RAIL_LEVEL = 20e-9, 0.6
RAMP_FIRST = 10e-9


def rail_deck(header, netlist, top, cycles):
    return RAIL_DECK.format(header=header, netlist=netlist, top=top, period=PERIOD, start=RAIL_FIRST,
                            level=RAIL_LEVEL, thermometer=THERMOMETER, loads=loads(),
                            stop=RAIL_FIRST + (cycles - 0.5) * PERIOD, record="rail.txt")


def rail_result(folder, cycles, averaged, threshold, track_threshold):
    """vreg over the last cycles: its mean over each decision, and at the clk falls.

    The decision runs from the trk fall, when E_k opens, to the sae rise. The
    pair resolves the held input against its switching point over that whole
    window, so its mean is the model's rail. The value at the clk falls, which
    the LDO's ripple lifts by about 7 mV at tt, is printed beside it.
    """
    time, columns = read_wrdata(folder / "rail.txt", 3)
    vreg, trk, sae = columns[:, 0], columns[:, 1], columns[:, 2]
    falls = RAIL_FIRST + np.arange(cycles - averaged, cycles) * PERIOD
    opens = rising_instants(time, -trk, -track_threshold)
    strobes = rising_instants(time, sae, threshold)
    first_open = np.searchsorted(opens, falls[:-1], side="right")
    if first_open[-1] >= opens.size:
        raise MeasurementError("rail: trk does not fall after every sampling edge")
    starts = opens[first_open]
    first_strobe = np.searchsorted(strobes, starts, side="right")
    if first_strobe[-1] >= strobes.size:
        raise MeasurementError("rail: sae does not rise after every trk fall")
    ends = strobes[first_strobe]
    if np.any(ends - falls[:-1] > PERIOD):
        raise MeasurementError("rail: a decision does not end within its cycle")
    window = (time >= falls[0]) & (time <= falls[-1])
    return {"vreg": mean_at(time, vreg, falls), "decision": window_mean(time, vreg, starts, ends),
            "ripple": float(np.ptp(vreg[window]))}


def agreement_deck(header, netlist, top, values, settle):
    values = np.concatenate([np.full(settle, values[0]), values])
    nodes = " ".join(f"xfront.q{k:02d} xfront.g{k:02d}" for k in range(1, COUNT + 1))
    return AGREEMENT_DECK.format(header=header, netlist=netlist, top=top, period=PERIOD, start=RAMP_FIRST,
                                 staircase=staircase(values, RAMP_FIRST, PERIOD), thermometer=THERMOMETER,
                                 loads=loads(), nodes=nodes, differences=differences("xfront."),
                                 stop=RAMP_FIRST + (values.size + 0.2) * PERIOD, record="agreement.txt")


def agreement_result(folder, values, settle, threshold):
    """Value of the first sample at which each g_k - q_k turns non-negative at sae."""
    time, columns = read_wrdata(folder / "agreement.txt", 1 + COUNT)
    taken = RAMP_FIRST + np.arange(settle, settle + values.size) * PERIOD
    return transition_table(values, decisions(time, columns[:, 0], columns[:, 1:], taken, PERIOD, threshold),
                            finder=first_flip)


# ---------------------------------------------------------------- model runs

def compile_model(folder):
    program = folder / "fogtiq_model_record.vvp"
    sources = [str(ROOT / path) for path in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return program


def model_codes(folder, program, parameters, vreg, samples, name):
    write_samples(folder / f"{name}_samples.txt", samples)
    codes = folder / f"{name}_codes.txt"
    codes.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+table={parameters}", f"+samples={name}_samples.txt",
                             f"+codes={name}_codes.txt", f"+vreg={vreg:.6f}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise MeasurementError(f"{name}: the model run failed: {(result.stdout + result.stderr).strip()[:400]}")
    return read_codes(codes, len(samples))


def check_alignment(folder, program, parameters, vreg, transitions):
    """Code centres in a scrambled order must come back as their own codes, one line per sample."""
    ordered = np.sort(transitions)
    lsb = (ordered[-1] - ordered[0]) / (COUNT - 1)
    centres = np.concatenate([[ordered[0] - lsb / 2], (ordered[:-1] + ordered[1:]) / 2,
                              [ordered[-1] + lsb / 2]])
    order = np.random.default_rng(7).permutation(np.repeat(np.arange(COUNT + 1), 3))
    samples = centres[order]
    codes = model_codes(folder, program, parameters, vreg, samples, "alignment")
    expected = expected_codes(samples, transitions)

    # A table out of order (a slipped width) gives bubbles that the encoder
    # corrects, so only samples with a clean thermometer code are compared.
    thermometer = samples[:, None] > transitions[None, :]
    clean = np.all(thermometer[:, :-1] >= thermometer[:, 1:], axis=1)
    if np.count_nonzero(clean) < 12 or np.unique(expected[clean]).size < 4:
        raise MeasurementError("too few clean samples to check the model's alignment")
    wrong = np.flatnonzero(clean & (codes != expected))
    if wrong.size:
        raise MeasurementError(f"the model's codes do not line up with their samples, first at sample {wrong[0]}")


# ---------------------------------------------------------------- report

def table(title, rows):
    print(title)
    for row in rows:
        print("  " + "  ".join(row))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block-samples", type=int, default=61, help="ramp samples at 1.2 V, 10 mV apart")
    parser.add_argument("--block-low", type=float, default=0.32)
    parser.add_argument("--block-high", type=float, default=0.92)
    parser.add_argument("--settle", type=int, default=3, help="cycles before a block run's ramp")
    parser.add_argument("--rail-cycles", type=int, default=30, help="cycles of the rail run")
    parser.add_argument("--rail-averaged", type=int, default=20, help="last cycles that are averaged")
    parser.add_argument("--ramp-samples", type=int, default=320, help="grid points of the agreement ramp")
    parser.add_argument("--reach", type=int, default=2, help="grid points taken each side of a transition")
    parser.add_argument("--ramp-settle", type=int, default=4, help="cycles before the agreement samples")
    parser.add_argument("--ramp-low", type=float, default=0.30)
    parser.add_argument("--ramp-high", type=float, default=0.90)
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    threshold = float(os.environ["SIGNOFF_DVDD"]) / 2
    track_threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    top = top_netlist(folder)
    program = compile_model(folder)

    # ---------------------------------------------------------------- transistor runs
    block_ramp = np.linspace(arguments.block_low, arguments.block_high, arguments.block_samples)
    ramp = np.linspace(arguments.ramp_low, arguments.ramp_high, arguments.ramp_samples)
    decks = {"rail": rail_deck(header, netlist, top, arguments.rail_cycles),
             block_name(VREG_NOMINAL): block_deck(header, netlist, VREG_NOMINAL, block_ramp, arguments.settle),
             "sensitivity": sensitivity_deck(header, netlist)}
    run_all(decks, folder)

    # ---------------------------------------------------------------- parameters
    supply = rail_result(folder, arguments.rail_cycles, arguments.rail_averaged, threshold, track_threshold)
    transitions, delay = block_results(folder, VREG_NOMINAL, block_ramp, arguments.settle, threshold)
    sensitivities = sensitivity_results(folder)
    delay_ns = 1e9 * delay
    if delay_ns >= 1e9 * PERIOD:
        raise MeasurementError(f"the array delay of {delay_ns:.2f} ns is not shorter than a period")

    parameters = folder / "fogtiq_model.params"
    write_parameters(parameters, supply["decision"], delay_ns, transitions, sensitivities)
    loaded = read_parameters(parameters)
    effective = effective_transitions(loaded["transitions"], loaded["sensitivities"], loaded["vreg"])

    print(f"vreg over the decisions (trk fall to sae rise): {loaded['vreg']:.5f} V, applied")
    print(f"vreg at the sampling instants (clk falls): {supply['vreg']:.5f} V, not applied")
    print(f"vreg ripple over a cycle: {1e3 * supply['ripple']:.2f} mV peak to peak")
    print(f"array delay, sampling edge to the latest t_k edge: {loaded['delay_ns']:.3f} ns")
    table("model parameters, clocked block run and DC sweeps on an ideal rail:",
          [["k ", "T_k (mV)", "S_k (mV/V)", f"T_k at {loaded['vreg']:.4f} V (mV)"]] +
          [[f"{k:<2d}", f"{1e3 * loaded['transitions'][k - 1]:8.2f}",
            f"{1e3 * loaded['sensitivities'][k - 1]:10.1f}", f"{1e3 * effective[k - 1]:8.2f}"]
           for k in range(1, COUNT + 1)])

    # ---------------------------------------------------------------- agreement
    check_alignment(folder, program, parameters, loaded["vreg"], effective)
    chosen, windows = agreement_samples(ramp, effective, arguments.reach)
    values = ramp[chosen]
    run_all({"agreement": agreement_deck(header, netlist, top, values, arguments.ramp_settle)}, folder)
    transistor = agreement_result(folder, values, arguments.ramp_settle, threshold)
    model = ramp_transitions(values, model_codes(folder, program, parameters, loaded["vreg"], values, "ramp"))
    inside_windows("front-end", values, windows, transistor)
    inside_windows("model", values, windows, model)
    worst_mv, worst_k = agreement(model, transistor)
    print(f"agreement run: {values.size} of the {ramp.size} grid points, after {arguments.ramp_settle} settling cycles")
    table("ramp transitions, first sample at or above each transition:",
          [["k ", "front end (mV)", "model (mV)", "model - front end (mV)"]] +
          [[f"{k:<2d}", f"{1e3 * transistor[k - 1]:14.2f}", f"{1e3 * model[k - 1]:10.2f}",
            f"{1e3 * (model[k - 1] - transistor[k - 1]):22.2f}"] for k in range(1, COUNT + 1)])
    print(f"largest distance at transition {worst_k}")

    # ---------------------------------------------------------------- sine
    sine = sine_samples(effective, SINE_SAMPLES, SINE_CYCLES, BACKOFF_DB)
    print(f"sine: {SINE_CYCLES} cycles in {SINE_SAMPLES} samples, "
          f"{1e3 * sine.min():.2f} to {1e3 * sine.max():.2f} mV")
    sndr = sndr_db(model_codes(folder, program, parameters, loaded["vreg"], sine, "sine"), SINE_CYCLES)

    print(f"agreement_mv = {worst_mv:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {enob(sndr):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
