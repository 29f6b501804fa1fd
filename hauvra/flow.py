"""cal_flow's figures, read from the stock OpenROAD flow's reports on hauvra_cal (flow/run.sh).

violations counts what the flow reports against the routed block: the detailed router's DRC violations (its
report, checked against the count in its log), antenna violations on the final layout, and pins over the Liberty's
max transition or max capacitance at either corner. Fanout has no limit there (neither the kit's Liberty nor the SDC
sets one), so it counts nothing. Setup and hold are the other two figures: the worst slack over the slow and the fast
corner, each in ns. A figure that is missing, garbled or unbounded (no path timed) stops the script: nothing is
printed as zero that was not read.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NO_PATH_NS = 1e3        # OpenSTA gives an infinite slack where no path is timed


class FlowError(RuntimeError):
    """A report is missing, garbled or lacks a figure."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report at {path}")
    return path.read_text(errors="replace")


def drc_count(report, log):
    """Violations in the router's final DRC report; its log's last count must agree."""
    listed = len(re.findall(r"(?m)^violation type:", report))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    logged = int(counts[-1])
    if logged != listed:
        raise FlowError(f"the router's log counts {logged} violations, its report lists {listed}")
    return listed


def read_sta(text):
    """{key: value} from the lines 'KEY CORNER VALUE' and 'KEY VALUE' that flow/sta.tcl writes."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) not in (2, 3):
            raise FlowError(f"timing report line {number}: '{line}' is not 'KEY [CORNER] VALUE'")
        key = tuple(words[:-1])
        try:
            values[key] = float(words[-1])
        except ValueError:
            raise FlowError(f"timing report line {number}: '{words[-1]}' is not a number") from None
        if not math.isfinite(values[key]):
            raise FlowError(f"timing report line {number}: {words[-1]} is not a figure")
    return values


def figure(values, *key):
    if key not in values:
        raise FlowError(f"the timing report has no {' '.join(key)}")
    return values[key]


def count(values, *key):
    value = figure(values, *key)
    if value < 0 or value != int(value):
        raise FlowError(f"{' '.join(key)} = {value} is not a count")
    return int(value)


def slack(values, kind, corner):
    value = figure(values, kind, corner)
    if abs(value) >= NO_PATH_NS:
        raise FlowError(f"{kind} at the {corner} corner is {value:g} ns: no path was timed")
    return value


def figures(drc_report, route_log, sta_text):
    """(figures, per-corner slacks) from the three reports' text."""
    values = read_sta(sta_text)
    per_corner = {corner: {kind: slack(values, kind, corner) for kind in ("setup_slack_ns", "hold_slack_ns")}
                  for corner in CORNERS}
    parts = {"drc": drc_count(drc_report, route_log),
             "antenna": count(values, "antenna_violations"),
             "max_slew": count(values, "max_slew_violations"),
             "max_cap": count(values, "max_cap_violations")}
    result = {"violations": sum(parts.values()),
              "setup_slack_ns": min(per_corner[c]["setup_slack_ns"] for c in CORNERS),
              "hold_slack_ns": min(per_corner[c]["hold_slack_ns"] for c in CORNERS)}
    return result, per_corner, parts


def main(work):
    work = Path(work)
    logs = work / "logs/sky130hd/hauvra_cal/base"
    reports = work / "reports/sky130hd/hauvra_cal/base"
    result, per_corner, parts = figures(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"),
                                        read_text(work / "sta.txt"))
    for corner in CORNERS:
        print(f"{corner}: setup slack {per_corner[corner]['setup_slack_ns']:.3f} ns, "
              f"hold slack {per_corner[corner]['hold_slack_ns']:.3f} ns")
    print("violations: " + ", ".join(f"{name} {n}" for name, n in parts.items()))
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m hauvra.flow WORK_DIR")
    try:
        main(sys.argv[1])
    except FlowError as error:
        sys.exit(f"cal_flow: {error}")
