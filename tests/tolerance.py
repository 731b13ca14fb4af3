"""Float comparison for tests, relative only unless a test names an absolute bound."""

import pytest


def close(expected, rel=1e-9, absolute=0.0):
    """pytest.approx without its default absolute tolerance of 1e-12.

    That default is a whole picofarad or picosecond, so on values in farads or seconds it lets
    nearly anything through. A test that means an absolute bound (a time step, a bisection
    resolution, a node at 0 V) passes it as absolute.
    """
    return pytest.approx(expected, rel=rel, abs=absolute)
