"""Threshold of a comparator by bisection on its input (architecture section 7, R5 and R7).

decide(v) -> q, where q = 1 means the input v is above the threshold. The search starts from a bracket about an
expected threshold and halves it until it is no wider than the resolution. The answer is the middle of the last
interval whose lower end was seen to give q = 0 and whose upper end was seen to give q = 1, so the polarity is
proved by the decisions themselves. Where every decision went one way, the bracket is widened on that side,
doubling each time, up to the widest input allowed; if the answer still has not changed there, the other end is
tried: q = 1 below and q = 0 above is a swapped output, one answer at both ends a comparator that never toggles.

A decision may be unresolved (decide raises Unresolved): the comparator had not decided by the sampling edge, which
a latch does close enough to its threshold. The specification times the comparator at 1 mV of overdrive after the
opposite decision (decision_delay, timing_slack), so the input is then checked 1 mV below and 1 mV above by
check(v, answer), a decision after a cycle forced to the other answer; if each gives its answer cleanly, the
threshold is that input (the band in which the latch is late is far narrower than the resolution), and otherwise
the bisection fails.
"""

WINDOW = 1e-3       # overdrive at which the comparator must decide in time (decision_delay, timing_slack)


class Unresolved(RuntimeError):
    """The decision at this input had not reached the comparator's output when it was sampled."""


class _Found(Exception):
    def __init__(self, value):
        super().__init__(value)
        self.value = value


class BisectionError(RuntimeError):
    """The decisions can't give a threshold."""


def threshold(decide, expected, half_width=12.8e-3, resolution=0.1e-3, limit=0.45, check=None):
    """Threshold in volts. decide: v -> bool. limit: the widest input the circuit may be driven with.
    check: (v, answer) -> q, a decision after a cycle forced to the other answer (default: decide(v))."""
    low, high = interval(decide, expected, half_width, resolution, limit, check)
    return (low + high) / 2


def interval(decide, expected, half_width=12.8e-3, resolution=0.1e-3, limit=0.45, check=None):
    """(low, high), no wider than the resolution, with q = 0 seen at low and q = 1 at high: the threshold lies
    between. An input at which the comparator was late, and which check proved to be the threshold, gives (v, v)."""
    if not 0 < resolution < half_width:
        raise ValueError("the resolution must be positive and below the half width")
    try:
        return _threshold(_checked(decide, check or (lambda v, answer: decide(v))), expected, half_width, resolution,
                          limit)
    except _Found as found:
        return found.value, found.value


def refine(decide, low, high, resolution, check=None):
    """A proven interval (low, high) from `interval`, halved on until it is no wider than the resolution. The ends
    are not decided again: they were seen, so the answer never leaves the interval."""
    if not low <= high:
        raise ValueError("the interval's low end is above its high end")
    if resolution <= 0:
        raise ValueError("the resolution must be positive")
    try:
        low, high, _, _ = _halve(_checked(decide, check or (lambda v, answer: decide(v))), low, high, resolution)
    except _Found as found:
        return found.value, found.value
    return low, high


def error_bounds(low, high, goal):
    """(smallest, largest) |th - goal| for a threshold anywhere in [low, high]."""
    nearest = 0.0 if low <= goal <= high else min(abs(low - goal), abs(high - goal))
    return nearest, max(abs(low - goal), abs(high - goal))


def worst_first(found, goals, fine):
    """Which thresholds to narrow so that the largest |th - goal| is known to within fine / 2.
    found: {key: (low, high)}, each threshold's interval, which the caller narrows to `fine` (refine) between one
    key and the next; goals: {key: goal}. Yields, in turn, the key whose interval is wider than `fine` and whose
    error can be the largest; a key is passed over once its largest possible error is below the smallest error that
    some key is known to have, since it can't hold the worst. Ends when no such key is left."""
    while True:
        bounds = {k: error_bounds(*found[k], goals[k]) for k in found}
        floor = max(lo for lo, _ in bounds.values())
        open_keys = [k for k in found if found[k][1] - found[k][0] > fine * (1 + 1e-9) and bounds[k][1] > floor]
        if not open_keys:
            return
        yield max(open_keys, key=lambda k: bounds[k][1])


