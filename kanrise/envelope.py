import math
from dataclasses import dataclass

import numpy as np
from scipy.fft import next_fast_len
from scipy.signal import hilbert

from . import MeasurementError
from .waveform import check_trace, uniform

LN9 = math.log(9.0)


@dataclass(frozen=True)
class Edges:
    t_r: float          # ln(9)/a_r, exponential rise rate fitted over 10..50 % before the peak
    t_f: float          # ln(9)/a_f, exponential decay rate fitted over 50..10 % after the peak
    ratio: float        # t_r / t_f
    rise_10_90: float
    fall_90_10: float
    peak: float
    t_peak: float


def envelope(time, value, step=1e-12):
    """Hilbert-transform magnitude on a uniform grid of `step`. Returns (t, env)."""
    t, v = uniform(time, value, step)
    env = np.abs(hilbert(v, next_fast_len(2 * v.size)))[: v.size]  # zero padding: no wrap-around
    return t, env


def _cross(t, y, i, level):
    """Time at which y crosses level between samples i and i+1."""
    return t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])


def _fit_rate(t, env, lo, hi, side):
    if hi - lo + 1 < 3:
        raise MeasurementError(f"{side} fit window has {hi - lo + 1} samples, need 3")
    slope = np.polyfit(t[lo:hi + 1], np.log(env[lo:hi + 1]), 1)[0]
    return slope


def edge_times(t, env):
    """Rise/fall times of a pulse envelope; see Edges. Fails unless the envelope
    falls below 10 % of its peak on both sides of the peak."""
    t, env = check_trace(t, env)
    ip = int(np.argmax(env))
    pk = env[ip]
    if not pk > 0:
        raise MeasurementError("envelope is zero")
    l10, l50, l90 = 0.1 * pk, 0.5 * pk, 0.9 * pk

    # rising side: walk back from the peak
    i90 = ip
    while i90 >= 0 and env[i90] >= l90:
        i90 -= 1
    i50 = max(i90, 0)
    while i50 >= 0 and env[i50] > l50:
        i50 -= 1
    i10 = max(i50, 0)
    while i10 >= 0 and env[i10] >= l10:
        i10 -= 1
    if i10 < 0:
        raise MeasurementError("envelope does not fall below 10 % of its peak before the peak")
    a_r = _fit_rate(t, env, i10 + 1, i50, "rising")

    # falling side: walk forward from the peak
    n = env.size
    j90 = ip
    while j90 < n and env[j90] >= l90:
        j90 += 1
    j50 = min(j90, n - 1)
    while j50 < n and env[j50] > l50:
        j50 += 1
    j10 = min(j50, n - 1)
    while j10 < n and env[j10] >= l10:
        j10 += 1
    if j10 >= n:
        raise MeasurementError("envelope does not fall below 10 % of its peak after the peak")
    a_f = -_fit_rate(t, env, j50, j10 - 1, "falling")

    if not (a_r > 0 and a_f > 0):
        raise MeasurementError(f"envelope rates have the wrong sign (a_r={a_r:.3g}, a_f={a_f:.3g})")
    t_r, t_f = LN9 / a_r, LN9 / a_f
    rise = _cross(t, env, i90, l90) - _cross(t, env, i10, l10)
    fall = _cross(t, env, j10 - 1, l10) - _cross(t, env, j90 - 1, l90)
    return Edges(t_r, t_f, t_r / t_f, rise, fall, float(pk), float(t[ip]))
