import math
from collections import namedtuple

import numpy as np
from scipy.fft import next_fast_len, rfft, rfftfreq
from scipy.ndimage import uniform_filter1d
from scipy.signal import welch

from . import MeasurementError
from .waveform import check_trace, uniform

Band = namedtuple("Band", "f_low f_high centre bandwidth f_peak")
Sidelobes = namedtuple("Sidelobes", "rejection_db low_rule high_rule f_low_minimum f_high_minimum worst_frequency")
Margin = namedtuple("Margin", "margin_db frequency")

# sidelobe rule
SIDELOBE_BAND = (1.0e9, 10.6e9)
SMOOTHING_BINS = 5
PROMINENCE_DB = 3.0
MINIMUM_REACH = 2.0
FLOOR_DB = 60.0

# pulse trains
WELCH_OVERLAP = 0.75
WELCH_MIN_SEGMENTS = 4

# FCC indoor UWB mask, dBm/MHz EIRP from each lower edge up
FCC_INDOOR_MASK = ((0.96e9, -75.3), (1.61e9, -53.3), (1.99e9, -51.3), (3.1e9, -41.3), (10.6e9, -51.3))
FCC_BAND = (3.1e9, 10.6e9)
FCC_RBW = 1e6

# OOK pulse train of the application
OOK_RATE = 10e6
OOK_ONES = 0.5

# IEEE 802.15.4 HRP UWB transmit mask, dB under the peak beyond each offset in units of 1/Tp
HRP_TP = 2e-9
HRP_MASK = ((0.65, -10.0), (0.8, -18.0))
HRP_BAND = (1.0e9, 10.6e9)


def energy_spectrum(time, value, step=1e-12, resolution=1e6):
    """One-sided energy spectral density of a single pulse, in V^2*s/Hz.

    density = 2*|V(f)|^2 (|V(0)|^2 at DC) with V(f) the continuous Fourier
    transform, so sum(density)*df equals the integral of value^2 dt. The trace
    is resampled to `step` and zero-padded so the bin spacing is <= resolution.
    Returns (f, density).
    """
    if not resolution > 0:
        raise MeasurementError(f"resolution must be positive, got {resolution}")
    _, v = uniform(time, value, step)
    nfft = next_fast_len(max(v.size, math.ceil(1.0 / (step * resolution))))
    spec = step * rfft(v, nfft)
    density = 2.0 * np.abs(spec) ** 2
    density[0] /= 2.0
    if nfft % 2 == 0:
        density[-1] /= 2.0
    return rfftfreq(nfft, step), density


def _db(x, floor):
    return 10.0 * np.log10(np.maximum(x, floor))


