import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import functools

import pytest

# pytest.approx keeps an absolute tolerance of 1e-12 beside any relative one, which passes every
# capacitance under a picofarad and every time under a picosecond: the tests compare with none
# unless they give one.
if not getattr(pytest.approx, "euclay_abs_zero", False):
    _approx = pytest.approx

    @functools.wraps(_approx)
    def approx(expected, rel=None, abs=0.0, nan_ok=False):
        return _approx(expected, rel=1e-6 if rel is None else rel, abs=abs, nan_ok=nan_ok)

    approx.euclay_abs_zero = True
    pytest.approx = approx
