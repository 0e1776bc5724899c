import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.trim import (LOW_LSB, MIN_VPP, TANK_PEAK_MAX, choose_tail, low_slope, predict_tail, production_trim,
                          production_trim7, search_fine, search_low, search_tail, shortfall, worst_abs, worst_max,
                          worst_min)

# tail current of each code on the synthetic dies
UNITS = (240, 320, 400, 480)


def cand(code, vpp, t_r, t_f, tank_peak=0.1):
    return {"code": code, "vpp": vpp, "t_r": t_r, "t_f": t_f, "tank_peak": tank_peak}


def test_choose_tail_equal_asymmetry_picks_the_big_swing_either_order():
    small = cand(2, 0.09, 0.6e-9, 0.5e-9)
    big = cand(5, 0.27, 1.2e-9, 1.0e-9)
    assert choose_tail([small, big]) == (5, True)
    assert choose_tail([big, small]) == (5, True)


def test_choose_tail_closest_to_one_in_log_measure():
    cs = [cand(0, 0.40, 1.0e-9, 2.1e-9),   # ratio 0.476, |ln| 0.74
          cand(1, 0.35, 1.0e-9, 1.3e-9),   # 0.769, |ln| 0.263
          cand(2, 0.30, 1.25e-9, 1.0e-9),  # 1.25,  |ln| 0.223  <- best
          cand(3, 0.25, 1.9e-9, 1.0e-9),   # 1.9
          cand(4, 0.15, 1.0e-9, 1.0e-9)]   # perfect but below 200 mV
    assert choose_tail(cs) == (2, True)
    assert choose_tail(cs[::-1]) == (2, True)
    # 0.8 vs 1.22: linear distance favours 0.8 (0.20 < 0.22), log measure favours 1.22 (0.199 < 0.223)
    log_case = [cand(7, 0.3, 0.8e-9, 1e-9), cand(8, 0.3, 1.22e-9, 1e-9)]
    assert choose_tail(log_case)[0] == 8


def test_choose_tail_none_reaches_min_vpp():
    cs = [cand(0, 0.10, 1e-9, 1e-9), cand(1, 0.18, 3e-9, 1e-9), cand(2, 0.12, 1e-9, 1e-9)]
    assert choose_tail(cs) == (1, False)
    assert choose_tail(cs[::-1]) == (1, False)
    assert choose_tail(cs, min_vpp=0.11) == (2, True)
    with pytest.raises(MeasurementError):
        choose_tail([])


def table(f0=4.2e9, lsb=0.012, bits=3):
    # 1/f^2 a line in the code, each code about lsb lower in frequency
    return {c: f0 / np.sqrt(1 + 2 * lsb * c) for c in range(2 ** bits)}


def nearest(tab, target):
    return min(tab, key=lambda c: abs(tab[c] - target))


@pytest.mark.parametrize("lsb", [0.006, 0.012, 0.024])
@pytest.mark.parametrize("start", [0, 4, 7])
def test_search_fine_known_answer_with_the_design_lsb_off_by_two_either_way(lsb, start):
    tab = table(lsb=lsb)
    fs = sorted(tab.values())
    targets = fs + [(a + b) / 2 * (1 + s) for a, b in zip(fs, fs[1:]) for s in (-1e-4, 1e-4)]
    for target in targets + [fs[-1] * 1.1, fs[0] * 0.9]:
        calls = []

        def measure(code):
            calls.append(code)
            return tab[code]

        code, f, seen, slope = search_fine(measure, target, start)
        assert code == nearest(tab, target), (lsb, start, target, code)
        assert f == tab[code] and seen == {c: tab[c] for c in calls}
        assert len(calls) <= 4 and len(calls) == len(set(calls))
        if len(calls) == 1:
            assert slope is None and code in (0, 7)
        else:
            assert slope * tab[0] ** 2 == pytest.approx(2 * lsb, rel=1e-6)


