"""A flip-flop's setup time from the kit's Liberty, for the quantizer's timing slack (architecture section 4, R15).

The logic captures each q in one flip-flop at the clock's rise (rtl/hauvra_cal.sv), so the time that q must be
there before the rise is that flip-flop's setup: the `setup_rising` timing group of its D pin, a table over the
clock's slew (index_1, related_pin_transition) and D's slew (index_2, constrained_pin_transition), one for D rising
(rise_constraint) and one for D falling (fall_constraint). q may move either way, so the setup is the larger of
the two, each interpolated bilinearly inside its table. A cell, pin, group or table that is not there, a slew
outside the table, or a table whose size does not match its indices is an error, never a zero.
"""

import re
from pathlib import Path

_GROUP = re.compile(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{')
_ATTRIBUTE = re.compile(r'(\w+)\s*:\s*"?([^";]*)"?\s*;')
_BRACE = re.compile(r"[{}]")
_LIST = re.compile(r'(\w+)\s*\(\s*((?:"[^"]*"\s*,?\s*\\?\s*)+)\)\s*;')


class LibertyError(RuntimeError):
    """The Liberty does not give the figure that was asked for."""


def _body(text, start):
    """The text inside the braces that open at text[start - 1], and the index after the closing one."""
    depth = 1
    for brace in _BRACE.finditer(text, start):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return text[start:brace.start()], brace.end()
    raise LibertyError("a group is not closed")


def _groups(text, kind, name=None):
    """The bodies of the groups `kind (name) { ... }` at the top level of text (name None: any name)."""
    out, i = [], 0
    while (match := _GROUP.search(text, i)) is not None:
        body, i = _body(text, match.end())
        if match[1] == kind and (name is None or match[2] == name):
            out.append(body)
    return out


def _numbers(quoted):
    return [float(v) for part in re.findall(r'"([^"]*)"', quoted) for v in part.split(",")]


def _table(body):
    """(index_1, index_2, values as rows) of a lookup-table group."""
    lists = {m[1]: m[2] for m in _LIST.finditer(body)}
    try:
        index_1, index_2, flat = _numbers(lists["index_1"]), _numbers(lists["index_2"]), _numbers(lists["values"])
    except KeyError as missing:
        raise LibertyError(f"a constraint table has no {missing.args[0]}") from None
    if len(flat) != len(index_1) * len(index_2):
        raise LibertyError(f"a {len(index_1)} x {len(index_2)} table holds {len(flat)} values")
    return index_1, index_2, [flat[r * len(index_2):(r + 1) * len(index_2)] for r in range(len(index_1))]


def _bracket(index, x):
    if not index[0] <= x <= index[-1]:
        raise LibertyError(f"slew {x:g} ns is outside the table's {index[0]:g} to {index[-1]:g} ns")
    k = max(j for j in range(len(index) - 1) if index[j] <= x)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def interpolate(table, x1, x2):
    """Bilinear interpolation of (index_1, index_2, rows) at (x1, x2)."""
    index_1, index_2, rows = table
    i, f = _bracket(index_1, x1)
    j, g = _bracket(index_2, x2)
    return ((1 - f) * ((1 - g) * rows[i][j] + g * rows[i][j + 1]) +
            f * ((1 - g) * rows[i + 1][j] + g * rows[i + 1][j + 1]))


def setup_ns(path, cell, pin, clock_slew_ns, data_slew_ns):
    """Setup time in ns of `pin` of `cell` before the clock's rise: the larger of D rising and D falling."""
    text = Path(path).read_text()
    if "1ns" not in "".join(m[2].replace(" ", "") for m in _ATTRIBUTE.finditer(text[:20000]) if m[1] == "time_unit"):
        raise LibertyError(f"{path}: the time unit is not 1 ns")
    heads = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text))
    if len(heads) != 1:
        raise LibertyError(f"{path}: {len(heads)} cells named {cell}")
    pins = _groups(_body(text, heads[0].end())[0], "pin", pin)
    if len(pins) != 1:
        raise LibertyError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    setups = [body for body in _groups(pins[0], "timing")
              if {m[1]: m[2] for m in _ATTRIBUTE.finditer(body)}.get("timing_type") == "setup_rising"]
    if len(setups) != 1:
        raise LibertyError(f"{path}: {cell}/{pin} has {len(setups)} setup_rising groups")
    tables = [_table(b) for kind in ("rise_constraint", "fall_constraint") for b in _groups(setups[0], kind)]
    if len(tables) != 2:
        raise LibertyError(f"{path}: {cell}/{pin}'s setup has {len(tables)} of its two constraint tables")
    return max(interpolate(t, clock_slew_ns, data_slew_ns) for t in tables)
