"""hauvra.bisection.threshold on pure-Python comparators with known thresholds, and QuantizerBench.threshold on a
stand-in decider that models the comparators from the stimulus it is given.

Every bisection is held to a budget of decisions: on transistors each one is a transient.
"""

import pytest

from hauvra.bisection import BisectionError, Unresolved, threshold
from hauvra.decision import DecisionError, Timing
from hauvra.qbench import QuantizerBench

TOLERANCE = 0.1e-3
BUDGET = 60


def comparator(th, swapped=False):
    """decide(v) for a comparator of threshold th; refuses to run past the budget of decisions."""
    count = [0]

    def decide(v):
        count[0] += 1
        if count[0] > BUDGET:
            raise RuntimeError(f"more than {BUDGET} decisions")
        return (v < th) if swapped else (v > th)
    return decide


@pytest.mark.parametrize("th, expected", [
    (12.3e-3, 0.0),        # inside the starting bracket
    (-37.1e-3, -30e-3),    # inside, bracket off zero
    (-37.1e-3, 0.0),       # outside, below
    (0.3, 0.0),            # far outside, above
    (-0.3, 0.0),
])
def test_known_threshold(th, expected):
    assert abs(threshold(comparator(th), expected) - th) < TOLERANCE
    for wrong in (2 * th, -th):      # a bench off by a factor 2 or with its sign swapped fails that check
        try:
            assert abs(threshold(comparator(wrong), expected) - th) > TOLERANCE
        except BisectionError:
            pass                     # 2 * 0.3 V is beyond the limit: refused, not passed


@pytest.mark.parametrize("th", [12.3e-3, 0.3, -0.3])
def test_swapped_output_is_refused(th):
    with pytest.raises(BisectionError, match="swapped"):
        threshold(comparator(th, swapped=True), 0.0)


@pytest.mark.parametrize("answer", [True, False])
def test_q_that_never_toggles_is_refused(answer):
    with pytest.raises(BisectionError, match="never toggled"):
        threshold(lambda v: answer, 0.0)


def test_threshold_beyond_limit_is_refused():
    with pytest.raises(BisectionError, match="never toggled"):
        threshold(comparator(0.5), 0.0)


# The two known misses below are shown with the bracket given explicitly (12.8 mV half width, 0.1 mV resolution,
# 0.45 V limit), so that they do not depend on the defaults.
HALF_WIDTH = 12.8e-3


@pytest.mark.parametrize("th", [12.75e-3, -12.75e-3, 38.35e-3])
def test_threshold_at_bracket_end(th):
    assert abs(threshold(comparator(th), 0.0, HALF_WIDTH) - th) < TOLERANCE


def test_threshold_next_to_limit():
    assert abs(threshold(comparator(0.4499), 0.43715, HALF_WIDTH) - 0.4499) < TOLERANCE


def late_comparator(th, band, wrong=False):
    """A comparator whose decision is late (Unresolved) within band of th; wrong: 1 mV below it answers 1."""
    def decide(v):
        if abs(v - th) < band:
            raise Unresolved(f"late at {v}")
        if wrong and th - 1.5e-3 < v < th:
            return True
        return v > th
    return decide


def test_late_decision_near_the_threshold_ends_the_search_there():
    assert threshold(late_comparator(1.234e-3, 0.3e-3), 0.0, 3.2e-3, 0.1e-3) == pytest.approx(1.234e-3, abs=0.3e-3)


def test_late_decision_with_1_mV_around_it_late_too_fails():
    with pytest.raises(Unresolved):
        threshold(late_comparator(1.234e-3, 1.5e-3), 0.0, 3.2e-3, 0.1e-3)


def test_late_decision_whose_neighbours_disagree_fails():
    with pytest.raises(BisectionError, match="not a threshold"):
        threshold(late_comparator(0.0, 0.3e-3, wrong=True), 0.0, 3.2e-3, 0.1e-3)


# ---- QuantizerBench.threshold: the stimulus it builds, judged by a model comparator ----

