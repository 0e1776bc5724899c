import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.waveform import crossings
from test_benches import load

VDD = 1.2


def trapezoid(time, start, stop, rise, fall, inverted=False):
    """0 to VDD at start and back at stop (50% points), with linear 0-100% ramps of rise/0.8 and fall/0.8."""
    up = np.clip((time - start) / (rise / 0.8) + 0.5, 0, 1)
    down = np.clip((time - stop) / (fall / 0.8) + 0.5, 0, 1)
    value = VDD * (up - down)
    return VDD - value if inverted else value


@pytest.fixture(scope="module")
def model():
    return load("model")


def test_edges_of_a_and_b(model):
    time = np.arange(0.0, 6e-9, 1e-12)
    a = trapezoid(time, 0.7e-9, 3.6e-9, 70e-12, 100e-12)
    b = trapezoid(time, 0.8e-9, 3.8e-9, 190e-12, 220e-12, inverted=True)
    edges = model.Edges(time, a, b, VDD)
    assert edges.a_rise == pytest.approx(0.7e-9, abs=1e-12)
    assert edges.a_fall == pytest.approx(3.6e-9, abs=1e-12)
    assert edges.a_rise_time == pytest.approx(70e-12, abs=1e-12)
    assert edges.a_fall_time == pytest.approx(100e-12, abs=1e-12)
    assert edges.b_fall == pytest.approx(0.8e-9, abs=1e-12)
    assert edges.b_rise_time == pytest.approx(220e-12, abs=1e-12)


def test_enable_pwl_keeps_the_edges_and_the_quench(model):
    time = np.arange(0.0, 6e-9, 1e-12)
    edges = model.Edges(time, trapezoid(time, 0.7e-9, 3.6e-9, 70e-12, 100e-12),
                        trapezoid(time, 0.8e-9, 3.8e-9, 190e-12, 220e-12, inverted=True), VDD)
    edges.quench = 150e-12
    points = np.array(edges.pwl([10e-9, 110e-9]).split(), dtype=float).reshape(-1, 2)
    grid = np.arange(0.0, 120e-9, 1e-12)
    enable = np.interp(grid, points[:, 0], points[:, 1])
    for rising, expected in ((True, [10e-9, 110e-9]), (False, [13.05e-9, 113.05e-9])):
        middle = crossings(grid, enable, VDD / 2, rising)
        assert middle == pytest.approx(expected, abs=1e-12)
        low, high = (crossings(grid, enable, level * VDD, rising) for level in (0.1, 0.9))
        assert np.abs(high - low) == pytest.approx([70e-12 if rising else 100e-12] * 2, abs=1e-12)


def test_edges_fail_on_a_second_pulse_or_swapped_order(model):
    time = np.arange(0.0, 6e-9, 1e-12)
    a = trapezoid(time, 0.7e-9, 2.0e-9, 70e-12, 70e-12) + trapezoid(time, 3.0e-9, 4.0e-9, 70e-12, 70e-12)
    b = trapezoid(time, 0.8e-9, 3.8e-9, 190e-12, 220e-12, inverted=True)
    with pytest.raises(MeasurementError):
        model.Edges(time, a, b, VDD)
    with pytest.raises(MeasurementError):
        model.Edges(time, VDD - trapezoid(time, 0.7e-9, 3.6e-9, 70e-12, 100e-12), b, VDD)


def test_kick_amplitude_halfway_through_the_window(model):
    time = np.arange(0.0, 3e-9, 1e-12)
    rise = 0.5e-9
    growth = 2.5e9
    tank = np.where(time > rise, 10e-3 * np.exp(growth * (time - rise)) * np.sin(2 * np.pi * 4e9 * (time - rise)), 0)
    edges = model.Edges.design(VDD)
    edges.a_rise = rise
    middle = rise + sum(model.KICK) / 2
    expected = 10e-3 * math.exp(growth * (middle - rise))
    assert model.kick_amplitude(time, tank, edges) == pytest.approx(expected, rel=0.03)
