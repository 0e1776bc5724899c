import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from kanrise import MeasurementError
from window_budget import crossing


def test_rising_line():
    assert crossing([2.9e-9, 3.1e-9, 3.3e-9], [-1.0, 1.0, 3.0], 0.0) == pytest.approx(3.0e-9)


def test_falling_line_reads_the_same_time():
    assert crossing([2.9e-9, 3.1e-9, 3.3e-9], [600e6, 560e6, 520e6], 500e6) == pytest.approx(3.4e-9)


def test_nearest_pair_is_used():
    # a kink at the last point must not move a crossing between the first two
    assert crossing([1.0, 2.0, 3.0], [-1.0, 1.0, 10.0], 0.0) == pytest.approx(1.5)


def test_flat_figure_fails():
    with pytest.raises(MeasurementError):
        crossing([1.0, 2.0, 3.0], [1.0, 1.0, 1.0], 0.0)
