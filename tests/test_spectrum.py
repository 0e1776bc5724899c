import numpy as np
import pytest
from scipy.optimize import brentq

from kanrise import MeasurementError
from kanrise.spectrum import band_edges, energy_spectrum

STEP = 1e-12


def burst(f0, T, shape):
    """Carrier f0 under a triangular (base T) or rectangular (length T) envelope."""
    t = np.arange(0.0, T + 2e-9, STEP)
    u = t - 1e-9
    if shape == "tri":
        env = np.clip(1.0 - np.abs(u - T / 2) / (T / 2), 0.0, None)
    else:
        env = ((u >= 0) & (u < T)).astype(float)
    return t, env * np.cos(2 * np.pi * f0 * (u - T / 2))


def tri_bandwidth(T):
    x = brentq(lambda x: np.sinc(x) - 0.1 ** 0.25, 0.1, 0.99)  # sinc^4(x) = -10 dB
    return 4 * x / T


@pytest.mark.parametrize("f0", [3993.6e6, 3494.4e6 + 7.3e6, 4492.8e6, 5.2e9])
@pytest.mark.parametrize("T", [2e-9, 4e-9])
def test_triangular_bandwidth_and_centre(f0, T):
    t, v = burst(f0, T, "tri")
    f, d = energy_spectrum(t, v)
    assert f[1] - f[0] <= 1e6
    b = band_edges(f, d)
    assert abs(b.centre - f0) < 2e6
    assert abs(b.f_peak - f0) < 2e6
    assert b.bandwidth == pytest.approx(tri_bandwidth(T), rel=0.01)
    assert b.f_low < f0 < b.f_high
    assert b.f_high - b.f_low == pytest.approx(b.bandwidth)


def test_parseval_one_sided():
    t, v = burst(3993.6e6, 4e-9, "tri")
    f, d = energy_spectrum(t, v, resolution=2e6)
    assert f[1] - f[0] <= 2e6
    assert np.sum(d) * (f[1] - f[0]) == pytest.approx(np.trapezoid(v * v, t), rel=1e-3)


def test_band_edges_interpolates_in_db_asymmetric():
    f = np.arange(0.0, 21.0)
    db = np.where(f < 8, -2.0 * (8 - f), -4.0 * (f - 8))  # -10 dB at 3 and 10.5
    b = band_edges(f, 10 ** (db / 10))
    assert b.f_low == pytest.approx(3.0)
    assert b.f_high == pytest.approx(10.5)
    assert b.centre == pytest.approx(6.75)
    assert b.bandwidth == pytest.approx(7.5)
    assert b.f_peak == 8.0
    b6 = band_edges(f, 10 ** (db / 10), level_db=-6.0)
    assert (b6.f_low, b6.f_high) == pytest.approx((5.0, 9.5))


def test_band_edges_fails_when_edge_outside():
    f = np.arange(0.0, 21.0)
    db = np.where(f < 8, -0.5 * (8 - f), -4.0 * (f - 8))  # lower side only reaches -4 dB
    with pytest.raises(MeasurementError, match="lower"):
        band_edges(f, 10 ** (db / 10))
    with pytest.raises(MeasurementError, match="upper"):
        band_edges(f, 10 ** (db[::-1] / 10))
