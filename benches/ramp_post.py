# ----------------------------------------------------------------
# ramp_post.py
# Linearity of the whole-circuit ramp from its output bits
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fogtiq.linearity import codes_from_bits, ramp_linearity, worst   # noqa: E402
from fogtiq.records import read_sampled_bits                          # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--first", type=float, default=10e-9, help="first sampling edge in s")
    parser.add_argument("--samples", type=int, default=320)
    parser.add_argument("--record", default="ramp_bits.txt")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bits = read_sampled_bits(folder / arguments.record, arguments.first, arguments.period,
                             arguments.samples, high=0.6)
    result = ramp_linearity(codes_from_bits(bits))
    print(f"dnl_lsb = {abs(worst(result['dnl'])):.4f}")
    print(f"inl_lsb = {abs(worst(result['inl'])):.4f}")
    print(f"missing_codes = {result['missing']}")
    print("hits = " + " ".join(str(count) for count in result["hits"]))


if __name__ == "__main__":
    main()
