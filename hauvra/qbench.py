"""The whole quantizer as a decision bench: one ngspice session and one running transient a run (R5, R10).

The deck holds hauvra_quantizer (mux, phase generator and seven slices) over the leaf cells that signoff supplies
at the corner and sample of the run: the slice extracted from its layout, the phase generator and the mux. Inputs
come through 1 kOhm from sources at 0.3 V common mode, the clock has 50 ps edges behind 100 Ohm and runs for the
whole run, and every trim bit is a source that the Decider steps to its next value during the reset half before
the cycle that uses it, while shift is low (architecture, section 4). All seven slices decide every cycle on the
shared input and phase lines (R2).

A threshold decision is one clock cycle, after whatever the cycle before decided, as in the quantizer's own use;
that the stage keeps no memory of that cycle is the tuning bench's row `memory`. The memory measure and the delay
measure force an answer in the cycle before (R7).

Transients use ngspice's gear integration (the trapezoidal method rang on the phase edges and once gave a forced
decision the wrong way), a 40 ps largest time step and no device bypass. With bypass and a 100 ps step, decisions
within a few mV of the threshold moved with the solver's settings: the threshold at code 0 read 1 mV off at ff_cold
and up to 8 mV off at ss_cold, and the step over 30 codes moved by up to 1.3 %. At 10 ps / 40 ps without bypass the
thresholds agree with a 5 ps / 20 ps run within 0.4 mV, at 1.2 times the cost of the old settings and 0.66 of
the finer ones (design notes 14).
"""

import os
from pathlib import Path

from . import bisection
from .decision import Decider, DecisionError, Probe, Timing
from .ngspice import Session
from .trimsearch import NO_HALF, bits, search

ROOT = Path(__file__).resolve().parents[1]
COUNT = 7
VCM = 0.3
OVERDRIVE = 0.1     # of the forced opposite decision in the cycle before a measured one (R7)
# The latch's regenerating outputs inside a slice: the extracted slice is flat, and keeps the schematic's net
# names with the instance path joined by "_" (xl/out1 becomes xl_out1).
OUT1, OUT2 = "xl_out1", "xl_out2"


def corner_vdd():
    """The run's supply, from signoff's environment; a run without it can't be judged."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set: run this bench through signoff") from None


def mismatch_sample():
    """Whether this run is a mismatch sample: signoff's header for the run switches the kit's mismatch on."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("SIGNOFF_HEADER is not set: run this bench through signoff")
    return any(line.replace(" ", "").lower().startswith(".parammc_mm_switch=1")
               for line in Path(header).read_text().splitlines())


def target(i, vdd):
    """Target threshold of comparator i: (i - 3) * VDD/36."""
    return (i - 3) * vdd / 36


def bit_names(i):
    """The trim inputs of comparator i in the quantizer's port order: dp, dn (MSB first), then hp, hn."""
    return [f"dp{i}_{b}" for b in range(5, -1, -1)] + [f"dn{i}_{b}" for b in range(5, -1, -1)] + [f"hp{i}", f"hn{i}"]