def band_edges(f, density, level_db=-10.0):
    """Walk out from the peak to the first bin `level_db` below it on each side,
    interpolating linearly in dB. Returns Band(f_low, f_high, centre, bandwidth, f_peak)."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.shape != d.shape or f.size < 3 or not np.all(np.isfinite(d)):
        raise MeasurementError("band_edges needs matching finite f and density arrays")
    if not level_db < 0:
        raise MeasurementError(f"level_db must be negative, got {level_db}")
    ip = int(np.argmax(d))
    peak = d[ip]
    if not peak > 0:
        raise MeasurementError("spectrum is zero")
    thr = peak * 10 ** (level_db / 10)
    floor = peak * 1e-30
    level = _db(thr, floor)

    def edge(direction):
        i = ip
        while d[i] > thr:
            i += direction
            if i < 0 or i >= d.size:
                side = "upper" if direction > 0 else "lower"
                raise MeasurementError(f"{side} {level_db} dB edge not reached inside the spectrum")
        j = i - direction  # last bin above the level
        di, dj = _db(d[i], floor), _db(d[j], floor)
        return f[j] + (level - dj) / (di - dj) * (f[i] - f[j])

    lo, hi = edge(-1), edge(+1)
    return Band(lo, hi, 0.5 * (lo + hi), hi - lo, f[ip])


def _check_spectrum(f, psd):
    f, psd = check_trace(f, psd)
    if f.size < 2 * SMOOTHING_BINS:
        raise MeasurementError(f"only {f.size} frequency bins")
    if np.any(psd < 0):
        raise MeasurementError("negative PSD")
    if not psd.max() > 0:
        raise MeasurementError("spectrum is zero")
    return f, psd


def _first_minimum(smooth, floor, start, stop, direction):
    """Index of the first valley met walking from start towards stop, or None.

    A valley counts once the PSD has risen PROMINENCE_DB above its lowest point
    so far, or above the floor if that is higher, before stop is passed.
    """
    rise = 10 ** (PROMINENCE_DB / 10)
    lowest = start
    for i in range(start, stop + direction, direction):
        if smooth[i] < smooth[lowest]:
            lowest = i
        elif smooth[i] >= rise * max(smooth[lowest], floor):
            return lowest
    return None


def sidelobe_rejection(f, psd):
    """Main-lobe peak over the highest PSD beyond the first spectral minimum on
    each side, within SIDELOBE_BAND. Returns Sidelobes.

    Works on an energy spectral density or a PSD. The spectrum is first averaged
    over SMOOTHING_BINS bins. On each side the search for a minimum starts at
    the -10 dB edge of band_edges, and a valley must rise again by PROMINENCE_DB
    above its own depth or FLOOR_DB below the peak, whichever is higher, and must
    lie within MINIMUM_REACH bandwidths of the centre. A side without such a
    minimum (rule "bandwidth") is taken from one -10 dB bandwidth off the centre,
    otherwise (rule "minimum") from the minimum.
    A rejection beyond FLOOR_DB fails as undefined.
    """
    f, psd = _check_spectrum(f, psd)
    f_min, f_max = SIDELOBE_BAND
    smooth = uniform_filter1d(psd, SMOOTHING_BINS, mode="nearest")
    band = band_edges(f, smooth)
    if not f_min <= band.f_peak <= f_max:
        raise MeasurementError(f"spectral peak at {band.f_peak / 1e9:.3f} GHz is outside "
                               f"{f_min / 1e9:g} to {f_max / 1e9:g} GHz")
    peak = smooth.max()
    floor = peak * 10 ** (-FLOOR_DB / 10)
    inside = np.nonzero((f >= f_min) & (f <= f_max))[0]
    first, last = int(inside[0]), int(inside[-1])

    # low side
    start = int(np.searchsorted(f, band.f_low)) - 1
    low = _first_minimum(smooth, floor, start, first, -1) if start >= first else None
    if low is None or f[low] < band.centre - MINIMUM_REACH * band.bandwidth:
        low_rule, f_low_minimum = "bandwidth", None
        low_edge = band.centre - band.bandwidth
    else:
        low_rule, f_low_minimum = "minimum", float(f[low])
        low_edge = f_low_minimum

    # high side
    start = int(np.searchsorted(f, band.f_high, side="right"))
    high = _first_minimum(smooth, floor, start, last, +1) if start <= last else None
    if high is None or f[high] > band.centre + MINIMUM_REACH * band.bandwidth:
        high_rule, f_high_minimum = "bandwidth", None
        high_edge = band.centre + band.bandwidth
    else:
        high_rule, f_high_minimum = "minimum", float(f[high])
        high_edge = f_high_minimum

    # candidates beyond each edge, the edges themselves included by interpolation
    region = (f >= f_min) & (f <= f_max) & ((f < low_edge) | (f > high_edge))
    freq = list(f[region])
    value = list(smooth[region])
    for edge in (low_edge, high_edge):
        if f_min <= edge <= f_max and f[0] <= edge <= f[-1]:
            freq.append(edge)
            value.append(float(np.interp(edge, f, smooth)))
    if not freq:
        raise MeasurementError("no sidelobe region inside the band")
    worst = int(np.argmax(value))
    if not value[worst] >= floor:
        raise MeasurementError(f"PSD beyond the main lobe is more than {FLOOR_DB:g} dB down, rejection undefined")
    return Sidelobes(10.0 * math.log10(peak / value[worst]), low_rule, high_rule,
                     f_low_minimum, f_high_minimum, float(freq[worst]))


def welch_psd(time, value, segment=100e-9, step=10e-12):
    """One-sided PSD of a long trace in V^2/Hz by Welch's method with a Hann window.

    Returns (f, psd), with bins 1/segment apart.
    """
    if not (segment > 0 and step > 0):
        raise MeasurementError(f"segment and step must be positive, got {segment} and {step}")
    samples = round(segment / step)
    if samples < 16 or abs(samples * step - segment) > 1e-6 * segment:
        raise MeasurementError(f"segment {segment} s is not a whole number of {step} s steps")
    _, v = uniform(time, value, step)
    if v.size < WELCH_MIN_SEGMENTS * samples:
        raise MeasurementError(f"trace of {v.size * step:.3g} s is shorter than "
                               f"{WELCH_MIN_SEGMENTS} segments of {segment:.3g} s")

    # one pulse-clock period a segment puts the lines of the train's mean exactly on bins.
    # three-quarter overlap, not half, keeps the sum of the squared Hann windows constant,
    # so the level does not swing by up to 3 dB with where the pulses sit in the segments
    overlap = round(WELCH_OVERLAP * samples)
    return welch(v, fs=1.0 / step, window="hann", nperseg=samples, noverlap=overlap,
                 detrend=False, scaling="density")


def prbs7(length=127, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 maximal-length sequence (period 127) from a nonzero 7-bit seed."""
    if not (isinstance(seed, int) and 0 < seed < 128):
        raise MeasurementError(f"seed must be 1 to 127, got {seed!r}")
    if not (isinstance(length, int) and length >= 0):
        raise MeasurementError(f"length must be a non-negative integer, got {length!r}")
    state = seed
    bits = []
    for _ in range(length):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _numbers(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} contains NaN or inf")
    return array


