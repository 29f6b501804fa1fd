"""hauvra.sides: the two-sided line that places a bisection's bracket."""

import pytest

from hauvra.sides import SideLines

STEP = 1.8 / 360


def test_no_point_is_the_design_step():
    line = SideLines(STEP)
    assert line(10) == pytest.approx(10 * STEP)
    assert line(-10) == pytest.approx(-10 * STEP)


def test_one_point_moves_the_line_and_keeps_the_step():
    line = SideLines(STEP)
    line.add(3, 1e-3 + 3 * STEP)
    assert line(13) == pytest.approx(1e-3 + 13 * STEP)
    assert line(-7) == pytest.approx(1e-3 - 7 * STEP)


def test_each_side_has_its_own_gain():
    a, b_p, b_m = -0.9e-3, 0.96 * STEP, 1.03 * STEP
    line = SideLines(STEP)
    for c in (3, 13, -7):
        line.add(c, a + (b_p if c > 0 else b_m) * c)
    assert line.fit() == pytest.approx((a, b_p, b_m))
    assert line(33) == pytest.approx(a + 33 * b_p)
    assert line(-27) == pytest.approx(a - 27 * b_m)


def test_least_squares_over_noisy_points():
    line = SideLines(STEP)
    for c, e in ((0, 0.1e-3), (63, -0.1e-3), (-63, 0.1e-3), (31, 0.1e-3), (-31, -0.1e-3)):
        line.add(c, c * STEP + e)
    assert line(16) == pytest.approx(16 * STEP, abs=0.15e-3)
    assert line(-16) == pytest.approx(-16 * STEP, abs=0.15e-3)
