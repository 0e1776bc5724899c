import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.symbols import classify, off_on_db, peak_to_peak, rail_droop, rail_rise, startup_time, window_energy


def test_window_energy_sine_and_cut_window():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = 0.25 * np.sin(2 * np.pi * 4e9 * t)
    # 40 whole periods in 10 ns: A^2/2 * T / R
    assert window_energy(t, v, 5e-9, 15e-9) == pytest.approx(0.25 ** 2 / 2 * 10e-9 / 100, rel=1e-4)
    assert window_energy(t, v, 5e-9, 15e-9, load=50.0) == pytest.approx(0.25 ** 2 / 2 * 10e-9 / 50, rel=1e-4)
    # constant, window cut between coarse samples
    tc = np.arange(0.0, 10.0)
    assert window_energy(tc, np.full(10, 2.0), 1.25, 3.5, load=4.0) == pytest.approx(2.25)
    with pytest.raises(MeasurementError):
        window_energy(tc, np.full(10, 2.0), 3.5, 1.25)
    with pytest.raises(MeasurementError):
        window_energy(tc, np.full(10, 2.0), 5.0, 12.0)


def test_peak_to_peak():
    t = np.arange(0.0, 10.0)
    v = np.array([0, 5, 0.1, -0.2, 0.3, -0.1, 0, 0, -9, 0], dtype=float)
    assert peak_to_peak(t, v, 2.0, 6.0) == pytest.approx(0.5)
    assert peak_to_peak(t, v, 1.5, 6.0) == pytest.approx(2.55 + 0.2)  # interpolated endpoint 2.55


def test_classify_all_good():
    assert classify([1.0, 1.1, 0.9], [0.3, 0.3, 0.3], [1e-4, 5e-4]) == (0, [])


def test_classify_dead_oscillator_counts_every_on_symbol():
    n, wrong = classify([1e-15] * 5, [0.05] * 5, [0.0] * 5)
    assert n == 5
    assert [w[:2] for w in wrong] == [("on", i) for i in range(5)]
    assert all("vpp" in w[2] for w in wrong)


def test_classify_leaking_off_symbol_and_weak_on_symbol():
    on = [1.0, 1.0, 0.49, 1.2, 0.51]  # median 1.0: 0.49 wrong, 0.51 fine
    vpp = [0.3, 0.119, 0.3, 0.3, 0.3]  # index 1 below 120 mV
    off = [1e-3, 1.01e-3, 1e-5]       # limit 1e-3: index 1 leaks, 1e-3 is not above it
    n, wrong = classify(on, vpp, off)
    assert n == 3
    assert [w[:2] for w in wrong] == [("on", 1), ("on", 2), ("off", 1)]
    assert "vpp" in wrong[0][2] and "energy" in wrong[1][2]
    # stricter leak limit catches the 1e-3 off-symbol as well
    assert classify(on, vpp, off, off_db=-40.0)[0] == 4


def test_classify_fails_on_empty_or_mismatched():
    with pytest.raises(MeasurementError):
        classify([], [], [1.0])
    with pytest.raises(MeasurementError):
        classify([1.0, 1.0], [0.3], [])


def test_startup_time_ramp():
    t = np.arange(0.0, 20e-9, 10e-12)
    t0, k = 2e-9, 0.01 / 1e-9  # 10 mV/ns after t0: 30 mV reached at t0 + 3 ns
    for sign in (1, -1):
        v = sign * k * np.clip(t - t0, 0, None)
        v[t < 0.5e-9] = 0.5  # a big value before the edge must be ignored
        assert startup_time(t, v, 1e-9, 15e-9) == pytest.approx(t0 + 3e-9 - 1e-9, abs=1e-15)
    assert startup_time(t, v, 1e-9, 4.9e-9) is None
    assert startup_time(t, v, 1e-9, 15e-9, level=0.2) is None


def test_startup_time_growing_burst():
    t = np.arange(0.0, 20e-9, 1e-12)
    edge, tau, f0 = 1e-9, 1e-9, 4e9
    env = 1e-3 * np.exp((t - edge) / tau)
    v = env * np.sin(2 * np.pi * f0 * (t - edge) + np.pi / 2) * (t > edge)
    got = startup_time(t, v, edge, 15e-9)
    expect = tau * np.log(30)  # envelope reaches 30 mV; a crest lies within half a period
    assert expect - 1e-12 <= got <= expect + 0.5 / f0 + 1e-12
    # fine reference: first sample at or above 30 mV
    assert got == pytest.approx(t[np.argmax((np.abs(v) >= 0.03) & (t > edge))] - edge, abs=1.1e-12)


def test_off_on_db():
    assert off_on_db(1e-15, 1e-12) == pytest.approx(-30.0)
    assert off_on_db(2e-12, 1e-12) == pytest.approx(10 * np.log10(2))
    assert off_on_db(0.0, 1e-12) == -np.inf
    with pytest.raises(MeasurementError):
        off_on_db(1e-15, 0.0)
    with pytest.raises(MeasurementError):
        off_on_db(1e-15, -1e-12)


def test_rail_droop_and_rise_of_a_known_dip():
    t = np.arange(0.0, 100e-9, 10e-12)
    dip = 0.025 * np.exp(-(((t - 5e-9) / 1e-9) ** 2))
    ring = 0.008 * np.exp(-(((t - 60e-9) / 1e-9) ** 2))
    rail = 1.2 - dip + ring
    assert rail_droop(t, rail, 1.2, 0.0, 50e-9) == pytest.approx(0.025, abs=1e-6)
    assert rail_rise(t, rail, 1.2, 0.0, 99e-9) == pytest.approx(0.008, abs=1e-6)

    # swapped sign: the dip becomes a rise and the window never falls below the supply
    assert rail_rise(t, 1.2 + dip, 1.2, 0.0, 50e-9) == pytest.approx(0.025, abs=1e-6)
    assert rail_droop(t, 1.2 + dip, 1.2, 0.0, 50e-9) == pytest.approx(0.0, abs=1e-6)
    assert rail_droop(t, rail, 1.08, 0.0, 50e-9) == pytest.approx(0.025 - 0.12, abs=1e-6)
    with pytest.raises(MeasurementError):
        rail_droop(t, rail[:-1], 1.2, 0.0, 50e-9)
    with pytest.raises(MeasurementError):
        rail_rise(t, rail, 1.2, 50e-9, 150e-9)