def fcc_indoor_mask_dbm_mhz(f):
    """FCC indoor UWB limit in dBm/MHz EIRP at frequency f (Hz), nan below 0.96 GHz.

    A frequency on an edge between two limits takes the lower one.
    """
    f = _numbers(f, "frequency")
    limit = np.full(f.shape, np.nan)
    for edge, value in FCC_INDOOR_MASK:
        limit = np.where(f > edge, value, np.where(f == edge, np.fmin(limit, value), limit))
    return limit[()]


def psd_dbm_mhz(psd_v2_hz, resistance=100.0):
    """A differential voltage PSD across the antenna resistance in dBm/MHz.

    This is the power delivered to the antenna, which equals the EIRP only for a 0 dBi antenna.
    """
    if not (math.isfinite(resistance) and resistance > 0):
        raise MeasurementError(f"resistance must be positive, got {resistance}")
    psd = _numbers(psd_v2_hz, "PSD")
    if np.any(psd < 0):
        raise MeasurementError("negative PSD")
    with np.errstate(divide="ignore"):
        return (10.0 * np.log10(psd / resistance * 1e6 / 1e-3))[()]


def hrp_mask_margin(f, density, centre, shift=0.0, tp=HRP_TP, band=HRP_BAND):
    """Worst margin in dB of a spectrum under the IEEE 802.15.4 HRP transmit mask about centre,
    positive where it passes, over band. Returns Margin(margin_db, frequency).

    The mask is relative to the spectrum's peak. The spectrum is first moved up by shift, and
    the frequency returned is on the mask's axis. The region edges and the ends of the band
    are included by interpolation in dB, since the mask is a step and its worst point lies on
    an edge of an open region.
    """
    f, density = _check_spectrum(f, density)
    if not (math.isfinite(centre) and math.isfinite(shift) and tp > 0):
        raise MeasurementError(f"centre {centre}, shift {shift} and Tp {tp} must be finite")
    f = f + shift
    low, high = band
    if f[0] > low or f[-1] < high:
        raise MeasurementError(f"spectrum covers {f[0] / 1e9:.3f} to {f[-1] / 1e9:.3f} GHz, "
                               f"the mask {low / 1e9:g} to {high / 1e9:g} GHz")
    peak = density.max()
    level = _db(density / peak, 1e-30)
    inner, outer = (offset / tp for offset, _ in HRP_MASK)
    (_, inner_db), (_, outer_db) = HRP_MASK

    def limit(x):
        away = np.abs(x - centre)
        return np.where(away > outer, outer_db, np.where(away > inner, inner_db, np.nan))

    # bins, then region edges and band ends
    edges = [(centre + side * inner, inner_db) for side in (-1, 1)]
    edges += [(centre + side * outer, outer_db) for side in (-1, 1)]
    edges += [(x, float(limit(np.array(x)))) for x in band]
    inside = (f >= low) & (f <= high)
    freq = list(f[inside])
    margin = list(limit(f[inside]) - level[inside])
    for x, mask in edges:
        if low <= x <= high and np.isfinite(mask):
            freq.append(x)
            margin.append(mask - float(np.interp(x, f, level)))
    margin = np.array(margin)
    ruled = np.isfinite(margin)
    if not np.any(ruled):
        raise MeasurementError("no part of the band lies under the mask")
    worst = int(np.argmin(np.where(ruled, margin, np.inf)))
    return Margin(float(margin[worst]), float(freq[worst]))


