import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.envelope import edge_times, envelope

LN9 = math.log(9)
STEP = 1e-12
T_PEAK = 5e-9


def exp_env(t, a_r, a_f):
    u = t - T_PEAK
    return np.where(u < 0, np.exp(a_r * np.minimum(u, 0)), np.exp(-a_f * np.maximum(u, 0)))


RATES = [(1 / 0.3e-9, 1 / 0.6e-9), (1 / 0.6e-9, 1 / 0.3e-9)]  # and swapped


@pytest.mark.parametrize("a_r,a_f", RATES)
def test_edge_times_exact_envelope(a_r, a_f):
    t = np.arange(0.0, 12e-9, STEP)
    e = edge_times(t, 0.4 * exp_env(t, a_r, a_f))
    assert e.t_r == pytest.approx(LN9 / a_r, rel=0.002)
    assert e.t_f == pytest.approx(LN9 / a_f, rel=0.002)
    assert e.ratio == pytest.approx(a_f / a_r, rel=0.004)
    # for a pure exponential the 10-90 % times equal ln(9)/rate
    assert e.rise_10_90 == pytest.approx(LN9 / a_r, rel=0.002)
    assert e.fall_90_10 == pytest.approx(LN9 / a_f, rel=0.002)
    assert e.peak == pytest.approx(0.4)
    assert e.t_peak == pytest.approx(T_PEAK, abs=STEP)


@pytest.mark.parametrize("a_r,a_f", RATES)
def test_edge_times_of_hilbert_envelope_of_burst(a_r, a_f):
    t = np.arange(0.0, 12e-9, 2e-12)
    v = 0.3 * exp_env(t, a_r, a_f) * np.cos(2 * np.pi * 3993.6e6 * t + 0.7)
    te, env = envelope(t, v, step=1e-12)
    assert te[1] - te[0] == pytest.approx(1e-12)
    e = edge_times(te, env)
    assert e.t_r == pytest.approx(LN9 / a_r, rel=0.02)
    assert e.t_f == pytest.approx(LN9 / a_f, rel=0.02)
    assert e.ratio == pytest.approx(a_f / a_r, rel=0.04)
    assert e.t_peak == pytest.approx(T_PEAK, abs=0.1e-9)
    assert e.peak == pytest.approx(0.3, rel=0.03)


def test_edge_times_fails_without_10_percent_on_each_side():
    t = np.arange(0.0, 12e-9, STEP)
    env = exp_env(t, 1 / 0.3e-9, 1 / 0.6e-9)
    with pytest.raises(MeasurementError, match="before"):
        edge_times(t[t > 4.5e-9], env[t > 4.5e-9])
    with pytest.raises(MeasurementError, match="after"):
        edge_times(t[t < 6e-9], env[t < 6e-9])


def test_edge_times_fails_with_too_few_samples():
    t = np.arange(0.0, 12e-9, 0.2e-9)  # 10..50 % lasts 0.48 ns on the rise: 2-3 samples
    with pytest.raises(MeasurementError, match="samples"):
        edge_times(t, exp_env(t, 1 / 0.3e-9, 1 / 0.1e-9))
