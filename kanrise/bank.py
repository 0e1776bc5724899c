import math
from dataclasses import dataclass

import numpy as np

from . import MeasurementError

BITS = 7
CODES = 2 ** BITS
COIL = 1.5e-9


@dataclass
class BankSteps:
    """Every code of one channel's fine bank, from its all-off capacitance and bit weights.

    frequency: 128 code frequencies (Hz); step: the 127 steps f(k) - f(k + 1), positive where a
    higher code lowers the frequency; dnl: each step against the step of an exact binary bank with
    the same end capacitances, in LSB; lsb: the mean step (Hz)."""
    frequency: np.ndarray
    step: np.ndarray
    dnl: np.ndarray
    lsb: float

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_code(self):
        """Lower code of the step with the largest DNL."""
        return int(np.argmax(np.abs(self.dnl)))

    @property
    def negative(self):
        return int(np.count_nonzero(self.step < 0))


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise MeasurementError(f"{what} {value!r} must be positive")
    return number


def code_capacitance(c_off, weights):
    """Capacitance of every code 0 to 127, bit i of the code adding weights[i]."""
    c_off = _positive(c_off, "all-off capacitance")
    if weights is None or isinstance(weights, (str, bytes)) or len(weights) != BITS:
        raise MeasurementError(f"{BITS} bit weights are needed, got {weights!r}")
    weights = np.array([_positive(w, f"weight of bit {i}") for i, w in enumerate(weights)])
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return c_off + bits @ weights


def frequency(capacitance, inductance=COIL):
    return 1.0 / (2 * math.pi * np.sqrt(inductance * np.asarray(capacitance, dtype=float)))


def bank_steps(c_off, weights, inductance=COIL):
    """Steps, DNL and signs of a 7-bit bank on a coil of the given differential inductance."""
    inductance = _positive(inductance, "inductance")
    capacitance = code_capacitance(c_off, weights)
    f = frequency(capacitance, inductance)
    step = f[:-1] - f[1:]

    # the exact binary bank with the same ends, whose steps follow the 1/sqrt(C) curve alone
    ideal = frequency(np.linspace(capacitance[0], capacitance[-1], CODES), inductance)
    ideal_step = ideal[:-1] - ideal[1:]
    return BankSteps(f, step, step / ideal_step - 1.0, float((f[0] - f[-1]) / (CODES - 1)))
