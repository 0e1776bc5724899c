import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.spectrum import (energy_spectrum, fcc_indoor_mask_dbm_mhz, prbs7, psd_dbm_mhz,
                              sidelobe_rejection, welch_psd)

STEP = 1e-12
PERIOD = 100e-9
TRAIN_STEP = 10e-12
CHANNELS = [3494.4e6, 3993.6e6, 4492.8e6]

# first sidelobe of sinc^2 at x = 1.4303, and its level for sinc^2 and sinc^4
SINC_LOBE_X = 1.4303
RECT_LOBE_DB = 13.26
TRI_LOBE_DB = 26.52


def burst(f0, T, shape, start=1e-9, t=None):
    """Carrier f0 under a triangular (base T) or rectangular (length T) envelope from start."""
    if t is None:
        t = np.arange(0.0, T + 2 * start, STEP)
    u = t - start
    if shape == "tri":
        env = np.clip(1.0 - np.abs(u - T / 2) / (T / 2), 0.0, None)
    else:
        env = ((u >= 0) & (u < T)).astype(float)
    return t, env * np.cos(2 * np.pi * f0 * (u - T / 2))


def train(f0, T, offset):
    slot = burst(f0, T, "tri", offset, np.arange(round(PERIOD / TRAIN_STEP)) * TRAIN_STEP)[1]
    v = (np.array(prbs7())[:, None] * slot[None, :]).ravel()
    return np.arange(v.size) * TRAIN_STEP, v


def gaussian(f, centre, width):
    return np.exp(-((f - centre) / width) ** 2)


# single pulses

@pytest.mark.parametrize("shape,T,lobe,null,f0",
                         [("tri", 4e-9, TRI_LOBE_DB, 2, f0) for f0 in CHANNELS + [8e9]]
                         + [("rect", 10e-9, RECT_LOBE_DB, 1, f0) for f0 in CHANNELS])
def test_burst_first_sidelobe(shape, T, lobe, null, f0):
    # first nulls at f0 -+ 2/T for a triangle of base T, -+ 1/T for a rectangle of length T
    f, d = energy_spectrum(*burst(f0, T, shape))
    s = sidelobe_rejection(f, d)
    assert s.rejection_db == pytest.approx(lobe, abs=0.3)
    assert (s.low_rule, s.high_rule) == ("minimum", "minimum")
    assert s.f_low_minimum == pytest.approx(f0 - null / T, abs=3e6)
    assert s.f_high_minimum == pytest.approx(f0 + null / T, abs=3e6)
    if shape == "tri":
        assert abs(s.worst_frequency - f0) == pytest.approx(2 * SINC_LOBE_X / T, abs=10e6)


@pytest.mark.parametrize("f0", [3993.6e6, 6e9])
def test_two_sided_exponential_has_no_minimum(f0):
    # exp(-|t|/tau) gives a squared Lorentzian 1/(1+x^2)^2, -10 dB at x^2 = sqrt(10) - 1
    tau = 2e-9
    t = np.arange(-20 * tau, 20 * tau, STEP)
    f, d = energy_spectrum(t, np.exp(-np.abs(t) / tau) * np.cos(2 * np.pi * f0 * t))
    s = sidelobe_rejection(f, d)
    x = math.sqrt(math.sqrt(10) - 1)
    bandwidth = 2 * x / (2 * math.pi * tau)
    assert (s.low_rule, s.high_rule) == ("bandwidth", "bandwidth")
    assert s.f_low_minimum is None and s.f_high_minimum is None
    assert s.rejection_db == pytest.approx(20 * math.log10(1 + 4 * x * x), abs=0.02)
    assert abs(s.worst_frequency - f0) == pytest.approx(bandwidth, rel=0.01)


@pytest.mark.parametrize("resolution", [1e6, 10e6])
def test_lorentzian_spectrum_takes_one_bandwidth(resolution):
    # -10 dB at x = 3, one bandwidth out is x = 6
    width = 100e6
    f = np.arange(0.0, 12e9, resolution)
    s = sidelobe_rejection(f, 1 / (1 + ((f - 5e9) / width) ** 2))
    assert (s.low_rule, s.high_rule) == ("bandwidth", "bandwidth")
    assert s.rejection_db == pytest.approx(10 * math.log10(37), abs=0.03)
    assert abs(s.worst_frequency - 5e9) == pytest.approx(6 * width, rel=0.02)


