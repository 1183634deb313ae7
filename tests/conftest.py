import pytest

# pytest.approx allows 1e-12 absolute by default, which lets any figure in seconds, farads or coulombs pass, so the
# project's tests compare relatively unless a test names its own abs
_approx = pytest.approx


def _relative_approx(expected, rel=None, abs=None, nan_ok=False):
    return _approx(expected, rel=1e-6 if rel is None else rel, abs=0.0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = _relative_approx