def test_search_fine_takes_one_pulse_with_a_slope_from_the_same_die():
    tab = table()
    slope = 2 * 0.012 / tab[0] ** 2
    calls = []
    code, _, _, _ = search_fine(lambda c: calls.append(c) or tab[c], tab[5] * 1.001, 5, slope=slope)
    assert (code, calls) == (5, [5])

    # one pulse on the design LSB alone never settles
    calls = []
    search_fine(lambda c: calls.append(c) or tab[c], tab[5] * 1.001, 5)
    assert len(calls) == 2


def test_search_fine_rejects_rising_or_folded_responses():
    tab = table()
    with pytest.raises(MeasurementError):
        search_fine(lambda c: tab[7 - c], tab[2], 4)
    folded = dict(tab)
    folded[6] = tab[3]
    with pytest.raises(MeasurementError):
        search_fine(folded.get, tab[6] * 0.999, 4)


def test_search_fine_fails_on_a_garbled_frequency():
    with pytest.raises(MeasurementError):
        search_fine(lambda c: float("nan"), 4e9, 4)
    with pytest.raises(MeasurementError):
        search_fine(lambda c: 0.0, 4e9, 4)


def test_search_fine_stops_at_its_pulse_count():
    tab = table()
    with pytest.raises(MeasurementError):
        search_fine(tab.get, tab[7] * 1.001, 0, limit=1)


def tail_response(slope_ratio, slope_swing, ratio0=1.4, vpp0=0.25, tank0=0.1):
    units = UNITS
    return {c: {"vpp": vpp0 * (units[c] / 240) ** slope_swing, "t_r": ratio0 * (units[c] / 240) ** slope_ratio,
                "t_f": 1.0, "tank_peak": tank0 * (units[c] / 240) ** slope_swing} for c in range(4)}


@pytest.mark.parametrize("slope", [-1.2, 1.2])
def test_predict_tail_interpolates_power_laws_exactly(slope):
    response = tail_response(slope, 1.3)
    for known in ((0, 3), (1, 3), (0, 2)):
        predicted = predict_tail({c: response[c] for c in known}, UNITS)
        for c in range(4):
            ratio = predicted[c]["t_r"] / predicted[c]["t_f"]
            assert ratio == pytest.approx(response[c]["t_r"], rel=1e-9)
            assert predicted[c]["vpp"] == pytest.approx(response[c]["vpp"], rel=1e-9)
            assert predicted[c]["measured"] == (c in known)


def test_predict_tail_one_code_uses_the_design_slopes():
    response = tail_response(-1.0, 1.3)
    predicted = predict_tail({1: response[1]}, UNITS)
    assert predicted[3]["t_r"] == pytest.approx(response[3]["t_r"], rel=1e-9)
    assert predicted[0]["vpp"] == pytest.approx(response[0]["vpp"], rel=1e-9)
    with pytest.raises(MeasurementError):
        predict_tail({}, UNITS)


@pytest.mark.parametrize("slope", [-1.2, 1.2])
def test_search_tail_known_answer_both_slopes(slope):
    # ratio 1 lies between codes 1 and 2, nearer 2 in ln(I) for the falling case
    ratio0 = (360 / 240) ** -slope
    response = tail_response(slope, 1.3, ratio0=ratio0, vpp0=0.3)
    best = min(range(4), key=lambda c: abs(math.log(response[c]["t_r"])))
    calls = []
    code, reached, measured = search_tail(lambda c: calls.append(c) or response[c],
                                          {0: response[0], 3: response[3]}, UNITS)
    assert (code, reached) == (best, True)
    assert calls == [best] and set(measured) == {0, 3, best}


def test_search_tail_skips_codes_under_200_mv():
    response = tail_response(-1.2, 1.3, ratio0=1.0, vpp0=0.15)
    code, reached, _ = search_tail(response.get, {0: response[0], 3: response[3]}, UNITS)
    assert reached and code == 1