# noise and wiggles

def test_lorentzian_with_welch_noise_finds_no_minimum():
    f = np.arange(0.0, 12e9, 10e6)
    d = 1 / (1 + ((f - 5e9) / 100e6) ** 2)
    noise = 1 + 0.05 * np.random.default_rng(3).standard_normal(f.size)
    s = sidelobe_rejection(f, d * noise)
    assert (s.low_rule, s.high_rule) == ("bandwidth", "bandwidth")
    assert s.rejection_db == pytest.approx(10 * math.log10(37), abs=0.5)


def test_lorentzian_with_a_short_welch_estimate_finds_no_minimum():
    # 25 averages a bin leave 20 % scatter, which fakes valleys unless smoothed
    f = np.arange(0.0, 12e9, 10e6)
    d = 1 / (1 + ((f - 5e9) / 100e6) ** 2)
    for seed in range(5):
        noise = np.random.default_rng(seed).chisquare(50, f.size) / 50
        s = sidelobe_rejection(f, d * noise)
        assert (s.low_rule, s.high_rule) == ("bandwidth", "bandwidth")
        assert s.rejection_db == pytest.approx(10 * math.log10(37), abs=1.5)


@pytest.mark.parametrize("ripple_db,rule", [(1.0, "bandwidth"), (2.5, "minimum")])
def test_ripple_on_the_skirt_against_prominence(ripple_db, rule):
    # a +-1 dB ripple never rises 3 dB on the falling skirt, a +-2.5 dB ripple does
    f = np.arange(0.0, 12e9, 1e6)
    x = (f - 5e9) / 100e6
    ripple = np.where(np.abs(x) > 4, ripple_db * np.sin(2 * np.pi * (np.abs(x) - 4) / 4), 0.0)
    s = sidelobe_rejection(f, 10 ** (ripple / 10) / (1 + x * x))
    assert (s.low_rule, s.high_rule) == (rule, rule)


@pytest.mark.parametrize("mirror", [False, True])
def test_distant_minimum_falls_back_to_one_bandwidth(mirror):
    # a Lorentzian lobe whose skirt dips only 3.5 bandwidths out, on one side: the shoulder
    # before the dip is no main lobe, so that side takes the bandwidth rule
    f = np.arange(0.0, 12e9, 1e6)
    x = (f - 5e9) / 100e6 * (-1 if mirror else 1)
    notch = 1 - 0.9 * np.exp(-(((x - 21) / 1.5) ** 2))
    s = sidelobe_rejection(f, notch / (1 + x * x))
    assert (s.low_rule, s.high_rule) == ("bandwidth", "bandwidth")
    assert s.rejection_db == pytest.approx(10 * math.log10(37), abs=0.05)