def deck(header, netlist, timing, extra_save=(), options=""):
    """Text of the decision deck; the Decider sets each stimulus source's two values by alter."""
    tcyc, tedge = timing.tcyc, 50e-12
    lines = [
        "* Hauvra decision bench: the whole quantizer, two clock cycles a decision",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/design/spice/hauvra_quantizer.spice",
        *([f".options {options}"] if options else []),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "* clock: clk high is the reset half; 50 ps edges behind 100 Ohm",
        f"vclk clk0 0 pulse({{vdd}} 0 {timing.first:g} {tedge:g} {tedge:g} {tcyc / 2 - tedge:g} {tcyc:g})",
        "rclk clk0 clk 100",
        f"vcm vcm 0 {VCM}",
        "* stimuli: every source below is re-set for each decision (cycle 1 value, then cycle 2 value)",
        f"vp p0 0 pwl(0 {VCM} 1 {VCM})",
        f"vn n0 0 pwl(0 {VCM} 1 {VCM})",
        "rp p0 inp 1k",
        "rn n0 inn 1k",
        "vcal cal 0 pwl(0 0 1 0)",
    ]
    ports = []
    for i in range(COUNT):
        for name in bit_names(i):
            lines.append(f"v{name} {name} 0 pwl(0 0 1 0)")
            ports.append(name)
    lines.append("xq inp inn vcm clk cal vdd vss " + " ".join(ports) + " " +
                 " ".join(f"q{i}" for i in range(COUNT)) + " hauvra_quantizer")
    saves = [f"v(q{i})" for i in range(COUNT)] + [f"v(xq.xs{i}.{OUT1}) v(xq.xs{i}.{OUT2})" for i in range(COUNT)]
    lines.append(".save " + " ".join(saves + ["v(xq.dres)", "v(clk)", "v(xq.vip)", "v(xq.vin)", *extra_save]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def stimulus(codes, vd, cal, vdd, halves=None):
    """{PWL source: volts} for trim codes {comparator: code}, a differential input vd and the cal level.
    A code may also be a pair (dp, dn) of magnitudes that set both DACs at once (the model bench's source readings).
    halves: {comparator: (hp, hn)}, the half steps held (R12); a comparator not in it has none."""
    out = {"vp": VCM + vd / 2, "vn": VCM - vd / 2, "vcal": vdd * int(cal)}
    halves = halves or {}
    for i, code in codes.items():
        dp, dn = code if isinstance(code, tuple) else bits(code)
        if not all(isinstance(m, int) and 0 <= m <= 63 for m in (dp, dn)):
            raise ValueError(f"comparator {i}: DAC magnitudes {dp}, {dn} are not in [0, 63]")
        for b in range(6):
            out[f"vdp{i}_{b}"] = vdd * ((dp >> b) & 1)
            out[f"vdn{i}_{b}"] = vdd * ((dn >> b) & 1)
        hp, hn = halves.get(i, NO_HALF)
        if hp and hn:
            raise ValueError(f"comparator {i}: half steps on both sides")
        out[f"vhp{i}"], out[f"vhn{i}"] = vdd * int(bool(hp)), vdd * int(bool(hn))
    return out


class QuantizerBench:
    """Decisions of the seven comparators of one quantizer, at one corner and mismatch sample."""

    # The solver: gear, and KLU for the sparse matrix (the same thresholds to 0.001 mV as ngspice's own sparse solver
    # on seven bisections of the extracted quantizer at tt, and about 13 % faster a cycle on a loaded machine: design
    # notes 19).
    def __init__(self, workdir=None, tcyc=10e-9, tran_step=10e-12, max_step=40e-12, extra_save=(), options="method=gear klu"):
        workdir = Path(workdir or os.environ.get("SIGNOFF_DIR", "."))
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this bench through signoff")
        self.vdd = corner_vdd()
        self.timing = Timing(tcyc=tcyc, vdd=self.vdd)
        path = workdir / "decide.sp"
        path.write_text(deck(header, netlist, self.timing, extra_save, options))
        self.session = Session(path, workdir / "decide.log", cwd=workdir)
        probes = {i: Probe(f"q{i}", f"xq.xs{i}.{OUT1}", f"xq.xs{i}.{OUT2}") for i in range(COUNT)}
        self.decider = Decider(self.session, probes, self.timing, tran_step=tran_step, max_step=max_step)
        self.unresolved = 0     # decisions that had not reached q by the sampling edge (hauvra/decision.py)

    def decide(self, codes, vd, cal, forced, extra=(), halves=(None, None)):
        """One decision. codes, vd, cal, halves: (forced cycle, measured cycle) pairs, the forced cycle's entries None
        for a decision of one cycle; codes map every comparator to its trim code, halves the comparators that hold a
        half step to their (hp, hn) (none by default). forced: {comparator: answer the forced cycle must give, or
        None}. Returns {comparator: q of the measured cycle}."""
        first = None if codes[0] is None else stimulus(codes[0], vd[0], cal[0], self.vdd, halves[0])
        second = stimulus(codes[1], vd[1], cal[1], self.vdd, halves[1])
        return self.decider.decide(first, second, forced, extra)

    def threshold(self, i, codes, expected, half_width=12.8e-3, resolution=0.1e-3, force=None):
        """Threshold of comparator i at trim codes {comparator: code}, by bisection (inputs through the mux).
        Each decision is one cycle (force=None), or follows a cycle forced to q = force (the memory measure: the
        threshold after a forced 1 minus that after a forced 0)."""
        low, high = self.interval(i, codes, expected, half_width, resolution, force)
        return (low + high) / 2

    def interval(self, i, codes, expected, half_width=12.8e-3, resolution=0.1e-3, force=None):
        """The bisection's last interval (low: q = 0 seen, high: q = 1 seen), for refine to narrow later."""
        decide, check = self._decisions(i, codes, expected, force)
        return bisection.interval(decide, expected, half_width, resolution, check=check)

    def refine(self, i, codes, low, high, resolution):
        """An interval from `interval` at the same codes (force=None), halved on to the resolution."""
        decide, check = self._decisions(i, codes, (low + high) / 2, None)
        return bisection.refine(decide, low, high, resolution, check)

    def _decisions(self, i, codes, expected, force):
        """(decide, check) of comparator i for the bisection: decide(v) -> q of one decision (after a cycle forced
        to q = force about the expected threshold, if force is not None); check(v, answer) after the opposite
        answer forced."""
        def decide(v):
            if force is None:
                q = self.decide((None, codes), (None, v), (None, 0), {i: None})[i]
            else:
                first = expected + OVERDRIVE if force else expected - OVERDRIVE
                q = self.decide((codes, codes), (first, v), (0, 0), {i: force})[i]
            if i in self.decider.unresolved:
                self.unresolved += 1
                raise bisection.Unresolved(self.decider.unresolved[i])
            return q

        def check(v, answer):
            return self.after_opposite(i, codes, v, answer, "1 mV from a late decision's input")
        return decide, check

    def after_opposite(self, i, codes, v, answer, context=""):
        """q of comparator i at input v after a cycle forced to the other answer (as the delay is measured, R7).
        A decision that had not reached q by the sampling edge fails: both callers are specified at this input."""
        first = v - OVERDRIVE if answer else v + OVERDRIVE
        q = self.decide((codes, codes), (first, v), (0, 0), {i: not answer})[i]
        if i in self.decider.unresolved:
            raise DecisionError(", ".join(filter(None, (self.decider.unresolved[i], context))))
        return q

    def trim_search(self, comparators, codes, held):
        """The start-up search of architecture section 7 for the given comparators at once, one decision a step,
        with the inputs tied by the mux (cal = 1) and `held` volts on inp - inn. The other comparators keep
        `codes`. As in the logic, each step is the next clock cycle, with nothing forced before it, and the half
        step of the magnitude steps (trimsearch, R12) is held as the logic holds it. A decision that had not reached q
        by the sampling edge gives q as sampled, as the logic would take it (counted in `unresolved`)."""
        def decide_all(trial, halves):
            got = self.decide((None, codes | trial), (None, held), (None, 1), {i: None for i in comparators},
                              halves=(None, halves))
            self.unresolved += len(self.decider.unresolved)    # q as the logic samples it, late or not
            return got
        return search(decide_all, comparators)

    def delay(self, i, codes, vd, answer):
        """Decision delay of comparator i at input vd: from dres falling through vdd/2 to the later of q and the
        latch differential crossing vdd/2, with the opposite answer forced in the cycle before (architecture
        section 4, R7). Also returns the time from the clk fall to that dres edge. Seconds. Returns None when
        the comparator gave the other answer (the input was inside its memory of the forced cycle)."""
        half = self.vdd / 2
        if self.after_opposite(i, codes, vd, answer) != answer:
            return None
        edge = "rise" if answer else "fall"
        start = self.decider.window[0]      # the reset half before the measured compare half
        timing = {   # on the vectors of the decision just made
            "t_clk": f"meas tran t_clk when v(clk)={half:g} fall=1 from={start:g}",
            "t_dres": f"meas tran t_dres when v(xq.dres)={half:g} fall=1 from={start:g}",
            "t_q": f"meas tran t_q when v(q{i})={half:g} {edge}=1 from={start:g}",
            "t_latch": f"meas tran t_latch when vlatch={half if answer else -half:g} {edge}=1 from={start:g}",
        }
        e = self.session.values([f"let vlatch = v(xq.xs{i}.{OUT1}) - v(xq.xs{i}.{OUT2})", *timing.values()],
                                list(timing))
        return max(e["t_q"], e["t_latch"]) - e["t_dres"], e["t_dres"] - e["t_clk"]

    def levels(self, nodes, line, lead):
        """v(node) of each saved node, `lead` seconds before the saved phase line `line` falls through vdd/2 in the
        compare half just decided (for example the source levels that the compare edge meets)."""
        start = self.decider.window[0]      # the reset half before the compare half
        edge = self.session.values([f"meas tran t_edge when v({line})={self.vdd / 2:g} fall=1 from={start:.9g}"],
                                   ["t_edge"])["t_edge"]
        names = [f"level{n}" for n in range(len(nodes))]
        got = self.session.values([f"meas tran {name} find v({node}) at={edge - lead:.9g}"
                                   for name, node in zip(names, nodes)], names)
        return [got[name] for name in names]

    @property
    def decisions(self):
        return self.decider.count

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