def test_worst_abs_and_min():
    assert worst_abs([3e6, -5e6]) == -5e6
    assert worst_abs([-5e6, 3e6]) == -5e6
    assert worst_abs([-3e6, 5e6]) == 5e6
    assert worst_abs({"ch1": 1e6, "ch2": -0.5e6, "ch3": -2e6}) == -2e6
    assert worst_min([14.0, 11.5, 20.0]) == 11.5
    assert worst_min([11.5, 14.0]) == worst_min([14.0, 11.5]) == 11.5
    assert worst_min({"ch1": -3.0, "ch2": 2.0}) == -3.0
    for fn in (worst_abs, worst_min):
        with pytest.raises(MeasurementError):
            fn([])
        with pytest.raises(MeasurementError):
            fn({})


def test_choose_tail_skips_a_best_code_over_the_tank_bound_in_either_order():
    # code 2 has t_r nearest t_f but its tank peaks 0.27 V over the supply
    cs = [cand(0, 0.21, 1.6e-9, 1.0e-9, 0.13), cand(1, 0.26, 1.2e-9, 1.0e-9, 0.19),
          cand(2, 0.31, 1.02e-9, 1.0e-9, 0.27), cand(3, 0.38, 0.8e-9, 1.0e-9, 0.33)]
    assert choose_tail(cs, max_tank=0.30) == (2, True)
    assert choose_tail(cs, max_tank=0.25) == (1, True)
    assert choose_tail(cs[::-1], max_tank=0.25) == (1, True)


def test_choose_tail_tank_bound_below_and_above_the_chosen_code():
    # the bound removes a code on either side of the one taken, whichever way the codes are listed
    under = [cand(5, 0.30, 1.1e-9, 1.0e-9, 0.31), cand(6, 0.28, 1.3e-9, 1.0e-9, 0.20)]
    over = [cand(5, 0.28, 1.3e-9, 1.0e-9, 0.20), cand(6, 0.30, 1.1e-9, 1.0e-9, 0.31)]
    for cs, expected in ((under, 6), (over, 5)):
        assert choose_tail(cs, max_tank=0.25) == (expected, True)
        assert choose_tail(cs[::-1], max_tank=0.25) == (expected, True)
        assert choose_tail(cs, max_tank=0.35)[0] == 11 - expected


def test_choose_tail_all_over_the_tank_bound_takes_the_nearest():
    cs = [cand(1, 0.30, 1.0e-9, 1.0e-9, 0.29), cand(2, 0.36, 1.0e-9, 1.0e-9, 0.35),
          cand(3, 0.42, 0.9e-9, 1.0e-9, 0.41)]
    assert choose_tail(cs, max_tank=0.25) == (1, False)
    assert choose_tail(cs[::-1], max_tank=0.25) == (1, False)


def test_choose_tail_between_the_bounds_takes_the_smaller_shortfall():
    # 180 mV is 10.5% under the swing bound, 0.27 V is 7.7% over the tank bound
    low = cand(0, 0.18, 1.0e-9, 1.0e-9, 0.15)
    high = cand(1, 0.26, 1.5e-9, 1.0e-9, 0.27)
    assert choose_tail([low, high], max_tank=0.25) == (1, False)
    assert choose_tail([high, low], max_tank=0.25) == (1, False)
    assert choose_tail([low, high], max_tank=0.23) == (0, False)
    assert choose_tail([high, low], max_tank=0.23) == (0, False)
    assert shortfall(low) == pytest.approx(math.log(0.2 / 0.18))
    assert shortfall(high, max_tank=0.25) == pytest.approx(math.log(0.27 / 0.25))
    assert shortfall(cand(0, 0.25, 1e-9, 1e-9, 0.25), max_tank=0.25) == 0


