"""hauvra.trimsearch: the start-up search of architecture section 7 on model comparators with known offsets, the
saturation to sign and six bits, and the one-sided code (c > 0 shifts s2: dn = c).

A model comparator's threshold is (offset + c) steps: a positive code raises it, and q = 1 at zero input means the
threshold is below zero.
"""

import pytest

from hauvra.decision import Timing
from hauvra.qbench import QuantizerBench
from hauvra.trimsearch import FULL, bits, nominal, saturate, search

STEP = 1.8 / 360


def decide_all_for(offsets):
    """decide_all of comparators with thresholds (offset + code) steps, inputs tied together."""
    def decide_all(codes):
        return {i: 0 > (offsets[i] + codes[i]) * STEP for i in codes}
    return decide_all


OFFSETS = {0: -12.3, 1: 12.3, 2: 0.0, 3: -0.4, 4: 0.4, 5: -40.7, 6: 33.2, 7: -80.0, 8: 80.0, 9: -63.5, 10: 63.5}
C_OFF = {0: 12, 1: -12, 2: 0, 3: 0, 4: 0, 5: 40, 6: -33, 7: 63, 8: -63, 9: 63, 10: -63}


def test_search_known_offsets():
    assert search(decide_all_for(OFFSETS), list(OFFSETS)) == C_OFF


def test_search_leaves_threshold_within_one_step():
    offsets = {k: -63.9 + 0.1 * k for k in range(1279)}        # -63.9 .. +63.9 steps
    got = search(decide_all_for(offsets), list(offsets))
    worst = max(abs(offsets[k] + got[k]) for k in offsets)
    assert worst <= 1.0, f"|th(c_off)| reaches {worst:.2f} steps"


@pytest.mark.parametrize("code, want", [(0, (0, False)), (63, (63, False)), (-63, (-63, False)),
                                        (64, (63, True)), (-64, (-63, True)), (93, (63, True)), (-93, (-63, True))])
def test_saturate(code, want):
    assert saturate(code) == want


def test_nominal_plus_search_saturates():
    c_off = search(decide_all_for({0: 80.0, 6: -80.0, 3: -5.5}), [0, 3, 6])
    assert [saturate(c_off[i] + nominal(i)) for i in (0, 3, 6)] == [(-63, True), (5, False), (63, True)]


@pytest.mark.parametrize("code, dp_dn", [(0, (0, 0)), (5, (0, 5)), (-5, (5, 0)), (63, (0, 63)), (-63, (63, 0))])
def test_bits_one_sided(code, dp_dn):
    assert bits(code) == dp_dn


@pytest.mark.parametrize("code", [64, -64, 100, 1.5])
def test_bits_refuses_code_out_of_range(code):
    with pytest.raises(ValueError):
        bits(code)


def test_full_is_six_bits():
    assert FULL == 63


# ---- QuantizerBench.trim_search: the stimulus it builds, judged by model comparators ----

class ModelDecider:
    """Decider.decide for comparators of threshold (offset + code) steps, the code read back from the trim-bit
    sources. The search forces nothing before a step, as the logic does: each step is the next clock cycle."""

    def __init__(self, offsets, vdd=1.8):
        self.offsets, self.vdd, self.count, self.extra = offsets, vdd, 0, {}

    def q(self, stimulus, i):
        code = sum(((stimulus[f"vdn{i}_{b}"] > self.vdd / 2) - (stimulus[f"vdp{i}_{b}"] > self.vdd / 2)) << b
                   for b in range(6))
        return stimulus["vp"] - stimulus["vn"] > (self.offsets[i] + code) * STEP

    def decide(self, first, second, forced, extra=()):
        self.count += 1
        assert first is None and set(forced.values()) == {None}     # one cycle a step
        assert second["vcal"] == self.vdd                           # inputs tied by the mux
        return {i: self.q(second, i) for i in forced}


def test_bench_trim_search_on_model():
    offsets = {0: -12.3, 1: 12.3, 2: 0.0, 3: -40.7, 4: 33.2, 5: 0.4, 6: -3.6}
    bench = object.__new__(QuantizerBench)      # no deck and no ngspice
    bench.vdd, bench.timing, bench.decider = 1.8, Timing(), ModelDecider(offsets)
    got = bench.trim_search(list(offsets), {i: 0 for i in range(7)}, 0.0)
    assert got == {0: 12, 1: -12, 2: 0, 3: 40, 4: -33, 5: 0, 6: 3}
    assert bench.decisions == 7                 # one decision a step, all comparators at once