class ModelDecider:
    """Decider.decide for comparators of threshold off[i] + code * VDD/360, read back from the PWL stimulus.
    A forced cycle, where there is one, must give the forced answer, as on transistors."""

    def __init__(self, off, vdd=1.8, band=0.0):
        self.off, self.vdd, self.count, self.extra, self.unresolved, self.band = off, vdd, 0, {}, {}, band

    def q(self, stimulus, i):
        code = sum(((stimulus[f"vdn{i}_{b}"] > self.vdd / 2) - (stimulus[f"vdp{i}_{b}"] > self.vdd / 2)) << b
                   for b in range(6))
        return stimulus["vp"] - stimulus["vn"] > self.off[i] + code * self.vdd / 360

    def decide(self, first, second, forced, extra=()):
        self.count += 1
        # thresholds are bisected with the half step of the search released (R12)
        assert all(stimulus[f"v{side}{i}"] == 0 for stimulus in (first, second) if stimulus is not None
                   for side in ("hp", "hn") for i in range(7))
        for i, answer in forced.items():
            if first is not None and self.q(first, i) != answer:
                raise DecisionError(f"comparator {i}: the forced cycle did not give the forced answer")
        self.unresolved = {i: "late" for i in forced if abs(self.overdrive(second, i)) < self.band}
        return {i: self.q(second, i) for i in forced}

    def overdrive(self, stimulus, i):
        code = sum(((stimulus[f"vdn{i}_{b}"] > self.vdd / 2) - (stimulus[f"vdp{i}_{b}"] > self.vdd / 2)) << b
                   for b in range(6))
        return stimulus["vp"] - stimulus["vn"] - (self.off[i] + code * self.vdd / 360)


def model_bench(off, band=0.0):
    bench = object.__new__(QuantizerBench)      # no deck and no ngspice
    bench.vdd, bench.timing, bench.decider, bench.unresolved = 1.8, Timing(), ModelDecider(off, band=band), 0
    return bench


@pytest.mark.parametrize("i, th, code", [(0, -0.1537, 0), (3, 4.2e-3, 0), (6, 0.1463, 0), (3, 4.2e-3, -7)])
def test_bench_threshold_on_model(i, th, code):
    bench = model_bench({i: th})
    codes = {k: 0 for k in range(7)} | {i: code}
    want = th + code * 1.8 / 360
    assert abs(bench.threshold(i, codes, (i - 3) * 0.05) - want) < TOLERANCE
    assert bench.decisions <= 20


def test_bench_threshold_with_a_late_band():
    """Late decisions within 0.3 mV of the threshold: the bisection ends on one, after its 1 mV neighbours, each
    after a cycle forced the other way (the model refuses a forced cycle that gives the wrong answer)."""
    bench = model_bench({3: 1.03e-3}, band=0.3e-3)
    assert abs(bench.threshold(3, {k: 0 for k in range(7)}, 0.0, 3.2e-3) - 1.03e-3) < 0.3e-3
    assert bench.unresolved >= 1


@pytest.mark.parametrize("th", [3.713e-3, -41.337e-3])
def test_interval_then_refine(th):
    # A coarse interval proves where the threshold lies; refine halves it on without deciding its ends again.
    from hauvra.bisection import interval, refine
    decide = comparator(th)
    low, high = interval(decide, th + 2.07e-3, 6.4e-3, 1.6e-3)
    assert low < th < high and high - low <= 1.6e-3 * (1 + 1e-9)
    asked = []
    low, high = refine(lambda v: asked.append(v) or decide(v), low, high, 0.4e-3)
    assert low < th < high and high - low <= 0.4e-3 * (1 + 1e-9)
    assert len(asked) == 2                          # 1.6 mV to 0.4 mV: two halvings


def test_refine_refuses_a_reversed_interval():
    from hauvra.bisection import refine
    with pytest.raises(ValueError):
        refine(comparator(0.0), 1e-3, -1e-3, 0.1e-3)


