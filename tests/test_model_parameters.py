import math

import pytest

from kanrise import MeasurementError
from kanrise.resonator import ANTENNA, COIL, capacitance, compare, parameters

NOMINAL = (3, 1)
CALIBRATION = (2, 2)

# a fake channel: tank loss and frequency by FINE, the pair's g_m, tail current and its
# capacitance by TAIL, with every small-signal figure the sum of the two code moves
FREQUENCY = [4.30e9 - 0.05e9 * code for code in range(8)]
PAIR_SHIFT = [0.03e9, 0.0, -0.02e9, -0.035e9]
OFF_FREQUENCY = [f + 0.09e9 for f in FREQUENCY]
LOSS = [280.0 + 5 * code for code in range(8)]
GM = [16e-3, 21e-3, 25e-3, 28e-3]
CURRENT = [2.4e-3, 3.2e-3, 4.0e-3, 4.8e-3]
SWING_SHARE = 45e-15
DECAY_C = 1.02e-12
SWITCH = 930.0


def small_signal():
    fine0, tail0 = NOMINAL
    small = {}
    for fine in range(8):
        small[("on", fine, tail0)] = (FREQUENCY[fine] + PAIR_SHIFT[tail0], 1 / LOSS[fine] - GM[tail0] / 2,
                                      CURRENT[tail0])
        small[("off", fine, tail0)] = (OFF_FREQUENCY[fine], 1 / LOSS[fine], 1e-9)
    for tail in range(4):
        small[("on", fine0, tail)] = (FREQUENCY[fine0] + PAIR_SHIFT[tail], 1 / LOSS[fine0] - GM[tail] / 2,
                                      CURRENT[tail])
    return small


def calibration(**change):
    fine, tail = CALIBRATION
    values = {"codes": CALIBRATION, "cg": capacitance(FREQUENCY[fine] + PAIR_SHIFT[tail]) - SWING_SHARE,
              "cd": DECAY_C, "cc": 131e-15, "rd": SWITCH}
    values.update(change)
    return values


@pytest.mark.parametrize("fine,tail", [(3, 1), (5, 3), (0, 0), (7, 2), (2, 2)])
def test_parameters_of_a_known_channel(fine, tail):
    values = parameters(small_signal(), calibration(), NOMINAL, fine, tail, 19e-15, 1.2)
    assert values["gm"] == pytest.approx(GM[tail], rel=1e-9)
    assert values["rt"] == pytest.approx(LOSS[fine], rel=1e-9)
    assert values["it"] == CURRENT[tail]
    assert values["cg"] == pytest.approx(capacitance(FREQUENCY[fine] + PAIR_SHIFT[tail]) - SWING_SHARE, rel=1e-9)
    cd = capacitance(OFF_FREQUENCY[fine]) - capacitance(OFF_FREQUENCY[CALIBRATION[0]]) + DECAY_C
    assert values["cd"] == pytest.approx(cd, rel=1e-9)
    assert values["rd"] == SWITCH
    assert (values["l"], values["ck"], values["vdd"], values["cc"], values["ra"]) == (COIL, 19e-15, 1.2, 131e-15,
                                                                                        ANTENNA)


def test_switch_resistance_from_the_decay_less_the_tank_loss():
    # a ring-down with SW1 closed sees the tank loss and R_D in parallel
    decay = 1 / (1 / LOSS[CALIBRATION[0]] + 1 / SWITCH)
    table = calibration()
    del table["rd"]
    table["decay_r"] = decay
    values = parameters(small_signal(), table, NOMINAL, 4, 1, 19e-15, 1.2)
    assert values["rd"] == pytest.approx(SWITCH, rel=1e-9)


def test_capacitance_of_the_coil():
    assert capacitance(1 / (2 * math.pi * math.sqrt(COIL * 1.1e-12))) == pytest.approx(1.1e-12, rel=1e-12)
    with pytest.raises(MeasurementError):
        capacitance(0.0)


def test_parameters_fail_on_a_missing_or_garbled_run():
    small = small_signal()
    del small[("off", 5, NOMINAL[1])]
    with pytest.raises(MeasurementError):
        parameters(small, calibration(), NOMINAL, 5, 1, 19e-15, 1.2)
    small = small_signal()
    small[("on", 3, 2)] = (float("nan"), 1e-3, 4e-3)
    with pytest.raises(MeasurementError):
        parameters(small, calibration(), NOMINAL, 3, 2, 19e-15, 1.2)


def test_compare_model_against_transistors_in_both_orders():
    model = {"bw": 550e6, "vpp": 0.285, "fc": 4.010e9}
    transistors = {"bw": 500e6, "vpp": 0.300, "fc": 4.000e9}
    assert compare(model, transistors) == pytest.approx({"bw": 10.0, "swing": -5.0, "fc": 10e6})
    assert compare(transistors, model) == pytest.approx({"bw": -100 * 50 / 550, "swing": 100 * 0.015 / 0.285,
                                                         "fc": -10e6})
    with pytest.raises(MeasurementError):
        compare(model, {**transistors, "vpp": 0.0})
