# Test settings
import pytest

_approx = pytest.approx


# make approx relative unless a test gives an absolute tolerance
# pytest's default absolute tolerance of 1e-12 would pass any time below a picosecond or any charge
# in coulombs, so a factor of 2 in a measurement would go unseen.
def _relative_approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0.0
        if rel is None:
            rel = 1e-6
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _relative_approx
