#!/usr/bin/env python3
"""tuning: threshold against trim code, decision delay and the quantizer's timing slack (rows tuning_range,
tuning_step, decision_delay, delay_ratio, and the project's gain_error and timing_slack).

The circuit is the same as the trim bench's: the whole quantizer, comparator 3 under test, the other six active at
their nominal codes (R2). Thresholds are found by bisection:
- at code 0 in +-3.2 mV and at +-63 in +-25.6 mV about the design step (the step spreads by up to 8 % between
  corners on the extracted slice), to 0.1 mV (range_mv: the smaller of th(+63) - th(0) and th(0) - th(-63));
- on both sides of every binary carry of both signs (1|2, 3|4, 7|8, 15|16, 31|32) and across -1|0|+1, each about
  the straight line through th(0) and th(+-63) on its side (hauvra/sides.py), in +-1.6 mV, or +-3.2 mV at 15, 16,
  31 and 32, where the carries sit up to 4 mV off the line (design notes 17); and on both sides of every carry from
  group 0 into group 1 past 32 (33|34, 37|38, ... 61|62, both signs), where the stage's gain is highest and that
  carry steps the most (design notes 26), each in +-1.6 mV about the line between the nearest codes already
  measured around it; all to 0.2 mV, and then the thresholds of the steps that can be the largest narrowed on to
  0.05 mV (hauvra/bisection.py, largest_step_first), so that step_mv, the largest step between adjacent codes, is
  known to within 0.05 mV (at 0.2 mV a step's reading could be up to 0.2 mV off);
- at c_off and c_off -+ 30 after the start-up search (gain_error_mv, R3: the larger of
  |th(c_off + n_i) - th(c_off) - (i - 3) * VDD/36| for i = 0 and 6), in +-1.6 mV about the line, to 0.2 mV.
A bracket that misses is widened by the bisection. Each of those decisions is one clock cycle of the running
quantizer, after whatever the cycle before decided. That this is honest is the row memory (R9): at codes 0 and +-63
the threshold is bisected again after a cycle forced to q = 1 and after one forced to q = 0, in +-0.8 mV about the
threshold already measured, to 0.1 mV (the row's limit is 0.5 mV), and memory_mv is the largest
|th(after 1) - th(after 0)|.
Delay is measured at 1 mV overdrive on both sides of th(+63) and th(-63) (delay_ns, the worst) and of th(0)
(delay_ratio = delay_ns over the mid-code worst), from dres at the slice falling through vdd/2 to the later of q and
the latch differential crossing vdd/2, with the opposite decision forced in the cycle before (R7). Where a
memory of that forced cycle keeps the other answer at 1 mV, the input steps on by 1 mV until it answers;
delay_*_memory_mv prints how far it went (0 with no memory).
timing_slack_ns = half the period - (clk fall to dres at the slice) - delay_ns - the setup of the flip-flop that
captures q (architecture section 4, R15): the kit's sky130_fd_sc_hd__dfrtp_1, the cell that the logic's flow gives
that flip-flop, from the slow Liberty at which the flow times it (flow/config.mk), at the slews of the flow's SDC
(clock 0.10 ns, q 0.25 ns; flow/hauvra_cal.sdc), the larger of q rising and q falling (hauvra/liberty.py).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hauvra.bisection import largest_step_first             # noqa: E402
from hauvra.liberty import setup_ns                         # noqa: E402
from hauvra.qbench import COUNT, QuantizerBench, target     # noqa: E402
from hauvra.sides import SideLines                          # noqa: E402
from hauvra.trimsearch import FULL, nominal, saturate       # noqa: E402

UNDER_TEST = 3
HELD_INPUT = -0.225
CARRIES = (1, 3, 7, 15, 31)   # each with the code above it
OUTER = tuple(range(33, FULL, 4))   # 33|34 to 61|62: group 0 into group 1, each with the code above it
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
CAPTURE = ("sky130_fd_sc_hd__dfrtp_1", "D")     # q's flip-flop (rtl/hauvra_cal.sv, q_r) as the flow builds it
CLOCK_SLEW_NS, Q_SLEW_NS = 0.10, 0.25           # as flow/hauvra_cal.sdc sets them
FINE = 0.05e-3                # the resolution of the steps that can be the largest
MEMORY_STEPS = 12             # 1 mV steps past the threshold, for the delay at the slow corners (design notes, 7)


def main():
    with QuantizerBench() as bench:
        vdd, step = bench.vdd, bench.vdd / 360
        others = {i: nominal(i) for i in range(COUNT)}
        th, found = {}, {}      # threshold and its bisection's last interval, by code

        def at(code, expected, half_width=1.6e-3, resolution=0.2e-3):
            if code not in th:
                found[code] = bench.interval(UNDER_TEST, others | {UNDER_TEST: code}, expected, half_width, resolution)
                th[code] = sum(found[code]) / 2
                print(f"th_{code}_mv = {th[code] * 1e3:.2f}".replace("th_-", "th_m"))
            return th[code]

        line = SideLines(step)
        for code, half_width in ((0, 3.2e-3), (FULL, 25.6e-3), (-FULL, 25.6e-3)):
            line.add(code, at(code, line(code), half_width, 0.1e-3))
        for sign in (+1, -1):
            for low in (1, *CARRIES):
                for code in (low, low + 1):
                    at(sign * code, line(sign * code), 3.2e-3 if code >= 15 else 1.6e-3)
        at(-1, line(-1))

        def between(code):
            """th(code) on the straight line between the nearest codes measured below and above it."""
            below, above = max(c for c in th if c < code), min(c for c in th if c > code)
            return th[below] + (th[above] - th[below]) * (code - below) / (above - below)
        for sign in (+1, -1):
            for low in OUTER:
                for code in (low, low + 1):
                    at(sign * code, between(sign * code))
        pairs = [(c, c + 1) for c in (-1, 0)]
        for sign in (+1, -1):
            pairs += [(sign * c, sign * (c + 1)) for c in (1, *CARRIES, *OUTER)]
        for code in largest_step_first(found, pairs, FINE):
            found[code] = bench.refine(UNDER_TEST, others | {UNDER_TEST: code}, *found[code], FINE)
            th[code] = sum(found[code]) / 2
            print(f"th_{code}_fine_mv = {th[code] * 1e3:.3f}".replace("th_-", "th_m"))
        steps = [abs(th[b] - th[a]) for a, b in pairs]
        range_mv = min(th[FULL] - th[0], th[0] - th[-FULL]) * 1e3

        c_off = bench.trim_search([UNDER_TEST], others, HELD_INPUT)[UNDER_TEST]
        print(f"c_off = {c_off}")
        base = at(c_off, line(c_off))
        gains = []
        for i in (0, 6):
            code, _ = saturate(c_off + nominal(i))
            value = at(code, line(code))
            gains.append(abs(value - base - target(i, vdd)))

        memory = []
        for code in (0, FULL, -FULL):
            after = {force: bench.threshold(UNDER_TEST, others | {UNDER_TEST: code}, th[code], 0.8e-3, 0.1e-3, force)
                     for force in (True, False)}
            memory.append(after[True] - after[False])
            print(f"memory_{code}_mv = {memory[-1] * 1e3:.2f}".replace("_-", "_m"))

        delays, mid, dres = [], [], []
        for code, group in ((FULL, delays), (-FULL, delays), (0, mid)):
            for answer in (True, False):
                # 1 mV past the bisected threshold; where the comparator's memory of the forced cycle keeps the
                # other answer there, step on by 1 mV, so that the overdrive is at most 1 mV past the threshold
                # seen under that forcing (a slower decision, never a faster one).
                sign = 1 if answer else -1
                for extra in range(MEMORY_STEPS):
                    got = bench.delay(UNDER_TEST, others | {UNDER_TEST: code}, th[code] + sign * (1 + extra) * 1e-3, answer)
                    if got:
                        break
                else:
                    raise SystemExit(f"code {code}: no answer {int(answer)} within {MEMORY_STEPS} mV of the threshold")
                delay, clk_to_dres = got
                group.append(delay)
                dres.append(clk_to_dres)
                name = f"{'p' if code > 0 else 'm' if code < 0 else 'z'}{int(answer)}"
                print(f"delay_{name}_ns = {delay * 1e9:.4f}")
                print(f"delay_{name}_memory_mv = {extra}")
        delay_ns, mid_ns = max(delays) * 1e9, max(mid) * 1e9
        setup = setup_ns(LIBERTY, *CAPTURE, CLOCK_SLEW_NS, Q_SLEW_NS)
        slack = bench.timing.tcyc / 2 * 1e9 - max(dres) * 1e9 - delay_ns - setup

        print(f"range_mv = {range_mv:.2f}")
        print(f"step_mv = {max(steps) * 1e3:.3f}")
        print(f"delay_ns = {delay_ns:.4f}")
        print(f"delay_mid_ns = {mid_ns:.4f}")
        print(f"delay_ratio = {delay_ns / mid_ns:.4f}")
        print(f"gain_error_mv = {max(gains) * 1e3:.3f}")
        print(f"memory_mv = {max(abs(m) for m in memory) * 1e3:.2f}")
        print(f"clk_to_dres_ns = {max(dres) * 1e9:.4f}")
        print(f"setup_ns = {setup:.4f}")
        print(f"timing_slack_ns = {slack:.4f}")
        print(f"decisions = {bench.decisions}")
        print(f"unresolved = {bench.unresolved}")


if __name__ == "__main__":
    main()
