"""hauvra.trimsearch: the start-up search of architecture section 7 on model comparators with known offsets, the
half step of its magnitude steps (R12), the saturation to sign and six bits, and the one-sided code (c > 0 shifts
s2: dn = c).

A model comparator's threshold is th(c, hp, hn) = (offset + c + (hn - hp) * half) steps: a positive code raises it,
the half step hp on s1 lowers it by `half` steps and hn on s2 raises it, and q = 1 at zero input means the
threshold is below zero. The residual th(c_off) is read with the half step released (hp = hn = 0).
"""

import pytest

from hauvra.decision import Timing
from hauvra.qbench import QuantizerBench, stimulus
from hauvra.trimsearch import FULL, NO_HALF, bits, half_step, nominal, saturate, search

STEP = 1.8 / 360


def decide_all_for(offsets, half=0.5, log=None):
    """decide_all of comparators with thresholds (offset + code + (hn - hp) * half) steps, inputs tied together.
    half = 0 is a DAC without the half step (the search as it was before it); half < 0 a half step wired the
    wrong way round. log, if given, collects each call's half steps."""
    def decide_all(codes, halves):
        if log is not None:
            log.append(dict(halves))
        return {i: 0 > (offsets[i] + codes[i] + (halves[i][1] - halves[i][0]) * half) * STEP for i in codes}
    return decide_all


def residual(offsets, got):
    """th(c_off) in steps, the half step released."""
    return {k: offsets[k] + got[k] for k in offsets}


OFFSETS = {0: -12.3, 1: 12.3, 2: 0.0, 3: -0.4, 4: 0.4, 5: -40.7, 6: 33.2, 7: -80.0, 8: 80.0, 9: -63.5, 10: 63.5,
           11: -3.6, 12: 3.6, 13: -0.5, 14: 0.5}
# By hand, with the half step: a positive trim (offset < 0) keeps c while offset + c - 0.5 < 0, a negative one
# while offset + c + 0.5 >= 0 (q = 0). -40.7 ends on 41 (th +0.3; the old search stopped at 40, th -0.7), -3.6 on
# 4, and +0.5 on -1 (th -0.5, the tie kept).
C_OFF = {0: 12, 1: -12, 2: 0, 3: 0, 4: 0, 5: 41, 6: -33, 7: 63, 8: -63, 9: 63, 10: -63, 11: 4, 12: -4, 13: 0, 14: -1}
# Offsets from -63.5 to +63.5 steps (the range, less or more the half step) in 1/40 of a step, both signs, with
# the exact half-step boundaries among them.
SWEEP = {k: (k - 2540) / 40 for k in range(5081)}


def test_search_known_offsets():
    assert search(decide_all_for(OFFSETS), list(OFFSETS)) == C_OFF


def test_search_leaves_threshold_within_half_a_step():
    got = search(decide_all_for(SWEEP), list(SWEEP))
    worst = max(abs(r) for r in residual(SWEEP, got).values())
    assert worst <= 0.5, f"|th(c_off)| reaches {worst:.3f} steps"
    # centred: both signs of residual occur, each up to about half a step
    values = residual(SWEEP, got).values()
    assert min(values) <= -0.45 and max(values) >= 0.45


def test_search_without_half_step_misses_half_a_step():
    # The DAC without its half step: the search as it was, ending on the last code that has not crossed zero.
    got = search(decide_all_for(SWEEP, half=0.0), list(SWEEP))
    worst = max(abs(r) for r in residual(SWEEP, got).values())
    assert worst > 0.9, f"|th(c_off)| only reaches {worst:.3f} steps"
    assert not worst <= 0.5


def test_half_step_the_wrong_way_round_is_worse():
    # hn for a positive trim and hp for a negative one: a bit is kept only while th(c) < -step/2.
    got = search(decide_all_for(SWEEP, half=-0.5), list(SWEEP))
    worst = max(abs(r) for r in residual(SWEEP, got).values())
    assert worst > 1.4, f"|th(c_off)| only reaches {worst:.3f} steps"


