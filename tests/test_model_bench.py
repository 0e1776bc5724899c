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


def test_model_and_model_step_share_their_constants(model):
    from kanrise import resonator
    from test_benches import load_script

    step = load_script("model_step")
    assert model.OSDI == step.OSDI == resonator.OSDI
    assert (model.PRBS_STEP, model.PRBS_TRTOL) == (step.PRBS_STEP, step.PRBS_TRTOL) == (50e-12, 0.15)


def fake_model(model, share):
    """A model of 3494.4 MHz whose pulses are known at every code: FINE 3 on the channel, and TAIL 2
    with half its differential tank peak under the bound and its t_r nearest t_f."""
    fake = model.Model.__new__(model.Model)
    fake.tank_share = share
    fake.cache = {}
    for fine in range(8):
        for tail, (vpp, half, rise) in enumerate([(0.195, 0.185, 1.36), (0.226, 0.200, 1.27), (0.260, 0.231, 1.15),
                                                   (0.300, 0.270, 0.96)]):
            fake.cache[(fine, tail)] = {"fc": 3494.4e6 / math.sqrt(1 + 0.024 * (fine - 3)), "vpp": vpp,
                                        "tank_half": half, "t_r": rise * 1e-9, "t_f": 1.06e-9}
    return fake


def test_model_trim_holds_the_tank_peak_the_transistors_see(model):
    from kanrise.pulse import TAIL_UNITS
    from kanrise.trim import production_trim

    # half the differential peak alone keeps TAIL 2; scaled as the block pulse's nodes were, 262 mV is over 250
    bare, scaled = fake_model(model, 1.0), fake_model(model, 1.134)
    assert scaled.single(3, 2)["tank_peak"] == pytest.approx(0.262, abs=1e-3)
    assert scaled.cache[(3, 2)]["tank_half"] == 0.231 and "tank_peak" not in scaled.cache[(3, 2)]
    assert production_trim(bare.single, 3494.4e6, (3, 1), TAIL_UNITS[1])[:3] == (3, 2, True)
    assert production_trim(scaled.single, 3494.4e6, (3, 1), TAIL_UNITS[1])[:3] == (3, 1, True)
