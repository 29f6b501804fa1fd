"""hauvra.decision.Decider judged on canned measures (no ngspice), and QuantizerBench.delay on a stand-in decider.

A fake session answers Session.values with fixed numbers, so each refusal of architecture section 7 (R7) is met
once: the forced answer missing in the forced cycle, latch outputs not separated, q disagreeing with the latch, and q
pulsing in a cycle whose answer did not change. The commands show one transient running on from cycle to cycle.
"""

import pytest

from hauvra.decision import Decider, DecisionError, Probe, SimulationError, Timing
from hauvra.qbench import QuantizerBench

VDD = 1.8


class FakeSession:
    """Session.values with canned numbers; keeps every batch of commands."""

    def __init__(self, got):
        self.got, self.batches = got, []

    def values(self, commands, names):
        self.batches.append(commands)
        return {name: self.got[name] for name in names}


def canned(q1, q2, o1, o2, qmax=None, qmin=None):
    """Measures of a forced cycle (cycle 0: q = q1, latch apart the way q1 says) and the measured cycle 1."""
    forced_latch = (VDD, 0.0) if q1 > VDD / 2 else (0.0, VDD)
    return {"qf_0": q1, "o1f_0": forced_latch[0], "o2f_0": forced_latch[1], "qmaxf_0": q1, "qminf_0": q1,
            "q_0": q2, "o1_0": o1, "o2_0": o2, "qp_0": q1,
            "qmax_0": max(q1, q2) if qmax is None else qmax, "qmin_0": min(q1, q2) if qmin is None else qmin}


def decide(got, forced, first=None, second=None, extra=()):
    decider = Decider(FakeSession(got), {0: Probe("q0", "a.out1", "a.out2")}, Timing(vdd=VDD))
    first = first or {"vp": 0.25, "vn": 0.35}
    second = second or {"vp": 0.31, "vn": 0.29}
    return decider, decider.decide(first, second, {0: forced}, extra)


@pytest.mark.parametrize("got, forced, q", [
    (canned(0.0, VDD, VDD, 0.0), False, True),           # forced 0, then 1: out2 low goes with q = 1
    (canned(VDD, 0.0, 0.0, VDD), True, False),           # forced 1, then 0
    (canned(0.0, 0.01, 0.0, VDD, qmax=0.02), False, False),   # forced 0 and stays 0, no pulse
])
def test_clean_decision_gives_q(got, forced, q):
    assert decide(got, forced)[1] == {0: q}


@pytest.mark.parametrize("got, forced, match", [
    (canned(VDD, VDD, VDD, 0.0), False, "did not respond"),            # the forced cycle gave 1, 0 was forced
    (canned(0.0, VDD, 0.0, VDD), False, "swapped"),                    # latch says 0, q says 1 (q moved)
])
def test_unclean_decision_is_refused(got, forced, match):
    with pytest.raises(DecisionError, match=match):
        decide(got, forced)


@pytest.mark.parametrize("got, forced, match", [
    (canned(0.0, VDD, 1.2, 0.6), False, "had not separated"),           # 0.6 V apart, less than vdd/2
    (canned(0.0, 0.0, VDD, 0.0), False, "still held the last cycle's answer"),   # latch says 1, q still 0: late
    (canned(0.0, 0.0, 0.0, VDD, qmax=VDD), False, "pulsed"),           # q went up and back within the cycle
    (canned(VDD, VDD, VDD, 0.0, qmin=0.0), True, "pulsed"),
])
def test_late_decision_is_listed_with_q_as_sampled(got, forced, match):
    decider, answers = decide(got, forced)
    assert answers == {0: got["q_0"] > VDD / 2}
    assert match in decider.unresolved[0]


def test_clean_decision_clears_the_list():
    decider = Decider(FakeSession(canned(0.0, VDD, VDD, 0.0)), {0: Probe("q0", "a.out1", "a.out2")}, Timing(vdd=VDD))
    decider.unresolved = {0: "from an earlier decision"}
    decider.decide({"vp": 0.25, "vn": 0.35}, {"vp": 0.31, "vn": 0.29}, {0: False})
    assert decider.unresolved == {}


def test_forced_cycle_is_judged_too():
    got = canned(0.0, VDD, VDD, 0.0) | {"o1f_0": 1.0, "o2f_0": 0.8}     # the forced cycle's latch never split
    with pytest.raises(DecisionError, match="forced cycle: the latch outputs"):
        decide(got, False)


def test_decision_measures_alters_and_runs_on():
    t = Timing(vdd=VDD)
    extra = [("t_x", "meas tran t_x when v(q0)=0.9 rise=1")]
    decider, _ = decide(canned(0.0, VDD, VDD, 0.0) | {"t_x": 7.5e-9}, False, extra=extra)
    assert decider.extra == {"t_x": 7.5e-9} and decider.count == 1 and decider.cycle == 1
    batch = decider.session.batches[0]
    # cycle 0 (forced) starts the one transient; cycle 1 ramps its stimuli in during the reset half before it
    assert "alter @vp[pwl] = [ 0 0.25 1 0.25 ]" in batch
    assert batch.index(f"stop when time > {t.pause(0):g}") < batch.index(decider.tran) < batch.index("resume")
    assert f"alter @vp[pwl] = [ 0 0.25 {t.switch(1):g} 0.25 {t.switch(1) + 50e-12:g} 0.31 ]" in batch
    assert f"stop when time > {t.pause(1):g}" in batch
    assert f"meas tran qf_0 find v(q0) at={t.read(0):g}" in batch
    assert f"meas tran o2_0 find v(a.out2) at={t.read(1):g}" in batch
    assert f"meas tran qp_0 find v(q0) at={t.read(0):g}" in batch
    assert extra[0][1] in batch
    assert not any(c.startswith("destroy") or c.startswith("tran") for c in batch[batch.index("resume"):])
    # the next decision, of one cycle: only the source whose value changed is altered, and the run resumes
    decider.session.got |= {"qp_0": VDD, "qmin_0": VDD}     # q stays 1, with no pulse
    decider.decide(None, {"vp": 0.31, "vn": 0.30}, {0: None})
    batch = decider.session.batches[1]
    alters = [c for c in batch if c.startswith("alter")]
    assert len(alters) == 1 and alters[0].startswith("alter @vn[pwl]") and f"{t.switch(2):g}" in alters[0]
    assert batch.count("resume") == 1 and decider.tran not in batch and decider.cycle == 2


