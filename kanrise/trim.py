import math
import numbers

import numpy as np

from . import MeasurementError

# design values, used only until the die's own pulses give a fit
LSB = 0.012
LOW_LSB = 0.00075
RATIO_SLOPE = -1.0
SWING_SLOPE = 1.3

# the 7-bit code: the three top bits of the 3-bit trim over four low bits, which the 3-bit
# search holds at 1000
LOW_BITS = 4
LOW_MIDDLE = 8
FINE_TOP = 127
SECANT_PRIOR = 2

# bounds of an accepted TAIL code at the trim conditions: the antenna's peak-to-peak swing, and
# the tank's single-ended peak over the supply. The same codes at ff, 1.32 V and 70 C peak about
# 20 mV higher, so 0.25 V keeps the tank, and every device on it, some 30 mV under the kit's 1.6 V
MIN_VPP = 0.200
TANK_PEAK_MAX = 0.25


def _get(c, key):
    return c[key] if isinstance(c, dict) else getattr(c, key)


def shortfall(candidate, min_vpp=MIN_VPP, max_tank=TANK_PEAK_MAX):
    """How far a code lies outside the bounds, as the log ratio of its swing under min_vpp plus
    that of its tank peak over max_tank; 0 inside both."""
    vpp, tank = _get(candidate, "vpp"), _get(candidate, "tank_peak")
    if not (vpp > 0 and math.isfinite(vpp) and math.isfinite(tank)):
        raise MeasurementError(f"code {_get(candidate, 'code')}: vpp {vpp}, tank peak {tank}")
    short = math.log(min_vpp / vpp) if vpp < min_vpp else 0.0
    over = math.log(tank / max_tank) if tank > max_tank else 0.0
    return short + over


def choose_tail(candidates, min_vpp=MIN_VPP, max_tank=TANK_PEAK_MAX):
    """Among candidates (dicts or objects with code, vpp, tank_peak, t_r, t_f) whose vpp >= min_vpp
    and tank_peak <= max_tank, return (code, True) for the t_r/t_f closest to 1 in |ln ratio|
    (ties: larger vpp). If none lies inside both bounds, return (code nearest to them by
    shortfall, ties larger vpp, False)."""
    cands = list(candidates)
    if not cands:
        raise MeasurementError("no tail candidates")
    ok = [c for c in cands if shortfall(c, min_vpp, max_tank) == 0]
    if not ok:
        nearest = min(cands, key=lambda c: (shortfall(c, min_vpp, max_tank), -_get(c, "vpp")))
        return _get(nearest, "code"), False

    def key(c):
        t_r, t_f = _get(c, "t_r"), _get(c, "t_f")
        if not (t_r > 0 and t_f > 0):
            raise MeasurementError(f"code {_get(c, 'code')}: non-positive t_r or t_f")
        return abs(math.log(t_r / t_f)), -_get(c, "vpp")

    return _get(min(ok, key=key), "code"), True


def _check_falling(seen):
    codes = sorted(seen)
    for code in codes:
        if not (math.isfinite(seen[code]) and seen[code] > 0):
            raise MeasurementError(f"code {code}: frequency {seen[code]}")
    if any(seen[a] <= seen[b] for a, b in zip(codes, codes[1:])):
        raise MeasurementError(f"frequency does not fall with the fine code: {seen}")


def fit_fine(seen, slope=None, lsb=LSB):
    """Line 1/f^2 = a + b*code through the measured codes (least squares from two on).
    One code alone takes slope b if given, else the design LSB. Returns (a, b)."""
    codes = sorted(seen)
    inverse = [1.0 / seen[c] ** 2 for c in codes]
    if len(codes) >= 2:
        b, a = np.polyfit(codes, inverse, 1)
        return float(a), float(b)
    if slope is None:
        slope = 2 * lsb * inverse[0]
    return inverse[0] - slope * codes[0], slope


def search_fine(measure, target, start, bits=3, slope=None, limit=4):
    """Fine code nearest target, predicted from the pulses so far and confirmed.

    f falls as (C_0 + n*C_LSB)^(-1/2), so 1/f^2 is a line in the code n. A code is taken once
    it is nearer the target than the fitted frequency of its neighbour towards the target, or
    that neighbour is measured and farther, or the target lies beyond that end of the span.
    A slope from an earlier fit on the same die lets one pulse settle it; the design LSB alone
    never does. measure(code) -> frequency. Returns (code, frequency, seen, slope), the slope
    None where one pulse at an end of the span settled it."""
    top = 2 ** bits - 1
    seen = {}
    code = start
    for _ in range(limit):
        seen[code] = float(measure(code))
        _check_falling(seen)
        a, b = fit_fine(seen, slope)
        best = min(seen, key=lambda c: abs(seen[c] - target))
        toward = best + (1 if seen[best] > target else -1)
        fitted = b if len(seen) >= 2 or slope is not None else None
        if not 0 <= toward <= top or toward in seen:
            return best, seen[best], dict(sorted(seen.items())), fitted
        if fitted is not None and abs(seen[best] - target) <= abs((a + b * toward) ** -0.5 - target):
            return best, seen[best], dict(sorted(seen.items())), fitted
        code = int(min(max(round((1.0 / target ** 2 - a) / b), 0), top))
        if code in seen:
            code = toward
    raise MeasurementError(f"fine code not settled in {limit} pulses: {seen}")


