#!/usr/bin/env python3
"""step: the trim step's gain against the supply, and the comparator's memory; the shortest threshold bench.

It serves the design of the first stage (R8, R9) and the crossings outside CI: comparator 3 of the whole quantizer,
the six others at their nominal codes on the shared input and phase lines (R2), inputs through 1 kOhm. Its
thresholds at codes 0 and +-30 are bisected to 0.1 mV, each decision after a cycle forced the other way (R7).
The step over 30 codes is divided by VDD/360, the design step, so that a stage whose step follows the supply reads
the same number at every corner:
  norm_step_p = (th(+30) - th(0)) / 30 / (VDD/360),  norm_step_m = (th(0) - th(-30)) / 30 / (VDD/360).
memory_mv is th(0) after a forced 1 minus th(0) after a forced 0 (each bisected over +-3.2 mV about th(0)).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.qbench import COUNT, QuantizerBench         # noqa: E402
from hauvra.trimsearch import nominal                    # noqa: E402

UNDER_TEST = 3
SPAN = 30


def main():
    with QuantizerBench() as bench:
        step = bench.vdd / 360
        others = {i: nominal(i) for i in range(COUNT)}

        def th(code, expected, half_width=12.8e-3, force=None):
            return bench.threshold(UNDER_TEST, others | {UNDER_TEST: code}, expected, half_width, 0.1e-3, force)

        zero = th(0, 0.0)
        up = th(SPAN, zero + SPAN * step)
        down = th(-SPAN, zero - SPAN * step)
        after1 = th(0, zero, 3.2e-3, force=True)
        after0 = th(0, zero, 3.2e-3, force=False)
        print(f"th_0_mv = {zero * 1e3:.2f}")
        print(f"th_p{SPAN}_mv = {up * 1e3:.2f}")
        print(f"th_m{SPAN}_mv = {down * 1e3:.2f}")
        print(f"norm_step_p = {(up - zero) / SPAN / step:.4f}")
        print(f"norm_step_m = {(zero - down) / SPAN / step:.4f}")
        print(f"memory_mv = {(after1 - after0) * 1e3:.2f}")
        print(f"decisions = {bench.decisions}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
