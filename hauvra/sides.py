"""Threshold against trim code as one straight line on each side of code 0, to predict a bisection's bracket.

A code c > 0 shifts s2 (the dn DAC) and c < 0 shifts s1 (the dp DAC), so the two sides have their own gain:
    th(c) = a + b_p * c  (c > 0),   th(c) = a + b_m * c  (c < 0),   th(0) = a.
The line is fitted by least squares to the thresholds measured so far in the same run; a side with no measured code
takes the design step VDD/360 as its gain, and with no point at all the line is th = c * step. It only places the
bracket of the next bisection: a bracket that misses is widened by the bisection itself, so the prediction moves
the cost of a threshold and never its value.
"""


class SideLines:
    """th(c) predicted from the (code, threshold) pairs added so far."""

    def __init__(self, step):
        self.step = step
        self.points = []

    def add(self, code, th):
        self.points.append((code, th))

    def __call__(self, code):
        a, b_p, b_m = self.fit()
        return a + (b_p if code > 0 else b_m) * code

    def fit(self):
        """(a, b_p, b_m): least squares over a and the gain of each side that has a measured code; a side without
        one, or points too few to fix its gain, keep the design step."""
        sides = [s for s in (+1, -1) if any(c * s > 0 for c, _ in self.points)]
        if not self.points:
            return 0.0, self.step, self.step
        rows = [[1.0] + [c if c * s > 0 else 0.0 for s in sides] for c, _ in self.points]
        x = _solve_normal(rows, [th for _, th in self.points])
        if x is None:      # too few points for the gains: a alone, both gains at the step
            a = sum(th - c * self.step for c, th in self.points) / len(self.points)
            return a, self.step, self.step
        gains = dict(zip(sides, x[1:]))
        return x[0], gains.get(+1, self.step), gains.get(-1, self.step)


def _solve_normal(rows, values):
    """Least squares by the normal equations (A'A) x = A'y, Gauss-Jordan; None when A'A is singular."""
    n = len(rows[0])
    m = [[sum(r[i] * r[j] for r in rows) for j in range(n)] + [sum(r[i] * y for r, y in zip(rows, values))]
         for i in range(n)]
    scale = max(abs(v) for row in m for v in row[:n]) or 1.0
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-9 * scale:
            return None
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(n):
            if r != col:
                f = m[r][col] / m[col][col]
                m[r] = [a - f * b for a, b in zip(m[r], m[col])]
    return [m[i][n] / m[i][i] for i in range(n)]
