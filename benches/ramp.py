#!/usr/bin/env python3
"""Post script of the quantizer bench: reads ramp.txt from the run folder and prints the ramp's figures.

ramp_errors (missing codes + bubble samples + 1 if calibration did not finish), missing_codes, bubbles, the
seven final trims, half_held (half-step bits still set at the end: 0 expected, R12) and each comparator's
transition on the ramp against its target (i - 3) * VDD/36 (R1).
The ramp's timing is the deck's (benches/quantizer.sp): 10 ns cycles, done at cycle 48, the ramp from cycle 53 to
cycle 133.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra import ramp    # noqa: E402

TCYC = 10e-9
RAMP_START, RAMP_END = 53 * TCYC, 133 * TCYC


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = ramp.load(Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp.txt")
    got = ramp.analyse(columns, vdd, TCYC, RAMP_START, RAMP_END)
    for i, code in enumerate(ramp.trims(columns, vdd)):
        print(f"trim_{i} = {code}")
    held = ramp.halves(columns, vdd)
    for i, (hp, hn) in enumerate(held):
        if hp or hn:
            print(f"# comparator {i}: half step still held after calibration (hp={hp}, hn={hn})")
    print(f"half_held = {sum(hp + hn for hp, hn in held)}")
    for i, edge in enumerate(got["transitions"]):
        if math.isnan(edge):
            print(f"# comparator {i}: no transition on the ramp")
            continue
        print(f"transition_{i}_mv = {edge * 1e3:.2f}")
        print(f"transition_error_{i}_mv = {(edge - (i - 3) * vdd / 36) * 1e3:.2f}")
    for name in ("missing_codes", "bubbles", "calibrated", "samples", "ramp_errors"):
        print(f"{name} = {got[name]}")


if __name__ == "__main__":
    main()
