import math

import numpy as np
from scipy.fft import next_fast_len
from scipy.signal import hilbert

from . import MeasurementError
from .waveform import uniform

# envelope floor under which the log-envelope is not shaped, relative to the peak
FLOOR = 1e-4


def analytic(time, value, step=1e-12):
    """Envelope and carrier phase of a pulse on a uniform grid. Returns (t, envelope, phase);
    envelope * cos(phase) gives the pulse back."""
    t, v = uniform(time, value, step)
    z = hilbert(v, next_fast_len(2 * v.size))[: v.size]
    return t, np.abs(z), np.unwrap(np.angle(z))


def ramp_quench(t, env, ramp):
    """Envelope of the same pulse with its growth rate turned into its decay rate along a linear
    ramp of `ramp` seconds centred on the peak, in place of a step.

    A ramp of the rate is a box average of the log-envelope over the ramp's length, so only
    the kink at the peak moves; for a growth rate a and a decay rate b the peak falls by
    a * b * ramp / (2 * (a + b)) nepers. The part outside one ramp length of the peak is left as it is."""
    t = np.asarray(t, dtype=float)
    env = np.asarray(env, dtype=float)
    if t.ndim != 1 or t.shape != env.shape or t.size < 3:
        raise MeasurementError("time and envelope must be equal 1-D arrays of 3 or more samples")
    if not (np.all(np.isfinite(env)) and np.all(env >= 0) and env.max() > 0):
        raise MeasurementError("envelope must be finite, non-negative and not all zero")
    if not (math.isfinite(ramp) and ramp >= 0):
        raise MeasurementError(f"ramp must be finite and not negative, got {ramp}")
    step = t[1] - t[0]
    if not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise MeasurementError("envelope is not on a uniform grid")
    width = int(round(ramp / step))
    if width < 2:
        return env.copy()

    peak = int(np.argmax(env))
    log = np.log(np.maximum(env, FLOOR * env[peak]))
    box = np.ones(width) / width
    padded = np.concatenate((np.full(width, log[0]), log, np.full(width, log[-1])))
    smooth = np.convolve(padded, box, mode="same")[width:-width]
    near = np.abs(np.arange(env.size) - peak) < width
    shaped = env.copy()
    shaped[near] = np.exp(smooth[near])
    return shaped


def rebuild(env, phase):
    """Pulse from an envelope and a carrier phase."""
    env, phase = np.asarray(env, dtype=float), np.asarray(phase, dtype=float)
    if env.shape != phase.shape:
        raise MeasurementError(f"envelope and phase shapes differ: {env.shape} vs {phase.shape}")
    return env * np.cos(phase)