def step_bounds(lower, upper):
    """(smallest, largest) |th_upper - th_lower| for two thresholds anywhere in their intervals (low, high)."""
    least, most = upper[0] - lower[1], upper[1] - lower[0]
    nearest = 0.0 if least <= 0.0 <= most else min(abs(least), abs(most))
    return nearest, max(abs(least), abs(most))


def largest_step_first(found, pairs, fine):
    """Which thresholds to narrow so that the largest step |th(b) - th(a)| over the pairs (a, b) is known to within
    fine. found: {key: (low, high)}, each threshold's interval, which the caller narrows to `fine` (refine) between
    one key and the next. Yields, in turn, a key wider than `fine` of the pair whose step can be the largest (its
    wider end first); a pair is passed over once its largest possible step is below the smallest step that some
    pair is known to have, since it can't be the largest. Ends when no such pair is left."""
    def wide(key):
        return found[key][1] - found[key][0] > fine * (1 + 1e-9)

    while True:
        bounds = {pair: step_bounds(found[pair[0]], found[pair[1]]) for pair in pairs}
        floor = max(lo for lo, _ in bounds.values())
        open_pairs = [pair for pair in pairs if any(wide(k) for k in pair) and bounds[pair][1] > floor]
        if not open_pairs:
            return
        pair = max(open_pairs, key=lambda p: bounds[p][1])
        yield max((k for k in pair if wide(k)), key=lambda k: found[k][1] - found[k][0])


def _checked(decide, check):
    """decide, where an unresolved decision at v ends the search at v once v -+ 1 mV decide 0 and 1."""
    def ask(v):
        try:
            return decide(v)
        except Unresolved as late:
            below, above = check(v - WINDOW, False), check(v + WINDOW, True)
            if below or not above:
                raise BisectionError(f"unresolved at {v * 1e3:.3f} mV ({late}), and q was {int(below)} 1 mV below and "
                                     f"{int(above)} 1 mV above: not a threshold") from late
            raise _Found(v) from None
    return ask


def _halve(decide, low, high, resolution, seen_low=True, seen_high=True):
    """Bisect [low, high] to the resolution; seen_*: whether that end was decided (low: q = 0, high: q = 1)."""
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if decide(middle):
            high, seen_high = middle, True
        else:
            low, seen_low = middle, True
    return low, high, seen_low, seen_high


def _threshold(decide, expected, half_width, resolution, limit):
    def halve(low, high, seen_low, seen_high):
        return _halve(decide, low, high, resolution, seen_low, seen_high)

    # The bracket sits a quarter of the resolution above the expected value, so that no decision is asked exactly
    # at a threshold that symmetry puts on the expected value (code 0 of the nominal circuit): there the latch
    # resolves only from the solver's rounding, too slowly at the slow corners.
    centre = expected + resolution / 4
    low, high, seen_low, seen_high = halve(centre - half_width, centre + half_width, False, False)
    if seen_low and seen_high:
        return low, high
    # Every answer went one way: the threshold lies outside the bracket, or the output is wrong.
    answer = seen_high
    edge, step = (high, -2 * half_width) if answer else (low, 2 * half_width)   # the last input decided
    while True:
        probe = max(-limit, min(limit, edge + step))
        if decide(probe) != answer:
            low, high = (probe, edge) if answer else (edge, probe)    # both ends decided
            low, high, _, _ = halve(low, high, True, True)
            return low, high
        if probe in (-limit, limit):
            break
        edge, step = probe, 2 * step
    if decide(limit if answer else -limit) == answer:
        raise BisectionError(f"q never toggled: it is {int(answer)} at both -{limit:g} V and +{limit:g} V")
    raise BisectionError("q is 1 below the range and 0 above it: the output polarity is swapped")
