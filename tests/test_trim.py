import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.trim import brackets_one, choose_tail, search_fine, worst_abs, worst_min


def cand(code, vpp, t_r, t_f):
    return {"code": code, "vpp": vpp, "t_r": t_r, "t_f": t_f}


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


def table(f0=4.2e9, k=0.02, bits=3):
    return {c: f0 / np.sqrt(1 + k * c) for c in range(2 ** bits)}


@pytest.mark.parametrize("bits", [1, 2, 3, 4])
def test_search_fine_nearest_everywhere(bits):
    tab = table(bits=bits)
    fs = np.array(list(tab.values()))
    targets = list(fs) + list((fs[:-1] + fs[1:]) / 2 + 1e3) + list((fs[:-1] + fs[1:]) / 2 - 1e3)
    targets += [fs[0] * 1.1, fs[-1] * 0.9]  # outside the span at both ends
    for target in targets:
        calls = []

        def measure(code):
            calls.append(code)
            return tab[code]

        code, f, seen = search_fine(measure, target, bits=bits)
        best = int(np.argmin(np.abs(fs - target)))
        assert code == best, (target, code, best)
        assert f == tab[code]
        assert len(calls) <= bits + 2 and len(calls) == len(set(calls))
        assert seen == {c: tab[c] for c in calls}
    assert search_fine(tab.get, fs[0] * 1.1, bits=bits)[0] == 0
    assert search_fine(tab.get, fs[-1] * 0.9, bits=bits)[0] == 2 ** bits - 1


def test_search_fine_rejects_rising_frequency():
    tab = table()
    with pytest.raises(MeasurementError):
        search_fine(lambda c: tab[7 - c], 4.1e9)


def test_brackets_one():
    assert brackets_one([0.8, 1.3])
    assert brackets_one([1.0])
    assert brackets_one({"ch1": 1.1, "ch2": 0.95, "ch3": 1.05})
    assert not brackets_one([1.1, 1.3])
    assert not brackets_one([0.7, 0.9])
    with pytest.raises(MeasurementError):
        brackets_one([])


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
