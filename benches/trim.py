#!/usr/bin/env python3
"""trim: the start-up trim search and the calibrated thresholds of one comparator (rows threshold_error and
threshold_error_uncal).

The circuit is the whole quantizer: the slice under test (comparator 3) with the real phase generator and mux, and
the six other slices active at their nominal codes on the shared input and phase lines (R2). The search follows
architecture section 7 step for step with one transistor decision a step (R5), each step the next clock cycle of
the running quantizer: the inputs are tied to vcm by the mux (cal = 1) while a full-scale input is held on inp, inn
behind 1 kOhm (R1). Then the slice under test takes each comparator's role in turn: its threshold at code
c_off + n_i is bisected and compared with the target (i - 3) * VDD/36.

The cost of each threshold is cut by what the search already knows (R10), never by coverage:
- role 3 first, in +-3.2 mV about its target, to 0.2 mV: the half step leaves its residual within +-step/2 (R12),
  and the residual row reads it in steps of 5 mV;
- then the roles outwards (2, 4, 1, 5, 0, 6), each in +-6.4 mV to 1.6 mV: roles 2 and 4 about role 3's threshold
  moved by the design step a code, the others about the line through the two roles measured just before them on
  their side. The brackets are wide enough that they seldom miss (the carries move with the corner on the drawn
  slice, design notes 17); a bracket that misses is widened by the bisection;
- then only the roles that can hold the worst error are halved on, to 0.8 mV (a fifteenth of the 12 mV limit): a
  role whose error, anywhere in its interval, is below the smallest error that another role's interval allows can't
  be the worst, so its interval stays at 1.6 mV (each threshold prints with its interval, threshold_i_res_mv).
  error_mv is then the worst error to within 0.4 mV. Before, every role was bisected to 0.4 mV: 61 decisions in the
  nominal run at tt with the refinement to 0.4 mV, against about 63 without it (design notes 23);
- the thresholds before calibration (nominal codes n_i alone), about each calibrated one moved back by c_off design
  steps, in +-6.4 mV to 1.6 mV, only in the nominal run of each corner: their row, threshold_error_uncal, is a
  stretch row without samples, so signoff judges it there and nowhere else (a mismatch sample prints no
  uncal_error_mv).
Prints error_mv (worst calibrated error), uncal_error_mv (worst error at the nominal codes), the trim c_off, each
threshold, and the search's residual (R12): residual_mv = th(c_off), the calibrated threshold of role 3 minus its
target 0, and residual_steps = |th(c_off)| / (VDD/360), which the half step of the search holds within 0.5 (plus
the half step's own shortfall from exactly half a step). Exits non-zero when a simulation or a decision fails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.bisection import worst_first                   # noqa: E402
from hauvra.qbench import COUNT, QuantizerBench, mismatch_sample, target     # noqa: E402
from hauvra.trimsearch import nominal, saturate             # noqa: E402

UNDER_TEST = 3
HELD_INPUT = -0.225     # the ramp's start, held through the sources during calibration (R1)
COARSE = 1.6e-3         # the outer roles' first interval
FINE = 0.8e-3           # the interval of a role that may hold the worst error


def main():
    with QuantizerBench() as bench:
        vdd = bench.vdd
        others = {i: nominal(i) for i in range(COUNT)}
        c_off = bench.trim_search([UNDER_TEST], others, HELD_INPUT)[UNDER_TEST]
        print(f"c_off = {c_off}")
        calibrated, codes, found = {}, {}, {}
        step = vdd / 360
        for i in (3, 2, 4, 1, 5, 0, 6):
            codes[i], clipped = saturate(c_off + nominal(i))
            if clipped:
                print(f"# role {i}: c_off + n_i = {c_off + nominal(i)} is clipped to {codes[i]}")
            if i == 3:
                expected, half_width, resolution = target(3, vdd), 3.2e-3, 0.2e-3
            elif i in (2, 4):
                expected, half_width, resolution = calibrated[3] + (codes[i] - codes[3]) * step, 6.4e-3, COARSE
            else:
                near, far = (i + 1, i + 2) if i < 3 else (i - 1, i - 2)
                spread = codes[near] - codes[far]        # 0 where both are clipped at the full code
                slope = (calibrated[near] - calibrated[far]) / spread if spread else step
                expected, half_width, resolution = calibrated[near] + (codes[i] - codes[near]) * slope, 6.4e-3, COARSE
            found[i] = bench.interval(UNDER_TEST, others | {UNDER_TEST: codes[i]}, expected, half_width, resolution)
            calibrated[i] = sum(found[i]) / 2
        goals = {i: target(i, vdd) for i in range(COUNT)}
        for i in worst_first(found, goals, FINE):
            found[i] = bench.refine(UNDER_TEST, others | {UNDER_TEST: codes[i]}, *found[i], FINE)
            calibrated[i] = sum(found[i]) / 2
        errors = [abs(calibrated[i] - target(i, vdd)) for i in range(COUNT)]
        uncal = []
        for i in range(0 if mismatch_sample() else COUNT):
            goal = target(i, vdd)
            expected = calibrated[i] - (codes[i] - nominal(i)) * step     # the same slice without its trim
            th = bench.threshold(UNDER_TEST, others | {UNDER_TEST: nominal(i)}, expected, 6.4e-3, 1.6e-3)
            uncal.append(abs(th - goal))
            print(f"uncal_threshold_{i}_mv = {th * 1e3:.2f}")
        for i in range(COUNT):
            print(f"threshold_{i}_mv = {calibrated[i] * 1e3:.2f}")
            print(f"threshold_{i}_res_mv = {(found[i][1] - found[i][0]) * 1e3:.2f}")
        residual = calibrated[3] - target(3, vdd)
        print(f"residual_mv = {residual * 1e3:.3f}")
        print(f"residual_steps = {abs(residual) / step:.3f}")
        print(f"error_mv = {max(errors) * 1e3:.3f}")
        if uncal:
            print(f"uncal_error_mv = {max(uncal) * 1e3:.3f}")
        print(f"decisions = {bench.decisions}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