def test_choose_tail_fails_on_a_missing_or_garbled_tank_peak():
    with pytest.raises(KeyError):
        choose_tail([{"code": 0, "vpp": 0.3, "t_r": 1e-9, "t_f": 1e-9}])
    with pytest.raises(MeasurementError):
        choose_tail([cand(0, 0.3, 1e-9, 1e-9, float("nan"))])
    with pytest.raises(MeasurementError):
        choose_tail([cand(0, 0.0, 1e-9, 1e-9)])


def test_tank_bound_is_the_placeholder():
    assert TANK_PEAK_MAX == 0.25
    assert MIN_VPP == 0.200


@pytest.mark.parametrize("known", [(0, 3), (1, 3), (0, 2), (2,)])
def test_predict_tail_follows_the_tank_peak_of_its_own(known):
    # the tank grows more slowly with the current than the swing, so a copy of the swing's fit is wrong
    response = tail_response(-1.2, 1.3)
    for code in range(4):
        response[code]["tank_peak"] = 0.15 * ((240, 320, 400, 480)[code] / 240) ** (1.3 if len(known) == 1 else 0.8)
    predicted = predict_tail({c: response[c] for c in known}, UNITS)
    for code in range(4):
        assert predicted[code]["tank_peak"] == pytest.approx(response[code]["tank_peak"], rel=1e-9)


def test_predict_tail_fails_on_a_tank_at_or_below_the_supply():
    response = tail_response(-1.2, 1.3)
    response[3]["tank_peak"] = 0.0
    with pytest.raises(MeasurementError):
        predict_tail({0: response[0], 3: response[3]}, UNITS)
    del response[3]["tank_peak"]
    with pytest.raises(KeyError):
        predict_tail({0: response[0], 3: response[3]}, UNITS)


def test_search_tail_steps_down_from_a_code_over_the_tank_bound():
    # ratio 1 at code 2, whose tank is over the bound, so code 1 is the one to take
    response = tail_response(-1.2, 1.3, ratio0=(400 / 240) ** 1.2, vpp0=0.3, tank0=0.17)
    assert response[2]["tank_peak"] > TANK_PEAK_MAX > response[1]["tank_peak"]
    code, reached, measured = search_tail(response.get, {0: response[0], 3: response[3]}, UNITS)
    assert (code, reached) == (1, True) and 1 in measured


class Die:
    """Synthetic die: 1/f^2 a line in the FINE code, moved up by the pair's capacitance at each
    TAIL code, and the swing, tank and t_r/t_f as powers of the tail current."""

    def __init__(self, f0, lsb, tail_shift, ratio0, vpp0=0.15, tank0=0.08):
        self.f0, self.lsb, self.tail_shift = f0, lsb, tail_shift
        self.ratio0, self.vpp0, self.tank0 = ratio0, vpp0, tank0
        self.calls = []

    def single(self, fine, tail):
        self.calls.append((fine, tail))
        current = UNITS[tail] / 240
        return {"fc": self.f0 / math.sqrt(1 + 2 * self.lsb * fine + 2 * self.tail_shift * tail),
                "vpp": self.vpp0 * current ** 1.3, "tank_peak": self.tank0 * current ** 1.3,
                "t_r": self.ratio0 * current ** -1.2, "t_f": 1.0}

    def best(self, target):
        tail, reached = choose_tail([{"code": c, **self.single(3, c)} for c in range(4)])
        fine = min(range(8), key=lambda code: abs(self.single(code, tail)["fc"] - target))
        self.calls.clear()
        return fine, tail, reached


@pytest.mark.parametrize("tail_shift", [0.018, -0.018, 0.03])
@pytest.mark.parametrize("start", [(3, 1), (3, 2), (0, 0)])
def test_production_trim_searches_fine_again_after_a_tail_move(tail_shift, start):
    # t_r meets t_f at code 3 here, and each TAIL step moves the frequency by 1.5 to 2.5 fine codes
    die = Die(4.3e9, 0.012, tail_shift, ratio0=(480 / 240) ** 1.2)
    target = die.single(4, 3)["fc"] * (1 + 1e-4)
    expected = die.best(target)
    assert expected[1] == 3 and expected[1] != start[1]
    fine, tail, reached, measured, scanned = production_trim(die.single, target, start, UNITS)
    assert (fine, tail, reached) == expected
    assert set(measured) >= {0, 3, start[1]}
    assert len(set(die.calls)) <= 6


