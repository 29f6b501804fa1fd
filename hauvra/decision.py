"""Comparator decisions on transistors, one clock cycle each, in one running transient (architecture section 7,
R7 and R10).

The deck starts in reset (clk high) and its clock runs on for the whole run: one transient holds every decision of
the run, as the quantizer sees them, so no decision pays for an operating point or a restart. The run pauses in
the reset half after each cycle, while shift is low; the stimuli of the next cycle are then set (each a PWL source
that `alter` ramps from its old to its new value in 50 ps during that reset half, which keeps the run's mismatch
sample and costs no new parse of the netlist), and the run resumes.

A decision is one cycle, or two where an answer is forced first: a cycle with a large overdrive the other way, so
that the latch and the SR output must both move in the cycle that is measured (the delay measure, and the
comparator's memory). Once the stage keeps no memory, the cycle before a threshold decision need not be forced.

A decision is refused, with DecisionError, when
- a forced answer did not appear (the comparator does not respond at all),
- in a forced cycle, the latch outputs had not separated by half the supply at its end, or q disagreed with them,
- q disagrees with the latch outputs and is not the last cycle's answer (a swapped output), or
- q pulsed in a forced cycle whose answer did not change.
A measured cycle whose decision had not reached q when the cycle ended (the latch outputs not yet half the supply
apart, or apart while q still holds the last cycle's answer), or in which q pulsed with the answer unchanged (the
SR latch finishing a late decision of the cycle before), is unresolved: q is returned as the logic would sample it,
and the comparator is listed in Decider.unresolved with the reason. Near the threshold every latch takes longer
to decide; the specification times the comparator at 1 mV of overdrive (decision_delay, timing_slack), so an
unresolved decision closer than that is the circuit's, and the bisection (hauvra/bisection.py) accepts it only after
checking that 1 mV below and above decide, cleanly and the right way.
"""

import dataclasses

from .ngspice import SimulationError


class DecisionError(RuntimeError):
    """The circuit did not make a clean decision in the cycle that was measured."""


@dataclasses.dataclass(frozen=True)
class Probe:
    """Nodes of one comparator: its SR output and the latch's two regenerating outputs.

    out1 is pulled down through the d1 (vip-side) input, out2 through d2; q = 1 goes with out2 low."""

    q: str
    out1: str
    out2: str


@dataclasses.dataclass
class Timing:
    """Clock of the run: clk starts high (reset), falls at 'first' and then runs at period tcyc.

    Cycle m is the compare half from fall(m) to rise(m), where q is sampled, and the reset half after it. Its
    stimuli take over at switch(m), in the reset half before it (clk high, shift low: architecture, section 4);
    the reset half before cycle 0 is short, since the operating point at t = 0 is already precharged."""

    tcyc: float = 10e-9     # clock period
    vdd: float = 1.8
    first: float = 1e-9     # first clk fall

    def fall(self, m):      # start of cycle m's compare half
        return self.first + m * self.tcyc

    def rise(self, m):      # end of cycle m's compare half: q is sampled here
        return self.fall(m) + self.tcyc / 2

    def read(self, m):      # q of cycle m is read just before the rise
        return self.rise(m) - 10e-12

    def switch(self, m):    # cycle m's stimuli ramp in from here (m >= 1)
        return self.rise(m - 1) + 1e-9

    def pause(self, m):     # the run stops past here after cycle m: before switch(m + 1) by more than a time step
        return self.rise(m) + 0.5e-9