@pytest.mark.parametrize("low,high", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_unequal_sidelobes_give_the_worse_side(low, high):
    f = np.arange(0.0, 12e9, 1e6)
    d = gaussian(f, 5e9, 0.3e9) + low * gaussian(f, 3.8e9, 0.2e9) + high * gaussian(f, 6.2e9, 0.2e9)
    s = sidelobe_rejection(f, d)
    assert (s.low_rule, s.high_rule) == ("minimum", "minimum")
    assert 4.0e9 < s.f_low_minimum < 4.6e9 and 5.4e9 < s.f_high_minimum < 6.0e9
    assert s.rejection_db == pytest.approx(20.0, abs=0.05)
    assert s.worst_frequency == pytest.approx(3.8e9 if low > high else 6.2e9, abs=5e6)


@pytest.mark.parametrize("mirror", [False, True])
def test_one_side_by_minimum_the_other_by_bandwidth(mirror):
    # Lorentzian main lobe (1/37 at one bandwidth of 300 MHz) and a bump of 0.05 at 600 MHz on one side
    f = np.arange(0.0, 12e9, 1e6)
    offset = (5e9 - f) if mirror else (f - 5e9)
    d = 1 / (1 + (offset / 50e6) ** 2) + 0.05 * gaussian(offset, 0.6e9, 0.1e9)
    s = sidelobe_rejection(f, d)
    rules = ("minimum", "bandwidth") if mirror else ("bandwidth", "minimum")
    assert (s.low_rule, s.high_rule) == rules
    minimum = s.f_low_minimum if mirror else s.f_high_minimum
    assert minimum == pytest.approx(5e9 + (-1 if mirror else 1) * 0.4e9, abs=0.1e9)
    assert (s.f_high_minimum if mirror else s.f_low_minimum) is None
    assert s.rejection_db == pytest.approx(-10 * math.log10(0.05 + 1 / 145), abs=0.05)
    assert s.worst_frequency == pytest.approx(4.4e9 if mirror else 5.6e9, abs=5e6)


# pulse trains

@pytest.mark.parametrize("f0,T", [(3993.6e6, 4e-9), (3494.4e6, 2e-9)])
def test_welch_train_matches_single_pulse(f0, T):
    single = sidelobe_rejection(*energy_spectrum(*burst(f0, T, "tri")))
    f, psd = welch_psd(*train(f0, T, 27e-9))
    assert f[1] - f[0] == pytest.approx(10e6)
    s = sidelobe_rejection(f, psd)
    assert (s.low_rule, s.high_rule) == ("minimum", "minimum")
    assert s.rejection_db == pytest.approx(single.rejection_db, abs=0.3)
    assert s.f_low_minimum == pytest.approx(single.f_low_minimum, abs=20e6)
    assert s.f_high_minimum == pytest.approx(single.f_high_minimum, abs=20e6)
    noisy = psd * (1 + 0.05 * np.random.default_rng(7).standard_normal(psd.size))
    s = sidelobe_rejection(f, noisy)
    assert (s.low_rule, s.high_rule) == ("minimum", "minimum")
    assert s.rejection_db == pytest.approx(single.rejection_db, abs=0.5)


@pytest.mark.parametrize("offset", [2e-9, 27e-9, 60e-9])
def test_welch_level_of_a_prbs_train(offset):
    # 64 pulses in 127 slots: the PSD is 64/127 of one pulse's energy density per period
    f0, T = 3993.6e6, 4e-9
    fe, energy = energy_spectrum(*burst(f0, T, "tri"))
    f, psd = welch_psd(*train(f0, T, offset))
    assert np.allclose(f[:5], np.arange(5) * 10e6)
    near = np.abs(f - f0) < 200e6
    expected = np.interp(f[near], fe, energy) * 64 / 127 / PERIOD
    assert 10 * math.log10(psd[near].sum() / expected.sum()) == pytest.approx(0.0, abs=0.1)


def test_welch_fails_on_short_or_bad_traces():
    t, v = train(3993.6e6, 4e-9, 27e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        welch_psd(t[:35000], v[:35000])
    welch_psd(t[:40000], v[:40000])
    with pytest.raises(MeasurementError, match="whole number"):
        welch_psd(t, v, segment=100.5e-9, step=1e-9)
    with pytest.raises(MeasurementError):
        welch_psd(t, v[:-1])
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(MeasurementError):
        welch_psd(t, bad)
    with pytest.raises(MeasurementError):
        welch_psd(["0", "1e-9", "x"], [0.0, 1.0, 0.0])
    with pytest.raises(MeasurementError):
        welch_psd([], [])


# failures of the sidelobe rule

def lobe(f=None):
    f = np.arange(0.0, 12e9, 10e6) if f is None else f
    return f, gaussian(f, 5e9, 0.3e9) + 1e-2 * gaussian(f, 3.8e9, 0.2e9)


@pytest.mark.parametrize("case", ["empty", "mismatched", "nan", "inf", "negative", "zero", "garbled",
                                  "decreasing", "two_d"])
def test_sidelobe_rejection_fails_on_bad_input(case):
    f, d = lobe()
    if case == "empty":
        f, d = [], []
    elif case == "mismatched":
        d = d[:-1]
    elif case == "nan":
        d[300] = np.nan
    elif case == "inf":
        f[-1] = np.inf
    elif case == "negative":
        d[700] = -1e-9
    elif case == "zero":
        d = np.zeros_like(f)
    elif case == "garbled":
        d = ["0.1"] * (f.size - 1) + ["1,5"]
    elif case == "decreasing":
        f = f[::-1]
    elif case == "two_d":
        f, d = np.stack([f, f]), np.stack([d, d])
    with pytest.raises(MeasurementError):
        sidelobe_rejection(f, d)


@pytest.mark.parametrize("centre", [0.5e9, 11e9])
def test_sidelobe_rejection_fails_with_peak_outside_band(centre):
    f = np.arange(0.0, 14e9, 10e6)
    d = gaussian(f, centre, 0.2e9) + 1e-2 * gaussian(f, 5e9, 0.2e9)
    with pytest.raises(MeasurementError, match="outside"):
        sidelobe_rejection(f, d)


def test_sidelobe_rejection_fails_without_region_or_sidelobe():
    f = np.arange(0.95e9, 1.25e9, 1e6)
    with pytest.raises(MeasurementError, match="no sidelobe region"):
        sidelobe_rejection(f, gaussian(f, 1.1e9, 0.05e9))
    f = np.arange(0.0, 12e9, 10e6)
    with pytest.raises(MeasurementError, match="dB down"):
        sidelobe_rejection(f, np.clip(1 - np.abs(f - 5e9) / 0.5e9, 0.0, None))
    with pytest.raises(MeasurementError, match="edge"):
        sidelobe_rejection(f, 1 / (1 + ((f - 5e9) / 5e9) ** 2))


# sequence, mask and units

def test_prbs7_balance_period_and_taps():
    bits = prbs7()
    assert len(bits) == 127 and set(bits) == {0, 1}
    assert sum(bits) == 64
    long = prbs7(254 + 7)
    assert long[127:254] == bits
    assert all(long[n] == long[n - 7] ^ long[n - 6] for n in range(7, len(long)))
    runs = "".join(map(str, bits + bits))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs
    other = prbs7(seed=0x01)
    assert other != bits and other in [bits[k:] + bits[:k] for k in range(127)]


@pytest.mark.parametrize("seed,length", [(0, 127), (128, 127), (1.5, 127), (0x7F, -1)])
def test_prbs7_fails_on_bad_arguments(seed, length):
    with pytest.raises(MeasurementError):
        prbs7(length, seed)


def test_fcc_indoor_mask_at_and_around_edges():
    points = {0.5e9: math.nan, 0.959e9: math.nan, 0.96e9: -75.3, 1.2e9: -75.3, 1.61e9: -75.3,
              1.611e9: -53.3, 1.99e9: -53.3, 1.991e9: -51.3, 3.0999e9: -51.3, 3.1e9: -51.3,
              3.1001e9: -41.3, 6e9: -41.3, 10.5999e9: -41.3, 10.6e9: -51.3, 10.601e9: -51.3, 20e9: -51.3}
    got = fcc_indoor_mask_dbm_mhz(list(points))
    assert got.shape == (len(points),)
    assert np.allclose(got, list(points.values()), equal_nan=True)
    assert fcc_indoor_mask_dbm_mhz(4e9) == -41.3
    with pytest.raises(MeasurementError):
        fcc_indoor_mask_dbm_mhz([4e9, np.nan])


def test_psd_dbm_mhz_by_hand():
    # 1e-13 V^2/Hz over 100 ohm is 1e-15 W/Hz, so 1e-9 W or -60 dBm in 1 MHz
    assert psd_dbm_mhz(1e-13) == pytest.approx(-60.0)
    assert psd_dbm_mhz(1e-13, resistance=50.0) == pytest.approx(-60.0 + 10 * math.log10(2))
    assert np.allclose(psd_dbm_mhz([1e-13, 4e-13, 1e-11]), [-60.0, -60.0 + 10 * math.log10(4), -40.0])
    assert psd_dbm_mhz(0.0) == -math.inf
    for bad in ([1e-13, -1e-15], [np.nan], ["1e-13x"]):
        with pytest.raises(MeasurementError):
            psd_dbm_mhz(bad)
    with pytest.raises(MeasurementError):
        psd_dbm_mhz(1e-13, resistance=0.0)