def test_production_trim_keeps_fine_where_tail_stays():
    die = Die(4.3e9, 0.012, 0.02, ratio0=(320 / 240) ** 1.2)
    target = die.single(5, 1)["fc"]
    assert production_trim(die.single, target, (3, 1), UNITS)[:3] == (5, 1, True)


def test_production_trim_takes_the_tank_bound():
    # the ratio falls to 1 at code 3, but the tank passes 0.25 V over the supply above code 1
    die = Die(4.3e9, 0.012, 0.018, ratio0=(480 / 240) ** 1.2, vpp0=0.2, tank0=0.17)
    target = die.single(4, 1)["fc"]
    expected = die.best(target)
    assert expected == (4, 1, True)
    assert production_trim(die.single, target, (3, 2), UNITS)[:3] == expected


def test_worst_max_either_order():
    assert worst_max([1.2, 0.9]) == worst_max([0.9, 1.2]) == 1.2
    assert worst_max({"ch1": -3.0, "ch2": -2.0}) == -2.0
    with pytest.raises(MeasurementError):
        worst_max([])


# 7-bit trim

def code_map(f0, errors=(0, 0, 0, 0), carry=1.0, scale=1.0, lsb=LOW_LSB):
    """Frequency of every 7-bit code on a bank of bit weights in low LSBs: the four low bits
    with their own errors, the top bits 16, 32 and 64 with the carry step FINE[6:4] 011 to 100
    made carry times the unit. scale is the die's low LSB over the design's, at code 64."""
    weights = [scale * (2 ** bit + error) for bit, error in enumerate(errors)]
    weights += [scale * 16, scale * 32, scale * (64 + 16 * (carry - 1))]
    unit = 2 * lsb / (1 - 128 * lsb)
    return [f0 / math.sqrt(1 + unit * sum(w for bit, w in enumerate(weights) if code >> bit & 1))
            for code in range(128)]


class Die7:
    """Synthetic die for the 7-bit trim: a code map at TAIL 2, every other TAIL code offset by
    shift a code, and t_r meeting t_f at TAIL 2."""

    def __init__(self, frequencies, shift=15e6):
        self.frequencies, self.shift = frequencies, shift
        self.calls = []

    def fc(self, code, tail):
        return self.frequencies[code] + self.shift * (tail - 2)

    def single(self, code, tail):
        self.calls.append((code, tail))
        current = UNITS[tail] / 240
        return {"fc": self.fc(code, tail), "vpp": 0.15 * current ** 1.3, "tank_peak": 0.08 * current ** 1.3,
                "t_r": (400 / 240) ** 1.2 * current ** -1.2, "t_f": 1.0}


CHANNEL_MAPS = (3.7e9, 4.25e9, 4.78e9)


def trim_every_code(frequencies, offsets=(-0.25, 0.0, 0.25), start=(56, 1), shift=15e6):
    """Trims a target at every code of the map and a fraction of an LSB either side, checking the
    bound and the pulse count on each. Returns {(code, offset): result}."""
    lsb = (frequencies[0] - frequencies[-1]) / 127
    results = {}
    for code in range(128):
        for offset in offsets:
            die = Die7(frequencies, shift)
            target = frequencies[code] + offset * lsb
            result = production_trim7(die.single, target, start, UNITS)
            low = [call for call in die.calls if call[0] % 16 != 8]
            assert len(die.calls) == len(set(die.calls)), die.calls
            assert len(low) <= 2, (code, offset, die.calls)
            assert all(tail == 2 for _, tail in low), (code, offset, die.calls)
            assert result["tail"] == 2
            assert abs(result["residual"]) < lsb / 2 + 1e6, (code, offset, result["fine"], result["residual"])
            assert result["fc"] == die.fc(result["fine"], 2)
            results[code, offset] = result
    return results


