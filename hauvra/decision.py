"""One comparator decision on transistors, in two clock cycles of one transient (architecture section 7, R7).

Cycle 1 forces the opposite answer with a large overdrive (or an extreme trim code), so that the latch and the
SR output must both move in cycle 2, the cycle that is measured. The deck starts in reset (clk high). Each
stimulus is a PWL voltage source that steps from its cycle-1 value to its cycle-2 value during the reset half of
cycle 2; a decision alters only the sources whose values change (alter keeps the run's mismatch sample and
costs no new parse of the netlist).

A decision is refused, with DecisionError, when
- the forced answer did not appear at the end of cycle 1 (the comparator does not respond at all),
- the latch outputs had not separated by half the supply at the end of cycle 2 (a late or missing decision),
- the SR output disagrees with the latch outputs (a stale q, or a swapped output), or
- q pulsed in a cycle whose answer did not change.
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
    """Clock of a decision: clk starts high (reset), falls at 'first' and then runs at period tcyc.

    Cycle 1 is the compare half from 'first' to the clk rise at t_mid; cycle 2 is the whole period after it.
    The reset half before cycle 1 is short: the operating point at t = 0 is already precharged."""

    tcyc: float = 10e-9     # clock period
    vdd: float = 1.8
    first: float = 1e-9     # first clk fall

    @property
    def t_mid(self):        # clk rise that ends cycle 1 and starts cycle 2
        return self.first + self.tcyc / 2

    @property
    def t_switch(self):     # cycle-2 values take over here: clk high, shift low (architecture, section 4)
        return self.t_mid + 1e-9

    @property
    def t_end1(self):       # q of cycle 1 is read just before the clock rise that ends it
        return self.t_mid - 10e-12

    @property
    def t_dres2(self):      # search start for the integration edge of cycle 2 (clk fall of cycle 2)
        return self.t_mid + self.tcyc / 2

    @property
    def t_end2(self):
        return self.t_mid + self.tcyc - 10e-12

    @property
    def t_stop(self):
        return self.t_mid + self.tcyc


class Decider:
    """Decisions of one or more comparators on a deck loaded in a Session."""

    def __init__(self, session, probes, timing, tran_step=5e-12, max_step=50e-12):
        self.session, self.probes, self.timing = session, dict(probes), timing
        self.tran = f"tran {tran_step:g} {timing.t_stop:g} 0 {max_step:g}"
        self.sources = {}
        self.edge = 50e-12
        self.count = 0
        self.extra = {}

    def _set(self, first, second):
        """alter commands for the sources whose (cycle 1, cycle 2) values changed since the last decision."""
        t, commands = self.timing, []
        for source in first:
            pair = (first[source], second[source])
            if self.sources.get(source) != pair:
                self.sources[source] = pair
                commands.append(f"alter @{source}[pwl] = [ 0 {pair[0]:.9g} {t.t_switch:g} {pair[0]:.9g} "
                                f"{t.t_switch + self.edge:g} {pair[1]:.9g} ]")
        return commands

    def decide(self, first, second, forced, extra=()):
        """Run one two-cycle transient. first/second: {PWL source: volts} for cycles 1 and 2 (the same keys).
        forced: {comparator: the answer that cycle 1 must give}, for the comparators judged in this decision.
        extra: more (name, command) pairs run after the transient; the value of each named one is kept in
        self.extra (an unnamed command, such as a let, only prepares a vector).
        Returns {comparator: q of cycle 2} for those comparators."""
        t = self.timing
        measures, names = [], []
        for key in forced:
            probe = self.probes[key]
            measures += [
                f"meas tran q1_{key} find v({probe.q}) at={t.t_end1:g}",
                f"meas tran q2_{key} find v({probe.q}) at={t.t_end2:g}",
                f"meas tran o1_{key} find v({probe.out1}) at={t.t_end2:g}",
                f"meas tran o2_{key} find v({probe.out2}) at={t.t_end2:g}",
                f"meas tran qmax_{key} max v({probe.q}) from={t.t_mid:g} to={t.t_end2:g}",
                f"meas tran qmin_{key} min v({probe.q}) from={t.t_mid:g} to={t.t_end2:g}",
            ]
            names += [f"{kind}_{key}" for kind in ("q1", "q2", "o1", "o2", "qmax", "qmin")]
        measures += [command for _, command in extra]
        names += [name for name, _ in extra if name]
        # Old vectors go first, so that a measure that fails can't leave an earlier value behind.
        got = self.session.values(["destroy all", *self._set(first, second), self.tran, *measures], names)
        self.count += 1
        self.extra = {name: got[name] for name, _ in extra if name}
        return {key: self._judge(key, got, forced[key]) for key in forced}

    def _judge(self, key, got, forced):
        half = self.timing.vdd / 2
        q1, q2 = got[f"q1_{key}"] > half, got[f"q2_{key}"] > half
        o1, o2 = got[f"o1_{key}"], got[f"o2_{key}"]
        where = f"comparator {key}, decision {self.count}"
        if q1 != forced:
            raise DecisionError(f"{where}: cycle 1 was forced to q={int(forced)} and gave q={int(q1)}; the comparator did not respond")
        if abs(o1 - o2) < half:
            raise DecisionError(f"{where}: the latch outputs ({o1:.3f} V, {o2:.3f} V) had not separated when the cycle ended")
        latch = o2 < o1
        if latch != q2:
            raise DecisionError(f"{where}: q={int(q2)} but the latch decided {int(latch)} (stale or swapped output)")
        if q2 == q1 and got[f"qmax_{key}"] - got[f"qmin_{key}"] > half:
            raise DecisionError(f"{where}: q pulsed in a cycle whose answer did not change")
        return q2


__all__ = ["Decider", "DecisionError", "Probe", "Timing", "SimulationError"]
