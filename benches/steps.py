# ----------------------------------------------------------------
# steps.py
# Whole-circuit steps at the corner's own code centres
# ----------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from fogtiq.centres import clocked_transitions, run                  # noqa: E402
from fogtiq.replay import replayed_reads                           # noqa: E402
from fogtiq.spice import top_netlist                                # noqa: E402
from fogtiq.steps import code_centres, wrong_codes                 # noqa: E402
from fogtiq.transitions import MeasurementError                    # noqa: E402

# ---------------------------------------------------------------- decks
# The levels are the code centres of the clocked front end on one slow ramp,
# in 10 mV steps as in the clock-start bench's windows; each crossing is
# interpolated between two samples.

RAMP = (0.32, 0.88, 57)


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
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    top = top_netlist(folder)
    transitions = clocked_transitions(folder, header, netlist, top, arguments.period, [RAMP])
    levels = code_centres(transitions)
    print("clocked transitions (mV): " + " ".join(f"{1e3 * value:.1f}" for value in transitions))
    deck = steps_deck(Path(arguments.deck), header, netlist, top, levels, arguments.period)
    run(deck, folder, "steps")

    codes, held = replayed_reads(folder, folder / "steps_record.txt", arguments.first, arguments.period,
                                 arguments.samples, extra=1)
    indices = held[:, 0]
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