@pytest.mark.parametrize("f0", CHANNEL_MAPS)
def test_trim7_binary_bank_lands_on_every_ideal_code(f0):
    results = trim_every_code(code_map(f0), offsets=(0.0,))
    assert all(result["fine"] == code for (code, _), result in results.items())


@pytest.mark.parametrize("f0", CHANNEL_MAPS)
def test_trim7_carry_25_percent_long(f0):
    trim_every_code(code_map(f0, carry=1.25))


def test_trim7_does_not_take_the_low_weight_from_the_carry_secant():
    # the 3-bit search measures codes 56 and 72 across the carry; their secant is 25% steep and
    # would put the first low pulse at 66, the low bank's own weight puts it on 64
    frequencies = code_map(4.25e9, carry=1.25)
    die = Die7(frequencies)
    result = production_trim7(die.single, frequencies[64], (56, 2), UNITS)
    assert {(56, 2), (72, 2)} <= set(die.calls)
    assert [call for call in die.calls if call[0] % 16 != 8] == [(64, 2)]
    assert result["fine"] == 64 and result["residual"] == 0


@pytest.mark.parametrize("shift", [15e6, -15e6])
@pytest.mark.parametrize("start", [(56, 0), (40, 3)])
def test_trim7_tail_offsets_of_15_mhz_a_code(shift, start):
    trim_every_code(code_map(4.25e9), offsets=(-0.25, 0.25), start=start, shift=shift)


@pytest.mark.parametrize("f0", CHANNEL_MAPS)
def test_trim7_ideal_code_at_either_end(f0):
    frequencies = code_map(f0)
    for code, beyond in ((0, 1.01), (127, 0.99)):
        for target in (frequencies[code], frequencies[code] * beyond):
            die = Die7(frequencies)
            result = production_trim7(die.single, target, (56, 1), UNITS)
            assert result["fine"] == code
            assert len([call for call in die.calls if call[0] % 16 != 8]) <= 2


@pytest.mark.parametrize("bit", range(4))
@pytest.mark.parametrize("error", [0.5, -0.5])
def test_trim7_bit_weights_half_an_lsb_off(bit, error):
    errors = [0.0] * 4
    errors[bit] = error
    for f0 in CHANNEL_MAPS:
        trim_every_code(code_map(f0, errors=errors))


@pytest.mark.parametrize("scale", [0.7, 1.4])
def test_trim7_low_bank_weight_off_the_design(scale):
    trim_every_code(code_map(4.25e9, scale=scale))


def test_trim7_reports_the_3_bit_code_and_its_residual():
    frequencies = code_map(4.25e9)
    target = (frequencies[84] + frequencies[85]) / 2 * (1 + 1e-5)
    die = Die7(frequencies)
    result = production_trim7(die.single, target, (56, 1), UNITS)
    assert (result["fine"], result["top"], result["top_fine"]) == (84, 5, 88)
    assert result["top_residual"] == pytest.approx(frequencies[88] - target, abs=1)
    assert result["residual"] == pytest.approx(frequencies[84] - target, abs=1)
    assert result["fine_pulses"][88] == frequencies[88] and 84 in result["fine_pulses"]
    assert result["scanned"] % 16 == 8 and set(result["measured"]) >= {0, 1, 3}