def predict_tail(measured, units):
    """Candidates for every TAIL code: measured codes as they are, the others with ln(t_r/t_f),
    ln(vpp) and ln(tank_peak) interpolated in ln(I_T) between the nearest measured codes, or
    extrapolated along the two nearest (the design slopes where only one is measured; the tank
    peak takes the swing's). measured: {code: dict with vpp, tank_peak, t_r, t_f}; units: the tail
    current of each code, in any unit."""
    if not measured:
        raise MeasurementError("no measured tail code")
    for code, m in measured.items():
        if not all(m[key] > 0 and math.isfinite(m[key]) for key in ("vpp", "tank_peak", "t_r", "t_f")):
            raise MeasurementError(f"code {code}: vpp, tank peak, t_r and t_f must be positive, got {m}")
    x = {c: math.log(units[c]) for c in range(len(units))}
    known = sorted(measured)
    ratio = {c: math.log(measured[c]["t_r"] / measured[c]["t_f"]) for c in known}
    swing = {c: math.log(measured[c]["vpp"]) for c in known}
    tank = {c: math.log(measured[c]["tank_peak"]) for c in known}

    def along(values, prior, code):
        below = [c for c in known if c < code]
        above = [c for c in known if c > code]
        if below and above:
            pair = (below[-1], above[0])
        elif len(known) >= 2:
            pair = tuple(known[:2]) if above else tuple(known[-2:])
        else:
            return values[known[0]] + prior * (x[code] - x[known[0]])
        c0, c1 = pair
        return values[c0] + (values[c1] - values[c0]) * (x[code] - x[c0]) / (x[c1] - x[c0])

    candidates = []
    for code in range(len(units)):
        if code in measured:
            m = measured[code]
            candidates.append({"code": code, "vpp": m["vpp"], "tank_peak": m["tank_peak"], "t_r": m["t_r"],
                               "t_f": m["t_f"], "measured": True})
        else:
            candidates.append({"code": code, "vpp": math.exp(along(swing, SWING_SLOPE, code)),
                               "tank_peak": math.exp(along(tank, SWING_SLOPE, code)),
                               "t_r": math.exp(along(ratio, RATIO_SLOPE, code)), "t_f": 1.0, "measured": False})
    return candidates


def search_tail(measure, measured, units, limit=2):
    """TAIL code by choose_tail over the measured and predicted codes, measuring a predicted
    choice to confirm it. measure(code) -> dict with vpp, tank_peak, t_r, t_f.
    Returns (code, reached, measured)."""
    measured = dict(measured)
    for extra in range(limit + 1):
        code, reached = choose_tail(predict_tail(measured, units))
        if code in measured:
            return code, reached, measured
        if extra == limit:
            break
        measured[code] = measure(code)
    raise MeasurementError(f"tail code not settled: measured {sorted(measured)}")


def production_trim(single, target, start, units, full=True):
    """FINE at the starting TAIL, then TAIL from the ends of its span (full) or from the starting
    code alone, then FINE again where TAIL moved. single(fine, tail) -> dict with fc, vpp, tank_peak,
    t_r, t_f; units: the tail current of each TAIL code.
    Returns (fine, tail, reached, measured TAIL codes, FINE code at which they were measured)."""
    start_fine, start_tail = start

    def fine_at(tail):
        return lambda code: single(code, tail)["fc"]

    fine, _, _, slope = search_fine(fine_at(start_tail), target, start_fine)
    measured = {start_tail: single(fine, start_tail)}
    if full:
        measured.update({code: single(fine, code) for code in (0, len(units) - 1)})
    tail, reached, measured = search_tail(lambda code: single(fine, code), measured, units)
    scanned = fine
    if tail != start_tail:
        fine, _, _, _ = search_fine(fine_at(tail), target, fine, slope=slope)
    return fine, tail, reached, measured, scanned


