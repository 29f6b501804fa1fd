"""hauvra.ngspice: reading values from ngspice output, and a decision bench run through real ngspice.

The end-to-end tests drive a behavioural comparator (tests/cases/comparator.sp, threshold 12.34 mV) the way the
quantizer bench drives the quantizer: one transient for the run, PWL stimuli ramped by alter in each reset half,
one clock cycle a decision, or two with the opposite answer forced in the first. Without ngspice on PATH they fail: a bench that can't run is no pass.
"""

import shutil
from pathlib import Path

import pytest

from hauvra import bisection
from hauvra.decision import Decider, DecisionError, Probe, Timing
from hauvra.ngspice import Session, SimulationError, parse_values, read_log
from hauvra.qbench import OVERDRIVE, VCM

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["q1_3", "q2_3", "qmax_3"]


def test_parse_values_reads_each_name():
    got = parse_values("Q2_3 = 1.8e+00\n  vth_mv   =  -12.5  \n", ["q2_3", "vth_mv"])
    assert got == {"q2_3": 1.8, "vth_mv": -12.5}


@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0)])
def test_parse_values_last_print_counts(first, last):
    assert parse_values(f"x = {first}\nx = {last}\n", ["x"]) == {"x": last}


@pytest.mark.parametrize("text", [
    "q2_3 = 1.8e+0x\n",                                         # garbled number
    "q2_3 = nan\n",                                             # no number
    "q2_3 = 1.8\nError: measure  q2_3  when(WHEN) : out of interval\n",
    "q2_3 = 1.8\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\n",
    "q2_3 = 1.8\nsimulation(s) aborted\n",
    "q1_3 = 1.8\n",                                             # the asked name is missing
    "",
])
def test_parse_values_refuses_bad_output(text):
    with pytest.raises(SimulationError):
        parse_values(text, ["q2_3"])


def test_read_log_clean():
    assert read_log(CASES / "log_clean.log", NAMES) == {"q1_3": 1.00845e-21, "q2_3": 1.799998, "qmax_3": 1.800608}


@pytest.mark.parametrize("name, match", [
    ("log_garbled_value.log", "no value for q2_3"),
    ("log_error.log", "Error: measure"),
    ("log_missing_name.log", "no value for q2_3"),
    ("log_empty.log", "no ngspice log"),
    ("no_such.log", "no ngspice log"),
])
def test_read_log_refuses_bad_log(name, match):
    with pytest.raises(SimulationError, match=match):
        read_log(CASES / name, NAMES)


# ---- through real ngspice ----

def session(tmp_path, deck="comparator.sp"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the decision bench can't be checked")
    return Session(CASES / deck, tmp_path / "ngspice.log", cwd=tmp_path)


def comparator_decide(decider, expected):
    """decide(v) -> q of comparator 0 as QuantizerBench.threshold asks it: v in cycle 2, the opposite forced."""
    def stimulus(vd):
        return {"vp": VCM + vd / 2, "vn": VCM - vd / 2}

    def decide(v):
        above = v > expected
        first = expected - OVERDRIVE if above else expected + OVERDRIVE
        return decider.decide(stimulus(first), stimulus(v), {0: not above})[0]
    return decide


def one_cycle_decide(decider):
    """decide(v) -> q of comparator 0 as QuantizerBench.threshold asks it with nothing forced: one cycle each."""
    def decide(v):
        return decider.decide(None, {"vp": VCM + v / 2, "vn": VCM - v / 2}, {0: None})[0]
    return decide


def make_decider(s, probe=Probe("q", "out1", "out2")):
    return Decider(s, {0: probe}, Timing(), tran_step=20e-12, max_step=100e-12)


def test_session_refuses_unknown_command_and_failed_measure(tmp_path):
    with session(tmp_path) as s:
        with pytest.raises(SimulationError, match="no such command"):
            s.run(["bogus_command"])
        with pytest.raises(SimulationError):     # v(q) never reaches 5 V: the measure fails
            s.values(["tran 20p 16n", "meas tran x when v(q)=5 rise=1"], ["x"])
        with pytest.raises(SimulationError):     # a destroyed measure is not read again
            s.values(["destroy all"], ["x"])
    assert (tmp_path / "ngspice.log").stat().st_size > 0


def test_bisection_through_ngspice_finds_known_threshold(tmp_path):
    with session(tmp_path) as s:
        decider = make_decider(s)
        got = bisection.threshold(comparator_decide(decider, 0.0), 0.0)
        assert decider.count <= 20
    assert abs(got - 12.34e-3) < 0.1e-3, f"{got * 1e3:.3f} mV"


def test_one_cycle_bisection_runs_on_in_one_transient(tmp_path):
    with session(tmp_path) as s:
        decider = make_decider(s)
        got = bisection.threshold(one_cycle_decide(decider), 0.0)
        assert decider.count <= 20 and decider.cycle == decider.count - 1     # one cycle a decision, no restart
        # a forced decision later in the same run still sees its forced cycle and the one after it
        forced = comparator_decide(decider, 0.0)
        assert forced(20e-3) is True and forced(5e-3) is False and decider.cycle == decider.count + 1
    assert abs(got - 12.34e-3) < 0.1e-3, f"{got * 1e3:.3f} mV"


def test_swapped_comparator_through_ngspice_is_refused(tmp_path):
    with session(tmp_path, "comparator_swapped.sp") as s:
        with pytest.raises(DecisionError, match="did not respond"):
            bisection.threshold(comparator_decide(make_decider(s), 0.0), 0.0)


def test_swapped_latch_outputs_through_ngspice_are_refused(tmp_path):
    with session(tmp_path) as s:
        decider = make_decider(s, Probe("q", "out2", "out1"))
        with pytest.raises(DecisionError, match="swapped output"):
            comparator_decide(decider, 0.0)(20e-3)