def test_low_slope_known_answer():
    f = 4e9
    assert low_slope(64, f) == pytest.approx(2 * LOW_LSB / f ** 2, rel=1e-12, abs=0)
    assert low_slope(8, f) == pytest.approx(2 * LOW_LSB / (1 - 112 * LOW_LSB) / f ** 2, rel=1e-12, abs=0)
    assert low_slope(120, f) > low_slope(120, f * 1.01)

    # the die's own FINE[4] step over 16 where the final TAIL has one, the pair nearest the anchor
    top = {40: 4.1e9, 56: 4.0e9, 72: 3.85e9, 88: 3.8e9}
    assert low_slope(56, 4.0e9, top) == pytest.approx((1 / 4.0e9 ** 2 - 1 / 4.1e9 ** 2) / 16, rel=1e-12, abs=0)
    assert low_slope(88, 3.8e9, top) == pytest.approx((1 / 3.8e9 ** 2 - 1 / 3.85e9 ** 2) / 16, rel=1e-12, abs=0)

    # 56 and 72 differ in three bits across the carry, so they give no step
    assert low_slope(72, 3.85e9, {56: 4.0e9, 72: 3.85e9}) == low_slope(72, 3.85e9)
    with pytest.raises(MeasurementError):
        low_slope(56, 4.0e9, {40: 4.0e9, 56: 4.1e9})


def test_search_low_corrects_along_the_secant_within_two_pulses():
    # the low bank is 30% lighter than predicted, so the first pulse overshoots and the secant
    # brings the second onto the code
    frequencies = code_map(4.25e9, scale=0.7)
    calls = []
    code, fc, seen = search_low(lambda c: calls.append(c) or frequencies[c], frequencies[79], 72, frequencies[72],
                                low_slope(72, frequencies[72]))
    assert (code, fc) == (79, frequencies[79])
    assert len(calls) == 2 and calls[-1] == 79 and set(seen) == {72, *calls}


def test_search_low_takes_the_nearest_pulse_not_the_last():
    # the correction steps past the target by more than the confirmation missed it
    slope = low_slope(72, 4.0e9)
    inverse = {72: 4.0e9 ** -2, 67: 4.0e9 ** -2 - 4.6 * slope, 66: 4.0e9 ** -2 - 6.5 * slope}
    target = (4.0e9 ** -2 - 5.4 * slope) ** -0.5
    calls = []
    code, fc, _ = search_low(lambda c: calls.append(c) or inverse[c] ** -0.5, target, 72, 4.0e9, slope)
    assert calls == [67, 66]
    assert (code, fc) == (67, inverse[67] ** -0.5)


@pytest.mark.parametrize("garbled", [float("nan"), 0.0, -4e9, None, "4e9", True])
def test_trim7_fails_on_a_missing_or_garbled_pulse(garbled):
    frequencies = code_map(4.25e9)
    die = Die7(frequencies)

    def single(code, tail):
        result = die.single(code, tail)
        if code % 16 != 8:
            result["fc"] = garbled
        return result

    with pytest.raises(MeasurementError):
        production_trim7(single, frequencies[60], (56, 1), UNITS)

    def missing(code, tail):
        result = die.single(code, tail)
        return {key: value for key, value in result.items() if key != "fc" or code % 16 == 8}

    with pytest.raises(MeasurementError):
        production_trim7(missing, frequencies[60], (56, 1), UNITS)


def test_trim7_fails_on_a_frequency_that_does_not_fall():
    # the first low pulse lands on 66, which comes out below the anchor at 72
    frequencies = code_map(4.25e9)
    folded = list(frequencies)
    folded[66] = frequencies[72] * 0.999
    with pytest.raises(MeasurementError):
        production_trim7(Die7(folded).single, frequencies[66], (72, 2), UNITS)
    with pytest.raises(MeasurementError):
        search_low(lambda c: frequencies[c], frequencies[66], 72, frequencies[72], -1e-22)


def test_trim7_fails_on_a_start_code_beyond_seven_bits():
    die = Die7(code_map(4.25e9))
    with pytest.raises(MeasurementError):
        production_trim7(die.single, 4e9, (128, 1), UNITS)