def low_slope(anchor, frequency, top_pulses=None, lsb=LOW_LSB):
    """Predicted rise of 1/f^2 per 7-bit code near the anchor. The die's own top-bit step
    (two top codes 2k and 2k + 1 at the final TAIL, which differ in FINE[4] alone) over 16 where
    one was measured, the one nearest the anchor; else the design weight lsb, the relative
    frequency step at code 64, moved to the anchor's code along f ~ (C_0 + n*C_LSB)^(-1/2).
    top_pulses: {7-bit code: frequency}."""
    steps = []
    for code, low in sorted((top_pulses or {}).items()):
        high = code + (1 << LOW_BITS)
        if code >> LOW_BITS & 1 or high not in top_pulses:
            continue
        step = (1.0 / top_pulses[high] ** 2 - 1.0 / low ** 2) / (1 << LOW_BITS)
        if not (math.isfinite(step) and step > 0):
            raise MeasurementError(f"codes {code} and {high}: frequencies {low} and {top_pulses[high]}")
        steps.append((abs(code + (1 << (LOW_BITS - 1)) - anchor), step))
    if steps:
        return min(steps)[1]
    local = lsb / (1 + 2 * lsb * (anchor - (FINE_TOP + 1) // 2))
    return 2 * local / frequency ** 2


def search_low(measure, target, anchor, frequency, slope):
    """Low four bits of the 7-bit code around the anchor, the measured code 16n + 8.

    1/f^2 is a line in the code. The first code is predicted from the anchor along slope (1/f^2
    per code, low_slope), and measured. The second is predicted from that pulse along the secant
    through the anchor, and measured unless it is one of the two. The nearest measured code is
    taken. measure(code) -> frequency, at most two calls. Returns (code, frequency, seen)."""
    seen = {anchor: float(frequency)}
    _check_falling(seen)
    if not (math.isfinite(slope) and slope > 0):
        raise MeasurementError(f"low bank slope {slope}")
    prior = slope
    code = anchor
    for _ in range(2):
        step = (1.0 / target ** 2 - 1.0 / seen[code] ** 2) / slope
        following = int(min(max(round(code + step), 0), FINE_TOP))
        if following in seen:
            break
        seen[following] = float(measure(following))
        _check_falling(seen)

        # a DNL of 0.5 LSB tilts a secant of a few codes by a quarter or more, so the secant
        # counts as many codes as it spans and the predicted slope as two
        span = abs(following - anchor)
        secant = (1.0 / seen[following] ** 2 - 1.0 / seen[anchor] ** 2) / (following - anchor)
        slope = (span * secant + SECANT_PRIOR * prior) / (span + SECANT_PRIOR)
        code = following
    best = min(seen, key=lambda c: abs(seen[c] - target))
    return best, seen[best], dict(sorted(seen.items()))


def production_trim7(single, target, start, units, full=True, lsb=LOW_LSB):
    """Production trim to the 7-bit FINE code. TAIL and the top three bits come from
    production_trim on the codes 16n + 8, then the low four bits from search_low, anchored on
    the pulse at the final TAIL and top code, at most two more pulses. single(fine, tail) -> dict
    with fc, vpp, tank_peak, t_r, t_f, for 7-bit codes; start: (7-bit FINE, TAIL).
    Returns a dict with fine, tail, reached, fc and residual (fc - target) of the 7-bit code;
    top, top_fine (16 top + 8) and top_residual of the 3-bit code; measured, the TAIL codes'
    pulses, taken at the 7-bit code scanned; and fine_pulses, {code: fc} at the final TAIL."""
    start_fine, start_tail = start
    if not 0 <= start_fine <= FINE_TOP:
        raise MeasurementError(f"start code {start_fine} is not a 7-bit code")
    pulses = {}

    def pulse(code, tail):
        if (code, tail) not in pulses:
            result = single(code, tail)
            fc = result.get("fc") if isinstance(result, dict) else None
            if isinstance(fc, bool) or not (isinstance(fc, numbers.Real) and math.isfinite(fc) and fc > 0):
                raise MeasurementError(f"FINE {code}, TAIL {tail}: no frequency in the pulse, got {fc!r}")
            pulses[code, tail] = result
        return pulses[code, tail]

    def top_code(top):
        return top << LOW_BITS | LOW_MIDDLE

    top, tail, reached, measured, scanned = production_trim(lambda n, t: pulse(top_code(n), t), target,
                                                            (start_fine >> LOW_BITS, start_tail), units, full)
    anchor = top_code(top)
    anchor_fc = pulse(anchor, tail)["fc"]
    top_pulses = {code: pulses[code, t]["fc"] for code, t in sorted(pulses) if t == tail}
    _check_falling(top_pulses)
    slope = low_slope(anchor, anchor_fc, top_pulses, lsb)
    fine, fc, _ = search_low(lambda code: pulse(code, tail)["fc"], target, anchor, anchor_fc, slope)
    fine_pulses = {code: pulses[code, t]["fc"] for code, t in sorted(pulses) if t == tail}
    _check_falling(fine_pulses)
    return {"fine": fine, "tail": tail, "reached": reached, "fc": fc, "residual": fc - target,
            "top": top, "top_fine": anchor, "top_residual": anchor_fc - target, "measured": measured,
            "scanned": top_code(scanned), "fine_pulses": fine_pulses}


def _values(values):
    vals = list(values.values()) if isinstance(values, dict) else list(values)
    if not vals:
        raise MeasurementError("empty list of values")
    return vals


def worst_abs(values):
    """The value of largest magnitude, sign kept (dict channel->value or list)."""
    return max(_values(values), key=abs)


def worst_min(values):
    """The smallest value (dict channel->value or list)."""
    return min(_values(values))


def worst_max(values):
    """The largest value (dict channel->value or list)."""
    return max(_values(values))