def test_run_out_of_cycles_fails():
    decider = Decider(FakeSession(canned(0.0, VDD, VDD, 0.0)), {0: Probe("q0", "a.out1", "a.out2")}, Timing(), cycles=1)
    with pytest.raises(SimulationError, match="cycles"):
        decider.decide({"vp": 0.2}, {"vp": 0.4}, {0: False})


def test_timing_of_the_cycles():
    t = Timing(tcyc=10e-9, first=1e-9)
    assert t.fall(0) == pytest.approx(1e-9) and t.rise(0) == pytest.approx(6e-9) and t.read(0) == pytest.approx(5.99e-9)
    assert t.switch(1) == pytest.approx(7e-9) and t.fall(1) == pytest.approx(11e-9) and t.read(1) == pytest.approx(15.99e-9)
    assert t.rise(0) < t.pause(0) < t.switch(1) - 100e-12     # the pause falls before the next ramp, by a time step


# ---- QuantizerBench.delay: the later of q and the latch, on a stand-in decider ----

class FakeDecider:
    """Decider.decide: q of cycle 2 is `got`, or the opposite of the forced answer."""

    def __init__(self, got=None, late=False):
        self.got, self.late, self.unresolved = got, late, {}

    def decide(self, first, second, forced, extra=()):
        self.unresolved = {i: "late" for i in forced} if self.late else {}
        return {i: (not answer) if self.got is None else self.got for i, answer in forced.items()}


class TimingSession:
    """Session.values on the vectors of the last decision: fixed times, commands recorded by name."""

    def __init__(self, times):
        self.times, self.commands = times, {}

    def values(self, commands, names):
        self.commands = {name: next(c for c in commands if f" {name} " in c) for name in names}
        return {name: self.times[name] for name in names}


def bench(decider, session=None):
    b = object.__new__(QuantizerBench)      # no deck and no ngspice: only what delay() reads
    b.vdd, b.timing, b.decider, b.session = VDD, Timing(vdd=VDD), decider, session
    decider.window = (10e-9, 20e-9)
    return b


@pytest.mark.parametrize("t_q, t_latch", [(13.5e-9, 13.1e-9), (13.1e-9, 13.5e-9)])
@pytest.mark.parametrize("answer", [True, False])
def test_delay_takes_later_of_q_and_latch(t_q, t_latch, answer):
    session = TimingSession({"t_clk": 11.0e-9, "t_dres": 11.8e-9, "t_q": t_q, "t_latch": t_latch})
    delay, clk_to_dres = bench(FakeDecider(), session).delay(3, {i: 0 for i in range(7)}, 1e-3, answer)
    assert delay == pytest.approx(1.7e-9) and clk_to_dres == pytest.approx(0.8e-9)
    edge = "rise=1" if answer else "fall=1"
    assert edge in session.commands["t_q"] and edge in session.commands["t_latch"]
    assert f"={0.9 if answer else -0.9:g} " in session.commands["t_latch"]


def test_delay_gives_none_for_the_other_answer():
    session = TimingSession({"t_clk": 0, "t_dres": 0, "t_q": 0, "t_latch": 0})
    assert bench(FakeDecider(got=False), session).delay(3, {i: 0 for i in range(7)}, 1e-3, True) is None
    assert session.commands == {}       # no timing is read from a decision that went the other way


def test_delay_refuses_a_late_decision():
    """The delay is specified at 1 mV of overdrive: a decision not at q by the sampling edge fails the bench."""
    session = TimingSession({"t_clk": 0, "t_dres": 0, "t_q": 0, "t_latch": 0})
    with pytest.raises(DecisionError, match="late"):
        bench(FakeDecider(late=True), session).delay(3, {i: 0 for i in range(7)}, 1e-3, True)


def test_pulse_after_a_late_decision_is_not_judged():
    """The SR latch finishing the late decision before swings q in the next cycle: not this decision's pulse."""
    got = canned(0.0, 0.0, 0.0, VDD, qmax=VDD)
    decider = Decider(FakeSession(got), {0: Probe("q0", "a.out1", "a.out2")}, Timing(vdd=VDD))
    decider.cycle, decider.unresolved = 4, {0: "late in the decision before"}
    decider.sources = {"vp": 0.29, "vn": 0.31}
    assert decider.decide(None, {"vp": 0.29, "vn": 0.31}, {0: None}) == {0: False}
    assert decider.unresolved == {}
    decider.decide(None, {"vp": 0.29, "vn": 0.31}, {0: None})      # the same swing after a clean decision
    assert "pulsed" in decider.unresolved[0]
