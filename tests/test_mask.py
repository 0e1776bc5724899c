import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kanrise import MeasurementError
from kanrise.spectrum import (band_edges, centred_mask_margin, comb_line_dbm, energy_spectrum, fcc_margin,
                              hrp_mask_margin, psd_dbm_mhz)

STEP = 1e-12
TOP = 12e9
CENTRE = 3993.6e6

# sinc^4(x) = -10 dB, the half-width of a triangular envelope's band in units of 2/T
TEN_DB_X = brentq(lambda x: np.sinc(x) - 0.1 ** 0.25, 0.1, 0.99)


def base(bandwidth):
    """Base of the triangular envelope whose spectrum is bandwidth wide at -10 dB."""
    return 4 * TEN_DB_X / bandwidth


def pulse(carrier, bandwidth, amplitude=0.2):
    """Carrier under a symmetric triangular envelope, crest at the envelope's peak, through the
    bench's energy_spectrum up to 12 GHz."""
    width = base(bandwidth)
    time = np.arange(0.0, width + 2e-9, STEP)
    offset = time - 1e-9
    envelope = np.clip(1.0 - np.abs(offset - width / 2) / (width / 2), 0.0, None)
    f, density = energy_spectrum(time, amplitude * envelope * np.cos(2 * np.pi * carrier * (offset - width / 2)))
    kept = f <= TOP
    return f[kept], density[kept]


def level_db(f, carrier, bandwidth):
    """Exact level of that pulse's spectrum under its peak: |V(f)| is the sum of the two
    sinc^2 images, both real and positive for a crest at the envelope's peak."""
    width = base(bandwidth)
    image = lambda x: np.sinc((x - carrier) * width / 2) ** 2 + np.sinc((x + carrier) * width / 2) ** 2
    return 20 * np.log10(image(f) / image(carrier))


def expected_margin(carrier, bandwidth, centre=CENTRE, shift=0.0):
    # the main lobe falls away from the carrier, so each side binds at the inner edge of a region
    edges = [(centre + side * offset, limit) for side in (-1, 1) for offset, limit in ((325e6, -10), (400e6, -18))]
    margins = [(limit - level_db(f - shift, carrier, bandwidth), f) for f, limit in edges]
    return min(margins)


@pytest.mark.parametrize("bandwidth,documented,binding", [(590e6, 2.53, 325e6), (620e6, 0.62, 400e6),
                                                          (556e6, 4.47, 325e6)])
def test_mask_margin_of_symmetric_triangles(bandwidth, documented, binding):
    margin = hrp_mask_margin(*pulse(CENTRE, bandwidth), CENTRE)
    assert margin.margin_db == pytest.approx(documented, abs=0.05)
    assert margin.margin_db == pytest.approx(expected_margin(CENTRE, bandwidth)[0], abs=0.002)
    assert abs(margin.frequency - CENTRE) == pytest.approx(binding, abs=1e3)


def test_mask_margin_tells_the_binding_regions_apart():
    narrow, wide = (hrp_mask_margin(*pulse(CENTRE, b), CENTRE).margin_db for b in (590e6, 620e6))
    assert narrow - wide == pytest.approx(2.53 - 0.62, abs=0.05)


def test_pulse_moved_off_centre_fails():
    margin = hrp_mask_margin(*pulse(CENTRE + 60e6, 590e6), CENTRE)
    expected, where = expected_margin(CENTRE + 60e6, 590e6)
    assert margin.margin_db < 0
    assert margin.margin_db == pytest.approx(expected, abs=0.002)
    assert margin.frequency == pytest.approx(CENTRE + 400e6, abs=1e3) and where == margin.frequency


@pytest.mark.parametrize("offset", [20e6, -20e6, 45e6, -45e6])
def test_mask_margin_picks_the_worse_skirt_on_either_side(offset):
    margin = hrp_mask_margin(*pulse(CENTRE + offset, 590e6), CENTRE)
    expected, where = expected_margin(CENTRE + offset, 590e6)
    assert margin.margin_db == pytest.approx(expected, abs=0.002)
    assert margin.frequency == pytest.approx(where, abs=1e3)
    assert math.copysign(1, margin.frequency - CENTRE) == math.copysign(1, offset)


@pytest.mark.parametrize("shift", [60e6, -10e6, 10e6])
def test_mask_margin_of_a_shifted_spectrum(shift):
    f, density = pulse(CENTRE, 590e6)
    margin = hrp_mask_margin(f, density, CENTRE, shift)
    expected, where = expected_margin(CENTRE, 590e6, shift=shift)
    assert margin.margin_db == pytest.approx(expected, abs=0.002)
    assert margin.frequency == pytest.approx(where, abs=1e3)
    assert margin.margin_db < hrp_mask_margin(f, density, CENTRE).margin_db


@pytest.mark.parametrize("offset", [60e6, -45e6])
def test_a_shift_moves_the_spectrum_up(offset):
    # a pulse off the channel by offset, moved back by -offset, reads as the centred pulse
    f, density = pulse(CENTRE + offset, 590e6)
    back = hrp_mask_margin(f, density, CENTRE, -offset)
    assert back.margin_db == pytest.approx(expected_margin(CENTRE, 590e6)[0], abs=0.01)
    assert back.margin_db == pytest.approx(2.53, abs=0.05)
    away = hrp_mask_margin(f, density, CENTRE, offset)
    assert away.margin_db == pytest.approx(expected_margin(CENTRE + 2 * offset, 590e6)[0], abs=0.01)
    assert math.copysign(1, away.frequency - CENTRE) == math.copysign(1, offset)


