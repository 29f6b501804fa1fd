"""The start-up trim search of architecture section 7, one decision a step (R5).

With the inputs tied together, a decision at a trim code gives q; q = 1 means the threshold is below zero.
Step 1 decides the sign at code 0, with no half step. Steps 2 to 7 try magnitude bits 5 down to 0 and keep a bit
while q keeps the step-1 answer, with a half step held (R12). Then the nominal code is added, saturated to sign and
six bits. The logic (rtl/hauvra_cal.sv) does the same with five votes a step.

The half step. Each DAC has one: hp on s1 lowers the threshold by about step/2, hn on s2 raises it. Keeping a bit
while q keeps the step-1 answer ends the search on the last code that has not crossed zero, so without a half step
th(c_off) lies anywhere in one whole step ([-step, 0) for a positive trim). The half step is held on the side that
pushes the trial threshold back against the trim's direction:
- a positive trim (step 1 gave q = 1; dn active, the threshold rises with c) holds hp. A bit is kept while
  th(c) - step/2 < 0, so the search ends on the largest c with th(c) < step/2: th(c_off) in [-step/2, step/2);
- a negative trim (q = 0; dp active) holds hn. A bit is kept while th(c) + step/2 >= 0 (q stays 0), so the
  search ends on the most negative c with th(c) >= -step/2: th(c_off) in [-step/2, step/2) again.
The half step is released with the final code (at done), so |th(c_off)| <= step/2 for an offset inside the range.
Held the other way round (hn for a positive trim) it would keep a bit only while th(c) < -step/2 and leave
th(c_off) in [-3 step/2, -step/2): worse than none.
"""

FULL = 63
NO_HALF = (0, 0)


def half_step(positive):
    """(hp, hn) held during the magnitude steps of a positive (True) or negative trim: against its direction."""
    return (1, 0) if positive else (0, 1)


def search(decide_all, comparators):
    """c_off of each comparator, all searched at once.
    decide_all(codes, halves): codes {i: trim code}, halves {i: (hp, hn)} -> {i: q}."""
    first = decide_all({i: 0 for i in comparators}, {i: NO_HALF for i in comparators})
    sign = {i: 1 if first[i] else -1 for i in comparators}
    half = {i: half_step(first[i]) for i in comparators}
    magnitude = {i: 0 for i in comparators}
    for bit in range(5, -1, -1):
        trial = {i: magnitude[i] | (1 << bit) for i in comparators}
        got = decide_all({i: sign[i] * trial[i] for i in comparators}, half)
        magnitude = {i: trial[i] if got[i] == first[i] else magnitude[i] for i in comparators}
    return {i: sign[i] * magnitude[i] for i in comparators}


def nominal(i):
    """Nominal code of comparator i (0..6): 10 * (i - 3), a threshold of (i - 3) * VDD / 36 at VDD/360 a step."""
    return 10 * (i - 3)


def saturate(code):
    """(code limited to sign and six bits, whether it was clipped)."""
    return max(-FULL, min(FULL, code)), abs(code) > FULL


def bits(code):
    """(dp, dn) of a one-sided code: c > 0 shifts s2 (dn = c), c < 0 shifts s1 (dp = |c|)."""
    if not isinstance(code, int) or abs(code) > FULL:
        raise ValueError(f"trim code {code} is not in [-63, 63]")
    return (0, code) if code >= 0 else (-code, 0)
