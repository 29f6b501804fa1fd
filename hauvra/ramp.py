"""The quantizer's slow ramp after calibration: missing codes, bubbles and transitions (rows ramp_tt and ramp).

The logic samples q at each clock rise, so this reads q as it stands half a nanosecond before each rise: the
decision of the compare half that ends there. The input of that decision is read where the slices integrate,
3 ns before the rise (about 2 ns after the clock fall at 100 MS/s). Only decisions made wholly inside the ramp
count, and only when calibration finished before the ramp began.

A sample is a bubble when its seven outputs are not a thermometer code (q_i = 0 below a q_j = 1, j > i). A code
0..7 that no sample shows is missing. ramp_errors = missing codes + bubble samples + 1 if calibration did not
finish. Each comparator's transition is the middle of the inputs of its last 0 and first 1 on the ramp.
"""

import math
from pathlib import Path

COUNT = 7
READ_BEFORE_RISE = 0.5e-9
INPUT_BEFORE_RISE = 3e-9


class RampError(RuntimeError):
    """The waveform file is missing, garbled or lacks a column."""


def load(path):
    """{column name: list of floats} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"no waveform file at {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise RampError(f"{path} has no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RampError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise RampError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise RampError(f"{path} holds no waveform")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise RampError(f"the waveform has no column {name}")


def value_at(times, values, t):
    """Linear interpolation; t must lie inside the record."""
    if not times[0] <= t <= times[-1]:
        raise RampError(f"{t:g} s is outside the record ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= t else (low, middle)
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (t - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def trims(columns, vdd):
    """Final trim code of each comparator from its dp/dn bits at the end of the record (dn - dp)."""
    out = []
    for i in range(COUNT):
        code = 0
        for b in range(6):
            dn = column(columns, f"dn{i}_{b}")[-1] > vdd / 2
            dp = column(columns, f"dp{i}_{b}")[-1] > vdd / 2
            code += (int(dn) - int(dp)) << b
        out.append(code)
    return out


def halves(columns, vdd):
    """Half-step bits (hp, hn) of each comparator at the end of the record; the logic releases both at done (R12)."""
    return [(int(column(columns, f"hp{i}")[-1] > vdd / 2), int(column(columns, f"hn{i}")[-1] > vdd / 2))
            for i in range(COUNT)]


def analyse(columns, vdd, tcyc, ramp_start, ramp_end):
    """Figures of one ramp record (dict)."""
    times = column(columns, "time")
    done = column(columns, "done")
    finished = [t for t, v in zip(times, done) if v > vdd / 2]
    done_at = finished[0] if finished else math.inf
    vdiff = [p - n for p, n in zip(column(columns, "p0"), column(columns, "n0"))]
    outputs = [column(columns, f"q{i}") for i in range(COUNT)]
    samples = []
    first = math.ceil((ramp_start + tcyc / 2) / tcyc - 1e-9)
    last = math.floor(min(ramp_end, times[-1]) / tcyc + 1e-9)
    for k in range(first, last + 1):
        rise = k * tcyc
        q = [value_at(times, out, rise - READ_BEFORE_RISE) > vdd / 2 for out in outputs]
        samples.append((value_at(times, vdiff, rise - INPUT_BEFORE_RISE), q))
    if not samples:
        raise RampError("no decision lies inside the ramp")
    seen = {sum(q) for _, q in samples}
    bubbles = sum(1 for _, q in samples if any(q[j] and not q[i] for i in range(COUNT) for j in range(i + 1, COUNT)))
    missing = len(set(range(COUNT + 1)) - seen)
    calibrated = done_at < ramp_start
    transitions = []
    for i in range(COUNT):
        ones = [k for k, (_, q) in enumerate(samples) if q[i]]
        zeros = [k for k, (_, q) in enumerate(samples) if not q[i]]
        if not ones or not zeros:
            transitions.append(math.nan)
            continue
        up = ones[-1]
        while up > 0 and samples[up - 1][1][i]:
            up -= 1          # the first 1 of the last run of ones
        transitions.append((samples[up][0] + samples[up - 1][0]) / 2 if up > 0 else math.nan)
    return {
        "ramp_errors": missing + bubbles + (0 if calibrated else 1),
        "missing_codes": missing,
        "bubbles": bubbles,
        "calibrated": int(calibrated),
        "samples": len(samples),
        "transitions": transitions,
    }
