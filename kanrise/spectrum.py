import math
from collections import namedtuple

import numpy as np
from scipy.fft import next_fast_len, rfft, rfftfreq

from . import MeasurementError
from .waveform import uniform

Band = namedtuple("Band", "f_low f_high centre bandwidth f_peak")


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


def sidelobe_rejection_db(f, psd, centre, bandwidth, f_min=1e9, f_max=10.6e9):
    """Peak of psd over the largest psd with |f - centre| > bandwidth and f_min <= f <= f_max, in dB."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or not np.all(np.isfinite(psd)):
        raise MeasurementError("sidelobe_rejection_db needs matching finite f and psd arrays")
    if not bandwidth > 0:
        raise MeasurementError(f"bandwidth must be positive, got {bandwidth}")
    region = (np.abs(f - centre) > bandwidth) & (f >= f_min) & (f <= f_max)
    if not np.any(region):
        raise MeasurementError("no spectrum bin more than one bandwidth from the centre in the band")
    side = psd[region].max()
    peak = psd.max()
    if not (side > 0 and peak > 0):
        raise MeasurementError("zero spectrum outside the band, rejection undefined")
    return 10.0 * math.log10(peak / side)
