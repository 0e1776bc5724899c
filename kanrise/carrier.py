from collections import namedtuple

import numpy as np

from . import MeasurementError
from .envelope import envelope
from .waveform import check_trace, crossings

Phase = namedtuple("Phase", "frequency time periods")
Carrier = namedtuple("Carrier", "early late decay quench peak_time quench_time")

# envelope windows of the phases as shares of the peak
EARLY = (0.1, 0.3)
LATE = 0.7
DECAY = 0.1
FLOOR = 0.05


def periods(time, value, start, stop):
    """Whole carrier periods between successive rising zero crossings and between successive
    falling ones inside start to stop. Returns (begin, end) arrays in the order of their midpoints.

    Full periods only, because an offset or an even-order part of the output moves the rising and
    falling crossings in opposite directions and would make every half period alternate.
    """
    begins, ends = [], []
    for rising in (True, False):
        zeros = crossings(time, value, 0.0, rising)
        zeros = zeros[(zeros >= start) & (zeros <= stop)]
        begins.append(zeros[:-1])
        ends.append(zeros[1:])
    begin, end = np.concatenate(begins), np.concatenate(ends)
    order = np.argsort(begin + end)
    return begin[order], end[order]


def _phase(name, frequency, middle, weight, chosen):
    if not np.any(chosen):
        raise MeasurementError(f"no whole carrier period in the {name}")
    w = weight[chosen]
    return Phase(float(np.sum(w * frequency[chosen]) / np.sum(w)), float(np.sum(w * middle[chosen]) / np.sum(w)),
                 int(np.count_nonzero(chosen)))


def carrier_phases(time, value, quench=None, step=1e-12):
    """Carrier frequency of a single pulse in each phase of its envelope, from zero-crossing periods.

    Each period is placed at its midpoint and weighed by the envelope there. The quench is the one
    period that spans the quench time (the envelope's peak where none is given), the one whose
    midpoint lies nearest it where two do. The early growth takes the periods that end before the
    envelope's peak with the envelope at their midpoint at 10 to 30% of the peak, the late growth
    those that end before the peak and above 70%, and the decay those that start after both the
    peak and the quench period with their midpoint above 10%. Returns Carrier of four
    Phase(frequency, weighted time, period count), the peak's time and the quench time.

    The analytic signal's phase is not used, because it spreads the one short period at the
    quench over its neighbours as an apparent jump of tens of MHz.
    """
    time, value = check_trace(time, value)
    t, env = envelope(time, value, step)
    top = int(np.argmax(env))
    peak = env[top]
    if not peak > 0:
        raise MeasurementError("the pulse is zero")

    # the pulse must be whole: under a tenth of its peak on both sides
    below = np.nonzero(env[:top] < DECAY * peak)[0]
    beyond = np.nonzero(env[top:] < DECAY * peak)[0]
    if below.size == 0 or beyond.size == 0:
        side = "before" if below.size == 0 else "after"
        raise MeasurementError(f"envelope does not fall below {DECAY:.0%} of its peak {side} the peak")

    # crossings only where the envelope stands clear of the noise floor
    quiet = np.nonzero(env < FLOOR * peak)[0]
    first = quiet[quiet < top]
    last = quiet[quiet > top]
    start = t[first[-1]] if first.size else t[0]
    stop = t[last[0]] if last.size else t[-1]
    begin, end = periods(time, value, start, stop)
    if begin.size == 0:
        raise MeasurementError("no whole carrier period between zero crossings")

    t_peak = float(t[top])
    anchor = t_peak if quench is None else float(quench)
    if not np.isfinite(anchor):
        raise MeasurementError(f"quench time {quench}")
    frequency = 1.0 / (end - begin)
    middle = 0.5 * (begin + end)
    weight = np.interp(middle, t, env) / peak

    # a period above 70% of the peak by its midpoint may not fit before the peak on the lowest
    # channel, so the late growth is chosen by where its periods end
    closing = np.interp(end, t, env) / peak

    spanning = np.nonzero((begin < anchor) & (end > anchor))[0]
    if spanning.size == 0:
        raise MeasurementError(f"no whole carrier period spans the quench at {anchor * 1e9:.3f} ns")
    chosen = int(spanning[np.argmin(np.abs(middle[spanning] - anchor))])
    across = np.arange(begin.size) == chosen
    before = end <= t_peak
    after = begin >= max(t_peak, end[chosen])
    return Carrier(_phase("early growth", frequency, middle, weight,
                          before & (weight >= EARLY[0]) & (weight <= EARLY[1])),
                   _phase("late growth", frequency, middle, weight, before & ~across & (closing >= LATE)),
                   _phase("decay", frequency, middle, weight, after & (weight >= DECAY)),
                   _phase("quench", frequency, middle, weight, across),
                   t_peak, anchor)
