#!/usr/bin/env python3
"""carry: the trim step across the DAC's two largest carries and over 30 codes; the shortest threshold bench of
the sign-off (the project's row carry_step, R13).

The wiring on s is extracted once, at nominal, while the MIM units move with the corner (architecture section 10),
so a carry is where a step that is right at tt can open or close at a cap corner. Comparator 3 of the whole
quantizer, the six others at their nominal codes on the shared input and phase lines (R2), inputs through 1 kOhm.
Its thresholds are bisected, each decision one clock cycle:
- th(0) in +-3.2 mV to 0.1 mV; th(+-30) in +-12.8 mV about the design step to 0.2 mV (the normalised step spreads
  by up to 8 % between corners on the extracted slice, 12 mV at 30 codes: design notes 17, and R8 in the review
  table);
- on both sides of the 15|16 and 31|32 carries of both signs, in +-3.2 mV about the straight line through th(0)
  and th(+-30) on that side (hauvra/sides.py), to 0.2 mV (the carries sit up to 4 mV off that line, design notes
  17; a step's error is then within 0.2 mV of the 6 mV limit); a bracket that misses is widened by the bisection.
Prints the normalised step over 30 codes, norm_step_p = (th(+30) - th(0)) / 30 / (VDD/360) and norm_step_m the same
below 0, each carry's step, and carry_step_mv, the largest of the four (the tuning_step limit holds at each carry).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.qbench import COUNT, QuantizerBench         # noqa: E402
from hauvra.sides import SideLines                      # noqa: E402
from hauvra.trimsearch import nominal                   # noqa: E402

UNDER_TEST = 3
SPAN = 30
CARRIES = (15, 31)      # each with the code above it


def main():
    with QuantizerBench() as bench:
        step = bench.vdd / 360
        others = {i: nominal(i) for i in range(COUNT)}
        line = SideLines(step)

        def th(code, expected, half_width, resolution=0.2e-3):
            value = bench.threshold(UNDER_TEST, others | {UNDER_TEST: code}, expected, half_width, resolution)
            print(f"th_{code}_mv = {value * 1e3:.2f}".replace("th_-", "th_m"))
            return value

        zero = th(0, 0.0, 3.2e-3, 0.1e-3)
        line.add(0, zero)
        up = th(SPAN, line(SPAN), 12.8e-3)
        down = th(-SPAN, line(-SPAN), 12.8e-3)
        line.add(SPAN, up)
        line.add(-SPAN, down)
        steps = []
        for sign in (+1, -1):
            for low in CARRIES:
                below, above = (th(sign * c, line(sign * c), 3.2e-3) for c in (low, low + 1))
                steps.append(abs(above - below))
                name = f"{'p' if sign > 0 else 'm'}{low}_{low + 1}"
                print(f"step_{name}_mv = {steps[-1] * 1e3:.3f}")
        print(f"norm_step_p = {(up - zero) / SPAN / step:.4f}")
        print(f"norm_step_m = {(zero - down) / SPAN / step:.4f}")
        print(f"carry_step_mv = {max(steps) * 1e3:.3f}")
        print(f"decisions = {bench.decisions}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