@pytest.mark.parametrize("half", [0.45, 0.46, 0.48, 0.52])
def test_half_step_off_half_bounds_the_residual(half):
    # The two units in series give about 0.46 to 0.48 of a unit with the middle plate: the residual then lies in
    # [half - 1, half) steps, for a trim of either sign.
    got = search(decide_all_for(SWEEP, half=half), list(SWEEP))
    worst = max(abs(r) for r in residual(SWEEP, got).values())
    assert worst <= max(half, 1 - half) + 1e-9


def test_half_step_held_against_the_trim_in_the_magnitude_steps_only():
    log = []
    offsets = {0: -12.3, 1: 12.3, 2: 0.0}
    search(decide_all_for(offsets, log=log), list(offsets))
    assert len(log) == 7
    assert log[0] == {0: NO_HALF, 1: NO_HALF, 2: NO_HALF}            # step 1, the sign at c = 0
    for halves in log[1:]:
        assert halves == {0: (1, 0), 1: (0, 1), 2: (0, 1)}           # hp for a positive trim, hn for a negative
    assert half_step(True) == (1, 0) and half_step(False) == (0, 1)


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
    """Decider.decide for comparators of threshold (offset + code + (hn - hp) / 2) steps, the code and the half
    step read back from the trim-bit sources. The search forces nothing before a step, as the logic does: each step
    is the next clock cycle. halves collects the (hp, hn) of each decision."""

    def __init__(self, offsets, vdd=1.8):
        self.offsets, self.vdd, self.count, self.extra, self.halves, self.unresolved = offsets, vdd, 0, {}, [], {}

    def half(self, stimulus, i):
        return int(stimulus[f"vhp{i}"] > self.vdd / 2), int(stimulus[f"vhn{i}"] > self.vdd / 2)

    def q(self, stimulus, i):
        code = sum(((stimulus[f"vdn{i}_{b}"] > self.vdd / 2) - (stimulus[f"vdp{i}_{b}"] > self.vdd / 2)) << b
                   for b in range(6))
        hp, hn = self.half(stimulus, i)
        return stimulus["vp"] - stimulus["vn"] > (self.offsets[i] + code + (hn - hp) / 2) * STEP

    def decide(self, first, second, forced, extra=()):
        self.count += 1
        assert first is None and set(forced.values()) == {None}     # one cycle a step
        assert second["vcal"] == self.vdd                           # inputs tied by the mux
        self.halves.append({i: self.half(second, i) for i in range(7)})
        return {i: self.q(second, i) for i in forced}


def test_bench_trim_search_on_model():
    offsets = {0: -12.3, 1: 12.3, 2: 0.0, 3: -40.7, 4: 33.2, 5: 0.4, 6: -3.6}
    bench = object.__new__(QuantizerBench)      # no deck and no ngspice
    bench.vdd, bench.timing, bench.decider, bench.unresolved = 1.8, Timing(), ModelDecider(offsets), 0
    got = bench.trim_search(list(offsets), {i: 0 for i in range(7)}, 0.0)
    assert got == {0: 12, 1: -12, 2: 0, 3: 41, 4: -33, 5: 0, 6: 4}
    assert all(abs(offsets[i] + got[i]) <= 0.5 for i in offsets)
    assert bench.decisions == 7                 # one decision a step, all comparators at once
    halves = bench.decider.halves
    assert halves[0] == {i: NO_HALF for i in range(7)}                   # the sign step: none
    positive = {i: offsets[i] < 0 for i in offsets}
    for step in halves[1:]:                                              # against the trim: hp when positive
        assert step == {i: (1, 0) if positive[i] else (0, 1) for i in range(7)}


def test_bench_trim_search_leaves_other_comparators_without_half_step():
    bench = object.__new__(QuantizerBench)
    bench.vdd, bench.timing, bench.decider, bench.unresolved = 1.8, Timing(), ModelDecider({3: -7.2}), 0
    assert bench.trim_search([3], {i: nominal(i) for i in range(7)}, 0.0) == {3: 7}
    assert all(step[i] == NO_HALF for step in bench.decider.halves for i in range(7) if i != 3)


def test_stimulus_half_step_sources():
    got = stimulus({0: 5, 1: -5}, 0.0, 1, 1.8, {0: (1, 0)})
    assert (got["vhp0"], got["vhn0"], got["vhp1"], got["vhn1"]) == (1.8, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        stimulus({0: 5}, 0.0, 1, 1.8, {0: (1, 1)})