def centred_mask_margin(f, density, centre, tp=HRP_TP, band=HRP_BAND):
    """hrp_mask_margin with the spectrum moved so that the midpoint of its -10 dB edges sits on centre,
    which leaves the margin to the pulse's shape alone. Returns (Margin, shift)."""
    shift = centre - band_edges(f, density).centre
    return hrp_mask_margin(f, density, centre, shift, tp, band), shift


def comb_line_dbm(density, rate=OOK_RATE, ones=OOK_ONES, rbw=FCC_RBW, resistance=100.0):
    """Power in dBm that a resolution bandwidth rbw reads on a spectral line of a random OOK
    train of one pulse, the pulse given by its one-sided energy spectral density across
    resistance (V^2*s/Hz) at the line's frequency.

    A train with ones of probability p at rate R has lines of p^2*R^2*density on every multiple
    of R and a smooth part of p*(1-p)*R*density. The bin holds one line and rbw of the smooth
    part, 5.5 times (7.4 dB) the smooth average p*R*density for p = 0.5, 10 MHz and 1 MHz.
    """
    if not (rate > 0 and rbw > 0 and 0 < ones <= 1 and math.isfinite(resistance) and resistance > 0):
        raise MeasurementError(f"rate {rate}, ones {ones}, rbw {rbw} and resistance {resistance} are out of range")
    density = _numbers(density, "energy spectral density")
    if np.any(density < 0):
        raise MeasurementError("negative energy spectral density")
    power = (ones ** 2 * rate ** 2 + ones * (1 - ones) * rate * rbw) * density / resistance
    with np.errstate(divide="ignore"):
        return (10.0 * np.log10(power / 1e-3))[()]


def fcc_margin(f, density, rate=OOK_RATE, ones=OOK_ONES, resistance=100.0, band=FCC_BAND):
    """Worst margin in dB of the comb lines of an OOK train of one pulse under the FCC indoor
    mask in its 1 MHz resolution bandwidth, at every bin of the spectrum above the mask's lowest
    edge, for a 0 dBi antenna on resistance. The spectrum must cover band.
    Returns Margin(margin_db, frequency)."""
    f, density = _check_spectrum(f, density)
    if f[0] > band[0] or f[-1] < band[1]:
        raise MeasurementError(f"spectrum covers {f[0] / 1e9:.3f} to {f[-1] / 1e9:.3f} GHz, "
                               f"the FCC band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    ruled = f > FCC_INDOOR_MASK[0][0]
    margin = fcc_indoor_mask_dbm_mhz(f[ruled]) - comb_line_dbm(density[ruled], rate, ones, FCC_RBW, resistance)
    worst = int(np.argmin(margin))
    return Margin(float(margin[worst]), float(f[ruled][worst]))
