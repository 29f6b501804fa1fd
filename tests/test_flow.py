"""hauvra.flow: cal_flow's figures from the router's DRC report and log and flow/sta.tcl's lines, the worst slack
over the two corners whichever holds it, and refusal of a missing, garbled or unbounded figure."""

import pytest

from hauvra import flow

DRC_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.5, 20.1 ) - ( 10.8, 20.3 ) on Layer met1
violation type: EOL
\tsrcs: net7
\tbbox = ( 40.0, 3.2 ) - ( 40.1, 3.3 ) on Layer met2
"""
LOG_TWO = """[INFO DRT-0199]   Number of violations = 818.
[INFO DRT-0199]   Number of violations = 2.
"""


def sta(setup=(-1.25, 0.40), hold=(0.31, 0.07), slew=3, cap=0, antenna=1):
    return (f"setup_slack_ns slow {setup[0]}\nhold_slack_ns slow {hold[0]}\n"
            f"setup_slack_ns fast {setup[1]}\nhold_slack_ns fast {hold[1]}\n"
            f"max_slew_violations {slew}\nmax_cap_violations {cap}\nantenna_violations {antenna}\n")


def test_known_answer():
    result, per_corner, parts = flow.figures(DRC_TWO, LOG_TWO, sta())
    assert parts == {"drc": 2, "antenna": 1, "max_slew": 3, "max_cap": 0}
    assert result == {"violations": 6, "setup_slack_ns": -1.25, "hold_slack_ns": 0.07}
    assert per_corner["slow"] == {"setup_slack_ns": -1.25, "hold_slack_ns": 0.31}


@pytest.mark.parametrize("setup, hold", [((-1.25, 0.40), (0.31, 0.07)), ((0.40, -1.25), (0.07, 0.31))])
def test_worst_of_either_corner(setup, hold):
    result, _, _ = flow.figures("", "Number of violations = 0.\n", sta(setup=setup, hold=hold))
    assert result["setup_slack_ns"] == -1.25
    assert result["hold_slack_ns"] == 0.07
    assert result["violations"] == 4


def test_clean_route():
    result, _, parts = flow.figures("", LOG_TWO.replace("= 2.", "= 0."), sta(slew=0, antenna=0))
    assert parts["drc"] == 0 and result["violations"] == 0


@pytest.mark.parametrize("report, log", [
    (DRC_TWO, "Number of violations = 3.\n"),          # report and log disagree
    ("", "Number of violations = 2.\n"),
    (DRC_TWO, "detailed routing ended\n"),              # the log gives no count
])
def test_drc_disagreement_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.figures(report, log, sta())


@pytest.mark.parametrize("text", [
    sta().replace("hold_slack_ns fast 0.07\n", ""),                    # a corner's figure missing
    sta().replace("antenna_violations 1\n", ""),                       # a count missing
    sta().replace("setup_slack_ns slow -1.25", "setup_slack_ns slow nan?"),
    sta().replace("setup_slack_ns fast 0.4", "setup_slack_ns fast 1e+30"),  # no path timed
    sta().replace("hold_slack_ns slow 0.31", "hold_slack_ns slow nan"),
    sta().replace("hold_slack_ns slow 0.31", "hold_slack_ns slow -inf"),
    sta(slew=2.5),                                                     # not a count
    sta(cap=-1),
    sta() + "worst slack -1.25 ns\n",                                  # a line of another shape
    "",
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.figures(DRC_TWO, LOG_TWO, text)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.main(tmp_path)
