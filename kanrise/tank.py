import math
from collections import namedtuple

import numpy as np

from . import MeasurementError
from .envelope import envelope
from .waveform import check_trace, crossings

Ring = namedtuple("Ring", "alpha frequency amplitude")
Resonance = namedtuple("Resonance", "frequency conductance")


def ring_fit(time, value, start, stop):
    """Damped ringing between start and stop: decay rate alpha (1/s, negative while it grows),
    ringing frequency from the rising zero crossings, and the envelope fitted back to start."""
    time, value = check_trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the trace")
    t, env = envelope(time, value)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(env[inside] > 0):
        raise MeasurementError("too few points or a zero envelope in the window")
    slope, offset = np.polyfit(t[inside] - start, np.log(env[inside]), 1)

    zeros = crossings(time, value, 0.0)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    if zeros.size < 2:
        raise MeasurementError(f"{zeros.size} rising zero crossings in the window, need 2")
    frequency = (zeros.size - 1) / (zeros[-1] - zeros[0])
    return Ring(-float(slope), float(frequency), float(math.exp(offset)))


def parallel_tank(ring, inductance):
    """Capacitance and parallel resistance of an RLC tank with the given inductance that rings
    as measured: w0^2 = wd^2 + alpha^2 = 1/(L C), alpha = 1/(2 R C). Returns (C, R)."""
    if not (inductance > 0 and ring.frequency > 0 and ring.alpha > 0):
        raise MeasurementError(f"a decaying ring and a positive inductance are needed, got {ring}")
    w0_squared = (2 * math.pi * ring.frequency) ** 2 + ring.alpha ** 2
    capacitance = 1.0 / (w0_squared * inductance)
    return capacitance, 1.0 / (2 * ring.alpha * capacitance)


def resonance(frequency, z_real, z_imag):
    """Frequency at which the admittance 1/Z of a tank turns from inductive to capacitive, and
    its conductance there, both interpolated linearly. Fails unless there is exactly one such turn."""
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z_real, dtype=float) + 1j * np.asarray(z_imag, dtype=float)
    if frequency.ndim != 1 or frequency.shape != z.shape or frequency.size < 3:
        raise MeasurementError("resonance needs matching frequency and impedance arrays")
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(frequency)) and np.all(np.abs(z) > 0)):
        raise MeasurementError("impedance has zero, NaN or inf points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    y = 1.0 / z
    turns = np.nonzero((y.imag[:-1] < 0) & (y.imag[1:] >= 0))[0]
    if turns.size != 1:
        raise MeasurementError(f"{turns.size} inductive-to-capacitive turns in the sweep, expected 1")
    i = int(turns[0])
    share = -y.imag[i] / (y.imag[i + 1] - y.imag[i])
    f0 = frequency[i] + share * (frequency[i + 1] - frequency[i])
    g0 = y.real[i] + share * (y.real[i + 1] - y.real[i])
    return Resonance(float(f0), float(g0))


def coupling_time(ring_frequency, gain):
    """Time constant RC of a high-pass whose gain at the ring frequency is as measured,
    |H| = wRC / sqrt(1 + (wRC)^2)."""
    if not (0 < gain < 1 and ring_frequency > 0):
        raise MeasurementError(f"gain {gain} must lie between 0 and 1")
    return gain / (2 * math.pi * ring_frequency * math.sqrt(1 - gain ** 2))
