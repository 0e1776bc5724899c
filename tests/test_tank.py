import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.tank import coupling_time, parallel_tank, resonance, ring_fit

L = 1.5e-9


def ringing(capacitance, resistance, amplitude=0.3, stop=3e-9, step=1e-12):
    w0 = 1 / math.sqrt(L * capacitance)
    alpha = 1 / (2 * resistance * capacitance)
    wd = math.sqrt(w0 ** 2 - alpha ** 2)
    t = np.arange(0.0, stop, step)
    return t, amplitude * np.exp(-alpha * t) * np.sin(wd * t), alpha, wd / (2 * math.pi)


def test_ring_fit_known_tank():
    t, v, alpha, fd = ringing(1.1e-12, 300.0)
    ring = ring_fit(t, v, 0.5e-9, 2.5e-9)
    assert ring.alpha == pytest.approx(alpha, rel=0.01)
    assert ring.frequency == pytest.approx(fd, rel=0.002)
    assert ring.amplitude == pytest.approx(0.3 * math.exp(-alpha * 0.5e-9), rel=0.02)
    capacitance, resistance = parallel_tank(ring, L)
    assert capacitance == pytest.approx(1.1e-12, rel=0.005)
    assert resistance == pytest.approx(300.0, rel=0.02)


def test_ring_fit_growth_has_negative_rate():
    t = np.arange(0.0, 3e-9, 1e-12)
    v = 1e-3 * np.exp(1e9 * t) * np.sin(2 * math.pi * 4e9 * t)
    ring = ring_fit(t, v, 0.5e-9, 2.5e-9)
    assert ring.alpha == pytest.approx(-1e9, rel=0.02)
    with pytest.raises(MeasurementError):
        parallel_tank(ring, L)


def test_ring_fit_fails_outside_trace_and_on_garbage():
    t, v, _, _ = ringing(1e-12, 300.0)
    with pytest.raises(MeasurementError):
        ring_fit(t, v, 2e-9, 4e-9)
    with pytest.raises(MeasurementError):
        ring_fit(t, np.zeros_like(t), 0.5e-9, 2.5e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        ring_fit(t, bad, 0.5e-9, 2.5e-9)


def admittance_sweep(capacitance, conductance, f):
    w = 2 * math.pi * f
    z = 1 / (conductance + 1j * w * capacitance + 1 / (1j * w * L))
    return z.real, z.imag


@pytest.mark.parametrize("conductance", [3e-3, -4e-3])
def test_resonance_of_parallel_tank(conductance):
    f = np.arange(3.0e9, 5.0e9, 10e6)
    f0, g0 = resonance(f, *admittance_sweep(1.0e-12, conductance, f))
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(L * 1.0e-12)), rel=1e-4)
    assert g0 == pytest.approx(conductance, rel=1e-6)


def test_resonance_fails_without_a_turn_or_on_garbage():
    f = np.arange(5.0e9, 6.0e9, 10e6)
    with pytest.raises(MeasurementError):
        resonance(f, *admittance_sweep(1.0e-12, 3e-3, f))
    f = np.arange(3.0e9, 5.0e9, 10e6)
    real, imag = admittance_sweep(1.0e-12, 3e-3, f)
    with pytest.raises(MeasurementError):
        resonance(f[::-1], real, imag)
    with pytest.raises(MeasurementError):
        resonance(f[:-1], real, imag)


def test_coupling_time_inverts_high_pass():
    tau = 12.5e-12
    w = 2 * math.pi * 4e9
    gain = w * tau / math.sqrt(1 + (w * tau) ** 2)
    assert coupling_time(4e9, gain) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(MeasurementError):
        coupling_time(4e9, 1.2)


def lossy_coil_sweep(capacitance, conductance, series, f):
    """A tank whose coil carries its loss in series, so the real admittance falls with frequency."""
    w = 2 * math.pi * f
    y = conductance + 1j * w * capacitance + 1 / (series + 1j * w * L)
    return (1 / y).real, (1 / y).imag


@pytest.mark.parametrize("series,conductance", [(1.9, 1e-3), (3.8, -2e-3), (0.9, 0.0)])
def test_resonance_with_a_frequency_dependent_loss(series, conductance):
    # Im Y = 0 where r^2 + w^2 L^2 = L/C, and there Re Y = G + r C / L
    capacitance = 1.0e-12
    f = np.arange(3.0e9, 5.0e9, 10e6)
    real, imag = lossy_coil_sweep(capacitance, conductance, series, f)
    f0, g0 = resonance(f, real, imag)
    assert f0 == pytest.approx(math.sqrt(1 / (L * capacitance) - (series / L) ** 2) / (2 * math.pi), rel=1e-5)
    assert g0 == pytest.approx(conductance + series * capacitance / L, rel=1e-5)

    # the real part moves by a share of a percent between sweep points, so a wrong point shows
    y = 1 / (real + 1j * imag)
    i = int(np.searchsorted(f, f0)) - 1
    assert min(abs(y.real[i] - g0), abs(y.real[i + 1] - g0)) > 50 * 1e-5 * abs(g0)
