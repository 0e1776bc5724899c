import importlib.util
import math
import os

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.bank import bank_steps, code_capacitance, frequency

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
OFF = 1.2e-12
UNIT = 2e-15


def load(folder, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, folder, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def weights(*lsbs):
    return [UNIT * lsb for lsb in lsbs]


def test_frequency_of_known_tank():
    assert frequency(1e-12, 1.5e-9) == pytest.approx(1 / (2 * math.pi * math.sqrt(1.5e-21)), rel=1e-12)
    assert frequency(1e-12, 1.5e-9) == pytest.approx(4.1094e9, rel=1e-4)


def test_codes_sum_their_bits():
    c = code_capacitance(OFF, weights(1, 2, 4, 8, 16, 32, 64))
    assert c[0] == pytest.approx(OFF)
    assert c[5] == pytest.approx(OFF + 5 * UNIT)
    assert c[127] == pytest.approx(OFF + 127 * UNIT)


def test_exact_binary_bank_has_no_dnl():
    steps = bank_steps(OFF, weights(1, 2, 4, 8, 16, 32, 64))
    assert steps.frequency.shape == (128,)
    assert steps.step.shape == (127,)
    assert np.max(np.abs(steps.dnl)) < 1e-9
    assert steps.negative == 0
    assert np.all(steps.step > 0)
    assert steps.lsb == pytest.approx((steps.frequency[0] - steps.frequency[-1]) / 127)

    # the tank's own curve: the last step is shorter than the first, and is not DNL
    assert steps.step[-1] < 0.9 * steps.step[0]


def test_long_carry_at_the_top_bit():
    # the carry from 63 to 64 is 1.25 units, every other step 1 unit, over 127.25 units in all
    steps = bank_steps(OFF, weights(1, 2, 4, 8, 16, 32, 64.25))
    assert steps.worst_code == 63
    assert steps.dnl[63] == pytest.approx(1.25 * 127 / 127.25 - 1, abs=2e-3)
    assert steps.worst_dnl == pytest.approx(0.2475, abs=2e-3)
    others = np.delete(steps.dnl, 63)
    assert np.all(np.abs(others - (127 / 127.25 - 1)) < 2e-3)
    assert steps.negative == 0


def test_short_top_bit_gives_one_negative_step():
    # bit 6 is 60 units where the six below add to 63, so 63 to 64 raises the frequency
    steps = bank_steps(OFF, weights(1, 2, 4, 8, 16, 32, 60))
    assert steps.negative == 1
    assert steps.step[63] < 0
    assert np.count_nonzero(steps.step < 0) == 1
    assert steps.worst_code == 63
    assert steps.dnl[63] == pytest.approx(-3 * 127 / 123 - 1, abs=0.02)


@pytest.mark.parametrize("bit3, sign", [(8.5, 1), (7.5, -1)])
def test_bit_half_an_lsb_off(bit3, sign):
    total = 119 + bit3
    steps = bank_steps(OFF, weights(1, 2, 4, bit3, 16, 32, 64))
    # bit 3 turns on from code 7 to 8 and off from 15 to 16
    assert steps.dnl[7] == pytest.approx((1 + (bit3 - 8)) * 127 / total - 1, abs=3e-3)
    assert steps.dnl[15] == pytest.approx((1 - (bit3 - 8)) * 127 / total - 1, abs=3e-3)
    assert sign * steps.dnl[7] > 0.45
    assert sign * steps.dnl[15] < -0.45
    assert steps.worst_dnl == pytest.approx(0.5, abs=0.01)
    assert steps.negative == 0


@pytest.mark.parametrize("bad", [
    weights(1, 2, 4, 8, 16, 32),
    weights(1, 2, 4, 8, 16, 32, 64, 128),
    None,
    "1 2 4 8 16 32 64",
    [UNIT, 2 * UNIT, 4 * UNIT, float("nan"), 16 * UNIT, 32 * UNIT, 64 * UNIT],
    [UNIT, 2 * UNIT, 4 * UNIT, "8f", 16 * UNIT, 32 * UNIT, 64 * UNIT],
    [UNIT, 2 * UNIT, 4 * UNIT, None, 16 * UNIT, 32 * UNIT, 64 * UNIT],
    weights(1, 2, 4, -8, 16, 32, 64),
    weights(1, 2, 4, 0, 16, 32, 64),
])
def test_missing_or_garbled_weight_fails(bad):
    with pytest.raises(MeasurementError):
        bank_steps(OFF, bad)


@pytest.mark.parametrize("off", [0.0, -1e-12, float("inf"), None, "1p"])
def test_garbled_off_capacitance_fails(off):
    with pytest.raises(MeasurementError):
        bank_steps(off, weights(1, 2, 4, 8, 16, 32, 64))


def test_bench_reads_each_case():
    bench = load("benches", "bank")
    with open(os.path.join(CASES, "bank_ch2.log")) as handle:
        found = bench.read_cases(handle.read(), 2)
    assert found["off"] == pytest.approx(9.860969656934e-13)
    assert found["bit6"] == pytest.approx(1.074232996276e-12)
    assert found["bit4"] - found["off"] == pytest.approx(22.053e-15, rel=1e-4)


def test_bench_fails_on_a_garbled_or_missing_case():
    bench = load("benches", "bank")
    with open(os.path.join(CASES, "bank_ch2_garbled.log")) as handle:
        with pytest.raises(MeasurementError):
            bench.read_cases(handle.read(), 2)
    with open(os.path.join(CASES, "bank_ch2.log")) as handle:
        text = handle.read().replace("case bit3", "case bit 3")
    with pytest.raises(MeasurementError):
        bench.read_cases(text, 2)


def test_bench_deck_switches_its_own_channel():
    bench = load("benches", "bank")
    deck = bench.deck(2, 1.2, 27)
    assert deck.count("ac lin 1 3993600000.0 3993600000.0") == 8
    # the case with bit 3 of the 3993.6 MHz channel alone on sets FE10 and nothing else
    case = deck.split('echo "case bit2"')[1].split('echo "case bit3"')[0]
    assert "alterparam fe10 = 1" in case
    assert case.count("= 1\n") == 1
    assert ".param vdd=1.2 cb1=0 cb0=1" in deck


def test_bench_refuses_other_ports(tmp_path):
    bench = load("benches", "bank")
    netlist = tmp_path / "tx_core.spice"
    netlist.write_text(".subckt tx_core IBIAS A B K KB CB1 CB0 FE8 FE7 FE6 FE5 FE4 FE3 FE2 FE1 FE0 TE1 TE0 "
                       "TP TN OUTP OUTN VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError):
        bench.check_ports(str(netlist))


def test_record_reads_the_bench_printout():
    record = load("scripts", "bank_steps")
    figures = record.read_printout(os.path.join(CASES, "bank_printout.log"))
    off, found, steps = record.channel_steps(figures, 1)
    assert off == pytest.approx(1284.2511e-15)
    assert found[4] == pytest.approx(29.3475e-15)
    assert steps.worst_dnl == pytest.approx(figures["bank_dnl_ch1_lsb"], abs=1e-3)
    assert steps.lsb / 1e6 == pytest.approx(figures["bank_lsb_ch1_mhz"], abs=1e-3)
    del figures["bank_w5_ch3_ff"]
    with pytest.raises(MeasurementError):
        record.channel_steps(figures, 3)
    with pytest.raises(MeasurementError):
        record.read_printout(os.path.join(CASES, "no_such_printout.log"))
