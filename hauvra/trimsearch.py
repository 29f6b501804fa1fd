"""The start-up trim search of architecture section 7, one decision a step (R5).

With the inputs tied together, a decision at a trim code gives q; q = 1 means the threshold is below zero.
Step 1 decides the sign at code 0; steps 2 to 7 try magnitude bits 5 down to 0 and keep a bit while q keeps the
step-1 answer. The result c_off leaves |th(c_off)| within one step. Then the nominal code is added, saturated to
sign and six bits. The logic (rtl/hauvra_cal.sv) does the same with five votes a step.
"""

FULL = 63


def search(decide_all, comparators):
    """c_off of each comparator, all searched at once. decide_all: {i: code} -> {i: bool}."""
    first = decide_all({i: 0 for i in comparators})
    sign = {i: 1 if first[i] else -1 for i in comparators}
    magnitude = {i: 0 for i in comparators}
    for bit in range(5, -1, -1):
        trial = {i: magnitude[i] | (1 << bit) for i in comparators}
        got = decide_all({i: sign[i] * trial[i] for i in comparators})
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
