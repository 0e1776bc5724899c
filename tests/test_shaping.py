import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.shaping import analytic, ramp_quench, rebuild

STEP = 1e-12


def two_sided(rise_rate, fall_rate, peak_time=3e-9, stop=8e-9):
    t = np.arange(0.0, stop, STEP)
    log = np.where(t < peak_time, rise_rate * (t - peak_time), -fall_rate * (t - peak_time))
    return t, np.exp(log)


def test_no_ramp_leaves_the_envelope():
    t, env = two_sided(2e9, 3e9)
    assert np.array_equal(ramp_quench(t, env, 0.0), env)


@pytest.mark.parametrize("rise_rate,fall_rate", [(2e9, 3e9), (3e9, 2e9)])
def test_ramp_lowers_a_sharp_peak_by_its_known_amount(rise_rate, fall_rate):
    t, env = two_sided(rise_rate, fall_rate)
    ramp = 0.6e-9
    shaped = ramp_quench(t, env, ramp)
    assert math.log(shaped.max()) == pytest.approx(-rise_rate * fall_rate * ramp / (2 * (rise_rate + fall_rate)), rel=0.02)

    # the peak moves into the slower side, and the skirts stay as they were
    moved = t[np.argmax(shaped)] - 3e-9
    assert moved == pytest.approx(ramp * (rise_rate - fall_rate) / (2 * (rise_rate + fall_rate)), abs=2e-12)
    far = np.abs(t - 3e-9) > ramp
    assert np.allclose(shaped[far], env[far])


def test_ramp_leaves_a_straight_log_envelope():
    t = np.arange(0.0, 4e-9, STEP)
    env = np.exp(1e9 * t)
    shaped = ramp_quench(t, env, 0.5e-9)
    assert np.allclose(shaped[:-600], env[:-600], rtol=1e-6)


def test_analytic_round_trip():
    t, env = two_sided(2e9, 3e9)
    value = env * np.cos(2 * np.pi * 4e9 * t)
    grid, magnitude, phase = analytic(t, value, STEP)
    middle = slice(1000, grid.size - 1000)
    assert np.allclose(rebuild(magnitude, phase)[middle], value[middle], atol=1e-6)
    assert magnitude.max() == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("case", ["nan", "negative ramp", "uneven", "zero", "short"])
def test_ramp_fails_on_bad_input(case):
    t, env = two_sided(2e9, 3e9)
    ramp = 0.5e-9
    if case == "nan":
        env[10] = np.nan
    elif case == "negative ramp":
        ramp = -0.1e-9
    elif case == "uneven":
        t = t.copy()
        t[5:] += 0.5e-12
    elif case == "zero":
        env = np.zeros_like(env)
    else:
        t, env = t[:2], env[:2]
    with pytest.raises(MeasurementError):
        ramp_quench(t, env, ramp)


def test_rebuild_fails_on_unequal_lengths():
    with pytest.raises(MeasurementError):
        rebuild(np.ones(5), np.zeros(4))