class Decider:
    """Decisions of one or more comparators on a deck loaded in a Session, in one transient."""

    def __init__(self, session, probes, timing, tran_step=5e-12, max_step=50e-12, cycles=2000):
        self.session, self.probes, self.timing = session, dict(probes), timing
        self.tran = f"tran {tran_step:g} {timing.fall(cycles):g} 0 {max_step:g}"
        self.cycles = cycles
        self.sources = {}       # the value each stimulus source holds from the last cycle set
        self.cycle = -1         # the last cycle simulated
        self.edge = 50e-12
        self.count = 0          # decisions judged
        self.extra = {}
        self.unresolved = {}    # {comparator: reason} of the last measured cycle

    def _set(self, values, m):
        """alter commands for the sources whose value changes in cycle m."""
        commands = []
        for source, value in values.items():
            old = self.sources.get(source)
            if old == value:
                continue
            if m == 0:          # before the run: the source holds its value from t = 0
                points = f"0 {value:.9g} 1 {value:.9g}"
            else:
                t = self.timing.switch(m)
                points = f"0 {old:.9g} {t:g} {old:.9g} {t + self.edge:g} {value:.9g}"
            commands.append(f"alter @{source}[pwl] = [ {points} ]")
            self.sources[source] = value
        return commands

    def _cycle(self, values):
        """Commands that set cycle m's stimuli and simulate it up to its pause; returns (m, commands)."""
        m = self.cycle + 1
        if m >= self.cycles:
            raise SimulationError(f"the run's transient holds {self.cycles} cycles and all are used")
        commands = self._set(values, m)
        stop = f"stop when time > {self.timing.pause(m):g}"
        if m == 0:
            commands += [stop, self.tran]
        else:
            commands += ["delete all", stop, "resume"]   # the last pause's stop is spent
        self.cycle = m
        return m, commands

    def _measures(self, m, keys, tag):
        t, out = self.timing, []
        start = t.rise(m - 1) if m > 0 else 0.0
        for key in keys:
            probe = self.probes[key]
            out += [
                (f"q{tag}_{key}", f"find v({probe.q}) at={t.read(m):g}"),
                (f"o1{tag}_{key}", f"find v({probe.out1}) at={t.read(m):g}"),
                (f"o2{tag}_{key}", f"find v({probe.out2}) at={t.read(m):g}"),
                (f"qmax{tag}_{key}", f"max v({probe.q}) from={start:g} to={t.read(m):g}"),
                (f"qmin{tag}_{key}", f"min v({probe.q}) from={start:g} to={t.read(m):g}"),
            ]
            if m > 0:
                out.append((f"qp{tag}_{key}", f"find v({probe.q}) at={t.read(m - 1):g}"))
        return out

    def decide(self, first, second, forced, extra=()):
        """One decision. first: {PWL source: volts} of a forced cycle before the measured one, or None for no forced
        cycle; second: the measured cycle's (the same keys as first). forced: {comparator: the answer the forced
        cycle must give (None without one)}, for the comparators judged in this decision.
        extra: more (name, command) pairs run after the measured cycle; the value of each named one is kept in
        self.extra (an unnamed command, such as a let, only prepares a vector).
        Returns {comparator: q of the measured cycle} for those comparators."""
        commands, measures = [], []
        if first is not None:
            m1, run = self._cycle(first)
            commands += run
            measures += self._measures(m1, forced, "f")
        m, run = self._cycle(second)
        commands += run
        measures += self._measures(m, forced, "")
        self.window = (self.timing.rise(m - 1) if m > 0 else 0.0, self.timing.rise(m))
        lines = [f"meas tran {name} {what}" for name, what in measures] + [command for _, command in extra]
        names = [name for name, _ in measures] + [name for name, _ in extra if name]
        got = self.session.values([*commands, *lines], names)
        self.count += 1
        self.extra = {name: got[name] for name, _ in extra if name}
        where = f"decision {self.count} (cycle {m})"
        # a comparator late in the decision before finishes that decision after its sampling edge: the first cycle
        # of this one may see q swing back with its answer unchanged, which is no fault of this decision
        after_late, (answers, self.unresolved) = set(self.unresolved), ({}, {})
        for key in forced:
            if first is not None:
                q, late = self._judge(key, got, "f", f"comparator {key}, {where}, forced cycle", key in after_late)
                after_late.discard(key)
                if late:
                    raise DecisionError(f"comparator {key}, {where}, forced cycle: {late}")
                if q != forced[key]:
                    raise DecisionError(f"comparator {key}, {where}: the forced cycle was to give q={int(forced[key])} "
                                        f"and gave q={int(q)}; the comparator did not respond")
            answers[key], late = self._judge(key, got, "", f"comparator {key}, {where}", key in after_late)
            if late:
                self.unresolved[key] = f"comparator {key}, {where}: {late}"
        return answers

    def _judge(self, key, got, tag, where, after_late=False):
        """(q as sampled, None) for a clean decision, (q as sampled, reason) for one that had not reached q.
        after_late: the cycle follows a late decision, whose q may still swing in it (no pulse is judged)."""
        half = self.timing.vdd / 2
        q = got[f"q{tag}_{key}"] > half
        o1, o2 = got[f"o1{tag}_{key}"], got[f"o2{tag}_{key}"]
        previous = got.get(f"qp{tag}_{key}")
        if abs(o1 - o2) < half:
            return q, f"the latch outputs ({o1:.3f} V, {o2:.3f} V) had not separated when the cycle ended"
        latch = o2 < o1
        if latch != q:
            if previous is not None and (previous > half) == q:
                return q, (f"q={int(q)} still held the last cycle's answer while the latch had decided {int(latch)} "
                           "(late)")
            raise DecisionError(f"{where}: q={int(q)} but the latch decided {int(latch)} (swapped output)")
        if (not after_late and previous is not None and (previous > half) == q
                and got[f"qmax{tag}_{key}"] - got[f"qmin{tag}_{key}"] > half):
            return q, "q pulsed in a cycle whose answer did not change (a late decision before it, or this one)"
        return q, None


__all__ = ["Decider", "DecisionError", "Probe", "Timing", "SimulationError"]
