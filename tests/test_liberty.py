"""hauvra.liberty.setup_ns on a made-up Liberty (tests/cases/liberty_ff.lib) with known tables."""

from pathlib import Path

import pytest

from hauvra.liberty import LibertyError, setup_ns

LIB = Path(__file__).parent / "cases" / "liberty_ff.lib"


@pytest.mark.parametrize("cell", ["ff_1", "ff_2"])     # the larger table is D falling in one, D rising in the other
def test_larger_of_rise_and_fall_interpolated(cell):
    # the larger table (0.20 0.60 / 0.40 1.00) at clock slew 0.5, data slew 1.0: rows 0.40 and 0.70, mean 0.55
    assert setup_ns(LIB, cell, "D", 0.5, 1.0) == pytest.approx(0.55)
    assert setup_ns(LIB, cell, "D", 0.0, 0.0) == pytest.approx(0.20)
    assert setup_ns(LIB, cell, "D", 1.0, 2.0) == pytest.approx(1.00)


def test_slews_not_swapped():
    # index_1 is the clock's slew: (0.0, 2.0) gives 0.60, and with the slews swapped 2.0 would be outside index_1
    assert setup_ns(LIB, "ff_1", "D", 1.0, 0.0) == pytest.approx(0.40)
    assert setup_ns(LIB, "ff_1", "D", 0.0, 2.0) == pytest.approx(0.60)


@pytest.mark.parametrize("cell, pin", [("ff_9", "D"), ("ff_1", "Q")])
def test_missing_cell_or_pin_fails(cell, pin):
    with pytest.raises(LibertyError):
        setup_ns(LIB, cell, pin, 0.5, 1.0)


def test_garbled_table_fails():
    with pytest.raises(LibertyError, match="holds 3 values"):
        setup_ns(LIB, "ff_garbled", "D", 0.5, 1.0)


def test_slew_outside_the_table_fails():
    with pytest.raises(LibertyError, match="outside"):
        setup_ns(LIB, "ff_1", "D", 0.5, 3.0)
