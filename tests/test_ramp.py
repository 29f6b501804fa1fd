"""hauvra.ramp: figures of a synthetic ramp record, and refusal of a missing or garbled waveform file.

The record is what an ideal quantizer would give: clk rises every TCYC, each comparator's q holds from one rise to
the next the decision on the input 3 ns before that rise, and the input ramps over +-4.5 LSB from cycle 53 to
cycle 133 (the quantizer bench's timing; done at cycle 48).
"""

import math
from pathlib import Path

import pytest

from hauvra import ramp
from hauvra.trimsearch import bits

CASES = Path(__file__).resolve().parent / "cases"
VDD, TCYC, DT = 1.8, 10e-9, 0.5e-9
START, END, STOP = 53 * TCYC, 133 * TCYC, 147 * TCYC
SPAN = 4.5 * VDD / 36
PER_SAMPLE = 2 * SPAN * TCYC / (END - START)        # input step from one decision to the next


def target(i):
    return (i - 3) * VDD / 36


def vdiff(t):
    return -SPAN + 2 * SPAN * min(1.0, max(0.0, (t - START) / (END - START)))


def record(done_at=48 * TCYC, flips=(), follow=None):
    """Columns of a record. flips: (comparator, rise) pairs whose decision is inverted (a bubble).
    follow: (i, j) makes comparator i copy comparator j (a code that never appears)."""
    times = [k * DT for k in range(round(STOP / DT) + 1)]
    columns = {"time": times, "v(done)": [VDD * (t >= done_at) for t in times],
               "v(p0)": [0.3 + vdiff(t) / 2 for t in times], "v(n0)": [0.3 - vdiff(t) / 2 for t in times]}
    for i in range(7):
        q = []
        for t in times:
            rise = math.ceil(t / TCYC - 1e-9)       # q holds the decision sampled at the next rise
            j = follow[1] if follow and follow[0] == i else i
            q.append(VDD * ((vdiff(rise * TCYC - 3e-9) > target(j)) != ((i, rise) in flips)))
        columns[f"v(q{i})"] = q
    return columns


def analyse(columns, end=END):
    return ramp.analyse(columns, VDD, TCYC, START, end)


def test_clean_ramp():
    got = analyse(record())
    assert (got["ramp_errors"], got["missing_codes"], got["bubbles"], got["calibrated"]) == (0, 0, 0, 1)
    assert got["samples"] == 80
    for i, edge in enumerate(got["transitions"]):
        assert abs(edge - target(i)) <= PER_SAMPLE / 2 + 1e-9, f"comparator {i}: {edge * 1e3:.2f} mV"


def test_one_bubble():
    got = analyse(record(flips={(3, 76)}))          # q3 = 1 above q2 = 0, at an input near -0.1 V (code 2)
    assert (got["ramp_errors"], got["bubbles"], got["missing_codes"]) == (1, 1, 0)


def test_missing_code():
    got = analyse(record(follow=(4, 3)))           # q4 copies q3: code 4 never appears
    assert (got["ramp_errors"], got["missing_codes"], got["bubbles"]) == (1, 1, 0)


def test_calibration_not_done():
    got = analyse(record(done_at=math.inf))
    assert (got["ramp_errors"], got["calibrated"]) == (1, 0)


def test_calibration_done_after_ramp_start():
    assert analyse(record(done_at=57 * TCYC))["ramp_errors"] == 1


def test_errors_add_up():
    got = analyse(record(done_at=math.inf, flips={(3, 76)}, follow=(4, 3)))
    assert got["ramp_errors"] == 3


def test_only_decisions_inside_the_ramp_count():
    got = analyse(record(), end=132.6 * TCYC)      # the rise at cycle 133 ends after the ramp's end
    assert got["samples"] == 79


def test_trims_from_bits():
    codes = [-30, -20, 0, 7, 63, -63, 33]
    columns = {}
    for i, code in enumerate(codes):
        dp, dn = bits(code)
        for b in range(6):
            columns[f"v(dp{i}_{b})"] = [0.0, VDD * ((dp >> b) & 1)]
            columns[f"v(dn{i}_{b})"] = [0.0, VDD * ((dn >> b) & 1)]
    assert ramp.trims(columns, VDD) == codes


def test_half_steps_from_bits():
    held = [(0, 0), (1, 0), (0, 1), (0, 0), (0, 0), (1, 0), (0, 0)]
    columns = {}
    for i, (hp, hn) in enumerate(held):
        columns[f"v(hp{i})"] = [VDD, VDD * hp]
        columns[f"v(hn{i})"] = [VDD, VDD * hn]
    assert ramp.halves(columns, VDD) == held


def test_half_steps_missing_column_fails():
    columns = {f"v(hp{i})": [0.0, 0.0] for i in range(7)}
    with pytest.raises(ramp.RampError, match="no column hn0"):
        ramp.halves(columns, VDD)


def test_load_clean():
    got = ramp.load(CASES / "ramp_clean.txt")
    assert got == {"time": [0.0, 1e-9, 2e-9], "v(done)": [0.0, 1.8, 1.8], "v(p0)": [0.3, 0.31, 0.32]}


@pytest.mark.parametrize("name, match", [
    ("no_such.txt", "no waveform file"),
    ("ramp_empty.txt", "no header"),
    ("ramp_header_only.txt", "no waveform"),
    ("ramp_one_row.txt", "no waveform"),
    ("ramp_garbled.txt", ":3: not a row of numbers"),
    ("ramp_short_row.txt", ":3: 2 values for 3 columns"),
])
def test_load_refuses_bad_file(name, match):
    with pytest.raises(ramp.RampError, match=match):
        ramp.load(CASES / name)


def test_missing_column_is_refused():
    columns = record()
    del columns["v(q6)"]
    with pytest.raises(ramp.RampError, match="no column q6"):
        analyse(columns)
