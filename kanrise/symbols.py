import math

import numpy as np

from . import MeasurementError
from .waveform import check_trace


def _window(time, v, start, stop):
    """Samples of v on [start, stop], endpoints added by linear interpolation."""
    time, v = check_trace(time, v)
    if not start < stop:
        raise MeasurementError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window [{start}, {stop}] outside the trace [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    return t, np.concatenate(([np.interp(start, time, v)], v[inside], [np.interp(stop, time, v)]))


def window_energy(time, vdiff, start, stop, load=100.0):
    """Energy delivered to `load` in [start, stop]: trapezoidal integral of vdiff^2/load (J)."""
    if not load > 0:
        raise MeasurementError(f"load must be positive, got {load}")
    t, v = _window(time, vdiff, start, stop)
    return float(np.trapezoid(v * v, t) / load)


def peak_to_peak(time, vdiff, start, stop):
    """max - min of vdiff in [start, stop] (V)."""
    _, v = _window(time, vdiff, start, stop)
    return float(v.max() - v.min())


def classify(on_energy, on_vpp, off_energy, min_vpp=0.120, off_db=-30.0):
    """The function bench's rule. m = median on-symbol energy.
    An on-symbol is wrong if energy < m/2 or vpp < min_vpp; an off-symbol is
    wrong if energy > m*10**(off_db/10). Returns (count, [(kind, index, reason)])."""
    on_energy = [float(e) for e in on_energy]
    on_vpp = [float(v) for v in on_vpp]
    off_energy = [float(e) for e in off_energy]
    if not on_energy:
        raise MeasurementError("no on-symbols to classify")
    if len(on_vpp) != len(on_energy):
        raise MeasurementError(f"{len(on_energy)} on energies but {len(on_vpp)} peak-to-peak values")
    if not all(math.isfinite(x) for x in on_energy + on_vpp + off_energy):
        raise MeasurementError("NaN or inf in symbol measurements")
    m = float(np.median(on_energy))
    leak = m * 10 ** (off_db / 10)
    wrong = []
    for i, (e, vpp) in enumerate(zip(on_energy, on_vpp)):
        reasons = []
        if e < m / 2:
            reasons.append(f"energy {e:.3g} J < median/2 {m / 2:.3g} J")
        if vpp < min_vpp:
            reasons.append(f"vpp {vpp:.3g} V < {min_vpp:.3g} V")
        if reasons:
            wrong.append(("on", i, "; ".join(reasons)))
    for i, e in enumerate(off_energy):
        if e > leak:
            wrong.append(("off", i, f"energy {e:.3g} J > median*10^({off_db:g}/10) {leak:.3g} J"))
    return len(wrong), wrong


def startup_time(time, vdiff, edge_time, stop, level=0.030):
    """First time in [edge_time, stop] at which |vdiff| reaches level, minus edge_time
    (linearly interpolated); None when it is not reached."""
    t, v = _window(time, vdiff, edge_time, stop)
    hit = np.nonzero(np.abs(v) >= level)[0]
    if hit.size == 0:
        return None
    i = int(hit[0])
    if i == 0:
        return 0.0
    target = math.copysign(level, v[i])
    tc = t[i - 1] + (target - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1])
    return float(tc - edge_time)


def off_on_db(off_energy, on_energy):
    """10*log10(off/on) in dB; -inf for an exactly zero off energy."""
    if not on_energy > 0:
        raise MeasurementError(f"on energy must be positive, got {on_energy}")
    if not off_energy >= 0:
        raise MeasurementError(f"off energy must be >= 0, got {off_energy}")
    return 10.0 * math.log10(off_energy / on_energy) if off_energy > 0 else -math.inf


def rail_droop(time, rail, vdd, start, stop):
    """Largest fall of rail below vdd in [start, stop] (V), negative where it stays above."""
    _, v = _window(time, rail, start, stop)
    return float(vdd - v.min())


def rail_rise(time, rail, vdd, start, stop):
    """Largest rise of rail above vdd in [start, stop] (V), negative where it stays below."""
    _, v = _window(time, rail, start, stop)
    return float(v.max() - vdd)