@pytest.mark.parametrize("offset,bandwidth,documented", [(40e6, 590e6, 2.53), (-55e6, 620e6, 0.62), (0.0, 556e6, 4.47)])
def test_centred_margin_takes_the_pulse_onto_the_channel(offset, bandwidth, documented):
    f, density = pulse(CENTRE + offset, bandwidth)
    margin, shift = centred_mask_margin(f, density, CENTRE)
    assert shift == pytest.approx(CENTRE - band_edges(f, density).centre, abs=1.0)
    assert shift == pytest.approx(-offset, abs=1e6)
    assert margin.margin_db == pytest.approx(documented, abs=0.05)
    assert margin.margin_db > hrp_mask_margin(f, density, CENTRE).margin_db - 1e-9


def test_centred_margin_fails_on_a_garbled_spectrum():
    f, density = pulse(CENTRE, 590e6)
    for frequency, values in ((f, np.where(f > 5e9, np.nan, density)), (f[::-1], density[::-1]),
                              (f, np.zeros_like(density)), (f[f <= 8e9], density[f <= 8e9])):
        with pytest.raises(MeasurementError):
            centred_mask_margin(frequency, values, CENTRE)


def test_mask_margin_fails_on_a_garbled_spectrum():
    f, density = pulse(CENTRE, 590e6)
    cases = [(np.array([]), np.array([])), (f, np.where(f > 5e9, np.nan, density)), (f[::-1], density[::-1]),
             (f[f <= 8e9], density[f <= 8e9]), (f[f >= 2e9], density[f >= 2e9]), (f[:-1], density),
             (f, np.zeros_like(density)), (f, -density)]
    for frequency, values in cases:
        with pytest.raises(MeasurementError):
            hrp_mask_margin(frequency, values, CENTRE)
    with pytest.raises(MeasurementError):
        hrp_mask_margin(f, density, CENTRE, shift=2e9)
    with pytest.raises(MeasurementError):
        hrp_mask_margin(f, density, float("nan"))


def test_comb_line_over_the_smooth_average():
    density = np.array([1e-20, 4e-20])
    line = comb_line_dbm(density)

    # one line of 0.25 * (10 MHz)^2 and 1 MHz of 0.25 * 10 MHz, across 100 ohm
    assert line == pytest.approx(10 * np.log10(2.75e13 * density / 100 / 1e-3), abs=1e-9)
    assert line - psd_dbm_mhz(0.5 * 10e6 * density) == pytest.approx([10 * math.log10(5.5)] * 2, abs=1e-9)
    assert 10 * math.log10(5.5) == pytest.approx(7.40, abs=0.005)

    # every bit a one: the lines alone, with the whole train's power
    assert comb_line_dbm(1e-20, ones=1.0) == pytest.approx(10 * math.log10(1e14 * 1e-20 / 100 / 1e-3), abs=1e-9)
    assert comb_line_dbm(1e-20, resistance=50.0) == pytest.approx(comb_line_dbm(1e-20) + 10 * math.log10(2))


def test_comb_line_fails_on_bad_input():
    for density in ([np.nan], [-1e-20], ["garbled"]):
        with pytest.raises(MeasurementError):
            comb_line_dbm(density)
    with pytest.raises(MeasurementError):
        comb_line_dbm(1e-20, rate=0.0)
    with pytest.raises(MeasurementError):
        comb_line_dbm(1e-20, ones=0.0)


def peak_line_dbm(amplitude, bandwidth):
    # one-sided density 2*|V|^2 at the carrier, |V| = amplitude/2 * width/2
    width = base(bandwidth)
    return 10 * math.log10(2.75e13 * 2 * (amplitude * width / 4) ** 2 / 100 / 1e-3)


@pytest.mark.parametrize("amplitude", [0.2, 0.5])
def test_fcc_margin_of_a_known_pulse(amplitude):
    carrier = 4492.8e6
    margin = fcc_margin(*pulse(carrier, 590e6, amplitude))
    assert margin.margin_db == pytest.approx(-41.3 - peak_line_dbm(amplitude, 590e6), abs=0.02)
    assert margin.frequency == pytest.approx(carrier, abs=1e6)


def test_fcc_margin_binds_under_the_lower_limit():
    # at 2.6 GHz the limit is -51.3 dBm, and a pulse there misses by more than one at 4.5 GHz
    low = fcc_margin(*pulse(2.6e9, 590e6))
    assert low.margin_db == pytest.approx(-51.3 - peak_line_dbm(0.2, 590e6), abs=0.02)
    assert low.frequency == pytest.approx(2.6e9, abs=1e6)

    # with both, the lower pulse binds while it is less than 10 dB under the higher one
    f, high = pulse(4492.8e6, 590e6)
    for under, binding in ((7.0, 2.6e9), (13.0, 4492.8e6)):
        _, lower = pulse(2.6e9, 590e6, 0.2 * 10 ** (-under / 20))
        margin = fcc_margin(f, high + lower)
        assert margin.frequency == pytest.approx(binding, abs=1e6)
        assert margin.margin_db == pytest.approx(-41.3 - peak_line_dbm(0.2, 590e6) - max(10 - under, 0), abs=0.02)


def test_fcc_margin_fails_outside_its_band_or_on_garbage():
    f, density = pulse(4492.8e6, 590e6)
    with pytest.raises(MeasurementError):
        fcc_margin(f[f <= 8e9], density[f <= 8e9])
    with pytest.raises(MeasurementError):
        fcc_margin(f, np.where(f > 5e9, np.nan, density))
    with pytest.raises(MeasurementError):
        fcc_margin(f[::-1], density[::-1])