def test_worst_first_narrows_only_what_can_be_worst():
    # Three thresholds with their goals; the true errors are 1, 5 and 2.5 mV. Each is known to 1.6 mV, then only
    # those that can hold the worst error are narrowed to 0.4 mV; the worst comes out within 0.2 mV, whatever the
    # keys' order.
    from hauvra.bisection import interval, refine, worst_first
    truth = {"a": (51e-3, 50e-3), "b": (-95e-3, -100e-3), "c": (2.5e-3, 0.0)}
    for keys in (["a", "b", "c"], ["c", "b", "a"]):
        found = {k: interval(comparator(truth[k][0]), truth[k][1], 6.4e-3, 1.6e-3) for k in keys}
        goals = {k: truth[k][1] for k in keys}
        narrowed = []
        for k in worst_first(found, goals, 0.4e-3):
            narrowed.append(k)
            found[k] = refine(comparator(truth[k][0]), *found[k], 0.4e-3)
        assert narrowed == ["b"]
        worst = max(abs(sum(found[k]) / 2 - goals[k]) for k in keys)
        assert abs(worst - 5e-3) <= 0.2e-3 + 1e-12


def test_worst_first_takes_each_close_rival():
    # Two errors 0.3 mV apart can't be told apart at 1.6 mV: both are narrowed.
    from hauvra.bisection import interval, refine, worst_first
    truth = {"a": (4.91e-3, 0.0), "b": (-4.63e-3, 0.0)}
    found = {k: interval(comparator(v), g, 6.4e-3, 1.6e-3) for k, (v, g) in truth.items()}
    narrowed = []
    for k in worst_first(found, {k: g for k, (_, g) in truth.items()}, 0.4e-3):
        narrowed.append(k)
        found[k] = refine(comparator(truth[k][0]), *found[k], 0.4e-3)
    assert sorted(narrowed) == ["a", "b"]


def test_largest_step_first_narrows_only_what_can_be_largest():
    # Thresholds at four codes; the true steps are 5.0, 6.1 and 5.5 mV. Each threshold is known to 0.2 mV, then only
    # those of steps that can be the largest are narrowed to 0.05 mV; the largest comes out within 0.05 mV of 6.1,
    # whatever the pairs' order, and the 5.0 mV step is left alone.
    from hauvra.bisection import interval, largest_step_first, refine
    truth = {0: 1.03e-3, 1: 6.03e-3, 2: 12.13e-3, 3: 17.63e-3}
    for pairs in ([(0, 1), (1, 2), (2, 3)], [(2, 3), (1, 2), (0, 1)]):
        found = {k: interval(comparator(v), v + 0.7e-3, 1.6e-3, 0.2e-3) for k, v in truth.items()}
        narrowed = []
        for k in largest_step_first(found, pairs, 0.05e-3):
            narrowed.append(k)
            found[k] = refine(comparator(truth[k]), *found[k], 0.05e-3)
        assert 0 not in narrowed and {1, 2} <= set(narrowed)
        largest = max(abs(sum(found[b]) / 2 - sum(found[a]) / 2) for a, b in pairs)
        assert abs(largest - 6.1e-3) <= 0.05e-3 + 1e-12


def test_largest_step_first_takes_a_negative_step_by_its_size():
    # A step down is judged by its size: -6.4 mV outranks +5.9 mV.
    from hauvra.bisection import interval, largest_step_first, refine
    truth = {0: 0.0, 1: 5.9e-3, 2: -0.5e-3}
    found = {k: interval(comparator(v), v, 1.6e-3, 0.2e-3) for k, v in truth.items()}
    pairs = [(0, 1), (1, 2)]
    for k in largest_step_first(found, pairs, 0.05e-3):
        found[k] = refine(comparator(truth[k]), *found[k], 0.05e-3)
    steps = {p: abs(sum(found[p[1]]) / 2 - sum(found[p[0]]) / 2) for p in pairs}
    assert max(steps, key=steps.get) == (1, 2)
    assert abs(steps[(1, 2)] - 6.4e-3) <= 0.05e-3 + 1e-12
