import math

import numpy as np
import pytest

from kanrise import MeasurementError
from kanrise.carrier import carrier_phases

STEP = 2e-12
T_PEAK = 5e-9
CARRIER = 3494.4e6
RISE, FALL = math.log(9) / 1.7e-9, math.log(9) / 1.0e-9


def shape(time):
    offset = time - T_PEAK
    return np.where(offset < 0, np.exp(RISE * np.minimum(offset, 0)), np.exp(-FALL * np.maximum(offset, 0)))


def pulse(phase, time=None):
    """A pulse of slow exponential growth and fast decay meeting at T_PEAK on the carrier phase(t) in cycles."""
    if time is None:
        time = np.arange(0.0, 10e-9, STEP)
    return time, 0.2 * shape(time) * np.sin(2 * math.pi * phase(time))


def test_constant_carrier_reads_the_same_in_every_phase():
    time, value = pulse(lambda t: CARRIER * t + 0.3)
    result = carrier_phases(time, value)
    for phase in result[:4]:
        assert phase.frequency == pytest.approx(CARRIER, abs=1e6)
        assert phase.periods >= 1
    assert result.quench.periods == 1
    assert result.peak_time == pytest.approx(T_PEAK, abs=20e-12)

    # the phases lie in their windows of the envelope, in time order
    assert shape(np.array(result.early.time)) == pytest.approx(0.2, abs=0.07)
    assert result.early.time < result.late.time < result.quench.time < result.decay.time
    assert result.late.time > T_PEAK - 0.35e-9


def test_an_even_order_part_and_an_offset_do_not_move_whole_periods():
    time, value = pulse(lambda t: CARRIER * t)
    second = 0.05 * 0.2 * shape(time) * np.cos(2 * math.pi * 2 * CARRIER * time + 0.4)
    result = carrier_phases(time, value + second + 2e-3 * shape(time))
    for phase in result[:4]:
        assert phase.frequency == pytest.approx(CARRIER, abs=1e6)


@pytest.mark.parametrize("slope", [40e6 / 1e-9, -60e6 / 1e-9])
def test_linear_chirp_reads_the_frequency_at_each_weighted_time(slope):
    start = CARRIER - slope * T_PEAK
    time, value = pulse(lambda t: start * t + slope * t ** 2 / 2)
    result = carrier_phases(time, value)
    for phase in result[:4]:
        assert phase.frequency == pytest.approx(start + slope * phase.time, abs=0.2e6)

    # over a nanosecond apart, so a swapped phase or a sign shows
    assert (result.late.frequency - result.early.frequency) / slope > 0.8e-9
    assert math.copysign(1, result.decay.frequency - result.late.frequency) == math.copysign(1, slope)


@pytest.mark.parametrize("step", [30e6, -45e6])
def test_carrier_step_at_the_peak_shows_in_the_decay_only(step):
    time, value = pulse(lambda t: CARRIER * t + step * np.maximum(t - T_PEAK, 0))
    result = carrier_phases(time, value)
    assert result.early.frequency == pytest.approx(CARRIER, abs=1e6)
    assert result.late.frequency == pytest.approx(CARRIER, abs=1e6)
    assert result.decay.frequency == pytest.approx(CARRIER + step, abs=1e6)
    assert min(CARRIER, CARRIER + step) < result.quench.frequency < max(CARRIER, CARRIER + step)


@pytest.mark.parametrize("step", [-40e6, 25e6])
def test_carrier_step_in_the_growth_parts_early_from_late(step):
    moved = T_PEAK - 0.6e-9
    time, value = pulse(lambda t: CARRIER * t + step * np.maximum(t - moved, 0))
    result = carrier_phases(time, value)
    assert result.early.frequency == pytest.approx(CARRIER, abs=1e6)
    for phase in (result.late, result.quench, result.decay):
        assert phase.frequency == pytest.approx(CARRIER + step, abs=1e6)


@pytest.mark.parametrize("jump", [0.05, -0.08])
def test_phase_step_at_the_peak_is_the_quench_period_alone(jump):
    # the phase moves over 40 ps, as a switch closes, rather than in a jump of the voltage, and the
    # start phase keeps every zero crossing over 60 ps away from it
    time, value = pulse(lambda t: CARRIER * t + 0.25 + jump * np.clip((t - T_PEAK) / 40e-12 + 0.5, 0, 1))
    result = carrier_phases(time, value)
    assert result.quench.frequency == pytest.approx(CARRIER / (1 - jump), abs=1e6)
    for phase in (result.early, result.late, result.decay):
        assert phase.frequency == pytest.approx(CARRIER, abs=1e6)


def test_quench_time_given_after_the_peak():
    # a phase step 0.35 ns after the envelope's peak, clear of every zero crossing
    later = T_PEAK + 0.35e-9
    time, value = pulse(lambda t: CARRIER * t + 0.05 + 0.06 * np.clip((t - later) / 40e-12 + 0.5, 0, 1))
    result = carrier_phases(time, value, quench=later)
    assert result.quench_time == later and result.peak_time == pytest.approx(T_PEAK, abs=20e-12)
    assert result.quench.frequency == pytest.approx(CARRIER / (1 - 0.06), abs=1e6)
    assert result.quench.time == pytest.approx(later, abs=0.08e-9)
    for phase in (result.early, result.late, result.decay):
        assert phase.frequency == pytest.approx(CARRIER, abs=1e6)
    assert result.decay.time > later

    # taken at the peak instead, the step falls in the decay
    at_peak = carrier_phases(time, value)
    assert at_peak.quench.frequency == pytest.approx(CARRIER, abs=1e6)
    assert at_peak.decay.frequency > CARRIER + 2e6


def test_quench_time_outside_the_pulse_fails():
    time, value = pulse(lambda t: CARRIER * t)
    for quench in (0.5e-9, 9.5e-9, float("nan")):
        with pytest.raises(MeasurementError, match="quench"):
            carrier_phases(time, value, quench=quench)


def test_missing_or_garbled_waveforms_fail():
    time, value = pulse(lambda t: CARRIER * t)
    cases = {"empty": (np.array([]), np.array([])),
             "nan": (time, np.where(time > 6e-9, np.nan, value)),
             "time reversed": (time[::-1], value),
             "time repeated": (np.concatenate([time[:10], time[9:]]), np.concatenate([value[:10], value[9:]])),
             "lengths": (time[:-1], value),
             "zero": (time, np.zeros_like(value)),
             "no decay": (time[time < T_PEAK], value[time < T_PEAK]),
             "no growth": (time[time > T_PEAK], value[time > T_PEAK]),
             "growing to the end": pulse(lambda t: CARRIER * t, np.arange(0.0, T_PEAK, STEP))}
    for name, (t, v) in cases.items():
        with pytest.raises(MeasurementError):
            carrier_phases(t, v)


def test_a_pulse_without_zero_crossings_fails():
    time = np.arange(0.0, 40e-9, STEP)
    offset = time - 20e-9
    value = np.where(offset < 0, np.exp(RISE * np.minimum(offset, 0)), np.exp(-FALL * np.maximum(offset, 0)))
    with pytest.raises(MeasurementError, match="period"):
        carrier_phases(time, 0.2 * value)


def test_a_carrier_too_slow_for_the_phases_fails():
    time, value = pulse(lambda t: 300e6 * t)
    with pytest.raises(MeasurementError, match="no whole carrier period"):
        carrier_phases(time, value)
