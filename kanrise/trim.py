import math

from . import MeasurementError


def _get(c, key):
    return c[key] if isinstance(c, dict) else getattr(c, key)


def choose_tail(candidates, min_vpp=0.200):
    """Among candidates (dicts or objects with code, vpp, t_r, t_f) whose vpp >= min_vpp,
    return (code, True) for the t_r/t_f closest to 1 in |ln ratio| (ties: larger vpp).
    If none reaches min_vpp, return (code of largest vpp, False)."""
    cands = list(candidates)
    if not cands:
        raise MeasurementError("no tail candidates")
    ok = [c for c in cands if _get(c, "vpp") >= min_vpp]
    if not ok:
        return _get(max(cands, key=lambda c: _get(c, "vpp")), "code"), False

    def key(c):
        t_r, t_f = _get(c, "t_r"), _get(c, "t_f")
        if not (t_r > 0 and t_f > 0):
            raise MeasurementError(f"code {_get(c, 'code')}: non-positive t_r or t_f")
        return abs(math.log(t_r / t_f)), -_get(c, "vpp")

    return _get(min(ok, key=key), "code"), True


def search_fine(measure, target, bits=3):
    """Binary search of the fine code (0..2**bits-1) whose frequency is nearest target.
    measure(code) -> frequency, falling as code rises; at most bits+2 calls, cached.
    Returns (code, frequency, {code: frequency for every code measured})."""
    seen = {}

    def f(code):
        if code not in seen:
            seen[code] = float(measure(code))
            if not math.isfinite(seen[code]):
                raise MeasurementError(f"code {code}: frequency {seen[code]}")
        return seen[code]

    lo, hi = 0, 2 ** bits - 1  # invariant: the nearest code lies in [lo, hi]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f(mid) >= target:
            lo = mid  # all codes below mid are even higher in frequency
        else:
            hi = mid  # all codes above mid are even lower
    code = min((lo, hi), key=lambda c: abs(f(c) - target))
    codes = sorted(seen)
    if any(seen[a] < seen[b] for a, b in zip(codes, codes[1:])):
        raise MeasurementError(f"frequency does not fall with the fine code: {seen}")
    return code, seen[code], dict(sorted(seen.items()))


def _values(values):
    vals = list(values.values()) if isinstance(values, dict) else list(values)
    if not vals:
        raise MeasurementError("empty list of values")
    return vals


def brackets_one(ratios):
    """True when min(ratios) <= 1 <= max(ratios)."""
    vals = _values(ratios)
    return min(vals) <= 1.0 <= max(vals)


def worst_abs(values):
    """The value of largest magnitude, sign kept (dict channel->value or list)."""
    return max(_values(values), key=abs)


def worst_min(values):
    """The smallest value (dict channel->value or list)."""
    return min(_values(values))
