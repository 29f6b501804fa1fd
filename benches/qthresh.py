#!/usr/bin/env python3
"""qthresh: thresholds 0, 3 and 6 of the whole quantizer with its calibrated trims (the project's row
quantizer_thresholds, R2).

All seven comparators are searched at once, as the logic does (architecture section 7, one transistor decision a
step, R5), with the inputs tied by the mux and a full-scale input held behind 1 kOhm (R1). Each comparator's code
is then c_off + n_i, saturated. Thresholds 0, 3 and 6 are bisected on the shared input, every slice
deciding each cycle at its own code, and compared with their targets (i - 3) * VDD/36. Each is bisected to 0.2 mV
(the limit is 12 mV) from a +-3.2 mV bracket, widened where it misses: the half step leaves comparator 3 within
+-step/2, and its residual predicts the others (R10, R12).

Prints error_mv (the worst of the three), each threshold and the seven codes.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.qbench import COUNT, QuantizerBench, target     # noqa: E402
from hauvra.trimsearch import nominal, saturate             # noqa: E402

HELD_INPUT = -0.225
MEASURED = (3, 0, 6)


def main():
    with QuantizerBench() as bench:
        vdd = bench.vdd
        comparators = list(range(COUNT))
        c_off = bench.trim_search(comparators, {i: 0 for i in comparators}, HELD_INPUT)
        codes = {i: saturate(c_off[i] + nominal(i))[0] for i in comparators}
        for i in comparators:
            print(f"code_{i} = {codes[i]}")
        errors, offset = [], 0.0
        for i in MEASURED:
            th = bench.threshold(i, codes, target(i, vdd) + offset, 3.2e-3, 0.2e-3)
            if i == 3:
                offset = th      # the residual of comparator 3 predicts the others' brackets
            errors.append(abs(th - target(i, vdd)))
            print(f"threshold_{i}_mv = {th * 1e3:.2f}")
        print(f"error_mv = {max(errors) * 1e3:.3f}")
        print(f"decisions = {bench.decisions}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
