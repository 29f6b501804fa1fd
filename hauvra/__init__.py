"""Hauvra product code: driving ngspice, the threshold bisection, the trim search and the ramp analysis."""
